* ---------------------------------------------------------------------------
* guard_ring.spice     closed pSD substrate ring tied to its port
* ---------------------------------------------------------------------------

.subckt guard_ring vss
XT1 vss vss ptap1
.ends guard_ring
