* ---------------------------------------------------------------------------
* bandgap_amp.spice     folded-cascode amplifier with pass device
* ---------------------------------------------------------------------------

.subckt bandgap_amp vdd vss inp inn vref pg nb pb ncas pcas

* ---- input pair and tail ----------------------------------------------------
* The pair's gm sets the supply rejection at 1 kHz with the compensation
* capacitor, and its area the offset.
XMT     tail  pb    vdd   vdd   sg13_hv_pmos w=4u   l=8u  ng=1
XM1     f1    inp   tail  vdd   sg13_hv_pmos w=80u  l=5u  ng=8
XM2     f2    inn   tail  vdd   sg13_hv_pmos w=80u  l=5u  ng=8

* ---- folding sinks and NMOS cascodes ----------------------------------------
XMS1    f1    nb    vss   vss   sg13_hv_nmos w=12u  l=32u ng=1
XMS2    f2    nb    vss   vss   sg13_hv_nmos w=12u  l=32u ng=1
XMC1    x1    ncas  f1    vss   sg13_hv_nmos w=4u   l=2u  ng=1
XMC2    pg    ncas  f2    vss   sg13_hv_nmos w=4u   l=2u  ng=1

* ---- PMOS cascoded load, wide-swing ---------------------------------------
XML1    y1    x1    vdd   vdd   sg13_hv_pmos w=40u  l=8u  ng=4
XML2    y2    x1    vdd   vdd   sg13_hv_pmos w=40u  l=8u  ng=4
XMK1    x1    pcas  y1    vdd   sg13_hv_pmos w=4u   l=2u  ng=1
XMK2    pg    pcas  y2    vdd   sg13_hv_pmos w=4u   l=2u  ng=1

* ---- pass device and its replica ------------------------------------------
XMP     vref  pg    vdd   vdd   sg13_hv_pmos w=20u  l=2u  ng=4
XMR     nb    pg    vdd   vdd   sg13_hv_pmos w=2u   l=2u  ng=1

* ---- bias from the replica --------------------------------------------------
* No bleed feeds nb. With one, the amplifier biases itself from the zero
* state and starts the block without the start-up, so an open start-up
* would go unseen. After an overshoot that turns the pass device off, the
* start-up sees the Q1 current fall and pulls the pass gate low again.
XMB     nb    nb    vss   vss   sg13_hv_nmos w=4u   l=16u ng=1
XMBP    pb    nb    vss   vss   sg13_hv_nmos w=4u   l=16u ng=1
XMPB    pb    pb    vdd   vdd   sg13_hv_pmos w=2u   l=8u  ng=1
* Two diodes put ncas near 2 V, so that the folding nodes sit near 1 V
* and the NMOS cascodes see at most about 2 V. With 2.5 V across them,
* avalanche current in the output cascode loads the pass gate, and the
* supply rejection falls to 53 dB at ff_bcs and 125 C. The capacitor keeps
* the high-impedance ncas node quiet; without it the block oscillates near
* 25 kHz.
XMBN    ncas  pb    vdd   vdd   sg13_hv_pmos w=1u   l=8u  ng=1
XMCN    ncas  ncas  ncs   vss   sg13_hv_nmos w=1u   l=20u ng=1
XMCN0   ncs   ncs   vss   vss   sg13_hv_nmos w=4u   l=4u  ng=1
XCN     ncas  vss   cap_cmim w=20u l=20u
XMBK    pcas  nb    vss   vss   sg13_hv_nmos w=2u   l=16u ng=1
XMKP    pcas  pcas  vdd   vdd   sg13_hv_pmos w=2u   l=10u ng=1

* ---- current-buffer compensation --------------------------------------------
* The crossover is set by the local loop through XCC, the output cascode and
* the pass gate. At 32 um the margin fell to 29 degrees, and below about
* 19 um the loop gain dips through 0 dB near 1 MHz, where the phase is low.
XCC     vref  f2    cap_cmim w=21u l=21u

.ends
