==========================
COBRIL bandgap reference
==========================

1 Circuit
=========

The reference is a two-branch bandgap core on the npn_array cell, closed by
a folded-cascode amplifier that drives a PMOS pass device. Q1 (36 units)
and Q2 (288 units) are diode-connected, in the q36 size of npn_array. The core node feeds Q1 through R1
and Q2 through R3 and R2, so the amplifier forces the Q1 node and the R2/R3
junction to one voltage and the PTAT current ΔVBE/R2 flows in both
branches. R4 and R5 scale the core voltage up to Vref. Every resistor is a
series chain of rppd units of w = 1 um and l = 8 um (about 2.1 kOhm each),
with the unit counts of the sizing study. The schematic is held to the
specification before layout, so every figure below is a schematic figure.

The R2/R3 junction goes to the non-inverting input of the first stage,
because the pass device inverts once more. The amplifier's tail and folding
sinks are fed from a replica of the pass device, so the block has a
zero-current state, and nothing else biases the amplifier. The start-up
copies the Q1 current with nine npn13G2 units whose bases sit on the Q1
node, and while that copy is below the current of a long PMOS, an NMOS pulls
the pass gate low. Compensation is by current buffer, with a MIM capacitor
of 21 x 21 um (about 0.66 pF) from Vref into the source of the output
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
x1      gate of the PMOS load (in the amplifier)
ncs     lower ncas diode (in the amplifier)
gpd     gate of the start-up pull-down (in the start-up)
sc, se  collector and emitter of the start-up sense (in the start-up)
======  ============================================================

2 Devices
=========

The resistors and bipolars of the core are given in units.

======  ==================  =========  =================================
name    device              count      between
======  ==================  =========  =================================
Q1      npn13G2, Nx = 1     36         q1 and vss, in npn_array q36
Q2      npn13G2, Nx = 1     288        q2 and vss, in npn_array q36
R1      rppd 1 x 8 um       39         core and q1
R2      rppd 1 x 8 um       9          r23 and q2
R3      rppd 1 x 8 um       39         core and r23
R4      rppd 1 x 8 um       20         vref and core
R5      rppd 1 x 8 um       105        core and vss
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
XMB     nmos  4        16      1     nb diode
XMBP    nmos  4        16      1     pb current
XMPB    pmos  2        8       1     pb diode
XMBN    pmos  1        8       1     ncas current
XMCN    nmos  1        20      1     upper ncas diode
XMCN0   nmos  4        4       1     lower ncas diode
XCN     cmim  20 x 20                ncas decoupling
XMBK    nmos  2        16      1     pcas current
XMKP    pmos  2        10      1     pcas diode
XCC     cmim  21 x 21                compensation
======  ====  =======  ======  ====  ==========================================

The start-up is listed below.

======  =======  =======  ======  ====  ======================================
name    type     W (um)   L (um)  ng    role
======  =======  =======  ======  ====  ======================================
XQS     npn13G2  9 x Nx = 1             sense, base on q1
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
section 4.3. The compensation capacitor is sized in section 4.4. A bleed
device that kept nb alive with the pass device off was removed, because
with it the amplifier biased itself from the zero state and started the
block without the start-up (section 4.5). After an overshoot that turns the
pass device off, the start-up sees the Q1 current fall and pulls the pass
gate low again.

3 Operating point
=================

The operating point below is at tt, 27 C and 3.3 V with the bench load,
from an ngspice operating point of the committed cells.

==============================  ==========
quantity                        value
==============================  ==========
Vref                            1.2410 V
core node                       0.8369 V
Q1 node and R2/R3 junction      0.5984 V
Q2 node                         0.5434 V
pass gate                       2.385 V
pass current                    10.7 uA
Q1 branch current               2.88 uA
tail current                    2.18 uA
sink current (each)             1.75 uA
replica current                 1.11 uA
start-up draw                   0.27 uA
pull-down current               0.02 pA
supply current                  17.8 uA
==============================  ==========

The start-up draw is the sense copy of the Q1 current, set by the emitter
resistor, and it exceeds the threshold current (0.090 uA) by 3.0 times. The
sense has one unit for every four Q1 units, nine in all, so that the copy
stays the same fraction of the Q1 current as in the first revision. A
scratch check of the copy against the threshold with the pull-down gate
held at 1 V gave 1.70 times at ff_bcs and -40 C for these counts (1.8 with
four Q1 units), and the pull-down carried at most 0.02 nA at the operating
point over the 15 corner and temperature cases. That check ran with the
amplifier of the first revision and is not committed.

4 Figures
=========

4.1 Corners
-----------

The figures below come from the sign-off run of this revision
(``signoff run signoff/bandgap.toml``, 2026-12-25), on the schematic. Vref
and tc are at 27 C. The other columns are the least or greatest of -40, 27
and 125 C at each corner.

========  ====  ========  ==========  ========  =========  =======  =========  ========
corner    VDD   Vref (V)  tc (ppm/K)  Idd (uA)  PSRR (dB)  PM (deg)  settle (us) Q1 (uA)
========  ====  ========  ==========  ========  =========  =======  =========  ========
tt        3.3   1.2410    7.45        20.3      74.6       64.3     6.48       2.23
ss_wcs    3.0   1.2474    18.36       18.6      70.1       58.3     6.46       2.03
ff_bcs    3.6   1.2369    13.34       22.3      78.2       71.7     6.01       2.46
sf        3.3   1.2409    8.02        20.2      73.4       64.5     6.48       2.23
fs        3.3   1.2410    6.92        20.3      75.9       64.2     5.85       2.23
========  ====  ========  ==========  ========  =========  =======  =========  ========

Idd and settle are the greatest of the three temperatures, and PSRR, PM
and the Q1 current (icore_min_ua) the least. Every binding row is met on
the schematic at every corner and temperature: Vref within 1.18 to 1.30 V,
tc at most 50 ppm/K, Idd at most 40 uA, PSRR at least 60 dB, phase margin at
least 45 degrees, settling within 20 us and at least 1 uA of Q1 current
20 us after both starts.

4.2 Mismatch and the tempco attempts
------------------------------------

The same run took 40 mismatch samples at tt with fixed seeds. The results
are summarized below.

=====================  =========  =========  =========  ===================
figure                 least      greatest   sigma      outside the limit
=====================  =========  =========  =========  ===================
Vref at 27 C (V)       1.2265     1.2528     0.0078     0 of 40
tc (ppm/K)             7.08       37.27                 0 of 40 above 50
=====================  =========  =========  =========  ===================

vref_mc and tc_box_mc are met. npn13G2 saturation-current mismatch tilts
Vref(T) in proportion to absolute temperature, and amplifier offset, being
nearly constant over temperature, shifts the curve without tilting it, so
each attempt below enlarged the npn array. Every attempt changed the design
and none changed the bench. The first two figures of each attempt come from
its 40-sample tempco run on the bandgap schematic.

=======  ===================================  =========  ========  =====================
attempt  change                               worst tc   samples   ideal-amplifier study
                                              (ppm/K)    above 50
=======  ===================================  =========  ========  =====================
1        Q1 4 and Q2 32 units (npn_array)     98.4       10 of 40  96.1 ppm/K, 6 of 40
2        Q1 16 and Q2 128 (q16), R1 and R3    62.3       3 of 40   46.3 ppm/K, 0 of 40
         37 units, R4 19, R5 100, four sense
         units
3        Q1 36 and Q2 288 (q36), R1 and R3    37.3       0 of 40
         39 units, R4 20, R5 105, nine sense
         units
=======  ===================================  =========  ========  =====================

The ideal-amplifier study (``tclsh design/review/tc_mismatch.tcl``, with the
counts as arguments) holds the core with an ideal amplifier and ideal
resistors, so only the bipolars vary. At 16 and 128 units it gave a Vref
sigma of 6.39 mV and no sample above the limit, but the bandgap schematic
with the same counts failed three samples. The sign-off's tempco decks of
attempt 2 were then run once more with one mismatch library at a time
(seeds 1 to 40, ngspice in a scratch folder, not a committed run). With the
bipolar mismatch alone the lowest Vref over temperature had a sigma of
9.6 mV, 1.5 times the study's figure, and two samples exceeded 50 ppm/K.
The MOS mismatch alone gave 6.8 mV and the rppd mismatch alone 1.7 mV, and
neither took any sample above 16 ppm/K. The cause of the larger bipolar
share has not been found. Attempt 3 met the row with 13 ppm/K to spare, so no trim is
needed. If the row is missed again (for instance after layout), trimming the
PTAT gain (R2 or R3) at 27 C is the remedy, because it removes an error
proportional to absolute temperature.

4.3 Amplifier offset
--------------------

The amplifier alone, as a follower at a common mode of 0.66 V with the pass
current of the core, has an input offset sigma of 0.545 mV over 40
mismatch samples at tt and 27 C, against a budget of 0.7 mV (test
amp-offset in tests/bandgap_amp.test, bench/bandgap/amp_offset.sp). The
amplifier has a zero-current state of its own, so the offset bench starts
its operating point from the regulating point of the bandgap with a
.nodeset. With sinks of 6 x 16 um, loads of 20 x 4 um and a pair of
40 x 5 um, an earlier run gave 1.02 mV over 39 samples, and the 40th settled
57 mV off, so the devices were enlarged.

4.4 Loop gain
-------------

The loop bench (bench/bandgap/loop.tcl) cuts the netlist at the pass gate.
It moves the gates of the pass device and of its replica onto a new net,
which it finds by the terminal nets pg and vref, and places a probe between
that net and the amplifier output. The loop gain is combined from a
voltage and a current injection on one operating point, T = (Tv Ti - 1) /
(Tv + Ti + 2), and its phase is unwrapped from 10 mHz. The margins from
the sign-off run are listed below.

========  ==================  ====================  ====================
corner    PM (deg)            crossover (MHz)       T at 1 kHz (dB)
          -40 / 27 / 125 C    -40 / 27 / 125 C      -40 / 27 / 125 C
========  ==================  ====================  ====================
tt        64.3 / 64.7 / 64.4  3.49 / 3.22 / 2.87    79.4 / 77.9 / 76.1
ss_wcs    58.3 / 58.7 / 58.4  3.41 / 3.15 / 2.81    79.1 / 77.6 / 75.8
ff_bcs    71.8 / 72.2 / 71.7  3.53 / 3.26 / 2.91    79.6 / 78.2 / 76.3
sf        64.5 / 64.9 / 64.5  3.46 / 3.20 / 2.85    79.4 / 77.9 / 76.1
fs        64.2 / 64.7 / 64.3  3.52 / 3.25 / 2.89    79.4 / 77.9 / 76.1
========  ==================  ====================  ====================

The crossover is set by the local loop through the compensation capacitor,
the output cascode and the pass gate, roughly at gm_pass Cc / (2π C_pg
C_vref), and not by the input pair. Because the pass device carries only
about 11 uA into the 10 pF load, the output pole sits near 80 kHz, and the
loop gain of the main loop dips to a plateau between 1 and 3 MHz with its
phase recovering there. With the 32 um capacitor of the first revision the
margin was 29 to 38 degrees at every case. The capacitor was swept at every
corner and temperature (``signoff sim signoff/bandgap.toml loop`` on copies
with the size changed, with the bleed of the first revision still in place)
and gave the least margins below.

===============  ======  ======  ======  ======  ======  ======  ======
Cc side (um)     16      18      19      20      21      22.6    26
===============  ======  ======  ======  ======  ======  ======  ======
least PM (deg)   -10.3   25.0    50.8    66.2    60.7    53.4    41.8
===============  ======  ======  ======  ======  ======  ======  ======

Above 20 um the margin falls as the crossover rises into the high-frequency
poles. Below 20 um the plateau drops under 0 dB at ff_bcs, and the
crossover jumps down to about 1 MHz, where the phase is still low. 21 um
was taken, about 20 % of area above that edge. The margin was compared
once with a second simulation at tt and 27 C, an L-C break at the pass gate
(1e12 H for the bias, 1 F coupling an AC source) with copies of the pass
and replica gates loading the amplifier output, voltage injection only. It
gave 64.2 degrees at 3.23 MHz against 64.7 degrees at 3.22 MHz from the
bench, and 79.0 dB against 77.9 dB at 1 kHz. The L-C deck was run in a
scratch folder and is not committed. Without the copies of the gate loads,
the same break read 7.9 degrees at 27.8 MHz on the first revision, so a
voltage-only break at this node must carry them.

4.5 Start-up
------------

The startup bench (bench/bandgap/startup.sp) runs two transients in one
deck. The first ramps the supply from 0 to VDD in 1 us and gives the
settling time after the end of the ramp, within 1 % of Vref at 60 us. The
second starts from a forced zero state with the supply at VDD, every PMOS
gate and the pass gate held at VDD and every NMOS gate, the core, the Q1
node and the R2/R3 junction at VSS by .ic without uic. The Q1 branch
current is taken as its least value from 20 us to the end of each run,
from the voltage across R1 and one
rppd unit of the bench held at the middle of the chain. Against a 0 V
source inside a copy of the cell it agreed within 13 ppm at tt and 27 C,
on the revision with 33 R1 units.

The sign-off run gives the figures below (least or greatest of -40, 27 and
125 C).

========  ==============  =====================  ==================
corner    settle (us)     Q1 current (uA)        sense VCE peak (V)
========  ==============  =====================  ==================
tt        4.77 to 6.48    2.23 to 3.82           0.975
ss_wcs    4.61 to 6.46    2.03 to 3.48           0.833
ff_bcs    4.96 to 6.01    2.46 to 4.23           1.119
sf        4.76 to 6.48    2.23 to 3.82           0.960
fs        4.77 to 5.85    2.23 to 3.82           0.992
========  ==============  =====================  ==================

The start-up sense npn13G2 peaks at 1.12 V of VCE (ff_bcs, 125 C), within
its 1.6 V rating. Vref overshoots to 3.26 V, close to VDD, for about 1 us in
both starts at tt and 27 C, because the pull-down takes the pass gate to
ground until the core is up. The row startup_peak limits this to 1.5 V,
and section 4.8 gives the figures of this revision against it.

With the start-up pull-down opened (fault startup_open), the lesser Q1
current 20 us after the two starts stayed between -1.5 and -0.1 nA at every
corner and temperature (section 6). The first revision kept a bleed
device on nb, and with it the block started from the forced zero state
without the start-up at -40 and 27 C (2.88 uA at tt and 27 C), so the bleed
was removed.

4.6 Supply rejection against the plan's formula
-----------------------------------------------

Section 5.4 of the plan estimates PSRR(f) as gm1 β / (1/Z_N + 2πf C_gate).
This comparison was made on the first revision (32 um compensation
capacitor, bleed on nb, Q1 of four units) and has not been repeated. At tt
and 27 C the operating point gave gm1 = 23.8 uS for each input device,
β = 0.093 from Vref to the amplifier inputs at 1 kHz with the loop opened at
the amplifier output, and Z_N = 6.9 GOhm at the pass gate with the bias
nets held. Counting as C_gate only the capacitance from the pass gate to
ground and to Vref (13 fF, mostly the output cascode's drain), the formula
gave 82.4 dB. Counting the whole gate capacitance of the pass device and
its replica (137 fF), most of which sits against VDD, it gave 68.1 dB. The
psrr bench gave 76.7 dB, between the two.

4.7 Crossings
-------------

The crossings of the plan were run once outside CI on this revision with
the configuration design/crossings/bandgap.toml, which adds the corners
below to the sign-off configuration (``signoff sim
design/crossings/bandgap.toml dc|tempco|startup --corner C --samples 0``).
Vref is at the corner's temperature, and the other columns are the worst of
-40, 27 and 125 C. The startup bench sets its own temperatures, so
slow_cold runs it at 3.0 V with the slow models over the same three
temperatures as ss_wcs.

============  =======  ====  =====  ======  ========  ==========  ======  =========  ========
corner        process  res   hbt    VDD     T (C)     Vref (V)    tc      settle     Q1 (uA)
                                                                  (ppm/K) (us)
============  =======  ====  =====  ======  ========  ==========  ======  =========  ========
slow_cold     ss       wcs   wcs    3.0     -40       1.2448      18.36   6.46       2.03
fast_hot_low  ff       bcs   bcs    3.0     125       1.2348      13.47   6.19       2.46
sf_rbcs_hwcs  sf       bcs   wcs    3.3     27        1.2536      34.90   6.22       2.46
sf_rwcs_hbcs  sf       wcs   bcs    3.3     27        1.2308      28.54   6.20       2.03
fs_rbcs_hwcs  fs       bcs   wcs    3.3     27        1.2537      36.86   6.26       2.46
fs_rwcs_hbcs  fs       wcs   bcs    3.3     27        1.2309      27.23   6.23       2.03
============  =======  ====  =====  ======  ========  ==========  ======  =========  ========

The capacitor corner follows the resistor corner in each crossing. Every
row that these benches measure is met at every crossing, with Idd from 14.8
to 22.4 uA, so no corner was added to the sign-off configuration. The
highest tc, 36.9 ppm/K, is at bcs resistors against wcs bipolars, as the
plan expected. The start-up was also run with an adverse amplifier offset
of three sigma (+1.62 and -1.62 mV in series with the non-inverting input,
in scratch copies not committed) at ss_wcs, ff_bcs, slow_cold and
fast_hot_low. The block started in every case, with at least 1.93 uA of Q1
current 20 us after both starts and settling within 6.6 us.

4.8 Pin load and start-up peak
------------------------------

The loop bench takes the load capacitance on Vref from the sign-off's
cload (SIGNOFF_CLOAD), with 10 pF when none is given, so the row
phase_margin_load runs at 0.1, 1, 3 and 10 pF. This revision meets
neither phase_margin_load nor startup_peak, and both stay on the open
list. The margins below come from ``signoff sim signoff/bandgap.toml loop
--at cload=...`` at tt and ss_wcs (2026-12-26), as the least of -40, 27
and 125 C.

=========  ==========  ==========  ==========  ==========  ==========  ==========
corner     0.1 pF      1 pF        3 pF        10 pF       15 pF       20 pF
=========  ==========  ==========  ==========  ==========  ==========  ==========
tt         41.6        30.2        37.3        64.3        71.5        -247.0
ss_wcs     40.3        28.5        34.6        58.3        74.7        -1.2
=========  ==========  ==========  ==========  ==========  ==========  ==========

The figures are in degrees. The current-buffer loop crosses over at
gm_pass Cc / (2π C_pg C_vref), so a smaller pin load moves the crossover
from 3.2 MHz (10 pF) to 11.5 MHz (1 pF) and into the amplifier's
high-frequency poles. A larger load lets the main loop's gain fall through
0 dB near 0.5 MHz, below the plateau of section 4.4, where its phase is
near -180 degrees. Of the loads run, only 10 and 15 pF keep 45 degrees.

The start-up bench now prints Vref at the end of each run (vref_end_v),
its highest value in each run (vref_peak_v) and the peak supply current
(idd_peak_ua), and icore_min_ua is the least Q1 current from 20 us to the
end of each run. The sign-off run of this revision (``signoff run
signoff/bandgap.toml``, 2026-12-26) gives the start-up figures below, as
the least or greatest of -40, 27 and 125 C and of both runs.

========  ==============  =============  ==================
corner    Vref end (V)    Vref peak (V)  supply peak (uA)
========  ==============  =============  ==================
tt        1.240 to 1.241  3.24 to 3.27   475 to 765
ss_wcs    1.245 to 1.249  2.94 to 2.97   366 to 583
ff_bcs    1.235 to 1.237  3.54 to 3.57   597 to 972
sf        1.240 to 1.241  3.24 to 3.27   474 to 765
fs        1.240 to 1.241  3.24 to 3.27   474 to 762
========  ==============  =============  ==================

startup_level is met and startup_peak is not. The pull-down takes the pass
gate to ground until the core is up, the replica then biases the amplifier
to hold it there, and Vref follows the supply for about 1 us. The
crossings of section 4.7 were run again with the new figures
(``signoff sim design/crossings/bandgap.toml startup|loop``, 2026-12-26).
Vref ended within 1.227 to 1.257 V at every crossing, so startup_level
holds there as well, it peaked at 2.97 to 3.27 V with up to 769 uA from the
supply, and the least phase_margin_load figure was 28.5 degrees (slow_cold,
1 pF, -40 C), the same as at ss_wcs.

Two designs were tried for the two rows, and neither was taken.

1. An output capacitor inside the cell: four cap_cmim of 60 x 60 um
   (about 21.6 pF) from Vref to vss, with the compensation capacitor swept
   from 21 to 54 um a side (``signoff sim`` of the loop bench on scratch
   copies at tt, 0.1, 10 and 20 pF). At every size tried (21, 26, 30, 36,
   44 and 54 um) the least margin was below zero, and no load kept more
   than 53 degrees. The current buffer needs a load window of less
   than 2:1, which a fixed inner capacitor cannot give across corners.
2. An NMOS source follower as pass device, with the compensation capacitor
   (18 x 18 um) from the pass gate to vss, so that the pass gate is the
   dominant pole and Vref, a source, has its pole near gm/C_load. The
   start-up pulls the pass gate up through a stack of twelve long PMOS,
   released by the Q1 sense through a clamped node and an inverter. The
   runs of its last steps on the schematic gave at least 77.3 degrees for
   0.1 to 20 pF at every corner and temperature, Vref peaks of at most
   1.46 V (ff_bcs, -40 C), vref_end_v within 1.235 to 1.250 V, supply
   rejection of at least 65 dB and settling within 11.1 us. Its operating point failed to converge in
   3 of 40 tempco mismatch samples, in the psrr bench at ss_wcs at -40
   and 27 C (the solver's transient fallback then stopped at a singular
   matrix in the npn13G2 instances). An earlier step of the same attempt,
   with a second cascode on the input side, also failed under the
   hbt_ratio_1to1 fault. With the threshold device's gate back on q1, or
   with the bias chain of the first revision, the failing tempco sample
   and the ss_wcs psrr run converged, but the first of these raised that
   sample's tc to 50.8 ppm/K, and neither was run over the whole
   specification, so the cause is not settled.
   The attempt is kept as design/review/follower_attempt.patch, and its
   runs were made in scratch copies that are not committed.

5 Simulation settings
=====================

Every bench runs with reltol=1e-5, itl1=1000, itl2=500 and rshunt=1e12.
Each rppd unit of the PDK carries a thermal node tied only by 1e-12 W/K,
and with the 189 units of the first revision the operating point at 125 C
failed in Newton, gmin and source stepping alike. rshunt puts 1 pS from
every node to ground, which lets it converge. On that revision, where the
operating point converged without it (tt at 27 C, ss_wcs and sf at -40 C,
ff_bcs at 27 C), rshunt raised Vref by 20 to 27 uV and the supply current by
about 1 nA. A temperature sweep point that needs more than the default 50
iterations is otherwise taken unconverged and the sweep alternates between
two branches, so itl2 is raised. The npn13G2 instances run with selft=0,
because the model's self-heating network gives a NaN in ngspice 45. An
extracted netlist will carry the PDK's default again.

6 Faults
========

The fault entries below apply a patch to a copy of the project, and each
was caught in the sign-off run of this revision (``signoff run
signoff/bandgap.toml``, 2026-12-25).

==========================  ======================================  ============  =====================================
fault                       patch                                   row           figure under the fault
==========================  ======================================  ============  =====================================
r2_missized                 R2 of 11 units instead of 9             tc_box        296 to 329 ppm/K
r2_missized_vref            the same                                vref_27c      1.135 to 1.145 V
hbt_ratio_1to1              36 Q2 units, as Q1, the rest dummies    vref_27c      0.763 to 0.807 V
startup_open                pull-down drain on a net of its own     zero_state    -1.5 to -0.1 nA of Q1 current
comp_cap_deleted            XCC removed                             phase_margin  -120.8 to -117.9 degrees
comp_cap_deleted_settling   the same                                settling      59.0 us (Vref never settles)
==========================  ======================================  ============  =====================================

Each figure is the range over the corners (and temperatures, where the
row has them). With Q1 of four units, equal counts left the core without a
settled state at ss_wcs and the hbt_ratio_1to1 entry without a value there.
With Q1 of 36 units every corner has an operating point, and the entry is
caught at all five. The test fault-hbt-ratio applies the same patch at tt.
