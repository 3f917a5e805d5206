* ---------------------------------------------------------------------------
* cnt_mixed.spice     kit devices at two levels, for a hand count
* ---------------------------------------------------------------------------
* npn13G2: 2 + 2 x 1 = 4 emitters. MOS: 2 x 3 + 1 + 2 x 4 = 15 gates.

.subckt cnt_mixed a b vss
X1    a b vss vss npn13G2 Nx=2
X2    a b vss vss sg13_lv_nmos w=1u l=0.13u ng=2 m=3
X3    a b vss vss sg13_hv_pmos w=1u l=0.45u
X4    a b vss cnt_leaf
X5    a b vss cnt_leaf
.ends cnt_mixed
