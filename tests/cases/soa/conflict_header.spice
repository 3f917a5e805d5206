* ---------------------------------------------------------------------------
* conflict_header.spice     corner header with two VDB_MAX values
* ---------------------------------------------------------------------------

.lib standin.lib conflict
.temp 27
.param vdd=3.3
