* ---------------------------------------------------------------------------
* npn_array.spice     garbled copy: an emitter count that is no whole number
* ---------------------------------------------------------------------------

.subckt npn_array q1 q2 vss
XQ1_0    q1  q1  vss vss npn13G2 Nx=1
XQ2_0    q2  q2  vss vss npn13G2 Nx=1
XD0      vss vss vss vss npn13G2 Nx=1.5
.ends npn_array
