* ---------------------------------------------------------------------------
* no_nets.spice     startup stand-in without the probed nets
* ---------------------------------------------------------------------------

.subckt bandgap vdd vss vref
Vref    vref  vss   pwl(0 0 1u 0 3u 1.2)
Rleak   vdd   vss   100k
.ends
