* ---------------------------------------------------------------------------
* band_above.spice     startup stand-in, Vref bump of 1.01 % at 15 us
* ---------------------------------------------------------------------------

.include parts.spice

.subckt bandgap vdd vss vref
Xamp    vdd   vss   pg    nb    pb    ncas  pcas  amp    standin_amp
Xstart  vdd   vss   q1    core  pg    mode  start standin_start
Xheld   vdd   vss   pg    nb    pb    ncas  pcas  r23    q2    amp  start  mode  standin_held
Xcore   core  q1    vss   mode  standin_core
Vref    vref  vss   pwl(0 0 1u 0 3u 1.2 15u 1.2 15.5u 1.21212 16u 1.2 500u 1.2)
.ends
