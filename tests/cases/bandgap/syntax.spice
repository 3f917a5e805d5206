* ---------------------------------------------------------------------------
* syntax.spice     test stand-in with an unfinished expression
* ---------------------------------------------------------------------------

.subckt bandgap vdd vss vref
Bref   vref  vss  v = 1.2 + (
Rleak  vdd   vss  100k
.ends
