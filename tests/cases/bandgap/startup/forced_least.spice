* ---------------------------------------------------------------------------
* forced_least.spice     startup stand-in, less Q1 current after the forced start
* ---------------------------------------------------------------------------

.include parts.spice

.subckt bandgap vdd vss vref
Xamp    vdd   vss   pg    nb    pb    ncas  pcas  amp    standin_amp
Xstart  vdd   vss   q1    core  pg    mode  start standin_start  vce_ramp=1.1 vce_forced=0.9
Xheld   vdd   vss   pg    nb    pb    ncas  pcas  r23    q2    amp  start  mode  standin_held
Xcore   core  q1    vss   mode  standin_core  iramp=2.5u iforced=1.5u
Vref    vref  vss   pwl(0 0 1u 0 3u 1.2)
.ends
