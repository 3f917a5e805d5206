* ---------------------------------------------------------------------------
* settle_rc.spice     startup stand-in, Vref settling through an RC
* ---------------------------------------------------------------------------

* The step reaches vref through 250 kOhm against the bench load, so Vref
* settles at 1.5 * 1meg / 1.25meg = 1.2 V with tau = 200k * 10p = 2 us.

.include parts.spice

.subckt bandgap vdd vss vref
Xamp    vdd   vss   pg    nb    pb    ncas  pcas  amp    standin_amp
Xstart  vdd   vss   q1    core  pg    mode  start standin_start
Xheld   vdd   vss   pg    nb    pb    ncas  pcas  r23    q2    amp  start  mode  standin_held
Xcore   core  q1    vss   mode  standin_core
Vstep   step  vss   pwl(0 0 1u 0 1.001u 1.5)
Rstep   step  vref  250k
.ends
