* ---------------------------------------------------------------------------
* cnt_unknown.spice     a device of no kit on this machine
* ---------------------------------------------------------------------------

.subckt cnt_unknown a vss
X1    a a vss vss nfet_nokit w=1u l=1u
.ends cnt_unknown
