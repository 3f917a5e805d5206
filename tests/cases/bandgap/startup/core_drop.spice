* ---------------------------------------------------------------------------
* core_drop.spice     startup stand-in, Q1 current gone from 25 to 45 us
* ---------------------------------------------------------------------------
* After the ramp, Bback returns the sink's 2 uA into the Q1 node from 25 to
* 45 us, so no current flows in R1 then. Its edges take 1 us, because a
* step rings in the R1 chain and reads below zero.

.include parts.spice

.subckt bandgap vdd vss vref
Xamp    vdd   vss   pg    nb    pb    ncas  pcas  amp    standin_amp
Xstart  vdd   vss   q1    core  pg    mode  start standin_start
Xheld   vdd   vss   pg    nb    pb    ncas  pcas  r23    q2    amp  start  mode  standin_held
Xcore   core  q1    vss   mode  standin_core
Vdrop   drop  vss   pwl(0 0 24u 0 25u 1 45u 1 46u 0)
Bback   vss   q1    i = (v(mode) > 0.5 && v(mode) < 1.5) ? 2u * v(drop) : 0
Vref    vref  vss   pwl(0 0 1u 0 3u 1.2)
.ends
