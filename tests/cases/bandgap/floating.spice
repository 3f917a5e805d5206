* ---------------------------------------------------------------------------
* floating.spice     test stand-in leaving vref unconnected
* ---------------------------------------------------------------------------

.subckt bandgap vdd vss vref
Rleak  vdd  vss  100k
.ends
