* amp_offset.sp     input offset of the bandgap amplifier alone
* ---------------------------------------------------------------------------

.param vdd = 3.3

* The amplifier with its pass follower does not invert from inp to vref,
* so vref goes back to inn to make a follower. The load draws the pass
* and replica current of the bandgap at tt and 27 C (10.7 uA), so that
* the replica biases the amplifier as there.
Vdd    vdd   0     {vdd}
Vcm    inp   0     0.66
Xamp   vdd   0     inp   vref  vref  pg  nb  pb  pt  ncas  pcas  bandgap_amp
Rload  vref  0     61k
Cload  vref  0     10p

* The amplifier has a zero-current state of its own, and the bandgap's
* start-up is not in this bench, so the solution starts from the
* regulating point of the bandgap at tt and 27 C, with the pass gate one
* gate-source drop above this bench's vref.
.nodeset v(pg)=1.59 v(nb)=0.85 v(pb)=2.15 v(pt)=2.15 v(ncas)=1.87 v(pcas)=2.27
.nodeset v(vref)=0.66 v(xamp.pr)=2.16 v(xamp.tail)=1.89 v(xamp.x1)=2.60

.control
op
let offset_mv = (v(vref) - v(inp)) * 1000
print offset_mv
.endc

.end
