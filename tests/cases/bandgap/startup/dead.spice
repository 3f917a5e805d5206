* ---------------------------------------------------------------------------
* dead.spice     startup stand-in, Vref held at 0 V
* ---------------------------------------------------------------------------

.include parts.spice

.subckt bandgap vdd vss vref
Xamp    vdd   vss   pg    nb    pb    ncas  pcas  amp    standin_amp
Xstart  vdd   vss   q1    core  pg    mode  start standin_start
Xheld   vdd   vss   pg    nb    pb    ncas  pcas  r23    q2    amp  start  mode  standin_held
Xcore   core  q1    vss   mode  standin_core
Rdead   vref  vss   1k
.ends
