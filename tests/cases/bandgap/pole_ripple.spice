* ---------------------------------------------------------------------------
* pole_ripple.spice     test stand-in, vdd ripple 1e-2 with 10 kHz pole
* ---------------------------------------------------------------------------

* The buffer keeps the bench load off the RC pole.

.subckt bandgap vdd vss vref
Vnominal  nominal  vss     3.3
Vbase     base     vss     1.2
Eripple   ripple   base    vdd   nominal  1e-2
Rpole     ripple   pole    1k
Cpole     pole     vss     15.9155n
Ebuffer   vref     vss     pole  vss      1
Rleak     vdd      vss     100k
.ends
