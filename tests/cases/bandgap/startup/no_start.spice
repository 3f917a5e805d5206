* ---------------------------------------------------------------------------
* no_start.spice     startup stand-in without the start-up instance
* ---------------------------------------------------------------------------

.include parts.spice

.subckt bandgap vdd vss vref
Xamp    vdd   vss   pg    nb    pb    ncas  pcas  amp    standin_amp
Xheld   vdd   vss   pg    nb    pb    ncas  pcas  r23    q2    amp  one  mode  standin_held
Xcore   core  q1    vss   mode  standin_core
Vone    one   vss   1
Vref    vref  vss   pwl(0 0 1u 0 3u 1.2)
.ends
