* ---------------------------------------------------------------------------
* parts.spice     shared parts of the startup bench stand-ins
* ---------------------------------------------------------------------------
* Each held net is a 1 pF memory, so that it keeps the level that the bench
* set at t = 0. The mode net reads 1 after a start from all nets at 0 V with
* the supply at 0 V, 2 after a start from the forced rails with the supply
* at 3.3 V, and 0 after any other start.

* ---- amplifier nets ---------------------------------------------------------
* state reads 2 with x1 and pr high and ncs low, 1 with all three low
.subckt standin_amp vdd vss pg nb pb ncas pcas state
Cx1     x1     vss   1p
Rx1     x1     vss   1t
Cpr     pr     vss   1p
Rpr     pr     vss   1t
Cncs    ncs    vss   1p
Rncs    ncs    vss   1t
Bstate  state  vss   v = v(ncs) < 0.1 ? ((v(x1) > 3.2 && v(pr) > 3.2) ? 2 : ((v(x1) < 0.1 && v(pr) < 0.1) ? 1 : 0)) : 0
.ends

* ---- start-up nets ------------------------------------------------------------
* The sense VCE is a triangle from 2 us to 4 us, peaking at vce_ramp or
* vce_forced by mode. state reads 2 with gpd low and gpu high, 1 with both
* low.
.subckt standin_start vdd vss q1 core pg mode state vce_ramp=1 vce_forced=1
Cgpd    gpd    vss   1p
Rgpd    gpd    vss   1t
Cgpu    gpu    vss   1p
Rgpu    gpu    vss   1t
Bstate  state  vss   v = v(gpd) < 0.1 ? (v(gpu) > 3.2 ? 2 : (v(gpu) < 0.1 ? 1 : 0)) : 0
Vshape  shape  vss   pwl(0 0 2u 0 3u 1 4u 0)
Vse     se     vss   0.1
Bsc     sc     se    v = (v(mode) > 1.5 ? vce_forced : (v(mode) > 0.5 ? vce_ramp : 0)) * v(shape)
.ends

* ---- held nets and mode ---------------------------------------------------------
* The supply level at t = 0 is kept on vdd0 by a 1000 s time constant.
.subckt standin_held vdd vss pg nb pb ncas pcas r23 q2 amp start mode
Rvdd0   vdd    vdd0  1g
Cvdd0   vdd0   vss   1u
Cpg     pg     vss   1p
Rpg     pg     vss   1t
Cpb     pb     vss   1p
Rpb     pb     vss   1t
Cpcas   pcas   vss   1p
Rpcas   pcas   vss   1t
Cnb     nb     vss   1p
Rnb     nb     vss   1t
Cncas   ncas   vss   1p
Rncas   ncas   vss   1t
Cr23    r23    vss   1p
Rr23    r23    vss   1t
Cq2     q2     vss   1p
Rq2     q2     vss   1t
Blow    low    vss   v = (v(pg) < 0.1 && v(nb) < 0.1 && v(ncas) < 0.1 && v(r23) < 0.1 && v(q2) < 0.1 && v(start) > 0.5) ? 1 : 0
Bhigh   high   vss   v = (v(vdd0) > 3.2 && v(pb) > 3.2 && v(pcas) > 3.2 && v(amp) > 1.5 && v(start) > 1.5) ? 1 : 0
Bzero   zero   vss   v = (v(vdd0) < 0.1 && v(pb) < 0.1 && v(pcas) < 0.1 && v(amp) > 0.5 && v(amp) < 1.5 && v(start) < 1.5) ? 1 : 0
Bmode   mode   vss   v = v(low) > 0.5 ? (v(high) > 0.5 ? 2 : (v(zero) > 0.5 ? 1 : 0)) : 0
.ends

* ---- core and Q1 ---------------------------------------------------------------
* R1 is the 39-unit chain of the bandgap, and the sink sets its current by
* mode.
.subckt standin_core core q1 vss mode iramp=2u iforced=2u
Vbias   bias   vss   0.8
Rbias   bias   core  1k
Bsink   q1     vss   i = v(mode) > 1.5 ? iforced : (v(mode) > 0.5 ? iramp : 0)
XR1_1   core   r1_1   vss  rppd w=1u l=8u b=0
XR1_2   r1_1   r1_2   vss  rppd w=1u l=8u b=0
XR1_3   r1_2   r1_3   vss  rppd w=1u l=8u b=0
XR1_4   r1_3   r1_4   vss  rppd w=1u l=8u b=0
XR1_5   r1_4   r1_5   vss  rppd w=1u l=8u b=0
XR1_6   r1_5   r1_6   vss  rppd w=1u l=8u b=0
XR1_7   r1_6   r1_7   vss  rppd w=1u l=8u b=0
XR1_8   r1_7   r1_8   vss  rppd w=1u l=8u b=0
XR1_9   r1_8   r1_9   vss  rppd w=1u l=8u b=0
XR1_10  r1_9   r1_10  vss  rppd w=1u l=8u b=0
XR1_11  r1_10  r1_11  vss  rppd w=1u l=8u b=0
XR1_12  r1_11  r1_12  vss  rppd w=1u l=8u b=0
XR1_13  r1_12  r1_13  vss  rppd w=1u l=8u b=0
XR1_14  r1_13  r1_14  vss  rppd w=1u l=8u b=0
XR1_15  r1_14  r1_15  vss  rppd w=1u l=8u b=0
XR1_16  r1_15  r1_16  vss  rppd w=1u l=8u b=0
XR1_17  r1_16  r1_17  vss  rppd w=1u l=8u b=0
XR1_18  r1_17  r1_18  vss  rppd w=1u l=8u b=0
XR1_19  r1_18  r1_19  vss  rppd w=1u l=8u b=0
XR1_20  r1_19  r1_20  vss  rppd w=1u l=8u b=0
XR1_21  r1_20  r1_21  vss  rppd w=1u l=8u b=0
XR1_22  r1_21  r1_22  vss  rppd w=1u l=8u b=0
XR1_23  r1_22  r1_23  vss  rppd w=1u l=8u b=0
XR1_24  r1_23  r1_24  vss  rppd w=1u l=8u b=0
XR1_25  r1_24  r1_25  vss  rppd w=1u l=8u b=0
XR1_26  r1_25  r1_26  vss  rppd w=1u l=8u b=0
XR1_27  r1_26  r1_27  vss  rppd w=1u l=8u b=0
XR1_28  r1_27  r1_28  vss  rppd w=1u l=8u b=0
XR1_29  r1_28  r1_29  vss  rppd w=1u l=8u b=0
XR1_30  r1_29  r1_30  vss  rppd w=1u l=8u b=0
XR1_31  r1_30  r1_31  vss  rppd w=1u l=8u b=0
XR1_32  r1_31  r1_32  vss  rppd w=1u l=8u b=0
XR1_33  r1_32  r1_33  vss  rppd w=1u l=8u b=0
XR1_34  r1_33  r1_34  vss  rppd w=1u l=8u b=0
XR1_35  r1_34  r1_35  vss  rppd w=1u l=8u b=0
XR1_36  r1_35  r1_36  vss  rppd w=1u l=8u b=0
XR1_37  r1_36  r1_37  vss  rppd w=1u l=8u b=0
XR1_38  r1_37  r1_38  vss  rppd w=1u l=8u b=0
XR1_39  r1_38  q1     vss  rppd w=1u l=8u b=0
.ends
