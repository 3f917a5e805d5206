* dc.sp     reference voltage and supply current of the bandgap
* ---------------------------------------------------------------------------

.param vdd = 3.3

Vdd    vdd   0     {vdd}
Xdut   vdd   0     vref  bandgap
Cload  vref  0     10p
Rload  vref  0     1meg

* The operating point is the end of a 20 us start-up from the zero state,
* because Newton meets a NaN in the npn13G2 self-heating network.
.control
optran 0 0 0 10n 20u 0
op
let idd_ua = -i(vdd) * 1e6
print vref idd_ua
.endc

.end
