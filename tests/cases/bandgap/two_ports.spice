* ---------------------------------------------------------------------------
* two_ports.spice     test stand-in without a vref port
* ---------------------------------------------------------------------------

.subckt bandgap vdd vss
Rleak  vdd  vss  100k
.ends
