* ---------------------------------------------------------------------------
* cnt_leaf.spice     one npn13G2 and a four-finger PMOS
* ---------------------------------------------------------------------------

.subckt cnt_leaf a b vss
X1    a b vss vss npn13G2
X2    a b vss vss sg13_lv_pmos
+     w=1u l=0.13u ng=4
.ends cnt_leaf
