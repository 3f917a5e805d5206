* ---------------------------------------------------------------------------
* split.spice     pass device and replica in different subckts
* ---------------------------------------------------------------------------

.subckt ideal_pmos d g s b params: gm=1m
Gpass  s     d     s     g     {gm}
.ends ideal_pmos

.subckt amp vdd vss vref pg
XMP    vref  pg    vdd   vdd   ideal_pmos gm=1m
Gamp   vss   pg    vref  vss   0.1m
Ro     pg    vdd   1meg
Co     pg    vdd   69p
.ends amp

.subckt bias vdd vss pg nb
XMR    nb    pg    vdd   vdd   ideal_pmos gm=1m
Rnb    nb    vss   10k
.ends bias

.subckt bandgap vdd vss vref
XAMP   vdd   vss   vref  pg    amp
XBIAS  vdd   vss   pg    nb    bias
Rv     vref  vss   10k
.ends bandgap
