* psrr.sp     supply rejection of the bandgap at 1 kHz
* ---------------------------------------------------------------------------

.param vdd = 3.3

Vdd    vdd   0     dc {vdd} ac 1
Xdut   vdd   0     vref  bandgap
Cload  vref  0     10p
Rload  vref  0     1meg

* The operating point is the end of a 20 us start-up from the zero state,
* because Newton meets a NaN in the npn13G2 self-heating network.
.control
optran 0 0 0 10n 20u 0
ac dec 20 10 1meg
meas ac gain_1k find vdb(vref) at=1k
let psrr_1k_db = -gain_1k
print psrr_1k_db
.endc

.end
