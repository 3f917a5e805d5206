* ---------------------------------------------------------------------------
* supply_fed.spice     test stand-in, 1.25 V fed from vdd
* ---------------------------------------------------------------------------

* The output source hangs from vdd, so the load current is drawn from the
* supply.

.subckt bandgap vdd vss vref
Vdrop  vdd   vref  2.05
Rleak  vdd   vss   100k
.ends
