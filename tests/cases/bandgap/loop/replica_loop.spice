* ---------------------------------------------------------------------------
* replica_loop.spice     ideal loop closed through the pass device and its replica
* ---------------------------------------------------------------------------
* The replica's current into nb (10 kOhm) feeds the amplifier output as the
* vref path does, so the replica path carries half the loop gain.

.subckt ideal_pmos d g s b params: gm=1m
Gpass  s     d     s     g     {gm}
.ends ideal_pmos

.subckt amp vdd vss vref pg nb
XMP    vref  pg    vdd   vdd   ideal_pmos gm=1m
XMR    nb    pg    vdd   vdd   ideal_pmos gm=1m
Rnb    nb    vss   10k
Gamp   vss   pg    vref  vss   0.1m
Gbias  vss   pg    nb    vss   0.1m
Ro     pg    vdd   1meg
Co     pg    vdd   69p
.ends amp

.subckt bandgap vdd vss vref
XAMP   vdd   vss   vref  pg    nb    amp
Rv     vref  vss   10k
.ends bandgap
