* ---------------------------------------------------------------------------
* falling.spice     test stand-in, vref falling 10 uV/K
* ---------------------------------------------------------------------------

.subckt bandgap vdd vss vref
Bref   vref  vss  v = 1.2 - 1e-5 * (temper - 27)
Rleak  vdd   vss  100k
.ends
