* ---------------------------------------------------------------------------
* single_pole.spice     ideal loop whose gain is still above 1 at 1 GHz
* ---------------------------------------------------------------------------
* One pole at vref and none at pg, DC gain 1m * 1m * 9.90099k * 1meg.

.subckt ideal_pmos d g s b params: gm=1m
Gpass  s     d     s     g     {gm}
.ends ideal_pmos

.subckt amp vdd vss vref pg nb
XMP    vref  pg    vdd   vdd   ideal_pmos gm=1m
XMR    nb    pg    vdd   vdd   ideal_pmos gm=1m
Rnb    nb    vss   10k
Gamp   vss   pg    vref  vss   1m
Ro     pg    vdd   1meg
.ends amp

.subckt bandgap vdd vss vref
XAMP   vdd   vss   vref  pg    nb    amp
Rv     vref  vss   10k
.ends bandgap
