* ---------------------------------------------------------------------------
* standin.lib     stand-in model sections for the rating look-up
* ---------------------------------------------------------------------------

.lib no_vdb
.include standin/no_vdb.lib
.endl no_vdb

.lib conflict
.include standin/vdb_16.lib
.include standin/vdb_18.lib
.endl conflict

.lib local
.include standin/local.lib
.endl local
