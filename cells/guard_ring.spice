* ---------------------------------------------------------------------------
* guard_ring.spice     closed pSD substrate ring tied to its port
* ---------------------------------------------------------------------------
* The ring holds no device. Its tie diffusion is a wire to the substrate.

.subckt guard_ring vss
.ends guard_ring
