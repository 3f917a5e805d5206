* ---------------------------------------------------------------------------
* edges.spice     devices on the edges of the card's ranges
* ---------------------------------------------------------------------------
.subckt edges d g s b
XN1   d g s b  sg13_hv_nmos w=0.3u l=0.45u ng=1
XN2   d g s b  sg13_hv_nmos w=10u  l=10u   ng=1
XP1   d g s b  sg13_hv_pmos w=20u  l=0.4u  ng=2
XP2   d g s b  sg13_hv_pmos w=1u   l=1e-5  ng=1
XQ1   d g s b  npn13G2 Nx=10
XQ2   d g s b  npn13G2
XR1   d g b    rppd w=1u l=8u b=0
.ends
