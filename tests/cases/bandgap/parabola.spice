* ---------------------------------------------------------------------------
* parabola.spice     test stand-in, vref parabola peaking at 42.5 C
* ---------------------------------------------------------------------------

.subckt bandgap vdd vss vref
Bref   vref  vss  v = 1.2 - 2e-7 * (temper - 42.5) * (temper - 42.5)
Rleak  vdd   vss  100k
.ends
