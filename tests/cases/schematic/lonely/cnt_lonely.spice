* ---------------------------------------------------------------------------
* cnt_lonely.spice     a subcircuit placed but found nowhere
* ---------------------------------------------------------------------------

.subckt cnt_lonely a vss
X1    a vss cnt_absent
.ends cnt_lonely
