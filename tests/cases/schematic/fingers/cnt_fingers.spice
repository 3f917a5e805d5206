* ---------------------------------------------------------------------------
* cnt_fingers.spice     a finger count that is no whole number
* ---------------------------------------------------------------------------

.subckt cnt_fingers a vss
X1    a a vss vss sg13_lv_nmos w=1u l=0.13u ng=two
.ends cnt_fingers
