* ---------------------------------------------------------------------------
* drift.spice     startup stand-in, Vref rising 1 mV/us without end
* ---------------------------------------------------------------------------

.include parts.spice

.subckt bandgap vdd vss vref
Xamp    vdd   vss   pg    nb    pb    ncas  pcas  amp    standin_amp
Xstart  vdd   vss   q1    core  pg    mode  start standin_start
Xheld   vdd   vss   pg    nb    pb    ncas  pcas  r23    q2    amp  start  mode  standin_held
Xcore   core  q1    vss   mode  standin_core
Vref    vref  vss   pwl(0 0 1u 1.001 60u 1.06)
.ends
