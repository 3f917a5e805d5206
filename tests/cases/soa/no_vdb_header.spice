* ---------------------------------------------------------------------------
* no_vdb_header.spice     corner header that loads a card without VDB_MAX
* ---------------------------------------------------------------------------

.lib standin.lib no_vdb
.temp 27
.param vdd=3.3
