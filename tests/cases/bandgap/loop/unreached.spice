* ---------------------------------------------------------------------------
* unreached.spice     the subckt of the pass device not placed in the cell
* ---------------------------------------------------------------------------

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
Rv     vref  vss   10k
Rvdd   vdd   vss   100k
.ends bandgap
