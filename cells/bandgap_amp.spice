* ---------------------------------------------------------------------------
* bandgap_amp.spice     folded-cascode amplifier with NMOS pass follower
* ---------------------------------------------------------------------------

.subckt bandgap_amp vdd vss inp inn vref pg nb pb pt ncas pcas

* ---- input pair and tail ----------------------------------------------------
* The pair's well sits on pw, a bias from ground, so that the tail does not
* follow the supply through the body effect. On pcas it did, and at 3.0 V
* and 125 C the pair ran out of drain-source headroom. On VDD the
* source-bulk voltage would exceed the 1.6 V of the model card. Devices
* longer than the model's 10 um are series stacks of equal devices, here
* and below.
XMT     tail  pt    vdd   vdd   sg13_hv_pmos w=4u   l=8u  ng=1
XM1     f1    inp   tail  pw    sg13_hv_pmos w=80u  l=5u  ng=8
XM2     f2    inn   tail  pw    sg13_hv_pmos w=80u  l=5u  ng=8

* ---- tail bias filter -------------------------------------------------------
* The tail's gate pt follows pb through about 1.9 MOhm of rhigh (sixteen
* 40 um segments in one meander) and holds about 0.15 pF to VDD, a pole
* near 560 kHz. Without it the bias follows the pass gate through the
* replica above the loop's crossover, and that second path kept the loop
* stable without XCC (COBRIL bandgap reference, section 6). The start-up
* cell shorts the resistor while it pulls the pass gate up. With 0.49 pF
* the tail lagged pb after the release, and Vref settled 2.2 us later at
* ss_wcs and 125 C.
XRT     pb    pt    vss   rhigh w=0.5u l=40u b=15
XCT     pt    vdd   cap_cmim w=10u l=10u

* ---- folding sinks and NMOS cascodes ----------------------------------------
XMS1_1  f1    nb    s1_1  vss   sg13_hv_nmos w=12u  l=8u  ng=2
XMS1_2  s1_1  nb    s1_2  vss   sg13_hv_nmos w=12u  l=8u  ng=2
XMS1_3  s1_2  nb    s1_3  vss   sg13_hv_nmos w=12u  l=8u  ng=2
XMS1_4  s1_3  nb    vss   vss   sg13_hv_nmos w=12u  l=8u  ng=2
XMS2_1  f2    nb    s2_1  vss   sg13_hv_nmos w=12u  l=8u  ng=2
XMS2_2  s2_1  nb    s2_2  vss   sg13_hv_nmos w=12u  l=8u  ng=2
XMS2_3  s2_2  nb    s2_3  vss   sg13_hv_nmos w=12u  l=8u  ng=2
XMS2_4  s2_3  nb    vss   vss   sg13_hv_nmos w=12u  l=8u  ng=2
XMC1    x1    ncas  f1    vss   sg13_hv_nmos w=4u   l=2u  ng=1
XMC2    pg    ncas  f2    vss   sg13_hv_nmos w=4u   l=2u  ng=1

* ---- PMOS cascoded load, wide-swing ---------------------------------------
* The cascodes are wide so that their saturation voltage is small, because
* at 125 C the load's source-gate voltage leaves little room for both.
XML1    y1    x1    vdd   vdd   sg13_hv_pmos w=40u  l=8u  ng=4
XML2    y2    x1    vdd   vdd   sg13_hv_pmos w=40u  l=8u  ng=4
XMK1    x1    pcas  y1    vdd   sg13_hv_pmos w=16u  l=2u  ng=2
XMK2    pg    pcas  y2    vdd   sg13_hv_pmos w=16u  l=2u  ng=2

* ---- pass follower and its replica ------------------------------------------
* Vref is a source, so its pole sits near gm/Cload, above the crossover for
* any pin load, and the pass gate is made the dominant pole. At its 10 uA
* the follower is in weak inversion at 20 or 40 um, so its gm and Vref's
* pole do not depend on the width, and at 20 um the pass gate's pole is
* set by XCC, a MIM capacitor, more than by the follower's gate. The
* replica keeps a tenth of the follower's width.
XMP     vdd   pg    vref  vss   sg13_hv_nmos w=20u  l=1u  ng=4
XMR     pr    pg    vref  vss   sg13_hv_nmos w=2u   l=1u  ng=1

* ---- bias from the replica --------------------------------------------------
* No bleed feeds the bias. With one, the amplifier biases itself from the
* zero state and starts the block without the start-up, so an open
* start-up would go unseen. The tail follows nb through XMBP, so that the
* folding sinks are up before the tail charges the folding nodes.
XMPR    pr    pr    vdd   vdd   sg13_hv_pmos w=2u   l=8u  ng=1
XMPN    nb    pr    vdd   vdd   sg13_hv_pmos w=2u   l=8u  ng=1
XMB     nb    nb    vss   vss   sg13_hv_nmos w=2u   l=8u  ng=1
XMBP    pb    nb    vss   vss   sg13_hv_nmos w=2u   l=8u  ng=1
XMPB    pb    pb    vdd   vdd   sg13_hv_pmos w=2u   l=8u  ng=1
* Two diodes (the upper one a stack) put ncas near 1.8 V and the folding
* nodes near 1 V, below the input pair's tail at every corner. With a
* 2 um upper diode the folding nodes sat near 0.6 V and the supply
* rejection fell by 3 to 12 dB at ff_bcs. ncas is fed from pr and carries no
* capacitor, so that it is up as soon as the pass follower conducts. Fed
* from pb with the 0.6 pF of the PMOS pass revision, it rose 2 us late at
* power-up, the cascodes stayed off, and nothing held the pass gate down.
XMBN    ncas  pr    vdd   vdd   sg13_hv_pmos w=1u   l=8u  ng=1
XMCN_1  ncas  ncas  cn1   vss   sg13_hv_nmos w=1u   l=10u ng=1
XMCN_2  cn1   ncas  ncs   vss   sg13_hv_nmos w=1u   l=10u ng=1
XMCN0   ncs   ncs   vss   vss   sg13_hv_nmos w=4u   l=4u  ng=1
* pcas splits the load's source-gate voltage between XML1 and XMK1, and
* that voltage is least at 125 C.
XMBK    pcas  nb    vss   vss   sg13_hv_nmos w=4u   l=8u  ng=1
XMKP    pcas  pcas  vdd   vdd   sg13_hv_pmos w=11u  l=10u ng=2

* ---- well of the input pair -------------------------------------------------
* Two diodes from ground put pw near 2.1 V, so that the well keeps 0.4 to
* 0.9 V above the tail and the tail does not follow the supply.
XMBW    pw    pr    vdd   vdd   sg13_hv_pmos w=1u   l=8u  ng=1
XMW1    pw    pw    pws   vss   sg13_hv_nmos w=1u   l=10u ng=1
XMW2    pws   pws   vss   vss   sg13_hv_nmos w=1u   l=10u ng=1

* ---- compensation -----------------------------------------------------------
* The pass gate is the dominant pole. The capacitor goes to vss because the
* follower copies the gate to Vref.
XCC     pg    vss   cap_cmim w=18u l=18u

.ends
