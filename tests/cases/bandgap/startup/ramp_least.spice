* ---------------------------------------------------------------------------
* ramp_least.spice     startup stand-in, less Q1 current after the ramp
* ---------------------------------------------------------------------------

.include parts.spice

.subckt bandgap vdd vss vref
Xamp    vdd   vss   pg    nb    pb    ncas  pcas  amp    standin_amp
Xstart  vdd   vss   q1    core  pg    mode  start standin_start  vce_ramp=0.9 vce_forced=1.1
Xheld   vdd   vss   pg    nb    pb    ncas  pcas  r23    q2    amp  start  mode  standin_held
Xcore   core  q1    vss   mode  standin_core  iramp=1.5u iforced=2.5u
Vref    vref  vss   pwl(0 0 1u 0 3u 1.2)
.ends
