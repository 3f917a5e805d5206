* ---------------------------------------------------------------------------
* cnt_self.spice     a subcircuit that places itself
* ---------------------------------------------------------------------------

.subckt cnt_self a vss
X1    a vss cnt_self
.ends cnt_self
