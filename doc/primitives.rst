==========================
COBRIL matched primitives
==========================

1 npn_array
===========

npn_array is an 8 x 8 array of the PDK's npn13G2 cell (one emitter of
0.07 x 0.90 um each) inside a closed substrate guard ring. The inner 6 x 6
core holds Q1 (four units) and Q2 (32 units) in common centroid, so that the
current density ratio J1/J2 is 8 at equal group currents. The outer ring of
28 units are dummies with collector, base and emitter on vss. Q1 and Q2 are
diode-connected, with collector tied to base and the emitter on vss, as the
bandgap core uses them.

1.1 Ports
---------

The ports are listed in schematic order.

======  ========  ========================================================
port    layer     function
======  ========  ========================================================
q1      Metal3    collector and base of the four Q1 units
q2      Metal3    collector and base of the 32 Q2 units
vss     Metal1    emitters, dummies and the substrate guard ring
======  ========  ========================================================

1.2 Array map
-------------

The map below is drawn from the top row down (1 is Q1, 2 is Q2, D a dummy).
Q1 takes the four core places nearest the centre, in pairs mirrored through
it, so Q1, Q2 and the dummy ring share one centroid.

.. code-block:: text

   DDDDDDDD
   D222222D
   D222222D
   D221122D
   D221122D
   D222222D
   D222222D
   DDDDDDDD

Units are placed at a pitch of 6.70 um in x and 7.11 um in y, the outline of
the npn13G2 cell's own pSD. Every unit has the same orientation. Each row of
emitters is joined by one Metal2 strap that spans the whole array, so the Q1
and Q2 emitter straps are of equal length, and every strap is tied to the
guard ring at both ends. Note that extraction gives the npn13G2 wiring no
resistance, so this symmetry is held by construction. Collector and base of
each active unit are tied by a Metal1 link and taken up to one Metal3 track
per column (q1 to the left of the unit, q2 to the right). The q2 tracks meet
above the ring and the q1 tracks below it, on bars that also run under the
port labels in the middle of the cell.

The generator takes the core size (2 to 18) and the Q1 count. A Q1 count that
cannot be placed in mirrored pairs about the centre (an odd count in an even
core) is refused, as is a core with no Q2 left.

1.3 Size
--------

The cell measures 56.46 x 62.88 um, 3550 um2 as signoff reports it
(``npn_array.area_um2`` of ``signoff run signoff/primitives.toml``).

1.4 Delta-VBE
-------------

The npn bench drives 3 uA into q1 and into q2 and prints
dVBE = VBE(Q1) - VBE(Q2). The figures below come from
``signoff run signoff/primitives.toml`` on the extracted netlist
(2026-12-25), each corner at 27 C, and the sigma from 40 mismatch samples
at tt.

===========================  =========  ============  ========
figure                       result     limit         unit
===========================  =========  ============  ========
dVBE, tt                     55.06      52 to 58      mV
dVBE, ss_wcs                 55.06      52 to 58      mV
dVBE, ff_bcs                 55.05      52 to 58      mV
dVBE, sf and fs              55.06      52 to 58      mV
dVBE sigma, 40 samples, tt   1.27       at most 2.0   mV
===========================  =========  ============  ========

The ideal value (kT/q) ln 8 is 53.76 mV at 27 C. The simulated dVBE is
2.4 % above it because of the model's emission coefficient, so designs take
dVBE from simulation. The PDK gives every npn13G2 instance its own 10 %
saturation-current spread, so Q1 alone has 10 %/sqrt(4) and Q2 has
10 %/sqrt(32). With kT/q = 25.85 mV this gives 1.29 mV and 0.46 mV, or
1.37 mV together, which the 40-sample sigma of 1.27 mV agrees with (the
sampling error of a 40-sample sigma is about 11 %).

Note that at 3 uA each Q2 unit runs near 0.1 uA with VBE about 0.6 V at
27 C, below the 0.65 V from which the PDK states its npn13G2 model valid.

1.5 Variant q16
---------------

The q16 variant is the same cell, npn_array with the same ports, generated
with the parameters core 12 and q1 16. Its 12 x 12 core holds Q1 (16 units)
and Q2 (128 units), so J1/J2 is 8 as in the default cell, and it is
surrounded by a ring of 52 dummies and the substrate guard ring. The
variant's GDS is built by ``make`` into build/gds/q16/npn_array.gds. Its
schematic cells/q16/npn_array.spice is written by
``tclsh cells/npn_array.tcl core 12 q1 16``, and ``make netlists`` fails
when the committed copy differs from that output. A bench or a cell that
includes this schematic in place of cells/npn_array.spice gets the variant.

The map below is drawn from the top row down. Q1 fills the inner 4 x 4 of
the core, which is the set of core places within 1.5 pitches of the
centre in x and y, so Q1, Q2 and the dummies share one centroid.

.. code-block:: text

   DDDDDDDDDDDDDD
   D222222222222D
   D222222222222D
   D222222222222D
   D222222222222D
   D222211112222D
   D222211112222D
   D222211112222D
   D222211112222D
   D222222222222D
   D222222222222D
   D222222222222D
   D222222222222D
   DDDDDDDDDDDDDD

The cell measures 96.66 x 105.54 um, 10201 um2. The figures below come
from ``signoff run signoff/primitives.toml -D size=q16 -D folder=q16``
(run primitives-q16,
2026-12-25) on the extracted netlist, each corner at 27 C, and the sigma
from 40 mismatch samples at tt.

===========================  =============================  ===========  ====
figure                       result                         limit        unit
===========================  =============================  ===========  ====
DRC                          no violation                   none
LVS                          196 devices and 3 ports match  match
wiring capacitance           287.3                                       fF
dVBE, tt                     55.04                          52 to 58     mV
dVBE, ss_wcs                 55.05                          52 to 58     mV
dVBE, ff_bcs                 55.04                          52 to 58     mV
dVBE, sf and fs              55.04                          52 to 58     mV
dVBE sigma, 40 samples, tt   0.84                           at most 2.0  mV
===========================  =============================  ===========  ====

With 10 % saturation-current spread in every unit, Q1 alone gives 0.65 mV
and Q2 0.23 mV, or 0.69 mV together. The 40-sample sigma lies about two of
its own sampling errors (0.08 mV) above that, and 300 samples give 0.73 mV
(``signoff sim signoff/primitives.toml npn -D size=q16 -D folder=q16
--corner tt --samples 300``).
The ring check passes with 2320 contacts and all 196 emitters inside the
ring (``make check-rings``).

Note that at 3 uA each Q2 unit of the variant runs near 23 nA with VBE
about 0.57 V at 27 C (v(q2) of the npn bench at tt), further below the
model's stated range than in the default cell.

1.6 Variant q36
---------------

The q36 variant is npn_array again, with the same ports, generated with the
parameters core 18 and q1 36. Its 18 x 18 core holds Q1 (36 units) and Q2
(288 units), so J1/J2 is 8, inside a ring of 76 dummies and the substrate
guard ring. ``make`` builds its GDS into build/gds/q36/npn_array.gds. Its
schematic cells/q36/npn_array.spice is written by
``tclsh cells/npn_array.tcl core 18 q1 36``, and ``make netlists`` fails
when the committed copy differs from that output.

The map below is drawn from the top row down. Q1 takes the 32 core places
within 2.92 pitches of the centre (the inner 6 x 6 without its corners) and
four of the twelve places at 3.54 pitches, in mirrored pairs. The map breaks
that tie by angle, so two corners of the 6 x 6 square are given up for two
places beside its sides. Q1, Q2 and the dummies still share one centroid.

.. code-block:: text

   DDDDDDDDDDDDDDDDDDDD
   D222222222222222222D
   D222222222222222222D
   D222222222222222222D
   D222222222222222222D
   D222222222222222222D
   D222222222222222222D
   D222222211111222222D
   D222222111111222222D
   D222222111111122222D
   D222221111111222222D
   D222222111111222222D
   D222222111112222222D
   D222222222222222222D
   D222222222222222222D
   D222222222222222222D
   D222222222222222222D
   D222222222222222222D
   D222222222222222222D
   DDDDDDDDDDDDDDDDDDDD

The cell measures 136.86 x 148.20 um, 20283 um2. The figures below come
from ``signoff run signoff/primitives.toml -D size=q36 -D folder=q36``
(run primitives-q36,
2026-12-25) on the extracted netlist, each corner at 27 C, and the sigma
from 40 mismatch samples at tt.

===========================  =============================  ===========  ====
figure                       result                         limit        unit
===========================  =============================  ===========  ====
DRC                          no violation                   none
LVS                          400 devices and 3 ports match  match
wiring capacitance           646.3                                       fF
dVBE, tt                     55.04                          52 to 58     mV
dVBE, ss_wcs                 55.05                          52 to 58     mV
dVBE, ff_bcs                 55.04                          52 to 58     mV
dVBE, sf and fs              55.04                          52 to 58     mV
dVBE sigma, 40 samples, tt   0.39                           at most 2.0  mV
===========================  =============================  ===========  ====

With 10 % saturation-current spread in every unit, Q1 alone gives 0.43 mV
and Q2 0.15 mV, or 0.46 mV together. The 40-sample sigma lies about one of
its own sampling errors (0.05 mV) below that, and 300 samples give 0.47 mV
(``signoff sim signoff/primitives.toml npn -D size=q36 -D folder=q36
--corner tt --samples 300``).
The ring check passes with 3296 contacts and all 400 emitters inside the
ring (``make check-rings``).

Note that at 3 uA each Q2 unit of the variant runs near 10 nA with VBE
about 0.54 V and each Q1 unit near 83 nA with VBE about 0.60 V at 27 C
(v(q2) and v(q1) of the npn bench at tt), so both groups lie below the
model's stated range.

2 rppd_array
============

rppd_array is an array of identical rppd units (unsalicided p+ poly, 1 x
8 um each, about 2.15 kOhm) drawn by the PDK's own Magic generator with
``bar 0``, inside a closed substrate guard ring. The default cell holds two
groups of eight units, a and b, each joined in series, in two rows of ten.
Every row ends in a dummy at each side with both heads and the body on vss.
The groups are point-symmetric about the centre of the array, so a, b and
the dummies share one centroid and any linear gradient of sheet resistance
cancels in the ratio of a to b.

2.1 Ports
---------

The ports are listed in schematic order. For a group list other than the
default, each group adds its own pair NAME_p and NAME_n in the order given.

======  ========  ========================================================
port    layer     function
======  ========  ========================================================
a_p     Metal3    first end of the series chain of group a
a_n     Metal3    last end of the series chain of group a
b_p     Metal3    first end of the series chain of group b
b_n     Metal3    last end of the series chain of group b
vss     Metal1    unit bodies, dummies and the substrate guard ring
======  ========  ========================================================

2.2 Array map
-------------

The map below is drawn from the top row down (D is a dummy). Places are
taken in pairs mirrored through the centre of the array, and along the
first half of the array the pairs are dealt to the groups in proportion to
their counts, so that the groups interleave.

.. code-block:: text

   D b a b a b a b a D
   D a b a b a b a b D

The generator takes a list of groups, each a name, a unit count and a join
(series or parallel), the number of rows, the unit width and length and the
ring width. It refuses a group list without a common centroid (more than
one group of odd count, or units that do not fill the rows evenly), a unit
under the PDK's least rppd width or length (0.50 um each, read from the
PDK's Magic resistor generator), fewer than two groups and any kit other
than ihp-sg13g2. Each series chain runs along the rows in turns, entering
each unit on the head where the last one left, so that every join between
two units of one row lies in one channel. A chain that goes on in the next
row, and every port, is taken on Metal2 to its own Metal3 column right of
the ring. Every join within a row spans two unit pitches, so the chains of
the default cell differ only in their Metal2 and Metal3 runs to the
columns. On the extracted netlist at tt without mismatch, a and b measure
17.231 and 17.232 kOhm at 10 uA, a ratio error of -0.004 % (ngspice 45 on
the deck of the rppd bench that signoff wrote, with the typical model
sections in place of the mismatch ones, 2026-12-26).

Units are placed at a pitch of 2.36 um, the unit width, twice the 0.18 um
pSD enclosure and a gap of 1.0 um. Magic writes the rppd without EXTBlock
(111/0), so the build adds it around each unit's poly with the 0.18 um
enclosure of rule Rppd.d, which Magic also needs to read the unit back as a
resistor. The schematic cells/rppd_array.spice is written by
``tclsh cells/rppd_array.tcl`` from the same map and units, and
``make netlists`` fails when the committed copy differs.

2.3 Size and sign-off
---------------------

The figures below come from ``signoff run signoff/primitives.toml``
(run primitives-q4, 2026-12-26) on the extracted netlist, and the sigma from
40 mismatch samples at tt. LVS compares the merged series chains of eight
units each.

===============================  ============================  ========  ====
figure                           result                        limit     unit
===============================  ============================  ========  ====
size                             32.03 x 30.74, 984.6                    um2
DRC                              no violation                  none
LVS                              20 devices and 5 ports match  match
wiring capacitance               66.7                                    fF
ratio error sigma, 40 samples    0.235                         stretch   %
===============================  ============================  ========  ====

The bench bench/primitives/rppd.sp drives 10 uA into a_p and into b_p, with
a_n and b_n on vss, and prints the ratio of the two voltages minus one, in
percent (``ratio_err_pct``). With the PDK's mismatch of 1.5 % of sheet
resistance in 1 um2 and 0.01 um of width and length, one unit spreads by
0.63 %, so a chain of eight spreads by 0.22 % and the ratio of two chains
by 0.31 %. 300 samples give 0.288 % (``signoff sim
signoff/primitives.toml rppd --corner tt --samples 300``, 2026-12-26),
within 8 % of that estimate. The 40-sample figure lies 1.6 of its own
sampling errors (0.033 %) below the 300-sample one.

3 guard_ring
============

guard_ring is a closed ring of p+ substrate tie (Activ and pSD, contacted
across its whole width and covered by Metal1) around a given box, tied to
its port. The cell that
is signed off on its own surrounds an empty 10 x 10 um box with a 1.0 um
ring. npn_array places its own instance around the array.

===========  ========  =============================================
port         layer     function
===========  ========  =============================================
vss          Metal1    substrate tie
===========  ========  =============================================

The generator takes the inner box (at least 1 um on each side), the ring
width (0.6 to 5.0 um, on the 5 nm grid) and the port name. The standalone
cell measures 12.06 x 12.06 um, 145 um2 (``guard_ring.area_um2`` of the
same run).

signoff cannot compare a cell with no device in LVS, so the LVS item of the
standalone guard_ring stays open with a reason that starts with 'tool:'.
The library's ring check (``check/rings.py GDS CELL NET SCHEMATIC [X1 Y1
X2 Y2]``) stands in for it. It reads the cell's schematic first, counts its
npn13G2 emitters (Nx), kit MOS gates (ng times m) and rppd units (m), and
refuses a schematic it cannot read. A ring passes only if it meets every rule in the
table below.

==========  ===============================================================
rule        requirement
==========  ===============================================================
loop        The contacted tie diffusion forms a closed loop. Where two sides
            meet, they overlap by at least the minimum Activ width (0.15 um).
            A contacted tie that forms no loop fails.
metal       The Metal1 over the tie forms a closed loop, with necks of at
            least the minimum Metal1 width (0.16 um).
contacts    Every part of the tie lies within 1.0 um of a contact that joins
            the tie to the ring's Metal1. Contacts under no Metal1 tie
            nothing.
label       Every label of the port lies on a ring's net, and every ring
            reaches one. A ring net that carries a second name fails.
census      The npn13G2 emitters (EmWind over TRANS), MOS gates (GatPoly
            over Activ) and rppd bodies (PolyRes over EXTBlock, pSD and
            SalBlock) found by layers match the schematic's counts.
enclosure   Every device lies inside a ring's hole, with the kit's pSD
            outline (0.90 um beyond TRANS) for an npn13G2 and the poly
            grown by 0.18 um for an rppd. The standalone ring encloses the
            box given to the check, and every ring encloses a device or
            that box.
==========  ===============================================================

The built cells pass. guard_ring around its 10 x 10 um box is joined by 264
contacts and npn_array by 1344, with all 64 emitters inside its ring
(``make check-rings``, 2026-12-25). rppd_array is joined by 656 contacts,
with all 20 rppd units found by layers, as many as its schematic holds,
inside its ring (``make check-rings``, 2026-12-26). The tests plant faults into copies of
both GDS files: open rings closed by a GatPoly square or a small ring,
necks of 0.145 and 0.155 um against 0.15 and 0.16 um, Metal1 moved off the
cuts, a contact gap of 1.005 um against 0.995 um, devices moved out, flattened,
renamed or deleted, a second label on an island, a second ring that is open
or empty, and a run on the ring subcell alone. They also build and check
rings of 0.6 and 5.0 um and cores of 2, 5, 8, 12 and 18. The ring_opened
fault entry leaves one side of every ring out, which LVS still matches.

4 Centroid check
================

LVS counts devices and compares their sizes, so an array with two units of
different groups traded in place still matches. The centroid check
``check/centroid.py GDS CELL`` reads the drawn layout and proves that the
groups of every matched set share one centroid. It forms the groups from
the layout's own connectivity and device positions, never from a
generator's map:

* npn13G2 units are found by their emitter windows, rppd units by their
  bodies as the PDK's LVS derives them, and each unit's terminals are
  probed on the flat nets of the cell.
* A unit with every terminal on one net is a dummy and is dropped.
* Parallel units form a group by the net of their collector and base
  (npn13G2) or their pair of head nets (rppd).
* Series rppd units are first merged into chains through every net that
  touches exactly two units and carries no label. Each chain is then
  grouped by its two end nets, so a label in the middle of a chain splits
  it.
* Every group of one device model in the cell belongs to one matched set.

For each group the check prints its name (the labels of its nets), its
unit count and its centroid, the mean of the unit centres. A linear
gradient of 0.001 per um is then planted on every unit, in x and in y in
turn. A group's value is the sum of its unit values (emitter area, or the
resistance of each chain, chains in parallel), and the check prints the
relative error of the ratio of every pair of groups against their unit
count ratio. With a linear gradient that error is
(1 + g cA) / (1 + g cB) - 1, where cA and cB are the two centroids. The
check fails when two groups of one set differ in centroid by more than one
5 nm grid step in x or in y. It exits with 0 on ``centroid: PASS CELL``, 1
on ``centroid: FAIL CELL: ...`` and 2 when it cannot decide (a missing or
unreadable GDS, an unknown cell, no device, one group only, two groups of
one name, units of different sizes, an uncontacted head).

``make check-centroid`` runs it on the four built arrays. The results
below come from that run (2026-12-26) and from the faults check of
``signoff run signoff/primitives.toml`` (run primitives-q4, 2026-12-26),
which applies each fault patch to a copy of the project, builds it and runs
``make check-centroid``.

===============  ==============  =============  ============  ======
array            groups (units)  centroid       offset x, y   result
===============  ==============  =============  ============  ======
npn_array        q1 4, q2 32     23.450 24.885  0.000, 0.000  PASS
npn_array (q16)  q1 16, q2 128   43.550 46.215  0.000, 0.000  PASS
npn_array (q36)  q1 36, q2 288   63.650 67.545  0.000, 0.000  PASS
rppd_array       a 8, b 8        10.620 13.940  0.000, 0.000  PASS
array_permuted   q1 4, q2 32     differ         5.653, 0.000  FAIL
rppd_permuted    a 8, b 8        differ         0.590, 0.000  FAIL
===============  ==============  =============  ============  ======

The fault array_permuted draws the first Q1 unit of the lowest row that
holds Q1 in the place of the last Q2 unit of that row, and rppd_permuted
trades the places of the first units of groups a and b in the lowest row,
each with its wiring. The map and the schematic are unchanged, and both
copies are clean in DRC and LVS. In the tests, a Q1 unit traded with the
Q2 unit below it moves the Q1 centroid down by a quarter of the 7.11 um
row pitch and the Q2 centroid up by a 32nd, 2.000 um apart, and the
printed y ratio error matches the formula above to 2e-6 %. Groups moved
by one 5 nm step pass and by 10 nm fail, in x and in y.

Note that the check judges the geometry of the groups it finds. A unit
moved off the Metal1 stub of its port leaves its chain ending on a net that
joins nothing, and the check still passes. LVS fails on that open, and the
case is kept in the tests as a listed miss (centroid-miss-port-cut, under
the knownBug constraint).

5 Sign-off
==========

The three cells are clean in the PDK's KLayout DRC deck, npn_array and
rppd_array match their schematics in LVS, and all give extracted netlists,
in ``signoff run signoff/primitives.toml`` (run primitives-q4, 2026-12-26,
verdict SIGNOFF OPEN, because mos_pair, cascode_mirror and the standalone
guard_ring LVS are still open). Its faults check passes ring_opened,
array_permuted and rppd_permuted, and it prints the stretch row
rppd_ratio_sigma (section 2.3).

The larger sizes are signed off by the same configuration, one size a run,
with ``-D size=q16 -D folder=q16`` or ``-D size=q36 -D folder=q36``, which
take npn_array's layout and schematic from the size's own folders and name
the run primitives-q16 or primitives-q36. CI runs both. Each is clean in
DRC and LVS, gives its extracted netlist and meets npn_dvbe and
npn_dvbe_sigma (sections 1.5 and 1.6). Their rows pair_offset_sigma and
mirror_ratio fail as in the default run, under the same pending rows, so
their verdict is SIGNOFF OPEN (2026-12-25).
