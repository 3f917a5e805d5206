* ---------------------------------------------------------------------------
* flat_ripple.spice     test stand-in, vref follows vdd by 1e-3
* ---------------------------------------------------------------------------

.subckt bandgap vdd vss vref
Vnominal  nominal  vss   3.3
Vbase     base     vss   1.2
Eref      vref     base  vdd  nominal  1e-3
Rleak     vdd      vss   100k
.ends
