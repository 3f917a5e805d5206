* ---------------------------------------------------------------------------
* three_pole.spice     ideal three-pole loop past -180 degrees at crossover
* ---------------------------------------------------------------------------
* Flat, like an extracted cell. Poles at pg (1 MOhm, 2 pF), at vref (10 kOhm
* against the bench load) and at s1 (10 kOhm, 10 pF).

.subckt ideal_pmos d g s b params: gm=1m
Gpass  s     d     s     g     {gm}
.ends ideal_pmos

.subckt bandgap vdd vss vref
XMP    vref  pg    vdd   vdd   ideal_pmos gm=1m
XMR    nb    pg    vdd   vdd   ideal_pmos gm=1m
Rnb    nb    vss   10k
Rv     vref  vss   10k
Gsense vss   s1    vref  vss   10u
Rs     s1    vss   10k
Cs     s1    vss   10p
Gamp   vss   pg    s1    vss   0.1m
Ro     pg    vdd   1meg
Co     pg    vdd   2p
.ends bandgap
