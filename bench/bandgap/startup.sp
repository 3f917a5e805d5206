* startup.sp     supply ramp and forced zero state of the bandgap
* ---------------------------------------------------------------------------

.param vdd      = 3.3
.param r1_units = 39

* The .ic lines apply to both transients, so their levels follow forced,
* which alterparam switches between the runs. With forced = 0 the supply
* ramps from 0 V and every held net starts at 0 V. With forced = 1 the
* supply starts at vdd and each gate net at its own off rail.
.param forced   = 0
.param vstart   = {forced * vdd}

Vdd    vdd   0     pwl(0 {vstart} 1u {vdd})
Xdut   vdd   0     vref  bandgap
Cload  vref  0     10p
Rload  vref  0     1meg

* ---- held nets at t = 0 -----------------------------------------------------
* Without uic the levels hold only for the initial solution. An NMOS gate
* held at VDD would turn its sink on and start the block by itself. The
* pass gate drives an NMOS follower, so it is held at VSS. The Q2 node is
* held with the other core nodes.
.ic v(xdut.pb)={vstart}  v(xdut.pcas)={vstart}  v(xdut.xamp.pr)={vstart}
.ic v(xdut.xamp.x1)={vstart}  v(xdut.xstart.gpu)={vstart}
.ic v(xdut.pg)=0  v(xdut.nb)=0  v(xdut.ncas)=0  v(xdut.xamp.ncs)=0  v(xdut.xstart.gpd)=0
.ic v(xdut.xamp.pw)=0  v(xdut.xamp.pws)=0
.ic v(xdut.core)=0  v(xdut.q1)=0  v(xdut.q2)=0  v(xdut.r23)=0

* ---- Q1 branch current --------------------------------------------------------
* Devices are renumbered in layout runs, so the current is read from node
* voltages. One R1 unit, held at the middle of the chain with its share of
* the core-to-Q1 drop, carries the R1 current.
Bupper  r1up   0      v = (v(xdut.core) + v(xdut.q1)) / 2 + (v(xdut.core) - v(xdut.q1)) / (2 * r1_units)
Blower  r1low  0      v = (v(xdut.core) + v(xdut.q1)) / 2 - (v(xdut.core) - v(xdut.q1)) / (2 * r1_units)
Vr1     r1up   r1in   0
XR1     r1in   r1low  0     rppd w=1u l=8u b=0

.control
* The ramp run lasts 60 us, three times the settling limit, so that a slow
* drift shows as a late exit from the band instead of moving the final
* value. The forced run needs only its current from 20 us and its peaks,
* and a short window keeps an oscillating block to about a minute a run.
* vref_end_v and vref_peak_v are printed once for each run, and each
* value is held to its row.

* ---- supply ramp
tran 20n 60u 0 100n
set ramp = $curplot
meas tran vref_final find v(vref) at=60u
let band = abs(v(vref) / vref_final - 1)
meas tran t_band when band=0.01 cross=last
* Vref can enter the band before the ramp ends.
let settle_us = max((t_band - 1u) * 1e6, 0)
meas tran i_ramp min i(vr1) from=20u to=60u
let vce = v(xdut.xstart.sc) - v(xdut.xstart.se)
let vce_ramp_v = vecmax(vce)
let icore_ramp_ua = i_ramp * 1e6
let vref_end_v = vref_final
let vref_peak_v = vecmax(v(vref))
let idd_peak_ua = vecmax(-i(vdd)) * 1e6
print settle_us icore_ramp_ua vce_ramp_v vref_end_v vref_peak_v idd_peak_ua

* ---- forced zero state
alterparam forced = 1
reset
tran 20n 25u 0 100n
meas tran i_forced min i(vr1) from=20u to=25u
meas tran vref_last find v(vref) at=25u
let vce = v(xdut.xstart.sc) - v(xdut.xstart.se)
let vce_forced_v = vecmax(vce)
let icore_forced_ua = i_forced * 1e6
let vref_end_v = vref_last
let vref_peak_v = vecmax(v(vref))
let idd_peak_ua = vecmax(-i(vdd)) * 1e6
print icore_forced_ua vce_forced_v vref_end_v vref_peak_v idd_peak_ua

* ---- both runs
let icore_min_ua = min({$ramp}.icore_ramp_ua, icore_forced_ua)
let vce_peak_v = max({$ramp}.vce_ramp_v, vce_forced_v)
print icore_min_ua vce_peak_v
.endc

.end
