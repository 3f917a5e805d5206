* ---------------------------------------------------------------------------
* alias.spice     a third gate on the pass-gate net under another name
* ---------------------------------------------------------------------------
* The mirror's gate port is wired to pg in the cell, so its device would
* close a loop around the probe.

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

.subckt mirror vdd vss gate out
XMM    out   gate  vdd   vdd   ideal_pmos gm=1m
Rout   out   vss   10k
.ends mirror

.subckt bandgap vdd vss vref
XAMP   vdd   vss   vref  pg    nb    amp
XMIR   vdd   vss   pg    copy  mirror
Rv     vref  vss   10k
.ends bandgap
