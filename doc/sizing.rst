=======================
COBRIL bandgap sizing
=======================

The bandgap core is Fig. 8.27a of the lecture "Bandgap References and
Discrete Time Signals (chapter 8 + 9)", with its output scaled by R4 and R5.
Q1 (four npn13G2 units) and Q2 (32 units) are diode-connected, R1 = R3, and
every resistor is a chain of identical rppd units, so that

.. code-block:: text

   Vref  = alpha * (VEB1 + Keff * dVBE)
   alpha = 1 + n4/n5
   Keff  = (n3 + 2 * n4 * n5 / (n4 + n5)) / n2

where n1 to n5 are the unit counts of R1 to R5. The study design/sizing.tcl
takes every value of the core from ngspice runs of the kit's own devices and
writes the unit counts to design/bandgap_values.tcl, which the schematic and
the layout read. Every figure in sections 1 to 7 of this datasheet was
printed by ``make sizing`` in the run stamped 2026-12-25 12:07:12, with
ngspice-45 and the PDK in /opt/pdk, for Q1 of four units and Q2 of 32.
Section 9 gives the present sizing.



1 Worked figures
================

The study first reproduces the lecture's worked figures with its ideal
formulas and constants (k = 1.38e-23 J/K, q = 1.602e-19 C, and
q = 1.6e-19 C in Example 8.4). A figure holds when the script's value lies
within half a unit of the lecture's last printed digit. Every figure holds,
as the table below shows.

==========================================  =========  ===========  ======
figure                                      lecture    script       unit
==========================================  =========  ===========  ======
Example 8.3, dVBE at 10:1 and 300 K         59.5       59.50501     mV
Example 8.3, slope of dVBE                  0.198      0.19833      mV/K
eq. 8.19, Vref0 for VG0 1.206 V, m 2.3      1.24       1.23954      V
Example 8.5, K                              9.93       9.93154
Example 8.5, R2                             7.44       7.43750      kOhm
Example 8.5, R1                             7.38       7.37500      kOhm
Example 8.5, R3                             73.8       73.75000     kOhm
Example 8.4, dVref/dT at 0 C                8          7.92733      uV/K
Example 8.4, in ppm/K of 1.24 V             6.5        6.45161      ppm/K
==========================================  =========  ===========  ======

Where the lecture carries a rounded figure into the next step, the script
does the same. The slope of Example 8.3 and R2 of Example 8.5 use 59.5 mV.
Eq. 8.19 and K of Example 8.5 use kT/q = 25.8 mV, and Example 8.5 uses
Vref = 1.24 V. The ppm figure of Example 8.4 divides the rounded 8 uV/K,
because the unrounded 7.93 uV/K gives 6.4 ppm/K against the printed 6.5.

2 Fit of eq. 8.10
=================

One npn13G2 unit is swept from -40 to 125 C in 5 C steps under a current
proportional to absolute temperature, 0.7196 uA at 27 C, which is the Q1 unit
current of the sized core. VG0, VBE0 and m of eq. 8.10 are fitted by linear
least squares with T0 = 300.15 K. Because the bias density rises as T/T0, the
ln(T0/T) term of the fit carries m - 1. The fit is given below.

==============================  ============
quantity                        value
==============================  ============
VG0                             0.9833 V
m                               4.044
VBE0 at 300.15 K                0.6566 V
largest residual                0.0623 mV
rms residual                    0.0276 mV
VBE at -40 C and 125 C          0.7451 V and 0.5204 V
Vref0 by eq. 8.19               1.0620 V
==============================  ============

The study fails when the largest residual exceeds 0.5 mV. VG0 lies far below
the silicon bandgap and m far above the lecture's 2.3, so eq. 8.19 places the
zero-TC voltage of the unscaled core near 1.06 V. This is why the output is
scaled by alpha.

3 Sizing
========

dVBE(T) is taken from a two-device sweep of Q1 (four units) and Q2
(32 units), never from the ideal formula. A first pass at the planned 3 uA per
branch, proportional to absolute temperature, fixes R2 as the whole number of
units nearest dVBE / 3 uA. A second pass drives both branches with the core's
own law, dVBE(T) / R2(T), where R2(T) is the simulated rppd unit. The kit's
dVBE is larger than (kT/q) ln 8, as the table below shows.

============  ================  ======================
temperature   dVBE, simulated   over (kT/q) ln 8
============  ================  ======================
-40 C                           1.0122
27 C          55.0555 mV        1.0236
125 C                           1.0408
============  ================  ======================

The box optimum of VEB1 + Keff dVBE over the swept curves is Keff = 7.0245
(7.90 ppm/K), and alpha = 1.1885 centres Vref at 1.240 V. The unit counts
are searched with R5 held to the 200 to 230 kOhm of the architecture's
starting point, weighing a Keff error of 0.1 % and a Vref error of 1 mV
alike. The unit is an rppd resistor of w = 1 um and l = 8 um, 2125.4 Ohm at
27 C. The sized resistors are listed below.

========  =====  ============
resistor  units  kOhm, 27 C
========  =====  ============
R1        33     70.14
R2        9      19.13
R3        33     70.14
R4        18     38.26
R5        96     204.04
========  =====  ============

The counts give Keff = 7.0351 (0.15 % above the optimum), alpha = 1.1875 and
a predicted Vref of 1.2397 V at 27 C. The R5 limit at the optimum Keff and
alpha is 199.3 units, so R5 keeps a margin of about two. The branch current
is 2.878 uA at 27 C.

Note that each Q2 unit carries 0.090 uA at 27 C, where VBE is 0.602 V, and
0.446 V at 125 C. Both lie below the 0.65 V from which the kit states its
npn13G2 model valid. No bias within the current budget avoids this.

The values differ from the starting point of the architecture (Keff about
6.3, R1 = R3 about 45 kOhm). At 0.72 uA per Q1 unit, VEB1 is 0.657 V and
the optimum Keff is near 7.0. The mismatch tempco study of the design review
reached the same region with ideal resistors (R2 = 16.47 kOhm with its other
values, Keff 6.93).

4 Ideal-amplifier core
======================

The sized core is simulated with an ideal amplifier and the rppd units in a
study deck, at the typical corner. The circuit's own Keff is measured as
(Vref/alpha - VEB1) / dVBE at 27 C. The box optimum of the circuit is found
by scaling the length of the R1 and R3 units, which keeps the branch
currents. The results are given below.

==========================================  ============
quantity                                    value
==========================================  ============
Vref at 27 C                                1.2395 V
Keff measured on the circuit                7.0332
core node at 27 C                           0.8585 V
R5 current at 27 C                          4.208 uA
box TC, -40 to 125 C                        8.84 ppm/K
R1 and R3 scale of the least box TC         0.9973
Keff of the least box TC                    7.0235
least box TC                                7.98 ppm/K
Keff of the units against it                +0.16 %
==========================================  ============

The study fails when the Keff of the unit counts lies more than 1 % from the
Keff of the least box TC of this run.

5 Prediction against simulation
===============================

Eq. 8.22 scaled by alpha predicts Vref(T) from the fitted VG0 and m. T0 is
taken at 312.00 K, where eq. 8.22 takes equal values at -40 C and 125 C, the
box optimum of a first-order reference. Eq. 8.16 with VEB1 and dVBE as swept
is given beside it. The shape columns hold the difference from the
simulation after the 27 C values are aligned.

=======  ===========  ===========  ========  ===========  ========
celsius  simulated V  eq. 8.22 V   shape mV  eq. 8.16 V   shape mV
=======  ===========  ===========  ========  ===========  ========
-40      1.23780      1.26145      -1.588    1.23794      0.000
-20      1.23858      1.26300      -0.816    1.23873      0.000
0        1.23913      1.26406      -0.308    1.23928      0.000
27       1.23954      1.26478      0.000     1.23969      0.000
50       1.23959      1.26479      -0.042    1.23974      0.000
75       1.23936      1.26422      -0.373    1.23950      0.000
100      1.23884      1.26310      -0.984    1.23899      0.000
125      1.23820      1.26145      -1.990    1.23834      -0.001
=======  ===========  ===========  ========  ===========  ========

Eq. 8.22 lies 25.240 mV above the simulation at 27 C, and its worst
difference in shape is -1.990 mV at 125 C. Its curve spans 3.403 mV from
-40 to 125 C, where the simulated core spans 1.808 mV. Eq. 8.16 with the swept curves lies
0.148 mV above at 27 C and tracks the shape within 1 uV. The gap of eq. 8.22
is therefore its own assumptions, an ideal dVBE and a bias proportional to
absolute temperature, and not the circuit. The shape difference is printed
but gates nothing. The comparison with the bandgap schematic itself is still
open.

6 Spread
========

The same core was run with the kit's npn13G2 mismatch (hbt_typ_mismatch,
seeds 1 to 40, typical resistors and an ideal amplifier) at 27 C. The spread
of Vref is given below, against the npn line of the Vref budget in the
architecture (section 5.2).

==========================================  ============
quantity                                    value
==========================================  ============
mean                                        1.2406 V
sigma                                       12.97 mV
sigma, first-order estimate                 12.92 mV
npn budget                                  12.8 mV
least and greatest                          1.2134 V and 1.2748 V
outside 1.18 to 1.30 V                      0 of 40
==========================================  ============

The first-order estimate takes the kit's 10 % area sigma of each unit,
averaged over four Q1 and 32 Q2 units, through the gains alpha (1 + Keff) and
alpha Keff. The sigma lies 0.17 mV above the npn line of the budget. With the
amplifier offset line (8.4 mV) and the rppd line (under 2 mV) the total is
about 15.6 mV against the 15.5 mV of the budget.

7 Running
=========

``make sizing`` runs the study in about 12 s and compares the unit counts it
writes with design/bandgap_values.tcl, and ``make sizing-values`` copies
them there. Every ngspice run has its own folder under build/sizing/, with
the deck, a copy of the PDK's .spiceinit and the log, and runs in batch mode
with one thread. The study fails when a worked figure, the fit residual, the
Keff tolerance or the R5 limit is missed, and when a run fails or writes an
incomplete sweep. It runs in CI.

8 Open items
============

The items below stay open after this study.

* The prediction has not been compared with the bandgap schematic, which
  does not exist yet.
* Sections 1 to 7 are for Q1 of four units and Q2 of 32. The array chosen
  after three attempts is sized in section 9.
* Nothing checks that the Q1 and Q2 counts of the study match the array
  that the bandgap schematic includes.

9 Present sizing, Q1 of 36 units
================================

The mismatch tempco row of the specification was met only with a larger
array (section 4.2 of the bandgap datasheet), so the study now runs with
Q1 of 36 units and Q2 of 288, at the same density ratio of 8, and with the
plan's npn sigma budget of 6 mV. ``make sizing`` in the run stamped
2026-12-25 20:45:27 printed the figures below, and every check of the study
held. The tables of sections 1 to 7 were not regenerated for these counts.

===================================  ============
quantity                             value
===================================  ============
Keff of the box optimum              8.0585
Keff of the units                    8.0667 (+0.10 %)
alpha of the units                   1.1905
Vref at 27 C, predicted              1.2410 V
Vref at 27 C, ideal-amplifier core   1.2409 V
Keff of the least box TC, circuit    8.0555 (units 0.14 % off)
npn sigma of Vref, 40 seeds          4.67 mV (first order 4.88 mV)
unit counts R1 / R2 / R3 / R4 / R5   39 / 9 / 39 / 20 / 105
===================================  ============
