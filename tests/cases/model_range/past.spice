* ---------------------------------------------------------------------------
* past.spice     devices just outside the card's ranges
* ---------------------------------------------------------------------------
.subckt past d g s b
XN1   d g s b  sg13_hv_nmos w=1u   l=0.44u  ng=1
XN2   d g s b  sg13_hv_nmos w=1u   l=10.01u ng=1
XP1   d g s b  sg13_hv_pmos w=1u   l=0.39u  ng=1
XP2   d g s b  sg13_hv_pmos w=10.1u l=1u    ng=1
XP3   d g s b  sg13_hv_pmos w=0.58u l=1u    ng=2
XQ1   d g s b  npn13G2 Nx=11
XQ2   d g s b  npn13G2 Nx=1 selft=0
.ends
