* rppd.sp     ratio of the two rppd_array groups at 10 uA each
* ---------------------------------------------------------------------------
* The default array holds eight units in each group, so the nominal ratio
* of the group voltages is one.

Vss   vss  0    0
Ia    vss  a_p  10u
Ib    vss  b_p  10u
Xdut  a_p  vss  b_p  vss  vss  rppd_array

.control
op
let ratio_err_pct = (v(a_p) / v(b_p) - 1) * 100
print ratio_err_pct
.endc

.end
