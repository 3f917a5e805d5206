* ---------------------------------------------------------------------------
* empty.spice     a cell with resistors only
* ---------------------------------------------------------------------------
.subckt empty a b
XR1   a b b  rppd w=1u l=8u b=0
.ends
