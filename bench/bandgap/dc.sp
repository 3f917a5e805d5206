* dc.sp     reference voltage and supply current of the bandgap
* ---------------------------------------------------------------------------

.param vdd = 3.3

Vdd    vdd   0     {vdd}
Xdut   vdd   0     vref  bandgap
Cload  vref  0     10p
Rload  vref  0     1meg

.control
op
let idd_ua = -i(vdd) * 1e6
print vref idd_ua
.endc

.end
