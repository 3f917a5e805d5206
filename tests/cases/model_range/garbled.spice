* ---------------------------------------------------------------------------
* garbled.spice     sizes that are no numbers
* ---------------------------------------------------------------------------
.subckt garbled d g s b
XN1   d g s b  sg13_hv_nmos w=1u l=abc ng=1
XN2   d g s b  sg13_hv_nmos w=1u l=1u  ng=0
XN3   d g s b  sg13_hv_nmos l=1u
.ends
