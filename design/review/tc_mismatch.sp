* tc_mismatch.sp     bandgap core Vref(T) under npn mismatch
* ---------------------------------------------------------------------------
* tc_mismatch.tcl sets the HBT library, the seed and the resistors of each
* run, and types the Q1 and Q2 sections out again for the counts given.

.lib cornerHBT.lib hbt_typ_mismatch
.option seed=1

.param r1 = 45k
.param r2 = 16470
.param r3 = 45k
.param r4 = 41k
.param r5 = 220k

* ---- core -----------------------------------------------------------------
R4      vref  core  {r4}
R5      core  0     {r5}
R1      core  q1    {r1}
R3      core  a     {r3}
R2      a     q2    {r2}

* With the loop opened, v(a) - v(q1) rises with vref, so q1 takes the plus
* input. The operating point solves with either sign and cannot be used to
* pick it.
Eamp    vref  0     q1  a  1e5

* ---- start-up -------------------------------------------------------------
* The ideal loop also solves at zero current and in a low-current state.
* Current is pushed into q1 only while vref is under 1 V, so it is zero at the
* operating point, and the driver rejects any run with vref under 1 V.
Bstart  0     q1    i = 2u * max(0, 1 - v(vref))
.nodeset v(vref)=1.2

* ---- Q1, 4 units ----------------------------------------------------------
XQ1_1    q1  q1  0  0  npn13G2 Nx=1
XQ1_2    q1  q1  0  0  npn13G2 Nx=1
XQ1_3    q1  q1  0  0  npn13G2 Nx=1
XQ1_4    q1  q1  0  0  npn13G2 Nx=1

* ---- Q2, 32 units ---------------------------------------------------------
XQ2_1    q2  q2  0  0  npn13G2 Nx=1
XQ2_2    q2  q2  0  0  npn13G2 Nx=1
XQ2_3    q2  q2  0  0  npn13G2 Nx=1
XQ2_4    q2  q2  0  0  npn13G2 Nx=1
XQ2_5    q2  q2  0  0  npn13G2 Nx=1
XQ2_6    q2  q2  0  0  npn13G2 Nx=1
XQ2_7    q2  q2  0  0  npn13G2 Nx=1
XQ2_8    q2  q2  0  0  npn13G2 Nx=1
XQ2_9    q2  q2  0  0  npn13G2 Nx=1
XQ2_10   q2  q2  0  0  npn13G2 Nx=1
XQ2_11   q2  q2  0  0  npn13G2 Nx=1
XQ2_12   q2  q2  0  0  npn13G2 Nx=1
XQ2_13   q2  q2  0  0  npn13G2 Nx=1
XQ2_14   q2  q2  0  0  npn13G2 Nx=1
XQ2_15   q2  q2  0  0  npn13G2 Nx=1
XQ2_16   q2  q2  0  0  npn13G2 Nx=1
XQ2_17   q2  q2  0  0  npn13G2 Nx=1
XQ2_18   q2  q2  0  0  npn13G2 Nx=1
XQ2_19   q2  q2  0  0  npn13G2 Nx=1
XQ2_20   q2  q2  0  0  npn13G2 Nx=1
XQ2_21   q2  q2  0  0  npn13G2 Nx=1
XQ2_22   q2  q2  0  0  npn13G2 Nx=1
XQ2_23   q2  q2  0  0  npn13G2 Nx=1
XQ2_24   q2  q2  0  0  npn13G2 Nx=1
XQ2_25   q2  q2  0  0  npn13G2 Nx=1
XQ2_26   q2  q2  0  0  npn13G2 Nx=1
XQ2_27   q2  q2  0  0  npn13G2 Nx=1
XQ2_28   q2  q2  0  0  npn13G2 Nx=1
XQ2_29   q2  q2  0  0  npn13G2 Nx=1
XQ2_30   q2  q2  0  0  npn13G2 Nx=1
XQ2_31   q2  q2  0  0  npn13G2 Nx=1
XQ2_32   q2  q2  0  0  npn13G2 Nx=1

.control
set num_threads = 1
set wr_singlescale
set appendwrite

option temp = 27
op
wrdata vref_27c.txt v(vref)
destroy all

* A dc temp sweep solves every point from scratch without the nodeset and
* failed to converge on some samples, so each temperature is its own op.
let celsius = -40
while celsius le 125
  option temp = $&celsius
  op
  wrdata vref_temp.txt celsius v(vref)
  destroy all
  let celsius = celsius + 5
end
.endc

.end
