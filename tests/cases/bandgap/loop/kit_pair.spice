* ---------------------------------------------------------------------------
* kit_pair.spice     kit pass device and replica around an ideal amplifier
* ---------------------------------------------------------------------------
* The amplifier compares vref with 1.2 V and drives pg from 10 MOhm, so the
* pass device settles near 1.2 V on 100 kOhm and the bench load.

.subckt kit_amp vdd vss vref pg nb
XMP    vref  pg    vdd   vdd   sg13_hv_pmos w=20u l=2u ng=4
XMR    nb    pg    vdd   vdd   sg13_hv_pmos w=2u  l=2u ng=1
Rnb    nb    vss   200k
Vset   set   vss   1.2
Gamp   vss   pg    vref  set   10u
Ramp   pg    vdd   10meg
Camp   pg    vdd   10p
.ends kit_amp

.subckt bandgap vdd vss vref
XAMP   vdd   vss   vref  pg    nb    kit_amp
Rv     vref  vss   100k
.ends bandgap
