==========================
COBRIL bandgap reference
==========================

1 Circuit
=========

The reference is a two-branch bandgap core on the npn_array cell, closed by
a folded-cascode amplifier that drives an NMOS pass follower. Q1 (36 units)
and Q2 (288 units) are diode-connected, in the q36 size of npn_array. The core node feeds Q1 through R1
and Q2 through R3 and R2, so the amplifier forces the Q1 node and the R2/R3
junction to one voltage and the PTAT current ΔVBE/R2 flows in both
branches. R4 and R5 scale the core voltage up to Vref. Every resistor is a
series chain of rppd units of w = 1 um and l = 8 um (about 2.1 kOhm each),
with the unit counts of the sizing study. The schematic is held to the
specification before layout, so every figure below is a schematic figure.

Vref is the source of the pass follower, so the follower does not invert,
and the R2/R3 junction goes to the inverting input of the first stage. The
amplifier's tail and folding sinks are fed from a replica of the pass
follower through a PMOS diode, so the block has a zero-current state, and
nothing else biases the amplifier. The input pair's well sits on its own
bias, two NMOS diodes from ground, so that the tail does not follow the
supply through the body effect. The tail's gate takes that bias through
an RC filter with its pole near 560 kHz, which the start-up shorts while it
runs. The compensation capacitor, a MIM
capacitor of 18 x 18 um (about 0.49 pF) from the pass gate to vss, makes the
pass gate the dominant pole, and Vref, a source, keeps its own pole near
gm/C_load above the crossover for any pin load (section 4.8). The start-up
copies the Q1 current with nine npn13G2 units whose bases sit on the Q1
node. While that copy is below the current of a long PMOS, an inverter
turns on a current-limited pull-up that raises the pass gate.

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
q1      Q1 collector and base, non-inverting input
q2      Q2 collector and base
r23     R2/R3 junction, inverting input
pg      pass gate, amplifier output
nb      NMOS bias from the pass replica
pb      PMOS bias, diode of the replica's copy
pt      PMOS tail gate, pb through the tail filter
ncas    NMOS cascode bias
pcas    PMOS cascode bias
pw      well of the input pair (in the amplifier)
pr      drain of the pass replica, a PMOS diode (in the amplifier)
x1      gate of the PMOS load (in the amplifier)
ncs     lower ncas diode (in the amplifier)
pws     lower pw diode (in the amplifier)
gpd     input of the start-up inverter (in the start-up)
gpu     gate of the pull-up switch (in the start-up)
inc     drain of the inverter under its cascode (in the start-up)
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

The amplifier uses sg13_hv MOS devices, MIM capacitors and one rhigh
resistor. W is the
total width over all fingers. A device longer than the model's 10 um is a
series stack of equal devices with common gate and bulk, and its length is
given as the number of devices times their length.

======  =====  =======  =======  ====  ==========================================
name    type   W (um)   L (um)   ng    role
======  =====  =======  =======  ====  ==========================================
XMT     pmos   4        8        1     tail, gate on pt
XRT     rhigh  0.5      16 x 40        tail filter resistor pb to pt, one meander
XCT     cmim   10 x 10                 tail filter capacitor, pt to vdd
XM1/2   pmos   80       5        8     input pair, bulk on pw
XMS1/2  nmos   12       4 x 8    2     folding sinks
XMC1/2  nmos   4        2        1     NMOS cascodes
XML1/2  pmos   40       8        4     cascoded load
XMK1/2  pmos   16       2        2     load cascodes
XMP     nmos   20       1        4     pass follower, drain on vdd
XMR     nmos   2        1        1     pass replica, drain on pr
XMPR    pmos   2        8        1     pr diode
XMPN    pmos   2        8        1     nb current from pr
XMB     nmos   2        8        1     nb diode
XMBP    nmos   2        8        1     pb current
XMPB    pmos   2        8        1     pb diode
XMBN    pmos   1        8        1     ncas current from pr
XMCN    nmos   1        2 x 10   1     upper ncas diode
XMCN0   nmos   4        4        1     lower ncas diode
XMBK    nmos   4        8        1     pcas current
XMKP    pmos   11       10       2     pcas diode
XMBW    pmos   1        8        1     pw current from pr
XMW1/2  nmos   1        10       1     two diodes in series, pw to vss
XCC     cmim   18 x 18                 compensation, pass gate to vss
======  =====  =======  =======  ====  ==========================================

The start-up is listed below.

=========  =======  ==========  =======  ====  ================================================
name       type     W (um)      L (um)   ng    role
=========  =======  ==========  =======  ====  ================================================
XQS        npn13G2  9 x Nx = 1                 sense, base on q1
XRE        rhigh    0.5         28             sense emitter degeneration
XMSC       nmos     4           1        1     cascode above the sense collector, gate on core
XMTH       pmos     0.5         32 x 10  1     threshold current, gate on Vref
XMCL       nmos     20          0.5      2     clamp of gpd from Vref, gate on core
XMDC1/2    nmos     1           1        1     two diodes that clamp gpd while the core is off
XMINC      nmos     0.5         10       1     inverter cascode, gate on pb
XMIN       nmos     1           4        1     inverter, gpd to gpu
XMIP       pmos     2           2        1     inverter load, gate on pb
XMSW       pmos     1           1        1     shorts the tail filter (pb to pt) while gpu is low
XMPU_1     pmos     0.5         10       1     pull-up switch at the pass gate, gate on gpu
XMPU_2-12  pmos     0.5         10       1     eleven in series above the switch, gates on Vref
=========  =======  ==========  =======  ====  ================================================

Some choices differ from a first reading of the plan. The ncas bias is two
stacked diodes fed from pr, so the folding nodes sit near 1 V and the NMOS
cascodes see at most about 2 V. With a single diode they saw 2.5 V at
ff_bcs and 125 C in an early revision, avalanche current in the output
cascode loaded the pass gate, and the supply rejection fell to 53 dB there.
Fed from pb with a 0.6 pF capacitor, as in the current-buffer revision
(the PMOS pass device that the follower replaced), ncas rose
2 us late at power-up, the cascodes stayed off and nothing held the pass
gate down. The input pair, sinks and loads are sized for the offset of
section 4.3 and are those of the current-buffer revision. The pair's well
sits on pw, neither on its tail, where the pair loses its body effect and
the folding nodes their headroom, nor on a node that follows the supply
(section 4.10). No bleed device feeds the
bias: with one, the amplifier biased itself from the zero state and started
the block without the start-up (section 4.5). The pull-up chain's gates sit
on Vref, so that its current falls as Vref rises and each of its devices
sees at most VDD - Vref across gate and source at the operating point, and
its inner nodes sit at VDD through the chain while the switch is off
(section 4.8).

3 Operating point
=================

The operating point below is at tt, 27 C and 3.3 V with the bench load,
from an ngspice operating point of the committed cells with the sign-off's
options, found by the transient of section 5, with the device currents
printed and a 0 V source in series with the last unit of R1 (the psrr
deck of the sign-off run of section 4.1 with its analysis replaced,
scratch run, 2026-12-27).

==============================  ==========
quantity                        value
==============================  ==========
Vref                            1.2411 V
core node                       0.8370 V
Q1 node and R2/R3 junction      0.5984 V
Q2 node                         0.5434 V
pass gate                       2.207 V
tail                            1.527 V
folding nodes                   1.018 V
ncas                            1.915 V
pcas                            2.270 V
pair's well pw                  2.120 V
tail gate pt and pb             2.104 V
pass current                    9.99 uA
replica current                 0.99 uA
Q1 branch current               2.88 uA
tail current                    1.97 uA
sink current (each)             1.63 uA
pcas current (XMBK)             2.09 uA
well bias current (XMBW)        0.52 uA
start-up sense current          0.276 uA
threshold current (XMTH)        0.046 uA
clamp current (XMCL)            0.230 uA
pull-up current                 0.6 fA
supply current                  19.4 uA
==============================  ==========

The sense current is the start-up's copy of the Q1 current, set by the
emitter resistor, and it exceeds the threshold current by 6.1 times, so the
inverter input gpd sits at 0.27 V and the pull-up switch is off. The sense
has one unit for every four Q1 units, nine in all. The clamp XMCL carries
the difference, 0.23 uA, from Vref into gpd (section 4.9).

4 Figures
=========

4.1 Corners
-----------

The figures below come from the sign-off run of this revision
(``signoff run signoff/bandgap.toml`` in ``.ci/run`` on a clean clone of
the project, 2026-12-27), on the schematic. sf_bcs_low and ss_bcs_low
are crossings at 3.0 V that the configuration adds to the five corners of
the specification (section 4.7). Vref and tc are at 27 C. The other
columns are the least or greatest of -40, 27 and 125 C at each corner.

==========  ====  ========  ==========  ========  =========  ========  ===========  ========
corner      VDD   Vref (V)  tc (ppm/K)  Idd (uA)  PSRR (dB)  PM (deg)  settle (us)  Q1 (uA)
==========  ====  ========  ==========  ========  =========  ========  ===========  ========
tt          3.3   1.2411    6.25        22.0      72.0       105.0     12.48        2.23
ss_wcs      3.0   1.2476    23.32       20.1      71.9       101.4     15.26        2.03
ff_bcs      3.6   1.2370    12.06       24.3      64.8       106.8     10.71        2.46
sf          3.3   1.2411    6.22        22.0      70.8       104.9     12.55        2.23
fs          3.3   1.2411    6.27        21.9      73.7       105.4     12.72        2.23
sf_bcs_low  3.0   1.2370    12.51       24.0      73.0       104.3     13.02        2.46
ss_bcs_low  3.0   1.2369    12.67       23.8      74.7       102.7     13.69        2.46
==========  ====  ========  ==========  ========  =========  ========  ===========  ========

Idd and settle are the greatest of the three temperatures, and PSRR, PM
and the Q1 current (icore_min_ua) the least. Every binding row is met on
the schematic at every corner and temperature: Vref within 1.18 to 1.30 V,
tc at most 50 ppm/K, Idd at most 40 uA, PSRR at least 60 dB, phase margin at
least 45 degrees with 0.1 to 10 pF on Vref, settling within 20 us, at
least 1 uA of Q1 current from 20 us to the end of both starts, Vref within
1.18 to 1.30 V at the end of both starts and at most 1.5 V throughout them.
The least supply rejection is at ff_bcs and 125 C. The current-buffer
revision had 70.1 to 80.7 dB and less margin at 10 pF (58.3 to 72.2
degrees).

4.2 Mismatch and the tempco attempts
------------------------------------

The same run took 40 mismatch samples at tt with fixed seeds. The results
are summarized below.

=====================  =========  =========  =========  ===================
figure                 least      greatest   sigma      outside the limit
=====================  =========  =========  =========  ===================
Vref at 27 C (V)       1.2239     1.2568     0.0088     0 of 40
tc (ppm/K)             6.43       38.03                 0 of 40 above 50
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
share has not been found. The committed cells meet the row with 12 ppm/K
to spare (38.03 ppm/K, sample 24, in the run of section 4.1), so no trim is
needed. If the row is missed again (for instance after layout), trimming the
PTAT gain (R2 or R3) at 27 C is the remedy, because it removes an error
proportional to absolute temperature.

4.3 Amplifier offset
--------------------

The amplifier alone, as a follower at a common mode of 0.66 V with Vref fed
back to the inverting input and a load that draws the pass and replica
current of the core (10.7 uA), has an input offset sigma of 0.539 mV over
40 mismatch samples at tt and 27 C, against a budget of 0.7 mV (test
amp-offset in tests/bandgap_amp.test, bench/bandgap/amp_offset.sp, run on
2026-12-27). Before the half-width follower it gave 0.550 mV. The
amplifier has a zero-current state of its own, so the offset bench starts
its operating point from the regulating point of the bandgap with a
.nodeset. The current-buffer revision, with the PMOS pass device and
the same input pair, sinks and loads, gave 0.545 mV. With sinks of
6 x 16 um, loads of 20 x 4 um and a pair of 40 x 5 um, an earlier run gave
1.02 mV over 39 samples, and the 40th settled 57 mV off, so the devices
were enlarged.

4.4 Loop gain
-------------

The loop bench (bench/bandgap/loop.tcl) cuts the netlist at the pass gate.
It moves the gates of the pass follower and of its replica onto a new net,
which it finds by the terminal nets pg and vref, and places a probe between
that net and the amplifier output. The loop gain is combined from a
voltage and a current injection on one operating point, T = (Tv Ti - 1) /
(Tv + Ti + 2), and its phase is unwrapped from 10 mHz. Its operating point
is solved at reltol=1e-3 (section 5), as the end of a 30 us transient from
the zero state during which a seed capacitor of 0.2 pF sits on the
amplifier output behind a switch that a timer opens at 28.5 us. A loop
that oscillates never settles in such a transient, and without the seed
its end is a point of the oscillation: on a variant of attempt 5 of
section 6 (twice the tail current, the follower at three quarters), without
XCC at ff_bcs and -40 C with 10 pF, the bench without the seed printed
+1.67 degrees, and with a 1 pF seed -2.35 degrees. The second figure was
checked once by a second method on the same deck: a .nodeset of every node
at the seed's end and the operating point found by gmin stepping from
there, without the seed, gave -2.350 degrees (scratch runs, 2026-12-27).
That method is not the bench's, because on other cells of attempt 5 its
gmin stepping met a NaN in the npn13G2 self-heating model and failed: with
XCC at tt and 27 C (the 0.49 pF filter and the full follower), and without
XCC at ff_bcs and -40 C on the committed cells. A seed of 1 pF with a
20 us transient was tried first, on the cells with the 0.49 pF filter: at
ss_wcs and 125 C with 0.1 pF the probe read the loop with its sign
reversed, as a point before the end of the start-up would give, and with
0.2 pF and 30 us the committed cells give 97.3 degrees there. On the
committed cells without XCC, at ff_bcs and -40 C with 10 pF, the bench
prints -7.571 degrees (fault comp_cap_deleted of the sign-off run of
section 4.1), and with XCC at ss_wcs and 125 C with 0.1 pF 97.345 degrees
(the same run). The tests seed-open-in-ac (a seed as large as the
capacitance at the amplifier output leaves the two-pole margin) and
seed-timer (the switch opens in the last tenth of the transient) hold the
seed. The margins from the sign-off run of
section 4.1, with the bench's 10 pF, are listed below.

==========  =====================  ====================  ====================
corner      PM (deg)               crossover (kHz)       T at 1 kHz (dB)
            -40 / 27 / 125 C       -40 / 27 / 125 C      -40 / 27 / 125 C
==========  =====================  ====================  ====================
tt          114.9 / 107.6 / 105.0  319 / 224 / 194       50.1 / 48.1 / 46.8
ss_wcs      109.4 / 103.4 / 101.4  261 / 184 / 158       48.8 / 46.5 / 45.2
ff_bcs      117.5 / 111.4 / 106.8  363 / 286 / 245       51.2 / 50.0 / 48.8
sf          111.7 / 111.1 / 104.9  271 / 258 / 194       49.4 / 48.9 / 46.9
fs          113.2 / 108.3 / 105.4  576 / 228 / 197       52.0 / 48.2 / 46.9
sf_bcs_low  112.3 / 107.8 / 104.3  321 / 269 / 229       50.9 / 49.7 / 48.3
ss_bcs_low  113.3 / 105.8 / 102.7  335 / 256 / 219       50.8 / 49.4 / 48.0
==========  =====================  ====================  ====================

The compensation capacitor makes the pass gate the dominant pole, and the
crossover is near gm1 β / (2π C_pg), where β is the share of Vref that
reaches the amplifier inputs. Vref is the follower's source, so its pole
sits near gm_pass / (2π C_load). By hand, the 9.9 uA pass current in weak
inversion gives gm_pass near 0.3 mS and puts that pole near 5 MHz with
10 pF and higher with less, well above the crossover for any pin load of
the row. With the capacitor deleted (fault comp_cap_deleted of the
sign-off run of section 4.1), the crossover rises to 2.59 to 3.69 MHz and
the margin falls to -7.6 to 2.5 degrees, below zero in 14 of the 21
corner and temperature cases. Before the tail filter, the amplifier's bias
followed the pass gate through the replica above the crossover, and that
second path kept 59.5 to 73.7 degrees without the capacitor (section 6,
attempts 3 and 5).

The operating point's tolerance was compared once on the decks of the
sign-off run of the attempt of section 4.8, which differ from these only in
the tolerance: at tt and 27 C with 10 pF and at ff_bcs and 125 C with
0.1 pF, reltol=1e-3 and reltol=1e-5 gave the same margins to 0.001 degrees
(84.960 and 79.074). At ss_wcs and -40 C with 1 pF, where 1e-5 converged
only through the solver's transient fallback, 1e-5 gave 83.58 degrees and
1e-3 gave 81.10 degrees.

The probe was compared once with a second simulation on the current-buffer
revision: an L-C break at the pass gate with copies of the pass and replica
gates loading the amplifier output gave 64.2 degrees at 3.23 MHz against
64.7 degrees at 3.22 MHz from the bench, at tt and 27 C. That comparison
and that revision's capacitor sweep have not been repeated on the pass
follower.

4.5 Start-up
------------

The startup bench (bench/bandgap/startup.sp) runs two transients in one
deck. The first ramps the supply from 0 to VDD in 1 us and gives the
settling time after the end of the ramp, within 1 % of Vref at 60 us. The
second starts from a forced zero state with the supply at VDD, every PMOS
gate held at VDD and every NMOS gate, the pass gate, the core, the Q1
node, the Q2 node and the R2/R3 junction at VSS by .ic without uic. The Q1
branch current is taken as its least value from 20 us to the end of each
run, from the voltage across R1 and one rppd unit of the bench held at the
middle of the chain. Against a 0 V source inside a copy of the cell it
agreed within 13 ppm at tt and 27 C, on the revision with 33 R1 units.

While the core is off, XMTH pulls gpd up to the two clamp diodes, the
inverter turns the pull-up switch on, and the chain raises the pass gate
at a few tenths of a volt per microsecond. Once the sense copy of the Q1
current exceeds XMTH's current, gpd falls, the switch turns off and the
amplifier takes the pass gate. The sign-off run of section 4.1 gives the
figures below (least or greatest of -40, 27 and 125 C).

==========  ==============  =====================  ==================
corner      settle (us)     Q1 current (uA)        sense VCE peak (V)
==========  ==============  =====================  ==================
tt          8.47 to 12.48   2.23 to 3.83           0.332
ss_wcs      11.08 to 15.26  2.03 to 3.49           0.324
ff_bcs      6.92 to 10.71   2.46 to 4.24           0.337
sf          8.45 to 12.55   2.23 to 3.83           0.332
fs          8.54 to 12.72   2.23 to 3.83           0.331
sf_bcs_low  8.98 to 13.02   2.46 to 4.24           0.326
ss_bcs_low  9.84 to 13.69   2.46 to 4.24           0.323
==========  ==============  =====================  ==================

The start-up sense npn13G2 peaks at 0.337 V of VCE, within its 1.6 V
rating. While the pull-up runs, gpu is low and XMSW shorts the tail
filter, so that the tail current follows pb; once the sense releases the
pull-up, gpu rises to VDD, XMSW opens and the filter takes over. With
0.49 pF in the filter the tail's gate lagged pb after the release, and the
settling at ss_wcs and 125 C was 17.7 us (section 6, attempt 5). Vref and
the supply current in both starts are in section 4.8.

With the start-up pull-up opened (fault startup_open), the least Q1
current from 20 us to the end of the two starts stayed between -1.3 and
-0.5 nA at every corner and temperature (section 6). An earlier revision kept a bleed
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
psrr bench gave 76.7 dB, between the two. On the pass follower the supply
reaches Vref through other paths (the follower's drain among them), and
the comparison has not been made for it.

4.7 Crossings
-------------

The crossings of the plan were run outside CI on this revision with the
configuration design/crossings/bandgap.toml, which adds the corners below
to the sign-off configuration (``signoff sim design/crossings/bandgap.toml
dc tempco psrr startup soa --corner C --samples 0`` and ``signoff sim
design/crossings/bandgap.toml loop --corner C --at
cload=0.1p,1p,3p,10p``, 2026-12-27, on a copy of the project). Vref is at
the corner's temperature. The other columns are the worst of -40, 27 and
125 C and, for the margin, of the four loads. The startup, psrr and loop
benches run at the three temperatures of their rows, so slow_cold runs
them at 3.0 V with the slow models over the same three temperatures as
ss_wcs.

============  =======  ====  =====  ====  =====  ========  =======  =======  =======  ===========  ========  ======  ========
corner        process  res   hbt    VDD   T (C)  Vref (V)  tc       settle   Q1 (uA)  end (V)      peak (V)  PSRR    PM (deg)
                                                           (ppm/K)  (us)                                     (dB)
============  =======  ====  =====  ====  =====  ========  =======  =======  =======  ===========  ========  ======  ========
slow_cold     ss       wcs   wcs    3.0   -40    1.2448    23.32    15.26    2.03     1.245-1.250  1.253     71.9    87.5
fast_hot_low  ff       bcs   bcs    3.0   125    1.2351    12.26    12.57    2.46     1.235-1.237  1.243     74.9    87.6
sf_rbcs_hwcs  sf       bcs   wcs    3.3   27     1.2537    38.85    11.97    2.46     1.250-1.258  1.261     72.1    87.9
sf_rwcs_hbcs  sf       wcs   bcs    3.3   27     1.2309    25.84    13.08    2.03     1.227-1.232  1.233     69.9    85.8
fs_rbcs_hwcs  fs       bcs   wcs    3.3   27     1.2537    39.08    12.01    2.46     1.250-1.258  1.262     73.9    88.1
fs_rwcs_hbcs  fs       wcs   bcs    3.3   27     1.2309    25.67    13.45    2.03     1.227-1.232  1.236     71.6    93.3
============  =======  ====  =====  ====  =====  ========  =======  =======  =======  ===========  ========  ======  ========

The capacitor corner follows the resistor corner in each crossing. The end
column gives the range of Vref at the end of both starts. Every row that
these benches measure is met at every crossing, with Idd from 16.2 to
24.3 uA, with one exception: the loop bench's operating point at
sf_rwcs_hbcs, -40 C and 10 pF stopped with a time step too small in the
transient from the zero state, so that case has no margin (the other 11
loads and temperatures of that crossing gave at least 85.8 degrees). It
is a listed item. The soa bench's saturation scan at the crossings keeps
every listed device above 100 mV but XMK1 at fast_hot_low and 125 C
(89.0 mV) and XML1 and XML2 at -40 C at slow_cold, sf_rwcs_hbcs and
fs_rwcs_hbcs (94.7 to 95.6 mV); the input pair keeps at least 130.0 mV
(sf_rbcs_hwcs, 125 C). The highest tc,
39.1 ppm/K, is at bcs resistors against wcs bipolars, as the plan expected.

The sign-off configuration itself holds two crossings at 3.0 V, sf_bcs_low
and ss_bcs_low (section 4.1), because the amplifier's headroom is least
there. Every combination of the MOS (tt, ss, ff, sf, fs), resistor and
bipolar (typical, bcs, wcs) corners at 3.0 V and 125 C, 45 in all, was run
once outside CI with the psrr and soa benches, the capacitor corner
following the resistor corner (``signoff sim
design/crossings/bandgap_hot_low.toml psrr soa --corner hot_low --at
temp=125 -D mos=M -D res=R -D hbt=H``, 2026-12-27, on a copy of the
project). Every combination meets psrr_1k, and the least figures are
listed below.

============================  ===========  ============================
figure                        least        where (MOS, res, hbt)
============================  ===========  ============================
PSRR at 1 kHz                 71.6 dB      sf, wcs, wcs
XM1 saturation margin         119.5 mV     sf, bcs, bcs
XMK1 saturation margin        88.7 mV      ff, bcs, wcs
XML1/XML2 saturation margin   128.8 mV     ff, wcs, bcs
============================  ===========  ============================

The greatest PSRR is 76.4 dB (fs, bcs, bcs). On the current-buffer
revision the start-up was also run with an adverse amplifier offset of
three sigma (+1.62 and -1.62 mV in series with the non-inverting input, in
scratch copies not committed) at ss_wcs, ff_bcs, slow_cold and
fast_hot_low, and started in every case with at least 1.93 uA of Q1
current; that run has not been repeated on the pass follower.

4.8 Pin load and start-up peak
------------------------------

The loop bench takes the load capacitance on Vref from the sign-off's
cload (SIGNOFF_CLOAD), with 10 pF when none is given, so the row
phase_margin_load runs at 0.1, 1, 3 and 10 pF. The current-buffer revision
met neither phase_margin_load nor startup_peak: with 1 pF its margin fell
to 28.5 degrees (ss_wcs, -40 C), and Vref peaked at 3.565 V (ff_bcs,
-40 C) with up to 972 uA from the supply, because its pull-down took the
PMOS pass gate to ground until the core was up. The pass follower meets
both. The margins below, in degrees, are the least of -40, 27 and 125 C,
from the sign-off run of section 4.1 for 0.1 to 10 pF and from ``signoff
sim signoff/bandgap.toml loop --corner tt,ss_wcs,ff_bcs --at
cload=15p,20p`` (2026-12-27, scratch copy of the project) for 15 and
20 pF.

=========  ==========  ==========  ==========  ==========  ==========  ==========
corner     0.1 pF      1 pF        3 pF        10 pF       15 pF       20 pF
=========  ==========  ==========  ==========  ==========  ==========  ==========
tt         89.3        94.6        100.0       105.0       98.8        80.1
ss_wcs     87.5        94.6        99.6        101.4       102.3       91.2
ff_bcs     88.4        91.8        98.1        106.8       87.7        69.8
=========  ==========  ==========  ==========  ==========  ==========  ==========

Over the row's loads the least margin is 87.5 degrees (ss_wcs, 0.1 pF,
-40 C), and over the seven corners of section 4.1 it is 86.1 degrees
(sf_bcs_low, 0.1 pF, -40 C). With 15 and 20 pF the loop gain rises above
unity again after its first crossover in 15 of the 18 cases, and the bench
prints the crossing of least margin, between 0.76 and 1.50 MHz in all but
one case (ss_wcs, 20 pF, 125 C, where the first crossing at 137 kHz has the
least margin). The least margin there is 69.8 degrees (ff_bcs, 20 pF,
-40 C, at 1.50 MHz). The current-buffer
revision gave 41.6, 30.2, 37.3, 64.3, 71.5 and -247.0 degrees at tt for the
same loads. The pass gate was made the dominant pole, rather than the pin
load diluted by a capacitor inside the cell, because the current buffer's
crossover follows the load (attempt 1 below), while a source follower
keeps the Vref pole near gm_pass / (2π C_load), several times above a
crossover that the pass gate's capacitor sets alone.

The start-up bench prints Vref at the end of each run (vref_end_v), its
highest value in each run (vref_peak_v) and the peak supply current
(idd_peak_ua), and icore_min_ua is the least Q1 current from 20 us to the
end of each run. The sign-off run of section 4.1 gives the start-up figures
below, as the least or greatest of -40, 27 and 125 C and of both runs.

==========  ==============  ===============  ==================
corner      Vref end (V)    Vref peak (V)    supply peak (uA)
==========  ==============  ===============  ==================
tt          1.240 to 1.241  1.240 to 1.245   19 to 22
ss_wcs      1.245 to 1.250  1.246 to 1.253   18 to 20
ff_bcs      1.235 to 1.237  1.237 to 1.242   22 to 25
sf          1.240 to 1.241  1.240 to 1.244   19 to 23
fs          1.240 to 1.241  1.242 to 1.246   19 to 22
sf_bcs_low  1.235 to 1.237  1.237 to 1.239   20 to 24
ss_bcs_low  1.235 to 1.237  1.236 to 1.239   20 to 24
==========  ==============  ===============  ==================

The pull-up raises the pass gate at a rate set by its current and the
compensation capacitor, so Vref comes up under the loop's control and the
sense releases the pull-up near the final level. The crossings of section
4.7 give the figures at the crossing corners.

Three designs were tried for the two rows. The third is the committed
revision.

1. An output capacitor inside the cell: four cap_cmim of 60 x 60 um
   (about 21.6 pF) from Vref to vss, with the current buffer's capacitor
   swept from 21 to 54 um a side (``signoff sim`` of the loop bench on
   scratch copies at tt, 0.1, 10 and 20 pF). At every size tried (21, 26,
   30, 36, 44 and 54 um) the least margin was below zero, and no load kept
   more than 53 degrees. The current buffer needs a load window of less
   than 2:1, which a fixed inner capacitor cannot give across corners.
2. An NMOS source follower as pass device, as committed, but with all
   twelve gates of the pull-up chain on gpu. Its runs on the schematic gave
   at least 77.3 degrees for 0.1 to 20 pF, Vref peaks of at most 1.46 V and
   supply rejection of at least 65 dB, but its operating point failed to
   converge in 3 of 40 tempco mismatch samples and in the psrr bench at
   ss_wcs (-40 and 27 C). The cause was the chain: once the pull-up was
   off, its eleven inner nodes were held by leakage alone, and at -40 C
   Newton, gmin and source stepping all failed. With one pull-up device in
   place of the chain, the failing cases converged.
3. The committed revision. The chain's gates first went to vss with the
   switch at VDD, so that the inner nodes followed the pass gate. Every
   binding row then converged and was met, but the chain's gate
   capacitance to vss compensated the pass gate by itself: with XCC
   deleted the margin stayed at 72 to 112 degrees, so comp_cap_deleted
   could not be caught, and under startup_open two supply-ramp runs
   stopped with a time step too small. With the switch at the pass gate and the chain's
   gates on Vref, the chain no longer loads the pass gate, every fault
   entry is caught (section 6), and the highest Vref fell from 1.34 to
   1.288 V. The loop bench's operating point then failed at ss_wcs and
   -40 C with 3 and 10 pF (Newton, gmin and source stepping, then a
   singular matrix in the solver's transient fallback), at reltol=1e-5
   and 1e-4, with .nodeset values from the converged psrr deck, with the
   npn13G2 dummies left out, and with other solver settings (trapezoidal
   integration, KLU, a smaller gmin, a larger abstol or vntol, other pivot
   tolerances, 50 to 1000 fixed source steps, a ramped transient
   fallback), and with a device that holds the middle node of the clamp
   diodes at vss once the block runs. The decks
   converged at reltol=1e-3, which the configuration now gives the loop
   bench for its own operating point (section 5).

The runs of attempts 2 and 3 were made on scratch copies of the project
(``signoff run signoff/bandgap.toml`` and ``signoff sim``, 2026-12-26) and
are not committed.

4.9 Model ranges, ratings and saturation
----------------------------------------

**Model ranges.** The sg13_hv model card is valid for L from 0.45 to
10 um, and every MOS device of the cells is within it. Of the longer
devices of earlier revisions, XMTH (320 um), XMS1/2 (32 um) and XMCN
(20 um) are series stacks of equal devices of at most 10 um. XMB, XMBP and
XMBK (16 um) are single devices of 8 um and not stacks: XMB and XMBP are
2 x 8 um, the W/L of the 4 x 16 um devices at half the area, so the nb and
pb currents stay as they were, and XMBK is 4 x 8 um, for four times the
pcas current of the first revision. A stack would have kept their area. Their
mismatch moves the bias currents of both halves of the amplifier together,
and the mismatch runs of section 4.2 include it.
``make check-models`` (check/model_range.tcl) reads the L, W and Nx ranges
from the headers of the kit's model cards, fails on any device outside
them and on any setting of selft, and prints the kit parts it has no range
for.

The npn13G2 card states its model valid for VBE from 0.65 to 0.96 V and
VCE from 0.4 to 2.0 V, fitted to forward Gummel data from 0.3 to 1.04 V at
27 C. The core runs its units well below that range. The operating points
below are at tt and 3.3 V, from the psrr deck's transient operating point
with a 0 V source in series with the last unit of R1 and of R2 (scratch
run of the committed cells, 2026-12-27; the cells before attempt 5 of
section 6 gave the same figures on 2026-12-26). The Q1 figure includes the base
current of the nine sense units, whose bases sit on the Q1 node.

=====  ===================  ==========  ===================  ==========
T (C)  Q1 current per unit  Q1 VBE (V)  Q2 current per unit  Q2 VBE (V)
=====  ===================  ==========  ===================  ==========
-40    61.9 nA              0.700       7.73 nA              0.658
27     79.9 nA              0.598       9.99 nA              0.543
125    106.3 nA             0.442       13.3 nA              0.368
=====  ===================  ==========  ===================  ==========

So VBE lies from 0.37 to 0.70 V, mostly below the card's valid range, and
the diode-connected units and the start-up sense (VCE at most 0.337 V,
section 4.5) sit below its VCE range as well. The model is used outside the
data it was fitted to, and the Vref and tc figures carry that uncertainty
until silicon or the kit's own data say otherwise.

**Voltage ratings.** The soa bench (bench/bandgap/soa.tcl) reads the
ratings of each model from the v.._max parameters of the kit's model cards
(sg13_hv: VGS, VGD, VGB and VDS 3.0 V, VSB and VDB 1.6 V; npn13G2: VBE
1.6 V, VBC 5.1 V and VCE 1.6 V, the maximum that the card's header also
states), runs the
transient operating point of section 5, and prints margin_mv, the least of
rating minus the magnitude of V over every terminal pair of every device,
for the stretch row soa_margin. It writes the ten worst devices
(soa_worst.txt), the least margin of each rating (soa_ratings.txt) and the
saturation scan
(saturation.txt) to its run folder. The least margin of each rating over the
seven corners and three temperatures of the sign-off run of section 4.1 is
listed below.

=======  ===========  ==============  ===============
rating   least (mV)   device          where
=======  ===========  ==============  ===============
VDS      222.5        XMPN            ff_bcs, 125 C
VGS      635.2        XMPU_12         ff_bcs, 125 C
VGD      635.3        XMPU_12         ff_bcs, 125 C
VGB      544.3        XMINC           ff_bcs, -40 C
VSB      -74.4        XMINC           ff_bcs, -40 C
VDB      -2000.0      XMP             ff_bcs, -40 C
VCE      895.5        Q1 unit         ss_wcs, -40 C
VBE      895.5        Q1 unit         ss_wcs, -40 C
VBC      4548.3       XQS_1           ss_bcs_low, -40 C
=======  ===========  ==============  ===============

The devices of the review are within their ratings at every corner and
temperature of section 4.1: XMTH's top device sees at most 2.28 V
drain-source (ff_bcs, -40 C; 3.54 V before the stack), XMCL at most
0.48 V gate-drain (3.16 V from VDD), and the input pair 0.43 to 0.86 V
source-bulk and 1.03 to 1.21 V drain-bulk, read from the psrr deck's
operating point with node prints at the seven corners and three
temperatures (scratch runs of the committed cells, 2026-12-27). The
pair's source-bulk voltage is positive in every case, so the well never
forward-biases the sources at the operating point. The inverter XMIN sees
1.60 to 1.67 V at ff_bcs under its cascode, where it held the whole supply.
The margin was compared once with a hand reading: at ff_bcs and 125 C the
psrr deck's operating point puts nb at 0.8225 V, so XMPN, with its source
on the 3.6 V supply, sees 2.7775 V and keeps 222.5 mV to 3.0 V, the
bench's figure.

Two ratings stay exceeded, and the devices are named here:

* **VDB, 1.6 V, every corner.** The card gives the drain-bulk junction the
  1.6 V of the source-bulk rating. Read as the card writes it, no 3.3 V
  circuit of these devices can meet it: the pass follower's drain is VDD by
  function (3.6 V at ff_bcs, -2000 mV), and the drains of XMINC (the
  inverter output while the pull-up is off), XMC1 and XMC2 (the load
  side of the folded cascode), XMR, XMBP and XMBK (drains on PMOS diodes
  near VDD), XMTH's top device, XMPN and XMT (PMOS drains more than 1.6 V
  below VDD), the upper pw diode XMW1 (drain on pw, near 2.1 V) and, in
  some cases, the upper ncas diode exceed it. soa_margin
  is therefore negative at every corner (-2000 to -1400 mV); it is a stretch
  row and gates nothing. Whether the kit means this rating for the
  drain-bulk junction of its 3.3 V devices was not settled here.
* **VSB of XMINC, 1.6 V, ff_bcs.** The inverter cascode's gate is on pb,
  which sits near VDD in the zero state, when the inverter must pull gpu
  down. At the operating point XMINC carries only leakage, and its source
  rises to pb less a threshold, 1.674 V at ff_bcs and -40 C (74 mV over)
  and 1.601 V at 125 C (1 mV over). A lower gate node would leave the inverter off in
  the zero state; a small device holding inc down was not tried.

**Saturation.** The soa bench also prints VDS - VDSAT, with VDSAT from the
model's own output, of every device named in its -saturated list (the
tail, pair, top device of each stack, cascodes, loads, pass device and
replica, and every bias diode and mirror), and sat_margin_mv, the least.
XMSC, the start-up cascode above the sense, is in triode by design at the
operating point (its gate on the core node holds the sense's collector
near 0.3 V) and is not listed. The least margin of each listed device in
the sign-off run of section 4.1 is below 100 mV only for these:

==========  ===========  ===========================  ====================
device      least (mV)   where                        cases below 100 mV
==========  ===========  ===========================  ====================
XMK1        86.8         ff_bcs, 125 C                that case only
XML1/XML2   94.7         ss_wcs, -40 C                that case only
==========  ===========  ===========================  ====================

Every other listed device keeps at least 119.5 mV (XM1 at sf_bcs_low and
125 C). XMK1, the load cascode on the diode side, shares the load's
source-gate voltage with XML1, and that voltage is least at 125 C. pcas
(XMKP 11 x 10 um) splits it so that XMK1 keeps its margin at 125 C and
XML1 at -40 C, and the cascodes are 16 um wide for a small saturation
voltage. Section 4.7 gives the margins of the pair, XMK1 and the loads
over every combination of the MOS, resistor and bipolar corners at 3.0 V
and 125 C, where the pair's headroom is least (section 4.10).

**Start-up draw.** The clamp XMCL carries the sense current less XMTH's
current, 0.23 uA at tt and 27 C, so that gpd stays near 0.3 V and the sense
keeps its VCE. Without a clamp gpd falls until the sense saturates. It is
fed from Vref, which the pass follower supplies, so its current stays in
the block's supply current. It can only be reduced with the sense current,
which must exceed XMTH's current at every corner to release the pull-up,
so it stays.

4.10 The pair's well and the supply rejection
---------------------------------------------

The input pair's well sits on pw, the top of two NMOS diodes in series
(XMW1 and XMW2, 1 x 10 um each) that XMBW feeds with about 0.5 uA from the
replica's diode pr. Like the tail, which sits one source-gate voltage above
the Q1 node, pw is referred to ground, so neither moves with the supply.
At the seven corners and three temperatures of section 4.1, pw lies from
2.01 to 2.30 V, and section 4.9 gives the well's height above the tail.
The lower bound of pw is set by the tail at -40 C, where it is highest
(1.74 V at ss_bcs_low), and the upper bound by XMBW, which needs its
drain-source voltage at 3.0 V.

The well must sit neither on its tail nor on a node that follows the
supply. On the tail the pair loses its body effect, so the tail sits only
a source-gate voltage above the Q1 node and the folding nodes must sit
near 0.6 V. In an earlier revision that cost supply rejection at ff_bcs
and 125 C (51.4 dB with the folding nodes at 0.61 V, 63.3 dB at 0.96 V,
``signoff sim`` on scratch copies, 2026-12-26), and the folding nodes
therefore sit near 1 V, held by the ncas stack. On VDD the source-bulk
voltage exceeds the 1.6 V rating. On pcas, a PMOS diode below VDD, the
body effect moves the tail with the supply, so the pair's drain-source
voltage falls with the supply, and at 3.0 V and 125 C, where the Q1 node
is lowest (bcs bipolars and resistors) and the folding nodes are highest
(slow NMOS), the pair reaches the edge of triode and the supply rejection
falls below 60 dB.

Sections 4.1 and 4.7 give the supply rejection with the well on pw, at the
sign-off's corners and over every combination of the corners at 3.0 V and
125 C.

5 Simulation settings
=====================

Every bench runs with reltol=1e-5, itl1=1000, itl2=500, rshunt=1e12,
cshunt=1e-15 and method=gear, and the loop bench with the reltol below.
Each rppd unit of the PDK carries a thermal node tied only by 1e-12 W/K,
and with the 189 units of the first revision the operating point at 125 C
failed in Newton, gmin and source stepping alike. rshunt puts 1 pS from
every node to ground, which lets it converge. On that revision, where the
operating point converged without it (tt at 27 C, ss_wcs and sf at -40 C,
ff_bcs at 27 C), rshunt raised Vref by 20 to 27 uV and the supply current by
about 1 nA. A temperature sweep point that needs more than the default 50
iterations is otherwise taken unconverged and the sweep alternates between
two branches, so itl2 is raised.

The npn13G2 instances keep the PDK's self-heating (no selft parameter), as
the extracted netlist will, and ``make check-models`` refuses any setting of
selft in the cells. With self-heating the solver's own search for the
operating point (a Newton iteration, then gmin and source stepping) meets
a NaN in the model's temperature limiting function at its first iteration.
On the revision before this one it still converged (Vref 1.241058 V at tt
and 27 C). On an intermediate step of this revision, with the pair's well
on its tail, at tt and 27 C it had not finished after 15 minutes, and each
of three changes alone (that well tie, the stacks in the amplifier, the
inverter cascode) was enough for that. A reltol of 1e-3, a .nodeset of
Vref alone and a gmin of 1e-10 on those cells, and 100 fixed gmin steps
and skipping the first iteration (noopiter) with the well change alone,
each failed or did not finish. These were scratch runs of 2026-12-26, not
committed, and the search was not tried again on the committed cells.

The dc, psrr, loop and soa benches therefore find their operating point by
ngspice's transient operating point (``optran 0 0 0 10n 20u 0``): a 20 us
transient from the zero state with the supply at VDD, which is the block's
own start-up, before the analysis. The loop bench runs it for 30 us, with
a seed capacitor on the amplifier output until 28.5 us (section 4.4). On
the revision before this one it gave
the same Vref (1.241058 V) and supply current (16.13156 uA) as the
solver's search at tt and 27 C, and 20 and 40 us gave the same Vref to
1 uV. The transient stopped with a time step too small at ff_bcs and sf
at -40 C until cshunt put 1 fF from every node to ground, which is the only
capacitance of the rppd thermal nodes. cshunt adds 1 fF to every node of
the ac and transient analyses as well.

A dc temperature sweep cannot start from such a transient (it stopped with
a time step too small at every corner), and its first point took up to 30
minutes of gmin stepping at ff_bcs. With a reltol of 1e-4, or with source
stepping alone, two mismatch samples swept on another state and gave 75.5
and 196.6 ppm/K, where the seeded sweep below gave 17.9 ppm/K for the first
(scratch runs). The tempco bench
(bench/bandgap/tempco.tcl) therefore runs two decks: the transient
operating point at the sweep's first temperature, -40 C, and then the
sweep of bench/bandgap/tempco.sp with a .nodeset of every net of the cell
at that point. It fails unless the sweep's first Vref lies within 0.1 mV of
the seed's. On a stand-in whose Vref rises 10 uV/K it gives the figures of
the plain deck (test run-rising).

Transients use Gear integration (method=gear). With the trapezoidal rule the
start-up transients of an earlier step of the pass follower (section 4.8,
attempt 2) stopped at -40 C with a time step too small at a Q2 unit.
Whether the committed revision still needs Gear was not tried. The
startup bench holds its own nets by .ic and takes no transient operating
point.

The configuration runs the loop bench with -reltol 1e-3, and the bench
writes reltol=1e-3 after the sign-off's options, for its operating point
only (section 4.4). Without the option it writes none. With the pass follower at ss_wcs and
-40 C, before the benches took their operating point from a transient,
Newton, gmin and source stepping all failed at reltol=1e-5 for 3 pF,
10 pF and the bench's default load, and the solver's transient fallback
then stopped at a singular matrix in the npn13G2 dummies; the same decks
failed at 1e-4 and converged at 1e-3. Every other bench keeps 1e-5.

6 Faults
========

The fault entries below apply a patch to a copy of the project. The
sign-off run of section 4.1 caught all six.

==========================  ======================================  ============  =====================================
fault                       patch                                   row           figure under the fault
==========================  ======================================  ============  =====================================
r2_missized                 R2 of 11 units instead of 9             tc_box        291.1 to 328.3 ppm/K
r2_missized_vref            the same                                vref_27c      1.135 to 1.145 V
hbt_ratio_1to1              36 Q2 units, as Q1, the rest dummies    vref_27c      0.725 to 0.767 V
startup_open                pull-up switch drain on its own net     zero_state    -1.3 to -0.5 nA of Q1 current
comp_cap_deleted            XCC removed                             phase_margin  -7.6 to 2.5 degrees
comp_cap_deleted_settling   the same                                settling      59.0 us
==========================  ======================================  ============  =====================================

Each figure is the range over the corners (and temperatures, where the
row has them). Without XCC, Vref did not settle within the 60 us run in
any of the 21 cases. With Q1 of four units, equal counts left the core without a
settled state at ss_wcs and the hbt_ratio_1to1 entry without a value there.
With Q1 of 36 units every corner has an operating point, and the entry is
caught at all seven. The test fault-hbt-ratio applies the same patch at tt.

Before the folding sinks were stacked, the loop kept only 21 to 35
degrees without the capacitor, and Vref rang past 20 us at ff_bcs. With
the stacks it kept 59.5 degrees or more at 10 pF, Vref settled within
9.7 us, and neither entry was caught. The loop bench without XCC (``signoff sim signoff/bandgap.toml
loop`` on scratch copies with XCC deleted, 2026-12-26) found the cause in
the folding sinks. On the cells of the revision before (without selft), the
margin without XCC was 31.7 degrees at tt and 27 C (29.9 at ff_bcs); with only the sinks
changed from single 32 um devices to the stacks of four 8 um devices it
was 59.9 (55.9 at ff_bcs), with stacks of single-finger devices 61.8, and
with the single 32 um devices in two fingers 33.8. Changing the bias
diodes XMB and XMBP alone gave 30.8, the pair's well on pcas alone 41.5,
and the start-up cell of this revision alone 31.1. Without XCC the pass
gate keeps the gate capacitance of the pass follower, and the phase that
the loop lost near its 2 MHz crossover came from the 32 um sinks, which
lay outside the model's length range. The entry was caught only while the
design used the model outside its range.

Five attempts were made to find a design that needs its compensation
capacitor at 10 pF without losing margin, supply rejection or start-up
behaviour with it, on scratch copies of the project that are not
committed (``signoff sim`` of the named benches, with and without XCC, at
27 C and 10 pF unless stated, 2026-12-26 and 2026-12-27). The first four
were not taken, and "the committed cells" in them are the cells as they
were before attempt 5, with the stacks but without the tail filter. The
fifth is the design of section 4.1.

1. The pass follower and its replica cut to a quarter (XMP 10 x 1 um in
   two fingers, XMR 1 x 1 um), which leaves less gate capacitance on the
   pass gate without the capacitor. Without XCC the margin fell to 46.7 to
   63.3 degrees at tt, ff_bcs and ss_wcs, with one case at 17.0 degrees
   (ss_wcs, 125 C), so the row would have caught the entry in one of the
   nine cases run (sf and fs were not run). With XCC the least margin over
   0.1 to 10 pF at tt and ff_bcs (-40 and 27 C) fell from 83.5 to 79.1
   degrees. It trades margin of the design for a catch that rests on one
   case.
2. The core filter that the plan allows (a cap_cmim from the core node to
   vss, COBRIL architecture, section 1.6), of 63, 81 and 96 um a side
   (about 6, 10 and 14 pF). With XCC the margin at tt fell from 86.5 to
   78.1, 73.1 and 68.6 degrees, and with the two larger sizes the loop
   bench's transient operating point stopped at ff_bcs with a time step
   too small. Without XCC the margin rose, to 84.0, 85.0 and 93.4 degrees
   at tt. The filter slows only the path through the core: without XCC the
   loop gain at 1 MHz was 2.3 and 1.8 dB with the smallest and largest
   filter, against 6.1 dB without one, so another path sets the loop above
   1 MHz.
3. The amplifier biased from a copy of the Q1 current instead of the
   replica (ten npn13G2 units with their bases on the Q1 node, under an
   NMOS cascode with its gate on Vref, into the pr diode), which the plan
   asks for as a bias floor (section 1.4). With XCC the margin was 90.0 to
   101.8 degrees at tt, ss_wcs and ff_bcs, and without it 4.0 to 8.9
   degrees, but Vref still settled within 19.6 us without XCC (all five
   corners and three temperatures), and the supply rejection at 1 kHz fell
   to 50.8 to 56.8 dB. With half the bias from the replica (XMR 2 um and
   five units) it was 58.3 to 59.4 dB, and the margin without XCC 43.2 to
   50.3 degrees. A diagnostic with an ideal 10 MOhm resistor and 0.1 pF
   in the gate of one bias device at a time, on the committed cells, gave
   without XCC 10.0 degrees (XMBN, the ncas path), 8.6 (XMPN), 14.7 (XMBP,
   the tail's path) and 59.2 (XMBK, pcas) at tt, and with XCC and the
   XMBP filter 102.9 degrees and 65.8 and 64.7 dB at tt and ss_wcs. The
   replica's path through the bias therefore carries both the supply
   rejection at 1 kHz and, through the tail and ncas, the margin without
   XCC: the bias follows the pass gate, and above the loop's crossover
   that second path keeps the loop stable without the capacitor.
4. Real filters in those paths: an rhigh of about 1.2 MOhm from pb to the
   tail's gate with a cap_cmim from there to VDD, and in most variants a
   cap_cmim of 8 um a side from ncas to VDD, with 1.5 or 2 times the tail
   current and in some the follower and replica at three quarters. With a
   32 um tail capacitor, twice the tail current (sinks of 20 um) and the
   three-quarter follower (a pole near 76 kHz) the margin with XCC was 83.4 to 102.9 degrees, but
   the sign-off run (spec stage) missed psrr_1k (58.8 dB, ss_wcs, -40 C),
   settling (23.4 us, ss_wcs, 125 C) and startup_peak (1.63 V, ff_bcs,
   -40 C), and the tempco bench's seed lay 3 mV from its sweep's first
   point: the 2 us filter slows the start-up past the benches' 20 us
   transient operating point. With a 12 um capacitor the supply rejection
   at ss_wcs came back to 63.1 to 63.6 dB (-40 and 125 C), but Vref peaked
   at 1.34 to 1.58 V at ff_bcs and -40 C over the five variants run,
   against 1.24 V on the committed cells; the larger tail and the
   three-quarter follower without the filters gave 1.35 V, and the tail
   filter alone on the committed cells 1.27 V. In the variant with the
   lowest peak (12 um, 1.5 times the tail current, the three-quarter
   follower and XCN), Vref without XCC did not settle within the 60 us
   run at ff_bcs at any of the three temperatures, which the settling
   entry would catch. But without XCC the loop oscillates, and the loop
   bench's operating point, the end of a transient from the zero state,
   then lands on a state of the oscillation: 6 of the 15 corner and
   temperature runs found no unity crossing, and a run without a figure
   is no catch.

Attempt 4 shows two needs beyond the design: a bias filter that does not
slow the start-up, and a loop bench that finds the operating point of a
loop that oscillates, for instance from a transient with the capacitor in
place, since the operating point does not depend on it, as the tempco
bench seeds its sweep (section 5).

5. The tail filter of attempt 4 with a bypass, XMSW, that shorts it while
   the start-up pulls the pass gate up, and the pass follower and its
   replica at half width. The first trials used sixteen rhigh units of
   40 um in series (about 1.9 MOhm) and a capacitor of 18 um a side
   (0.49 pF). With that filter and the committed follower, without XCC
   the margin fell to 10.7 to 21.3 degrees over the five corners and
   three temperatures, each run with a figure, but Vref settled within
   12.1 us everywhere: the loop rang and did not oscillate. With XCC the
   margin at tt and 27 C was 93.7 to 104.1 degrees over the four loads, and
   over the corners the supply rejection was 62.8 dB or more, the settling
   17.7 us or less and the peak 1.27 V. A tail of 1.5
   or 2 times the current (sinks of 16 or 20 um) still settled without
   XCC (8.4 to 9.8 us at ff_bcs). With the follower at three quarters as
   well, Vref oscillated without XCC at ff_bcs at -40 and 27 C, but with
   XCC the forced start peaked at 1.70 V at ff_bcs and -40 C with twice
   the tail and 1.45 V with 1.5 times; twice the tail alone gave 1.71 V
   and the three-quarter follower alone 1.27 V. With the committed tail,
   the follower at three quarters settled within 16.3 us without XCC, and
   at half width Vref did not settle within the 60 us run at ff_bcs at
   any of the three temperatures. On that design, with the resistor as
   one meander, the capacitor of 0.49 pF slowed the settling at ss_wcs
   and 125 C to 17.7 us, 3.7 us later than before, because the tail's gate
   lagged pb once the bypass opened, and the tempco bench's seed at
   ss_wcs lay 0.21 mV from its sweep's first point, which that bench
   refuses. With 10 um a side (about 0.15 pF) the settling there was
   15.5 us and the supply rejection 63.3 dB or more at ss_wcs (61.8 dB
   with 0.49 pF), and Vref still oscillated without XCC at ff_bcs at -40
   and 27 C. That size was taken, and the sign-off run of section 4.1
   meets every binding row on the schematic with it and catches both
   entries.

   Without XCC the loop bench took its operating point from a point of the
   oscillation and printed a positive margin where the loop is unstable
   (section 4.4), so the bench now seeds its transient with a capacitor
   that a timer switches out before the end.

