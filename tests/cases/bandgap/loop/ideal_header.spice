* ---------------------------------------------------------------------------
* ideal_header.spice     corner header for loops of ideal elements
* ---------------------------------------------------------------------------

.option seed=1 reltol=1e-5
.temp 27
.param vdd=3.3
