==========================
COBRIL design review table
==========================

1 First review
==============

The plan was reviewed once before design work. Each finding is listed below
with its failing case, severity, the fix taken into the plan and the test or
run that covers it. A row whose covering test belongs to a part that is not
built yet says so, and that part stays on the open list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Vref leaves the 1.18 to 1.30 V window in a 40-seed run (tt, 27 C)
       with a single-unit Q1, because every npn13G2 instance has its own
       10 % saturation-current spread and the offset gain to Vref is 12.
     - high
     - Q1 of four units and Q2 of 32 in a 6 x 6 common centroid inside an
       8 x 8 dummy ring. Amplifier offset sigma at most 1 mV.
     - npn_dvbe_sigma on the extracted npn_array (1.27 mV against 2.0 mV,
       ``signoff run signoff/primitives.toml``). The 40-seed run of the
       ideal-amplifier core (sigma 12.97 mV, 0 of 40 outside the window,
       section 6 of the bandgap sizing datasheet). vref_mc on the bandgap
       schematic with Q1 of 36 units, 1.2265 to 1.2528 V over 40 samples
       (``signoff run signoff/bandgap.toml``, 2026-12-25).
     - array built and met; vref_mc met on the schematic
   * - 2
     - Keff taken from the ideal (kT/q) ln 8 misses the box optimum, because
       the model's dVBE is 2.5 % high at 27 C and 4.2 % at 125 C.
     - high
     - The sizing script takes dVBE(T) from a two-device simulation and sets
       Keff within 2 % of the simulated optimum.
     - ``make sizing`` fails when the Keff of the unit counts lies more
       than 1 % from the box optimum of its ideal-amplifier run, and the
       tolerance has tcltest cases just past it.
     - met, +0.16 % (section 4 of the bandgap sizing datasheet)
   * - 3
     - A Miller capacitor from Vref to the pass gate ties the gate to Vref,
       so the PSRR at 1 kHz cannot exceed the loop gain (about 46 dB).
     - high
     - Current-buffer compensation into the NMOS cascode source, or a
       capacitor from the pass gate to VDD as fallback.
     - psrr bench at every corner and temperature, 65.4 to 68.0 dB on the
       schematic of the pass follower (``signoff run signoff/bandgap.toml``,
       2026-12-26); the current buffer of the previous revision gave 70.1 to
       80.7 dB (2026-12-25). The plan's PSRR formula was compared on the
       first revision (section 4.6 of the bandgap datasheet).
     - The current buffer was built first. The pass follower that took its
       place has no capacitor to Vref: its compensation capacitor goes from
       the pass gate to vss. Met on the schematic; layout not built yet
   * - 4
     - A start-up that senses the core voltage leaves a stable state at
       -40 C with the core at 0.52 V under a -0.1 mV amplifier offset.
     - high
     - Sense the core branch current with an npn13G2 copying Q1 and release
       above one third of nominal.
     - The dc operating point lands in the regulating state at every corner
       and temperature with no .nodeset or .ic. The startup bench gives at
       least 2.03 uA of Q1 current from 20 us to the end of both starts
       at every corner and temperature (``signoff run
       signoff/bandgap.toml``, 2026-12-26). On the current-buffer revision the start
       gave at least 1.93 uA with three-sigma adverse offsets at the slow,
       fast and crossing corners (section 4.7 of the bandgap datasheet).
     - met on the schematic
   * - 5
     - A supply ramp can start the block without any start-up, so a ramp
       alone cannot catch an open start-up.
     - medium
     - The startup bench adds a forced zero state (.ic without uic on the
       pass gate, bias nets and core), with those nets labelled.
     - the startup_open fault entry, caught by zero_state (``signoff run
       signoff/bandgap.toml``, 2026-12-26). With the pull-up opened the
       Q1 current stays between -0.58 and -0.04 nA from 20 us to the end of both starts at
       every corner and temperature (section 6 of the bandgap datasheet). The bleed device
       on nb started the block by itself and was removed for this.
     - met on the schematic
   * - 6
     - A plain deck cannot cut a net of the extracted netlist, so the
       loop-gain probe cannot be placed.
     - high
     - A command bench that writes its own deck and moves the pass device's
       gate onto the probe. Inner nets are labelled.
     - tests/bandgap_loop.test: the script on a netlist with a pass device
       and a replica, missing nets, ideal two-pole loops of 45 and 60
       degrees within 0.1 degree, a three-pole loop at -20.9 degrees, a
       reversed sign. phase_margin 58.3 to 72.2 degrees on the schematic
       (``signoff run signoff/bandgap.toml``, 2026-12-25).
     - loop bench built; met on the schematic
   * - 7
     - A MOS dummy with only its gate tied is kept by LVS and reported as an
       extra device.
     - medium
     - Every dummy has its first three terminals on one rail, or goes into
       the schematic.
     - LVS of npn_array, whose 28 dummies have collector, base and emitter
       on vss and are dropped (``signoff run signoff/primitives.toml``). LVS
       of mos_pair, cascode_mirror and bandgap comes with those cells.
     - npn dummies met; MOS cells not built yet
   * - 8
     - Bias outputs copied from the pass current depend on the Vref load
       (0.89 uA unloaded, 2.1 uA with 100 kOhm on Vref).
     - medium
     - A voltage-to-current converter from Vref over rppd feeds cascoded
       mirrors.
     - mirror bench with Vref unloaded and loaded.
     - not built yet (bias_mirror)
   * - 9
     - The centroid check cannot group series resistor units, because each
       unit touches a different pair of nets.
     - medium
     - Merge series units into chains through inner nets before grouping.
     - tests/centroid.test: the two series chains of rppd_array of eight
       units each, a label on a_4 that splits chain a into two chains of
       four, chains moved by 5 and 10 nm. The fault rppd_permuted fails
       ``make check-centroid`` with 0.590 um between the chains
       (``signoff run signoff/primitives.toml``, 2026-12-26).
     - met
   * - 10
     - A series output filter against the 1 MOhm load moves the pin by far
       more than the window allows (1.127 V with 100 kOhm).
     - medium
     - No series resistor in the output. A filter capacitor only on the core
       node, with its pole three times above the crossover.
     - vref_27c and phase_margin, met on the schematic with no series
       resistor and no core filter capacitor (``signoff run
       signoff/bandgap.toml``, 2026-12-25).
     - met on the schematic
   * - 11
     - Following the plan's input naming at the first stage makes the loop
       positive, because the PMOS pass device inverts once more.
     - low
     - With the PMOS pass device of the previous revision the R3/R2 side went
       to the non-inverting input of the first stage. The pass follower
       does not invert, so it now goes to the inverting input.
     - tests loop-sign and loop-sign-swapped open the loop at the amplifier
       output and show that a higher core node pulls the pass gate down,
       and the reverse with the inputs swapped (tests/bandgap_amp.test).
     - met
   * - 12
     - A self-biased cascode load cannot sit at the pass-gate level, and its
       output resistance falls by two orders.
     - low
     - Wide-swing cascode bias for the load.
     - A design run of the saturation margin of every amplifier device over
       the 15 corner and temperature cases found the load cascode in
       triode at 125 C with a 1 um pcas diode, and the diode was widened
       to 2 um. That run is not a committed check. The psrr bench meets
       60 dB at every case (``signoff run signoff/bandgap.toml``,
       2026-12-25).
     - met on the schematic
   * - 13
     - Each Q2 unit runs near 0.1 uA with VBE about 0.6 V at 27 C, below the
       0.65 V from which the PDK states its model valid.
     - low
     - None within the 40 uA budget. The datasheet and the sizing script
       state it.
     - The npn_array datasheet states it (section 1.4 of the primitives
       datasheet), and the sizing study prints the Q2 VBE against 0.65 V
       (section 3 of the bandgap sizing datasheet).
     - done
   * - 14
     - The bipolar saturation-current corner moves the zero-TC Keff itself
       (10.7 ppm/K at tt, 41 ppm/K at hbt wcs with res bcs).
     - information
     - None needed yet. The crossing run is kept and recorded.
     - the crossing run outside CI (section 4.7 of the bandgap datasheet):
       tc_box 13.5 to 36.9 ppm/K at the six crossings, the highest at bcs
       resistors against wcs bipolars. At the five locked corners tc_box is
       6.9 to 18.4 ppm/K on the schematic (``signoff run
       signoff/bandgap.toml``, 2026-12-25).
     - crossing run recorded; every row met

2 Second review
===============

A second reading of the plan and the specification raised the cases below.
Each was tested by the shortest simulation that could show it, where a part
exists to simulate. For a part that is not built yet, the rule is recorded
here and in the reason of its open item.

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 24 20

   * - No.
     - Case
     - Finding
     - Rule taken
     - State
   * - 1
     - npn saturation-current mismatch tilts Vref(T) in proportion to
       absolute temperature, and the tempco bench runs no mismatch, so
       tc_box can pass while mismatched parts fail 50 ppm/K.
     - Holds. An ideal-amplifier core with the PDK's npn13G2 mismatch
       (tt, R2 at its box optimum of 16.47 kOhm, 7.1 ppm/K without
       mismatch) gave a Vref sigma of 12.8 mV at 27 C, a tilt sigma of
       7.4 mV from -40 to 125 C, and 6 of 40 samples above 50 ppm/K, the
       worst at 96 ppm/K (``tclsh design/review/tc_mismatch.tcl``,
       2026-12-25). The tilt follows the 27 C error of each sample. A
       first-order estimate from the 5 % and 1.77 % saturation-current
       sigmas of Q1 and Q2 gives 12.7 mV and 7.0 mV, and about 14.5 % of
       samples above the limit, so the case is worse than stated (10.7 mV,
       5.9 mV and 9 %).
     - The tempco bench must run 40 mismatch samples at 50 ppm/K as a row
       of the project's bandgap configuration, and the core needs either a
       larger Q1 or a Keff trim to pass it.
     - The row is tc_box_mc. Attempts 1 and 2 (Q1 of 4 and 16 units)
       missed it in 10 and 3 of 40 samples, and attempt 3 (Q1 of 36 units)
       met it with 37.3 ppm/K at worst (section 4.2 of the bandgap
       datasheet)
   * - 2
     - With the fallback compensation (a capacitor from the pass gate to
       VDD) and a start-up that drives the core, the amplifier has no bias
       while the pass device is off, so the gate cannot be discharged.
     - Not simulated, because the amplifier is not built. The reasoning
       holds for any self-biased amplifier whose only bias is the pass
       replica.
     - In the fallback, the start-up also feeds the amplifier's bias
       mirror and releases it only once the pass replica carries the bias.
     - The fallback is not used. The pass follower's capacitor goes from
       the pass gate to vss. The bleed device that kept nb alive was
       removed, because it started the block without the start-up. A pass
       gate left low is raised again by the start-up, which senses the Q1
       current and turns its pull-up on. The startup bench meets zero_state
       at every corner and temperature (``signoff run
       signoff/bandgap.toml``, 2026-12-26). No bench forces such a state
       on its own after the start.
   * - 3
     - The start-up sense npn13G2 can see about twice its
       collector-emitter rating, and no bench checks device voltages.
     - The PDK's npn13G2 model states a maximum collector-emitter voltage
       of 1.6 V, against a collector near VDD (3.0 to 3.6 V) with a plain
       pull-up. Not simulated, because the start-up is not built.
     - An sg13_hv_nmos cascode above the sense collector, and the peak VCE
       printed in both start-up transients.
     - The cascode is built (XMSC). At the operating point the sense npn
       sits at 0.05 to 0.2 V of VCE over the 15 corner and temperature
       cases, saturated while the Q1 copy exceeds the threshold. The startup
       bench prints the peak over both transients, at most 1.12 V at ff_bcs
       and 125 C (``signoff run signoff/bandgap.toml``, 2026-12-25).
   * - 4
     - The loop probe moves only the pass device's gate, while the replica
       that biases the amplifier sits on the same net, so the replica loop
       bypasses the probe.
     - Holds. Breaking only the pass device's drain gave a loop gain whose
       phase rises by 90 degrees as its magnitude falls, a right-half-plane
       pole: the replica's self-bias loop is unstable on its own while the
       main loop is open.
     - The loop script moves the gates of the pass device and its replica
       together onto the probe, and is tested on a netlist with both.
     - built; test loop bench cases in tests/bandgap_loop.test, and
       phase_margin met on the schematic
   * - 5
     - The bias distribution is tested at one operating point, so neither
       a zero-current start nor the output compliance is checked.
     - Not simulated, because bias_mirror is not built.
     - The converter amplifier gets a defined bias and a start-up, and the
       mirror bench takes the outputs after a forced-zero start, at 0.6 V
       and at VDD - 0.6 V, printing the worst.
     - not built yet, listed under bias:spec:iout_low, bias:spec:iout_high
       and cobril:cell:bias_mirror

3 Review of the amendments
==========================

The amended plan was read once more. Each finding is listed below in the
form of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 15
     - A forced zero state with the NMOS gates at VDD starts the block by
       itself, so startup_open is not caught.
     - high
     - Every gate net is held at its own off rail: PMOS gates at VDD, NMOS
       gates, the core, the Q1 node and the R2/R3 node at VSS. The pass
       gate, an NMOS gate since the pass follower, is held at VSS.
     - the startup_open fault entry, caught, and the forced run with the
       start-up open, -0.58 to -0.04 nA (section 6 of the bandgap datasheet).
     - met on the schematic
   * - 16
     - The 30 pF fallback capacitor misses 45 degrees at ss_wcs and -40 C.
     - high
     - Size the fallback for a crossover at most half the Vref pole; the
       current buffer stays the first choice.
     - the loop bench at every corner and temperature, 58.3 to 72.2
       degrees with the current buffer, and 83.9 to 85.9 degrees with the pass
       follower that took its place (``signoff run signoff/bandgap.toml``,
       2026-12-26).
     - met on the schematic, fallback not used
   * - 17
     - A lower-offset amplifier does not help tc_box_mc, because npn
       mismatch tilts Vref(T) and amplifier offset only shifts it.
     - high
     - Size the npn array for an npn Vref sigma of at most 6 mV, after an
       ideal-amplifier tempco run at that count.
     - Three attempts, each recorded in section 4.2 of the bandgap
       datasheet: Q1 of 4 units (10 of 40 above 50 ppm/K, worst 98.4), 16
       units (3 of 40, worst 62.3) and 36 units (0 of 40, worst 37.3 ppm/K,
       ``signoff run signoff/bandgap.toml``, 2026-12-25). The ideal-amplifier
       study at 16 units predicted 6.39 mV of Vref sigma and no failure.
     - met on the schematic with Q1 of 36 units
   * - 18
     - A PTAT trim would bring r2_missized back inside the Vref window.
     - medium
     - r2_missized is held against tc_box, with a second entry against
       vref_27c while there is no trim.
     - both fault entries, caught (``signoff run signoff/bandgap.toml``, 2026-12-25).
     - met
   * - 19
     - A wrapped phase lets comp_cap_deleted pass phase_margin.
     - high
     - The loop bench takes the unwrapped phase from the lowest frequency
       and prints negative margins.
     - the probe tests (a three-pole loop prints -20.9 degrees, and a
       copy of the script with ph() in place of cph() failed them) and both comp_cap_deleted
       entries, caught (``signoff run signoff/bandgap.toml``, 2026-12-25).
     - met

4 Review of the bandgap schematic
=================================

Findings 20 to 22, 24, 25 and 29 to 31 come from simulations of the bandgap
schematic at the locked corners, the crossings and several pin loads
(Design review of the architecture, Review of the bandgap schematic). They
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 20
     - The loop needs the benches' 10 pF: with 1 pF on Vref the margin is
       31.1 degrees at tt and 28.5 degrees at ss_wcs and -40 C.
     - high
     - The loop bench takes the pin load from cload, and the locked row
       phase_margin_load holds the margin at 0.1, 1, 3 and 10 pF. The pass
       device became an NMOS follower whose gate is the dominant pole
       (bandgap datasheet, section 4.8).
     - the tests cload-1p, cload-10p, cload-apart, cload-empty, cload-word
       and cload-negative, and phase_margin_load in ``signoff run
       signoff/bandgap.toml`` (2026-12-26, the revision of findings 24
       and 25), least 81.0 degrees (ff_bcs, 1 pF, 27 C).
     - met on the schematic
   * - 21
     - Vref overshoots to the supply at power-up, 3.26 V at tt and 27 C.
     - high
     - The startup bench prints vref_peak_v for both runs, held by the
       locked row startup_peak to at most 1.5 V. The start-up raises the
       pass gate of the follower through a current-limited pull-up instead
       of pulling a PMOS gate to ground.
     - the tests peak-ramp, peak-forced and peak-limits, and startup_peak
       in the same sign-off run, greatest 1.251 V (ss_wcs, 125 C).
     - met on the schematic
   * - 22
     - A start-up into a wrong level passes settling, and the core current
       is sampled at one instant.
     - high
     - The startup bench prints vref_end_v for both runs, held by the
       locked row startup_level, and icore_min_ua is the least Q1 current
       from 20 us to the end of each run.
     - the tests level-low (a Vref that steps to 0.6 V by 5 us settles but
       fails startup_level), level-inside and core-drop (2 uA that drops
       to zero from 25 to 45 us gives 0), and startup_level in the same
       sign-off run, 1.2353 to 1.2496 V.
     - met on the schematic
   * - 24
     - Devices outside their model's range and ratings: XMTH 320 um long,
       XMS1/2 32 um, XMCN 20 um, XMB, XMBP and XMBK 16 um against the
       sg13_hv model's 10 um; XMTH 3.19 V drain-source, XMCL 3.16 V
       gate-drain and XM1 1.93 V source-bulk against 3.0 and 1.6 V.
     - medium
     - Series stacks of at most 10 um (XMB, XMBP and XMBK single devices
       of 8 um, bandgap datasheet, section 4.9); XMCL fed from Vref; the
       pair's well on pw, two NMOS diodes from ground, neither on its tail
       nor on a node that follows the supply (bandgap datasheet, section
       4.10); the soa bench
       prints the least margin to the cards' ratings (section 4.9).
     - ``make check-models`` and its tests (model_range.test), the soa
       bench's tests (soa.test), and soa_margin in ``signoff run
       signoff/bandgap.toml`` (2026-12-27, scratch copy of the committed
       cells): XMTH's top device at most 2.28 V, XMCL at most 0.48 V, the
       pair 0.43 to 0.86 V.
     - lengths and the listed devices met on the schematic; soa_margin
       -2000 to -1400 mV, from the drain-bulk rating as the card writes it
       and XMINC's source-bulk voltage (74 mV over at ff_bcs), both named
       in the datasheet, section 4.9; with the sinks stacked the loop kept
       59.5 degrees without XCC and the comp_cap_deleted entries went
       uncaught, and with the tail filter that the start-up bypasses and
       the half-width pass follower (datasheet, section 6, attempt 5) both
       are caught again in the same run (-7.6 to 2.5 degrees and
       59.0 us of settling without XCC), met on the schematic
   * - 25
     - Self-heating off in the schematic only: every npn13G2 carried
       selft = 0, which the extracted netlist will not carry, and with the
       kit's default the operating point failed at 125 C.
     - high
     - selft removed; the benches find their operating point by the
       transient from the zero state (optran), with 1 fF on every node
       (cshunt), and the tempco sweep starts from a .nodeset of that
       point (bandgap datasheet, section 5).
     - ``make check-models`` refuses any selft; every binding row at
       125 C in the same sign-off run, and tc_box_mc in all 40 samples.
     - met on the schematic
   * - 29
     - Ratings exceeded at the operating point: XMIN held the whole supply
       while the pull-up was off, and XMCL and XMTH 3.25 V drain-source at
       ff_bcs and 125 C.
     - medium
     - The cascode XMINC above XMIN, gate on pb; finding 24's stacks and
       well; the drain-bulk reading stated in the datasheet, section 4.9.
     - the soa bench in the same sign-off run: XMIN 1.63 to 1.72 V at
       ff_bcs.
     - met but for the drain-bulk rating and XMINC's source-bulk voltage,
       named in the datasheet
   * - 30
     - The cascoded load below its saturation margin: XML2 54 mV at
       ss_wcs and -40 C.
     - low
     - pcas lowered (XMKP weaker against XMBK).
     - the soa bench's saturation scan in the sign-off run of 2026-12-27:
       XML1 and XML2 at least 94.7 mV (ss_wcs, -40 C).
     - met; XMK1 at 86.8 mV (ff_bcs, 125 C) is the least, named in the
       datasheet, section 4.9
   * - 31
     - PSRR 46.9 dB at 3.0 V and 125 C, sf with bcs passives: the pair's
       well on pcas moved the tail with the supply.
     - high
     - Well on pw, biased from ground.
     - corners sf_bcs_low and ss_bcs_low
     - met on the schematic
