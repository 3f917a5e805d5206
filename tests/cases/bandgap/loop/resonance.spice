* ---------------------------------------------------------------------------
* resonance.spice     ideal loop with a resonant peak past its crossover
* ---------------------------------------------------------------------------
* The amplifier senses vref through a series L-R-C low pass (2.5 mH, 250 Ohm,
* 1 nF), whose peak lifts the loop gain above 1 again near 100 kHz.

.subckt ideal_pmos d g s b params: gm=1m
Gpass  s     d     s     g     {gm}
.ends ideal_pmos

.subckt amp vdd vss vref pg nb
XMP    vref  pg    vdd   vdd   ideal_pmos gm=1m
XMR    nb    pg    vdd   vdd   ideal_pmos gm=1m
Rnb    nb    vss   10k
Ebuf   s1    0     vref  0     1
Lr     s1    s2    2.5m
Rr     s2    s3    250
Cr     s3    0     1n
Gamp   vss   pg    s3    vss   0.1m
Ro     pg    vdd   1meg
Co     pg    vdd   5n
.ends amp

.subckt bandgap vdd vss vref
XAMP   vdd   vss   vref  pg    nb    amp
Rv     vref  vss   10k
.ends bandgap
