* ---------------------------------------------------------------------------
* zero_state.spice     startup stand-in, no Q1 current after the forced start
* ---------------------------------------------------------------------------

.include parts.spice

.subckt bandgap vdd vss vref
Xamp    vdd   vss   pg    nb    pb    ncas  pcas  amp    standin_amp
Xstart  vdd   vss   q1    core  pg    mode  start standin_start
Xheld   vdd   vss   pg    nb    pb    ncas  pcas  r23    q2    amp  start  mode  standin_held
Xcore   core  q1    vss   mode  standin_core  iramp=2u iforced=0
Vref    vref  vss   pwl(0 0 1u 0 3u 1.2)
.ends
