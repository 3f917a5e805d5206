* ---------------------------------------------------------------------------
* bandgap_startup.spice     start-up sense and pass-gate pull-up
* ---------------------------------------------------------------------------

.subckt bandgap_startup vdd vss q1 core vref pg pb pt

* ---- sense of the Q1 current ------------------------------------------------
* One unit for every four Q1 units, so that the copy, set with XRE, stays
* the same fraction of the Q1 current.
XQS_1   sc    q1    se    vss   npn13G2 Nx=1
XQS_2   sc    q1    se    vss   npn13G2 Nx=1
XQS_3   sc    q1    se    vss   npn13G2 Nx=1
XQS_4   sc    q1    se    vss   npn13G2 Nx=1
XQS_5   sc    q1    se    vss   npn13G2 Nx=1
XQS_6   sc    q1    se    vss   npn13G2 Nx=1
XQS_7   sc    q1    se    vss   npn13G2 Nx=1
XQS_8   sc    q1    se    vss   npn13G2 Nx=1
XQS_9   sc    q1    se    vss   npn13G2 Nx=1
XRE     se    vss   vss   rhigh w=0.5u l=28u b=0
XMSC    gpd   core  sc    vss   sg13_hv_nmos w=4u   l=1u  ng=1

* ---- threshold and clamps ---------------------------------------------------
* XMTH's gate sits on Vref, a low-impedance node. On q1 its 0.3 pF of
* gate capacitance to VDD coupled the supply into the core and cost 9 dB
* of supply rejection. The diodes hold gpd near 1.4 V while the core is
* off, so that the sense pulls it below the inverter's threshold within a
* few hundred ns; swinging to VDD, it released the pull-up only after Vref
* had passed 1.9 V. XMCL holds gpd near 0.3 V once the core is up, which
* keeps the sense out of saturation. It is fed from Vref, so that it sees
* about 1 V. From VDD its drain-source and gate-drain voltages reached the
* 3.0 V rating of the model card. XMTH is a stack of 32 devices for the
* same reason and the model's 10 um length limit.
XMTH_1  gpd   vref  th1   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_2  th1   vref  th2   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_3  th2   vref  th3   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_4  th3   vref  th4   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_5  th4   vref  th5   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_6  th5   vref  th6   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_7  th6   vref  th7   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_8  th7   vref  th8   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_9  th8   vref  th9   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_10 th9   vref  th10  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_11 th10  vref  th11  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_12 th11  vref  th12  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_13 th12  vref  th13  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_14 th13  vref  th14  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_15 th14  vref  th15  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_16 th15  vref  th16  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_17 th16  vref  th17  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_18 th17  vref  th18  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_19 th18  vref  th19  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_20 th19  vref  th20  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_21 th20  vref  th21  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_22 th21  vref  th22  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_23 th22  vref  th23  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_24 th23  vref  th24  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_25 th24  vref  th25  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_26 th25  vref  th26  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_27 th26  vref  th27  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_28 th27  vref  th28  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_29 th28  vref  th29  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_30 th29  vref  th30  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_31 th30  vref  th31  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMTH_32 th31  vref  vdd   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMCL    vref  core  gpd   vss   sg13_hv_nmos w=20u  l=0.5u ng=2
XMDC1   gpd   gpd   dc1   vss   sg13_hv_nmos w=1u   l=1u  ng=1
XMDC2   dc1   dc1   vss   vss   sg13_hv_nmos w=1u   l=1u  ng=1

* ---- inverter and pass-gate pull-up ----------------------------------------
* XMIP takes its bias from the amplifier, so it is off in the zero state
* and XMIN wins while gpd is high. The pull-up is the switch XMPU_1 at the
* pass gate under a chain of eleven long devices whose gates sit on Vref,
* about 0.3 uA in all at power-up, so that the pass gate rises at about
* 0.6 V/us and the sense releases it before Vref passes its level. The
* chain weakens as Vref rises. With four devices, Vref peaked at 1.65 V.
* With all twelve gates on gpu, the chain's inner nodes were held by
* leakage alone once the pull-up was off, and at -40 C the operating
* point failed in Newton, gmin and source stepping alike (3 of 40 tempco
* mismatch samples, the psrr bench at ss_wcs). With the gates on Vref the
* inner nodes sit at VDD through the chain, and no chain gate sees more
* than VDD - Vref at the operating point. The cascode XMINC keeps XMIN's
* drain near 1.3 V while the pull-up is off, so that neither device holds
* the whole supply. Its gate is on pb, which sits near VDD in the zero
* state, when the inverter must pull gpu down.
XMINC   gpu   pb    inc   vss   sg13_hv_nmos w=0.5u l=10u ng=1
XMIN    inc   gpd   vss   vss   sg13_hv_nmos w=1u   l=4u  ng=1
XMIP    gpu   pb    vdd   vdd   sg13_hv_pmos w=2u   l=2u  ng=1
* XMSW shorts the amplifier's tail filter while gpu is low, that is while
* the pull-up runs, so that the tail current follows pb during the start.
* Once the sense releases the pull-up, gpu goes to VDD and XMSW is off.
XMSW    pt    gpu   pb    vdd   sg13_hv_pmos w=1u   l=1u  ng=1
XMPU_1  pg    gpu   pu1   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMPU_2  pu1   vref  pu2   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMPU_3  pu2   vref  pu3   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMPU_4  pu3   vref  pu4   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMPU_5  pu4   vref  pu5   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMPU_6  pu5   vref  pu6   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMPU_7  pu6   vref  pu7   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMPU_8  pu7   vref  pu8   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMPU_9  pu8   vref  pu9   vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMPU_10 pu9   vref  pu10  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMPU_11 pu10  vref  pu11  vdd   sg13_hv_pmos w=0.5u l=10u ng=1
XMPU_12 pu11  vref  vdd   vdd   sg13_hv_pmos w=0.5u l=10u ng=1

.ends
