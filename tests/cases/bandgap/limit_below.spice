* ---------------------------------------------------------------------------
* limit_below.spice     test stand-in, vref line of 49.5 ppm/K
* ---------------------------------------------------------------------------

.subckt bandgap vdd vss vref
Bref   vref  vss  v = 1.2 + 5.94e-5 * (temper - 42.5)
Rleak  vdd   vss  100k
.ends
