* ---------------------------------------------------------------------------
* bandgap_startup.spice     start-up sense and pass-gate pull-down
* ---------------------------------------------------------------------------

.subckt bandgap_startup vdd vss q1 core pg

* ---- sense of the Q1 current ------------------------------------------------
* One unit for every four Q1 units, so that the copy, set with XRE, stays
* the same fraction of the Q1 current.
XQS_1   sc    q1    se    vss   npn13G2 Nx=1 selft=0
XQS_2   sc    q1    se    vss   npn13G2 Nx=1 selft=0
XQS_3   sc    q1    se    vss   npn13G2 Nx=1 selft=0
XQS_4   sc    q1    se    vss   npn13G2 Nx=1 selft=0
XQS_5   sc    q1    se    vss   npn13G2 Nx=1 selft=0
XQS_6   sc    q1    se    vss   npn13G2 Nx=1 selft=0
XQS_7   sc    q1    se    vss   npn13G2 Nx=1 selft=0
XQS_8   sc    q1    se    vss   npn13G2 Nx=1 selft=0
XQS_9   sc    q1    se    vss   npn13G2 Nx=1 selft=0
XRE     se    vss   vss   rhigh w=0.5u l=28u b=0
XMSC    gpd   core  sc    vss   sg13_hv_nmos w=4u   l=1u  ng=1

* ---- threshold, clamp and pull-down ---------------------------------------
XMTH    gpd   q1    vdd   vdd   sg13_hv_pmos w=0.5u l=320u ng=1
XMCL    vdd   q1    gpd   vss   sg13_hv_nmos w=20u  l=0.5u ng=2
XMPD    pg    gpd   vss   vss   sg13_hv_nmos w=0.5u l=8u  ng=1

.ends
