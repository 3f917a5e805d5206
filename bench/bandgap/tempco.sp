* tempco.sp     box-method temperature coefficient of the bandgap
* ---------------------------------------------------------------------------

.param vdd = 3.3

Vdd    vdd   0     {vdd}
Xdut   vdd   0     vref  bandgap
Cload  vref  0     10p
Rload  vref  0     1meg

* bench/bandgap/tempco.tcl seeds the sweep with the power-up operating
* point. The first point skips the plain Newton iteration, which meets a
* NaN in the npn13G2 self-heating network.
.control
option noopiter
dc temp -40 125 5
let count = length(v(vref))
let vmin = minimum(v(vref))
let vmax = maximum(v(vref))
let tc_ppm = (vmax - vmin) / (mean(v(vref)) * 165) * 1e6
print count vmin vmax tc_ppm
.endc

.end
