* ---------------------------------------------------------------------------
* two_pole_45.spice     ideal two-pole loop of about 45 degrees
* ---------------------------------------------------------------------------
* Poles at pg (1 MOhm, 69 pF) and at vref (10 kOhm in the cell against the
* bench load of 1 MOhm and 10 pF), DC gain 1m * 0.1m * 9.90099k * 1meg.

.subckt ideal_pmos d g s b params: gm=1m
Gpass  s     d     s     g     {gm}
.ends ideal_pmos

.subckt amp vdd vss vref pg nb
XMP    vref  pg    vdd   vdd   ideal_pmos gm=1m
XMR    nb    pg    vdd   vdd   ideal_pmos gm=1m
Rnb    nb    vss   10k
Gamp   vss   pg    vref  vss   0.1m
Ro     pg    vdd   1meg
Co     pg    vdd   69p
.ends amp

.subckt bandgap vdd vss vref
XAMP   vdd   vss   vref  pg    nb    amp
Rv     vref  vss   10k
.ends bandgap
