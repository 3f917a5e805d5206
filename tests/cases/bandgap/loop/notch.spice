* ---------------------------------------------------------------------------
* notch.spice     ideal loop with a notch below its crossover
* ---------------------------------------------------------------------------
* The amplifier senses vref through a transconductor into 10 kOhm, which a
* series L-C-R branch (47 mH, 5.3 nF, 100 Ohm) shorts near 10 kHz.

.subckt ideal_pmos d g s b params: gm=1m
Gpass  s     d     s     g     {gm}
.ends ideal_pmos

.subckt amp vdd vss vref pg nb
XMP    vref  pg    vdd   vdd   ideal_pmos gm=1m
XMR    nb    pg    vdd   vdd   ideal_pmos gm=1m
Rnb    nb    vss   10k
Gnotch vss   n1    vref  vss   0.1m
Rn     n1    vss   10k
Ln     n1    n2    47m
Cn     n2    n3    5.3n
Rseries n3   vss   100
Gamp   vss   pg    n1    vss   0.1m
Ro     pg    vdd   1meg
Co     pg    vdd   1.6n
.ends amp

.subckt bandgap vdd vss vref
XAMP   vdd   vss   vref  pg    nb    amp
Rv     vref  vss   10k
.ends bandgap
