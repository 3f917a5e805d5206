* ---------------------------------------------------------------------------
* ground_fed.spice     test stand-in, 1.25 V fed from vss
* ---------------------------------------------------------------------------

.subckt bandgap vdd vss vref
Vout   vref  vss  1.25
Rleak  vdd   vss  100k
.ends
