* ---------------------------------------------------------------------------
* local_header.spice     corner header of stand-ins with local cards
* ---------------------------------------------------------------------------

.lib standin.lib local
.temp 27
.param vdd=3.3
