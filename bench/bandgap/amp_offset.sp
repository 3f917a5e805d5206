* amp_offset.sp     input offset of the bandgap amplifier alone
* ---------------------------------------------------------------------------

.param vdd = 3.3

* The amplifier with its pass device inverts from inp to vref, so vref
* goes back to inp to make a follower. The load draws the pass current of
* the bandgap at 27 C, so that the replica biases the amplifier as there.
Vdd    vdd   0     {vdd}
Vcm    inn   0     0.66
Xamp   vdd   0     vref  inn   vref  pg  nb  pb  ncas  pcas  bandgap_amp
Rload  vref  0     59k
Cload  vref  0     10p

* The amplifier has a zero-current state of its own, and the bandgap's
* start-up is not in this bench, so the solution starts from the
* regulating point of the bandgap at tt and 27 C.
.nodeset v(pg)=2.38 v(nb)=0.89 v(pb)=2.07 v(ncas)=1.97 v(pcas)=2.20
.nodeset v(vref)=0.66 v(xamp.tail)=1.86 v(xamp.x1)=2.58

.control
op
let offset_mv = (v(vref) - v(inn)) * 1000
print offset_mv
.endc

.end
