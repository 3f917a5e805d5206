* ---------------------------------------------------------------------------
* cnt_multiplier.spice     m= on a library subcircuit
* ---------------------------------------------------------------------------

.subckt cnt_multiplier a b vss
X1    a b vss cnt_inner m=2
.ends cnt_multiplier

.subckt cnt_inner a b vss
X1    a b vss vss npn13G2
.ends cnt_inner
