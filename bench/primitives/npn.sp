* npn.sp     delta-VBE of npn_array at 3 uA in each group
* ---------------------------------------------------------------------------

.param vdd = 3.3

Vdd   vdd  0    {vdd}
Vss   vss  0    0
I1    vdd  q1   3u
I2    vdd  q2   3u
Xdut  q1   q2   vss  npn_array

.control
op
let dvbe_mv = (v(q1) - v(q2)) * 1000
print dvbe_mv
.endc

.end
