* ---------------------------------------------------------------------------
* shared_load.spice     ideal loop whose gates load the amplifier output
* ---------------------------------------------------------------------------
* Each pass device has 2 MOhm from gate to source, so the moved gates load
* the 1 MOhm amplifier output with 1 MOhm and halve the loop gain.

.subckt ideal_pmos d g s b params: gm=1m
Gpass  s     d     s     g     {gm}
Rgate  g     s     2meg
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
