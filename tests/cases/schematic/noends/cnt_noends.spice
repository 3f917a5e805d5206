* ---------------------------------------------------------------------------
* cnt_noends.spice     a subcircuit cut short before .ends
* ---------------------------------------------------------------------------

.subckt cnt_noends a vss
X1    a a vss vss npn13G2
