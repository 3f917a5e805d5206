# Bandgap core temperature coefficient under npn mismatch

This study simulates the bandgap core of Fig. 8.27a in "Bandgap References and
Discrete Time Signals (chapter 8 + 9)", scaled to about 3 uA per branch. It
tests the claim that the saturation-current mismatch of Q1 and Q2 tilts
Vref(T) far enough that about 9 % of samples exceed the 50 ppm/K box limit,
although the typical design passes. The deck is a study deck with ideal
resistors, so only the bipolars vary. It is not a cell of the library. Q1 and
Q2 are four and 32 units unless other counts are given (section 3).

## 1 Circuit

An ideal amplifier holds the bottom of R1 (node q1) and the tap between R3 and
R2 (node a) at the same voltage, and its output is Vref. The elements are
listed below.

| element | connection | value |
|---|---|---|
| R4 | vref to core | 41 kOhm |
| R5 | core to ground | 220 kOhm |
| R1 | core to q1 | 45 kOhm |
| R3 | core to a | 45 kOhm |
| R2 | a to q2 | 16.47 kOhm at the default counts (section 4) |
| Q1 | q1, diode-connected | 4 npn13G2 instances, Nx=1, by default |
| Q2 | q2, diode-connected | 32 npn13G2 instances, Nx=1, by default |
| Eamp | vref = 1e5 (v(q1) - v(a)) | ideal amplifier |
| Bstart | current into q1 | 2 uA per volt of vref under 1 V, otherwise zero |

The amplifier sign cannot be taken from the operating point, because the loop
solves with either sign. With the loop opened and vref forced, v(a) - v(q1)
rises by about 80 mV per volt of vref, so q1 must be on the plus input. The
ideal loop also solves at zero current and in a low-current state.
Bstart removes both, and it carries no current in any run of the study
because every run with Vref under 1 V is rejected.

Every unit transistor is its own instance. In the kit's hbt_typ_mismatch
library section each instance draws its own area factor with a mean of 1 and a
sigma of 0.1, which scales the saturation current. With n units the sigma of
the total saturation current is 10 % over the square root of n, so 5 % for
Q1 and 1.77 % for Q2 at the default counts.

## 2 Method

Vref is solved at 27 C and at every 5 C from -40 to 125 C (34 points). Each
temperature is a separate operating point, because a dc temperature sweep
solves every point from scratch without the nodeset and failed to converge on
some samples. The box temperature coefficient is

    TC = (max Vref - min Vref) / (mean Vref * 165 K) * 1e6   [ppm/K]

where max, min and mean are taken over the 34 points. The tilt is
Vref(125 C) - Vref(-40 C).

R2 is found by a golden-section search over 14 to 19 kOhm on the typical
models (hbt_typ), minimising the box TC, and is rounded to 10 Ohm. An optimum
within 20 Ohm of either end of the search stops the study. The resistor
values are written to the deck with six significant digits. The operating
point at one temperature fails for some values of R2, and with ten digits
the default search met one of them (16464.84544 Ohm), so a change of the
search can stop the study for no fault of the circuit. The 40 mismatch
samples use hbt_typ_mismatch with seeds 1 to 40 (`.option seed=N`), one
ngspice run per sample. Sigma is the sample standard deviation (n - 1).

The study also prints the first-order estimate of section 5 for the counts
and resistors of the run. The share of samples expected above the limit is
the two-sided normal tail of the tilt sigma beyond the tilt of the box limit.

## 3 Running

The study runs from a clean checkout with one command. The unit counts of Q1
and Q2 are optional arguments, given as key and value pairs.

    tclsh design/review/tc_mismatch.tcl
    tclsh design/review/tc_mismatch.tcl q1 16 q2 128

Each count must be a whole number from 1 to 1000. The deck types out Q1 and
Q2 at the default counts, and the script types both sections out again for
the counts given. Every run gets its own folder under
build/review/tc_mismatch/qN_qM/, where N and M are the counts, holding the
deck, a copy of the PDK's .spiceinit, the ngspice log and the Vref data. The
per-sample table is written to samples.txt in the same folder. The script
sets `PDK=ihp-sg13g2`, reads `$PDK_ROOT` (default /opt/pdk) and runs ngspice
in batch mode with one thread. The R2 search runs one deck at a time, and the
mismatch samples run two at a time.

The default counts take about 1 minute. With 16 and 128 units each run holds
four times as many transistors, many operating points need gmin stepping,
and the study takes about 30 minutes. With 36 and 288 units one run of the
R2 search (R2 = 15.18 kOhm) had reached only 85 C after 15 minutes, in gmin
stepping, so the study was stopped and has no result at that count.

## 4 Results

The numbers below were printed by `tclsh design/review/tc_mismatch.tcl` in
the run stamped 2026-12-25 10:04:01, with ngspice-45. The present script,
which takes the counts as arguments and runs two samples at a time, printed
the same figures and the same per-sample table in the run stamped
2026-12-25 20:30:03.

The typical design with the least box TC is given in the first table.
Vref(27 C) lands close to 1.24 V, so R4 and R5 were left at their starting
values.

| quantity | value |
|---|---|
| R2 | 16470 Ohm |
| Vref at 27 C | 1.23614 V |
| tilt | -0.03 mV |
| Vref max - min | 1.45 mV |
| box TC | 7.13 ppm/K |

The 40 mismatch samples give the figures below.

| quantity | value |
|---|---|
| Vref at 27 C, mean | 1.23720 V |
| Vref at 27 C, sigma | 12.79 mV |
| Vref at 27 C, range | 1.21038 to 1.27097 V |
| tilt, mean | 0.59 mV |
| tilt, sigma | 7.42 mV |
| box TC, worst | 96.1 ppm/K (seed 32) |
| box TC above 50 ppm/K | 6 of 40 |

The six samples above the limit are listed below. In each of them the box is
set by the tilt alone.

| seed | Vref at 27 C (V) | tilt (mV) | box TC (ppm/K) |
|---|---|---|---|
| 3 | 1.25463 | 10.70 | 51.7 |
| 11 | 1.21038 | -14.97 | 75.1 |
| 23 | 1.26430 | 16.32 | 78.2 |
| 24 | 1.21175 | -14.17 | 71.0 |
| 32 | 1.27097 | 20.19 | 96.1 |
| 35 | 1.25447 | 10.61 | 51.2 |

## 5 The claim

The mechanism in the claim is confirmed by the samples. The Vref error follows
the sign and size of the tilt in every sample, and the ratio of tilt sigma to
Vref sigma (0.58) is close to 165 K / 300 K (0.55), which is the ratio for an
error proportional to absolute temperature. The typical design passes with
7.1 ppm/K and 6 of 40 samples fail.

The magnitudes in the claim are low for this design. To first order the Vref
error is -VT ((g + G) e1 - G e2), where e1 and e2 are the relative
saturation-current errors of Q1 and Q2, g = 1 + R4/R5 = 1.19 and
G = g R3/R2 + 2 R4/R2 = 8.22. With the sigmas of section 1 this gives
12.7 mV at 27 C and a tilt sigma of 7.0 mV. The box limit is
50 ppm/K * 165 K * 1.237 V = 10.2 mV, and a tilt beyond it fails on its own,
so about 14.5 % of samples are expected to fail. The comparison is summarised
below.

| quantity | claim | 40 samples | first-order estimate |
|---|---|---|---|
| Vref sigma at 27 C | 10.7 mV | 12.79 mV | 12.7 mV |
| tilt sigma | 5.9 mV | 7.42 mV | 7.0 mV |
| samples above 50 ppm/K | about 9 % | 15 % (6 of 40) | 14.5 % |

Six failures in 40 samples do not by themselves rule out 9 %, because the 95 %
binomial interval for 6 of 40 is 5.7 % to 29.8 %. The kit's mismatch model
points to about 15 % for this design. Every sample stays inside the 1.18 to
1.30 V window for Vref at 27 C.

## 6 Q1 of 16 units and Q2 of 128

The second bandgap attempt enlarges the array to 16 Q1 units and 128 Q2
units, at the same density ratio of 8. The figures below were printed by
`tclsh design/review/tc_mismatch.tcl q1 16 q2 128` in the run stamped
2026-12-25 20:31:11, with ngspice-45. R1, R3, R4 and R5 keep the values of
section 1.

Each Q1 unit now carries a quarter of its former current, so VEB1 falls by
about (kT/q) ln 4 = 36 mV, the PTAT gain needed for the least box TC rises,
and R2 falls to 15.12 kOhm. The typical design is given below.

| quantity | value |
|---|---|
| R2 | 15120 Ohm |
| Vref at 27 C | 1.23554 V |
| tilt | 0.09 mV |
| Vref max - min | 1.29 mV |
| box TC | 6.34 ppm/K |

The 40 mismatch samples are compared below with the first-order estimate of
section 5, which takes g = 1.186, G = 8.95 (Keff = G/g = 7.55) and sigmas of
2.5 % for Q1 and 0.88 % for Q2.

| quantity | 40 samples | first-order estimate |
|---|---|---|
| Vref at 27 C, mean | 1.23635 V | |
| Vref at 27 C, sigma | 6.39 mV | 6.87 mV |
| Vref at 27 C, range | 1.22067 to 1.25188 V | |
| tilt, mean | 0.56 mV | |
| tilt, sigma | 3.70 mV | 3.78 mV |
| box TC, worst | 46.3 ppm/K (seed 36) | |
| box TC above 50 ppm/K | 0 of 40 | 0.7 % |

Every sample meets the limit, and the worst reaches 46.3 ppm/K with a tilt
of 9.56 mV. The Vref sigma is half that of section 4, where the first-order
estimate expects a little more than half (0.54), because the PTAT gain rises.
The rule of an npn sigma of 25.6 mV over the square root of the Q1 count
leaves that rise out and gives 6.4 mV here. By the first-order estimate a
budget of 6 mV needs about 21 Q1 units at this density ratio. At 0.7 % a
sample, a set of 40 samples holds at least one above the limit about one
time in four. Note that a seed draws other area factors in the bandgap
schematic, whose netlist also holds the dummies, the start-up and the
amplifier, so its 40 samples are another set from the same distribution.
