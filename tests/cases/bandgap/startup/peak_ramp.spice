* ---------------------------------------------------------------------------
* peak_ramp.spice     startup stand-in, higher Vref peak after the ramp
* ---------------------------------------------------------------------------

.include parts.spice

.subckt bandgap vdd vss vref
Xamp    vdd   vss   pg    nb    pb    ncas  pcas  amp    standin_amp
Xstart  vdd   vss   q1    core  pg    mode  start standin_start
Xheld   vdd   vss   pg    nb    pb    ncas  pcas  r23    q2    amp  start  mode  standin_held
Xcore   core  q1    vss   mode  standin_core
Vramp   ramp  vss   pwl(0 0 1u 0 3u 1.55 5u 1.24)
Vforced forced vss  pwl(0 0 2u 1.45 4u 1.25)
Bref    vref  vss   v = v(mode) > 1.5 ? v(forced) : v(ramp)
.ends
