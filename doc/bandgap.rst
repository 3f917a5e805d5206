==========================
COBRIL bandgap reference
==========================

1 Circuit
=========

The reference is a two-branch bandgap core on the npn_array cell, closed by
a folded-cascode amplifier that drives a PMOS pass device. Q1 (four units)
and Q2 (32 units) are diode-connected. The core node feeds Q1 through R1
and Q2 through R3 and R2, so the amplifier forces the Q1 node and the R2/R3
junction to one voltage and the PTAT current ΔVBE/R2 flows in both
branches. R4 and R5 scale the core voltage up to Vref. Every resistor is a
series chain of rppd units of w = 1 um and l = 8 um (about 2.1 kOhm each),
with the unit counts of the sizing study. The schematic is held to the
specification before layout, so every figure below is a schematic figure.

The R2/R3 junction goes to the non-inverting input of the first stage,
because the pass device inverts once more. The amplifier's tail and folding
sinks are fed from a replica of the pass device, so the block has a
zero-current state. The start-up copies the Q1 current with an npn13G2
whose base sits on the Q1 node, and while that copy is below the current of
a long PMOS, an NMOS pulls the pass gate low. Compensation is by current
buffer, with a 1.5 pF MIM capacitor from Vref into the source of the output
branch's NMOS cascode.

1.1 Ports
---------

The ports are listed in schematic order.

======  ============================================================
port    function
======  ============================================================
vdd     supply, 3.0 to 3.6 V
vss     ground, emitters and substrate
vref    reference output, loaded with 10 pF and 1 MOhm in the benches
======  ============================================================

1.2 Named nets
--------------

The benches probe the nets below, and the layout will label them.

======  ============================================================
net     meaning
======  ============================================================
core    core node, top of R1, R3 and R5
q1      Q1 collector and base, inverting input
q2      Q2 collector and base
r23     R2/R3 junction, non-inverting input
pg      pass gate, amplifier output
nb      NMOS bias from the pass replica
pb      PMOS tail bias
ncas    NMOS cascode bias
pcas    PMOS cascode bias
======  ============================================================

2 Devices
=========

The resistors and bipolars of the core are given in units.

======  ==================  =========  =================================
name    device              count      between
======  ==================  =========  =================================
Q1      npn13G2, Nx = 1     4          q1 and vss, in npn_array
Q2      npn13G2, Nx = 1     32         q2 and vss, in npn_array
R1      rppd 1 x 8 um       33         core and q1
R2      rppd 1 x 8 um       9          r23 and q2
R3      rppd 1 x 8 um       33         core and r23
R4      rppd 1 x 8 um       18         vref and core
R5      rppd 1 x 8 um       96         core and vss
======  ==================  =========  =================================

The amplifier uses sg13_hv MOS devices and MIM capacitors only. W is the
total width over all fingers.

======  ====  =======  ======  ====  ==========================================
name    type  W (um)   L (um)  ng    role
======  ====  =======  ======  ====  ==========================================
XMT     pmos  4        8       1     tail
XM1/2   pmos  80       5       8     input pair
XMS1/2  nmos  12       32      1     folding sinks
XMC1/2  nmos  4        2       1     NMOS cascodes
XML1/2  pmos  40       8       4     cascoded load
XMK1/2  pmos  4        2       1     load cascodes
XMP     pmos  20       2       4     pass device
XMR     pmos  2        2       1     pass replica, feeds nb
XMBL    pmos  0.5      160     1     bleed into nb
XMB     nmos  4        16      1     nb diode
XMBP    nmos  4        16      1     pb current
XMPB    pmos  2        8       1     pb diode
XMBN    pmos  1        8       1     ncas current
XMCN    nmos  1        20      1     upper ncas diode
XMCN0   nmos  4        4       1     lower ncas diode
XCN     cmim  20 x 20                ncas decoupling
XMBK    nmos  2        16      1     pcas current
XMKP    pmos  2        10      1     pcas diode
XCC     cmim  32 x 32                compensation
======  ====  =======  ======  ====  ==========================================

The start-up is listed below.

======  =======  =======  ======  ====  ======================================
name    type     W (um)   L (um)  ng    role
======  =======  =======  ======  ====  ======================================
XQS     npn13G2  Nx = 1                 sense, base on q1
XRE     rhigh    0.5      28            sense emitter degeneration
XMSC    nmos     4        1       1     cascode above the sense collector
XMTH    pmos     0.5      320     1     threshold current
XMCL    nmos     20       0.5     2     clamp of the pull-down gate
XMPD    nmos     0.5      8       1     pass-gate pull-down
======  =======  =======  ======  ====  ======================================

Two choices differ from a first reading of the plan. The ncas bias is two
stacked diodes, so the folding nodes sit near 1.1 V and the NMOS cascodes
see at most about 2 V. With a single diode they saw 2.5 V at ff_bcs and
125 C, avalanche current in the output cascode loaded the pass gate, and
the supply rejection fell to 53 dB there. The capacitor on ncas keeps that
high-impedance node quiet. Without it a start-up transient oscillated near
25 kHz at tt. The input pair, sinks and loads are sized for the offset of
section 4.3.

3 Operating point
=================

The operating point below is at tt, 27 C and 3.3 V with the bench load.

==============================  ==========
quantity                        value
==============================  ==========
Vref                            1.2397 V
core node                       0.8585 V
Q1 node and R2/R3 junction      0.6566 V
Q2 node                         0.6016 V
pass gate                       2.379 V
pass current                    11.2 uA
Q1 branch current               2.88 uA
tail current                    2.83 uA
sink current (each)             2.27 uA
replica current                 1.16 uA
bleed current                   0.29 uA
start-up draw                   0.27 uA
pull-down current               0.07 pA
supply current                  20.3 uA
==============================  ==========

Over the 15 corner and temperature cases of section 4, the pull-down
carries at most 0.06 nA at the operating point, and the start-up draws
0.17 to 0.49 uA. The start-up current is the sense copy of the Q1 current,
set by the emitter resistor. With a 24 um resistor it reached 0.52 uA at
ff_bcs and 125 C, so the resistor was lengthened to 28 um. The copy then
exceeds the threshold current by 1.8 times at ff_bcs and -40 C and by 3.2
times at tt and 27 C. The sense npn13G2 sits at 0.05 to 0.2 V of VCE at the
operating point, because it is saturated while the copy exceeds the
threshold current.

4 Figures
=========

4.1 Corners
-----------

The figures below come from the sign-off run of this revision
(``signoff run signoff/bandgap.toml``, 2026-12-25), on the schematic. Vref
and tc are at 27 C, and the supply current and PSRR at -40, 27 and 125 C.

========  ====  =========  ==========  ==================  ==================
corner    VDD   Vref (V)   tc (ppm/K)  Idd (uA)            PSRR 1 kHz (dB)
========  ====  =========  ==========  ==================  ==================
tt        3.3   1.2397     8.64        19.0 / 20.3 / 22.4  77.7 / 76.7 / 75.6
ss_wcs    3.0   1.2463     19.50       17.2 / 18.4 / 20.3  76.9 / 76.1 / 74.4
ff_bcs    3.6   1.2356     13.91       21.2 / 22.6 / 24.8  78.6 / 77.3 / 75.7
sf        3.3   1.2397     8.59        19.1 / 20.4 / 22.4  77.2 / 76.2 / 74.9
fs        3.3   1.2397     8.67        18.9 / 20.3 / 22.3  78.2 / 77.3 / 76.2
========  ====  =========  ==========  ==================  ==================

Every binding row that these benches measure is met on the schematic at
every corner and temperature: Vref within 1.18 to 1.30 V, tc at most
50 ppm/K, Idd at most 40 uA and PSRR at least 60 dB. Phase margin, settling
and the zero-current state have no bench yet.

4.2 Mismatch
------------

The same run took 40 mismatch samples at tt with fixed seeds. The results
are summarized below.

=====================  =========  =========  =========  ===================
figure                 least      greatest   sigma      outside the limit
=====================  =========  =========  =========  ===================
Vref at 27 C (V)       1.1952     1.2699     0.0181     0 of 40
tc (ppm/K)             7.50       98.39                 10 of 40 above 50
=====================  =========  =========  =========  ===================

vref_mc is met. tc_box_mc is missed. This is attempt 1, with Q1 of four
units and Q2 of 32, and it changes nothing to pass. npn13G2 saturation
current mismatch tilts Vref(T) in proportion to absolute temperature, and
amplifier offset, being nearly constant over temperature, cannot remove
that tilt. The next attempts enlarge the npn array.

4.3 Amplifier offset
--------------------

The amplifier alone, as a follower at a common mode of 0.66 V with the pass
current of the core, has an input offset sigma of 0.539 mV over 40
mismatch samples at tt and 27 C, against a budget of 0.7 mV (test
amp-offset in tests/bandgap_amp.test, bench/bandgap/amp_offset.sp). With
sinks of 6 x 16 um, loads of 20 x 4 um and a pair of 40 x 5 um, the same
run gave 1.02 mV over 39 samples, and the 40th settled 57 mV off, so the
devices were enlarged.

4.4 Supply rejection against the plan's formula
-----------------------------------------------

Section 5.4 of the plan estimates PSRR(f) as gm1 β / (1/Z_N + 2πf C_gate).
At tt and 27 C the operating point gives gm1 = 23.8 uS for each input
device, β = 0.093 from Vref to the amplifier inputs at 1 kHz with the loop
opened at the amplifier output, and Z_N = 6.9 GOhm at the pass gate with
the bias nets held. Counting as C_gate only the capacitance from the pass
gate to ground and to Vref (13 fF, mostly the output cascode's drain), the
formula gives 82.4 dB. Counting the whole gate capacitance of the pass
device and its replica (137 fF), most of which sits against VDD, it gives
68.1 dB. The psrr bench gives 76.7 dB, between the two.

5 Simulation settings
=====================

Every bench runs with reltol=1e-5, itl1=1000, itl2=500 and rshunt=1e12.
Each rppd unit of the PDK carries a thermal node tied only by 1e-12 W/K,
and with 189 units the operating point at 125 C fails in Newton, gmin and
source stepping alike. rshunt puts 1 pS from every node to ground, which
lets it converge. Where the operating point converges without it (tt at
27 C, ss_wcs and sf at -40 C, ff_bcs at 27 C), rshunt raises Vref by 20 to
27 uV and the supply current by about 1 nA. A temperature sweep point that needs more than the
default 50 iterations is otherwise taken unconverged and the sweep
alternates between two branches, so itl2 is raised. The npn13G2 instances
run with selft=0, because the model's self-heating network gives a NaN in
ngspice 45. An extracted netlist will carry the PDK's default again.

6 Faults
========

The fault entries below apply a patch to a copy of the project.

==================  ===========================  ==============  ===========
fault               patch                        row             result
==================  ===========================  ==============  ===========
r2_missized         R2 of 11 units instead of 9  tc_box          caught
r2_missized_vref    the same                     vref_27c        caught
hbt_ratio_1to1      four Q2 units, as Q1         vref_27c        see below
==================  ===========================  ==============  ===========

With equal Q1 and Q2 counts the core has no PTAT term. Vref falls to 0.79
to 0.82 V at four corners, but at ss_wcs the block has no settled state
(Vref wanders between 0.76 and 0.83 V in a transient) and ngspice finds no
operating point, and signoff counts a run without a value as an error
rather than as a caught fault. The entry stays open with that reason, and
the test fault-hbt-ratio holds the patched copy below 1.18 V at tt.
