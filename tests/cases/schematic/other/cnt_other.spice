* ---------------------------------------------------------------------------
* cnt_other.spice     a file whose subcircuit has another name
* ---------------------------------------------------------------------------

.subckt cnt_renamed a vss
X1    a a vss vss npn13G2
.ends cnt_renamed
