# ----------------------------------------------------------------------------
# sizing.tcl     bandgap core sizing from the lecture and npn13G2
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set out  [file join $root build sizing]
source [file join $here sizing_lib.tcl]
source [file join $here spice_lib.tcl]

# ---- design inputs ---------------------------------------------------------

set q1_units       36
set q2_units       288
set branch_current 3e-6
set vref_target    1.240
set unit_width     1e-6
set unit_length    8e-6
set r5_low         200e3
set r5_high        230e3
set keff_step      0.001
set vref_step      0.001
set fit_t0         300.15
set samples        40
set unit_spread    0.1

# The kit draws agauss(1, 0.1) on the area factor of every npn13G2 instance
# in hbt_typ_mismatch, whatever its Nx.

# ---- acceptance ------------------------------------------------------------

set keff_tolerance   0.01
set fit_residual_max 0.5e-3
set npn_sigma_budget 6e-3
set window_low       1.18
set window_high      1.30

# ---- ngspice runs ----------------------------------------------------------

spice::setup

set grid {}
for {set index 0} {$index < $tc_mismatch::points} {incr index} {
    lappend grid [expr {$tc_mismatch::t_first + $index * $tc_mismatch::t_step}]
}
set span [expr {[lindex $grid end] - [lindex $grid 0]}]

proc run_deck {name text files} {
    global out
    return [spice::run [file join $out $name] $name $text $files]
}

proc npn_units {prefix node count} {
    set text ""
    for {set index 1} {$index <= $count} {incr index} {
        append text [format "%-10s %s %s 0 0 npn13G2 Nx=1\n" X${prefix}_$index $node $node]
    }
    return $text
}

# Series chain of rppd units from node first to node last.
proc rppd_chain {name first last count length} {
    global unit_width
    set text ""
    set from $first
    for {set index 1} {$index <= $count} {incr index} {
        set to [expr {$index == $count ? $last : "${name}_$index"}]
        append text [format "%-10s %-8s %-8s 0 rppd w=%g l=%s b=0\n" \
            X${name}_$index $from $to $unit_width $length]
        set from $to
    }
    return $text
}

# Control lines of one operating point per temperature, with the source
# currents of each point given as {celsius {source current ...}}.
proc point_sweep {points file vectors} {
    set text ""
    foreach point $points {
        lassign $point celsius currents
        append text "option temp = $celsius\n"
        foreach {source current} $currents {
            append text [format "alter %s dc = %.9e\n" $source $current]
        }
        append text "op\nlet celsius = $celsius\nwrdata $file celsius $vectors\n"
        append text "set appendwrite\ndestroy all\n"
    }
    return $text
}

# ---- decks -----------------------------------------------------------------

proc pair_deck {title points} {
    global q1_units q2_units unit_width unit_length
    return "* $title
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

I1 0 q1 dc 1u
I2 0 q2 dc 1u
[npn_units Q1 q1 $q1_units][npn_units Q2 q2 $q2_units]
* one rppd unit at 1 V, for its resistance over temperature
Vunit unit 0 dc 1
XRU unit 0 0 rppd w=[format %g $unit_width] l=[format %g $unit_length] b=0

.control
set num_threads = 1
set wr_singlescale
[point_sweep $points pair.txt {v(q1) v(q2) i(vunit)}].endc

.end
"
}

proc vbe_deck {points} {
    return "* one npn13G2 under a PTAT current
.lib cornerHBT.lib hbt_typ

I1 0 q dc 1u
XQ q q 0 0 npn13G2 Nx=1

.control
set num_threads = 1
set wr_singlescale
[point_sweep $points vbe.txt v(q)].endc

.end
"
}

# Core of Fig. 8.27a scaled by R4 and R5, around an ideal amplifier. The
# units of R1 and R3 are drawn scale times the unit length, for the search
# of the box optimum.
proc core_deck {title units scale hbt_library seed temperatures} {
    global q1_units q2_units unit_length
    lassign $units n1 n2 n3 n4 n5
    set scaled [format %.6g [expr {$unit_length * $scale}]]
    set unit [format %g $unit_length]
    set text "* $title
.lib cornerHBT.lib $hbt_library
.lib cornerRES.lib res_typ
.option seed=$seed

* ---- resistors, rppd units ----
[rppd_chain R4 vref core $n4 $unit][rppd_chain R5 core 0 $n5 $unit][rppd_chain R1 core q1 $n1 $scaled][rppd_chain R3 core a $n3 $scaled][rppd_chain R2 a q2 $n2 $unit]
* With the loop opened, v(a) - v(q1) rises with vref, so q1 takes the plus
* input.
Eamp vref 0 q1 a 1e5

* The ideal loop also solves at zero current. Current is pushed into q1 only
* while vref is under 1 V, and every run under 1 V is refused.
Bstart 0 q1 i = 2u * max(0, 1 - v(vref))
.nodeset v(vref)=1.2

[npn_units Q1 q1 $q1_units][npn_units Q2 q2 $q2_units]
.control
set num_threads = 1
set wr_singlescale
option temp = 27
op
wrdata point.txt v(vref) v(q1) v(q2)
destroy all
"
    if {$temperatures} {
        append text "dc temp -40 125 5
wrdata core.txt v(vref) v(q1) v(q2)
"
    }
    append text ".endc\n\n.end\n"
    return $text
}

# Result of one core run: the 27 C point {vref vq1 vq2} and, with
# temperatures, the sweep rows {celsius vref vq1 vq2}.
proc run_core {name units scale hbt_library seed temperatures} {
    set files [expr {$temperatures ? {point.txt core.txt} : {point.txt}}]
    set dir [run_deck $name [core_deck $name $units $scale $hbt_library $seed $temperatures] $files]
    set point [tc_mismatch::read_columns [file join $dir point.txt] 3]
    if {[llength $point] != 1} {
        error "$name: expected one operating point, got [llength $point]"
    }
    set point [lindex $point 0]
    if {[lindex $point 0] < $tc_mismatch::vref_floor} {
        error "$name: Vref at 27 C off the operating branch ([lindex $point 0] V)"
    }
    set rows {}
    if {$temperatures} {
        set rows [sizing::read_sweep [file join $dir core.txt] 4]
        foreach vref [sizing::column $rows 1] {
            if {$vref < $tc_mismatch::vref_floor} {
                error "$name: Vref(T) off the operating branch ($vref V)"
            }
        }
    }
    return [list $point $rows]
}

# Keff measured on the circuit, (Vref / alpha - VEB1) / dVBE.
proc measured_keff {point alpha} {
    lassign $point vref vq1 vq2
    return [expr {($vref / $alpha - $vq1) / ($vq1 - $vq2)}]
}

# ---- start -----------------------------------------------------------------

file delete -force $out
file mkdir $out
set rule [string repeat - 72]
regexp {ngspice-\S+} [exec ngspice -v] version
puts "sizing  [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]  $version, PDK_ROOT $env(PDK_ROOT)"
set failures {}

# ---- worked figures --------------------------------------------------------

puts "\n1 worked figures of the lecture (ideal formulas)"
puts $rule
puts [format "%-42s %9s %11s  %-6s %s" figure lecture script unit holds]
foreach row [sizing::worked_figures] {
    lassign $row label printed value unit decimals
    set holds [sizing::figure_holds $printed $value $decimals]
    puts [format "%-42s %9s %11.5f  %-6s %s" $label $printed $value $unit \
        [expr {$holds ? "yes" : "NO"}]]
    if {!$holds} {
        lappend failures "worked figure '$label' reads [format %.*f $decimals $value], lecture prints $printed"
    }
}

# ---- two-device sweep, PTAT ------------------------------------------------
# The first pass sets R2 at the planned branch current. The second drives
# each branch with the core's own law, dVBE(T) / R2(T).

set points {}
foreach celsius [concat 27 $grid] {
    set current [expr {$branch_current * [sizing::kelvin $celsius] / [sizing::kelvin 27]}]
    lappend points [list $celsius [list I1 $current I2 $current]]
}
set dir [run_deck pair_ptat [pair_deck "Q1 and Q2 under a PTAT current" $points] pair.txt]
set rows [tc_mismatch::read_columns [file join $dir pair.txt] 4]
if {[llength $rows] != [llength $points]} {
    error "pair_ptat: [llength $rows] points, expected [llength $points]"
}
set first_pass {}
foreach row $rows point $points {
    lassign $row written vq1 vq2 current
    set celsius [lindex $point 0]
    if {abs($written - $celsius) > 1e-6} {
        error "pair_ptat: point at $written C, expected $celsius C"
    }
    if {$current >= 0} {
        error "pair_ptat: unit resistor current $current A at $celsius C has the wrong sense"
    }
    dict set first_pass $celsius [list [expr {$vq1 - $vq2}] [expr {-1.0 / $current}]]
}
lassign [dict get $first_pass 27] dvbe27 unit27
set n2 [expr {max(1, round($dvbe27 / ($branch_current * $unit27)))}]

set points {}
dict for {celsius pair} $first_pass {
    lassign $pair dvbe unit
    set current [expr {$dvbe / ($n2 * $unit)}]
    lappend points [list $celsius [list I1 $current I2 $current]]
}
set core_current [expr {$dvbe27 / ($n2 * $unit27)}]
set dir [run_deck pair_core [pair_deck "Q1 and Q2 under the core's current law" $points] pair.txt]
set rows [tc_mismatch::read_columns [file join $dir pair.txt] 4]
set pair27 [lindex $rows 0]
set sweep [sizing::check_grid [lrange $rows 1 end] [file join $dir pair.txt]]
if {abs([lindex $pair27 0] - 27) > 1e-6} {
    error "pair_core: first point at [lindex $pair27 0] C, expected 27 C"
}
set veb1 {}
set dvbe {}
foreach row $sweep {
    lassign $row celsius vq1 vq2
    lappend veb1 $vq1
    lappend dvbe [expr {$vq1 - $vq2}]
}
set veb27 [lindex $pair27 1]
set dvbe27 [expr {$veb27 - [lindex $pair27 2]}]

# ---- fit of eq. 8.10 -------------------------------------------------------

set unit_current [expr {$core_current / $q1_units}]
set points {}
foreach celsius $grid {
    lappend points [list $celsius [list I1 [expr {$unit_current * [sizing::kelvin $celsius] / $fit_t0}]]]
}
set dir [run_deck vbe_fit [vbe_deck $points] vbe.txt]
set fit_rows [sizing::read_sweep [file join $dir vbe.txt] 2]
set fit [sizing::fit_vbe $fit_rows $fit_t0]

puts "\n2 fit of eq. 8.10, one npn13G2 at [format %.4f [expr {$unit_current * 1e6}]] uA x T/T0, T0 = $fit_t0 K"
puts $rule
puts [format "%-42s %11.4f V" "VG0" [dict get $fit vg0]]
puts [format "%-42s %11.3f" "m" [dict get $fit m]]
puts [format "%-42s %11.4f V" "VBE0 at T0" [dict get $fit vbe0]]
puts [format "%-42s %11.4f mV" "residual, largest" [expr {[dict get $fit max_residual] * 1e3}]]
puts [format "%-42s %11.4f mV" "residual, rms" [expr {[dict get $fit rms_residual] * 1e3}]]
foreach celsius {-40 125} {
    puts [format "%-42s %11.4f V" "VBE at $celsius C" [lindex $fit_rows [lsearch $grid $celsius] 1]]
}
if {![sizing::fit_holds $fit $fit_residual_max]} {
    lappend failures [format "fit residual %.3f mV above %.3f mV" \
        [expr {[dict get $fit max_residual] * 1e3}] [expr {$fit_residual_max * 1e3}]]
}
set vref0 [expr {[dict get $fit vg0] + ([dict get $fit m] - 1.0) * [sizing::thermal_voltage $fit_t0]}]
puts [format "%-42s %11.4f V" "eq. 8.19, zero-TC Vref0 of the core" $vref0]

# ---- sizing ----------------------------------------------------------------

lassign [sizing::box_optimal_gain $veb1 $dvbe $span 3.0 12.0] keff_optimum tc_optimum
set alpha_target [expr {$vref_target / ($veb27 + $keff_optimum * $dvbe27)}]
set n5_low [expr {int(ceil($r5_low / $unit27))}]
set n5_high [expr {int(floor($r5_high / $unit27))}]
set sized [sizing::size_units $keff_optimum $vref_target $veb27 $dvbe27 \
    $n2 $n5_low $n5_high $keff_step $vref_step]
dict with sized {}
set units [list $n1 $n2 $n3 $n4 $n5]
set r5_limit [sizing::r5_limit $keff_optimum $alpha_target $n2]
if {![sizing::r5_holds $n5 $keff_optimum $alpha_target $n2]} {
    lappend failures "R5 of $n5 units above its limit of [format %.1f $r5_limit] units"
}
set dvbe_ideal [expr {[sizing::thermal_voltage [sizing::kelvin 27]] * log(double($q2_units) / $q1_units)}]

puts "\n3 sizing from the two-device sweep, Q1 $q1_units units, Q2 $q2_units units"
puts $rule
puts [format "%-42s %11.4f mV" "dVBE at 27 C, simulated" [expr {$dvbe27 * 1e3}]]
puts [format "%-42s %11.4f mV" "dVBE at 27 C, (kT/q) ln 8" [expr {$dvbe_ideal * 1e3}]]
puts [format "%-42s %11.4f" "dVBE over (kT/q) ln 8 at 27 C" [expr {$dvbe27 / $dvbe_ideal}]]
foreach celsius {-40 125} {
    set index [lsearch $grid $celsius]
    set ideal [expr {[sizing::thermal_voltage [sizing::kelvin $celsius]] * log(double($q2_units) / $q1_units)}]
    puts [format "%-42s %11.4f" "dVBE over (kT/q) ln 8 at $celsius C" [expr {[lindex $dvbe $index] / $ideal}]]
}
puts [format "%-42s %11.3f uA" "branch current at 27 C" [expr {$core_current * 1e6}]]
puts [format "%-42s %11.4f uA" "Q2 unit current at 27 C" [expr {$core_current / $q2_units * 1e6}]]
foreach celsius {27 125} {
    set index [lsearch $grid $celsius]
    set vq2 [expr {$celsius == 27 ? [lindex $pair27 2] : [lindex $sweep $index 2]}]
    puts [format "%-42s %11.4f V" "VBE of Q2 at $celsius C (model from 0.65 V)" $vq2]
}
puts [format "%-42s %11.4f V" "VEB1 at 27 C" $veb27]
puts [format "%-42s %11.4f" "Keff of the box optimum" $keff_optimum]
puts [format "%-42s %11.2f ppm/K" "box TC at that Keff" $tc_optimum]
puts [format "%-42s %11.4f" "alpha for Vref $vref_target V" $alpha_target]
puts ""
puts "unit: rppd w = [format %g [expr {$unit_width * 1e6}]] um, l = [format %g [expr {$unit_length * 1e6}]] um, [format %.1f $unit27] Ohm at 27 C"
puts [format "%-10s %6s %12s" resistor units "kOhm, 27 C"]
foreach name {R1 R2 R3 R4 R5} count $units {
    puts [format "%-10s %6d %12.2f" $name $count [expr {$count * $unit27 / 1e3}]]
}
puts [format "%-42s %11.4f (%+.2f %%)" "Keff of the units" $keff \
    [expr {($keff / $keff_optimum - 1.0) * 100}]]
puts [format "%-42s %11.4f" "alpha of the units" $alpha]
puts [format "%-42s %11.4f V" "Vref at 27 C, predicted from the sweep" $vref]
puts [format "%-42s %11.1f units" "R5 limit at the optimum Keff and alpha" $r5_limit]

# ---- ideal-amplifier core --------------------------------------------------

lassign [run_core core_sized $units 1.0 hbt_typ 1 1] sized_point sized_rows
set sized_keff [measured_keff $sized_point $alpha]
set sized_curve [sizing::column $sized_rows 1]
set sized_tc [tc_mismatch::box_tc $sized_curve $span]

proc simulated_tc {scale} {
    global units span
    lassign [run_core [format core_scale_%.6f $scale] $units $scale hbt_typ 1 1] point rows
    return [tc_mismatch::box_tc [sizing::column $rows 1] $span]
}
lassign [sizing::golden_min ::simulated_tc 0.85 1.15 0.002] scale_optimum tc_simulated
lassign [run_core core_optimum $units $scale_optimum hbt_typ 1 1] optimum_point optimum_rows
set keff_simulated [measured_keff $optimum_point $alpha]
if {![sizing::within $keff $keff_simulated $keff_tolerance]} {
    lappend failures [format "Keff %.4f of the units is %.2f %% from the simulated box optimum %.4f" \
        $keff [expr {($keff / $keff_simulated - 1.0) * 100}] $keff_simulated]
}

puts "\n4 ideal-amplifier core of rppd units, typical"
puts $rule
puts [format "%-42s %11.4f V" "Vref at 27 C" [lindex $sized_point 0]]
puts [format "%-42s %11.4f" "Keff measured on the circuit" $sized_keff]
lassign $sized_point vref_here vq1_here vq2_here
set vcore [expr {$vq1_here + double($n3) / $n2 * ($vq1_here - $vq2_here)}]
puts [format "%-42s %11.4f V" "core node at 27 C" $vcore]
puts [format "%-42s %11.3f uA" "R5 current at 27 C" [expr {$vcore / ($n5 * $unit27) * 1e6}]]
puts [format "%-42s %11.3f uA" "branch currents I1 = I2 at 27 C" \
    [expr {($vq1_here - $vq2_here) / ($n2 * $unit27) * 1e6}]]
puts [format "%-42s %11.2f ppm/K" "box TC" $sized_tc]
puts [format "%-42s %11.4f" "R1 and R3 scale of the least box TC" $scale_optimum]
puts [format "%-42s %11.4f" "Keff of the least box TC" $keff_simulated]
puts [format "%-42s %11.2f ppm/K" "least box TC" $tc_simulated]
puts [format "%-42s %11.2f %% (limit %.0f %%)" "Keff of the units against it" \
    [expr {($keff / $keff_simulated - 1.0) * 100}] [expr {$keff_tolerance * 100}]]

# ---- predictions against the simulated core --------------------------------
# Eq. 8.22 takes the fitted VG0 and m with the ideal dVBE and a PTAT bias.
# Eq. 8.16 takes VEB1 and dVBE as swept, so it shows how much of the gap is
# the ideal formula's.

set t0 [sizing::equal_ends_t0 [sizing::kelvin [lindex $grid 0]] [sizing::kelvin [lindex $grid end]]]
set temperatures [concat 27 $grid]
set simulated [concat [lindex $sized_point 0] $sized_curve]
set predicted [sizing::eq822 [dict get $fit vg0] [dict get $fit m] $t0 $alpha $temperatures]
set swept {}
foreach base [concat $veb27 $veb1] delta [concat $dvbe27 $dvbe] {
    lappend swept [expr {$alpha * ($base + $keff * $delta)}]
}
lassign [sizing::tracking $predicted $simulated 0] offset shape shape_index
lassign [sizing::tracking $swept $simulated 0] swept_offset swept_shape swept_index

puts "\n5 predicted against the simulated core, eq. 8.22 with T0 = [format %.2f $t0] K"
puts $rule
puts [format "%8s %12s %12s %12s %12s %12s" celsius "simulated V" "eq. 8.22 V" "shape mV" \
    "eq. 8.16 V" "shape mV"]
foreach celsius {-40 -20 0 27 50 75 100 125} {
    set index [lsearch $temperatures $celsius]
    set here [lindex $simulated $index]
    puts [format "%8d %12.5f %12.5f %12.3f %12.5f %12.3f" $celsius $here \
        [lindex $predicted $index] [expr {([lindex $predicted $index] - $here - $offset) * 1e3}] \
        [lindex $swept $index] [expr {([lindex $swept $index] - $here - $swept_offset) * 1e3}]]
}
foreach {label curve} [list simulated $sized_curve "eq. 8.22" [lrange $predicted 1 end]] {
    lassign [tc_mismatch::range $curve] least greatest
    puts [format "%-42s %11.3f mV" "$label, max - min from -40 to 125 C" [expr {($greatest - $least) * 1e3}]]
}
puts [format "%-42s %11.3f mV" "eq. 8.22, difference at 27 C" [expr {$offset * 1e3}]]
puts [format "%-42s %11.3f mV at %s C" "eq. 8.22, worst difference in shape" \
    [expr {$shape * 1e3}] [lindex $temperatures $shape_index]]
puts [format "%-42s %11.3f mV" "eq. 8.16, difference at 27 C" [expr {$swept_offset * 1e3}]]
puts [format "%-42s %11.3f mV at %s C" "eq. 8.16, worst difference in shape" \
    [expr {$swept_shape * 1e3}] [lindex $temperatures $swept_index]]

# ---- spread under npn13G2 mismatch -----------------------------------------

set spread {}
set sample_file [open [file join $out samples.txt] w]
puts $sample_file [format "%-6s %12s" seed vref_27c_V]
for {set seed 1} {$seed <= $samples} {incr seed} {
    lassign [run_core [format seed_%02d $seed] $units 1.0 hbt_typ_mismatch $seed 0] point
    lappend spread [lindex $point 0]
    puts $sample_file [format "%-6d %12.5f" $seed [lindex $point 0]]
}
close $sample_file
lassign [tc_mismatch::statistics $spread] spread_mean spread_sigma
lassign [tc_mismatch::range $spread] spread_min spread_max
set outside 0
foreach value $spread {
    if {$value < $window_low || $value > $window_high} {
        incr outside
    }
}

puts "\n6 Vref at 27 C under npn13G2 mismatch, seeds 1 to $samples"
puts $rule
puts [format "%-42s %11.4f V" "mean" $spread_mean]
puts [format "%-42s %11.2f mV (budget %.1f mV)" "sigma" [expr {$spread_sigma * 1e3}] [expr {$npn_sigma_budget * 1e3}]]
puts [format "%-42s %11.2f mV" "sigma, first-order estimate" \
    [expr {[sizing::npn_sigma $alpha $keff $q1_units $q2_units $unit_spread 27] * 1e3}]]
puts [format "%-42s %11.4f V" "least" $spread_min]
puts [format "%-42s %11.4f V" "greatest" $spread_max]
puts [format "%-42s %8d of %d" "outside $window_low to $window_high V" $outside $samples]
puts [format "%-42s %11s" "sigma within the npn budget" [expr {$spread_sigma <= $npn_sigma_budget ? "yes" : "no"}]]

# ---- values for the schematic and the layout -------------------------------

set values [file join $out bandgap_values.tcl]
set channel [open $values w]
puts $channel "# [string repeat - 76]
# bandgap_values.tcl     bandgap core unit counts, generated by design/sizing.tcl
# [string repeat - 76]

namespace eval bandgap_values {
    variable q1_units     $q1_units
    variable q2_units     $q2_units
    variable unit_width   [format %g $unit_width]
    variable unit_length  [format %g $unit_length]
    variable r1_units     $n1
    variable r2_units     $n2
    variable r3_units     $n3
    variable r4_units     $n4
    variable r5_units     $n5
}"
close $channel
puts "\nvalues: $values"

# ---- verdict ---------------------------------------------------------------

if {[llength $failures] > 0} {
    foreach failure $failures {
        puts "FAIL $failure"
    }
    exit 1
}
puts "sizing: every check holds"
