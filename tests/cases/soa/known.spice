* ---------------------------------------------------------------------------
* known.spice     kit devices held at fixed terminal voltages
* ---------------------------------------------------------------------------
* Ideal sources set every terminal, so each voltage is known exactly. The
* HV NMOS sits one level down, with its drain on a net local to stage.

.subckt stage d g s
Vmid   mid   s     2.5
Rmid   mid   d     1k
XM1    mid   g     s     s     sg13_hv_nmos w=1u l=1u
.ends stage

.subckt bandgap vdd vss vref
Vg     ng    vss   1.0
Xamp   nd    ng    vss   stage
Vpd    pd    vss   1.5
Vpg    pg    vss   2.0
XM2    pd    pg    vdd   vdd   sg13_hv_pmos w=1u l=1u
Vc     nc    vss   2.0
Vb     nb    vss   0.6
XQ1    nc    nb    vss   vss   npn13G2 Nx=1
Rv     vref  vss   10k
.ends bandgap
