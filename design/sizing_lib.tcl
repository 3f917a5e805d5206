# ----------------------------------------------------------------------------
# sizing_lib.tcl     bandgap sizing arithmetic, fits and picks
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] review tc_lib.tcl]

namespace eval sizing {
    variable boltzmann   1.380649e-23
    variable charge      1.602176634e-19
    variable kelvin      273.15
    variable golden      [expr {(sqrt(5.0) - 1.0) / 2.0}]
}

proc sizing::thermal_voltage {kelvin_value} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * $kelvin_value / $charge}]
}

proc sizing::kelvin {celsius} {
    variable kelvin
    return [expr {$celsius + $kelvin}]
}

# ---- worked figures of the lecture -----------------------------------------

# Rows {label printed script unit decimals}. The lecture's constants are used
# as printed (k = 1.38e-23, q = 1.602e-19, and q = 1.6e-19 in Example 8.4).
# Where the lecture carries a rounded figure into the next step, so does the
# script: 59.5 mV into the slope of Example 8.3 and into R2 of Example 8.5,
# 25.8 mV for kT/q at 300 K in eq. 8.19 and Example 8.5, 1.24 V for Vref in
# Example 8.5, and 8 uV/K into the ppm figure of Example 8.4.
proc sizing::worked_figures {} {
    set k 1.38e-23
    set q 1.602e-19
    set rows {}

    # example 8.3
    set dvbe [expr {$k * 300.0 / $q * log(10.0) * 1e3}]
    lappend rows [list "Example 8.3, dVBE at 10:1, 300 K" 59.5 $dvbe mV 1]
    set dvbe_printed [format %.1f $dvbe]
    lappend rows [list "Example 8.3, dVBE slope" 0.198 \
        [expr {$dvbe_printed / 300.0}] mV/K 3]

    # eq. 8.19
    set vt_printed 0.0258
    set vref0 [expr {1.206 + (2.3 - 1.0) * $vt_printed}]
    lappend rows [list "eq. 8.19, Vref0 for VG0 1.206 V, m 2.3" 1.24 $vref0 V 2]

    # example 8.5
    set vref_printed [format %.2f $vref0]
    set veb1 0.65
    set k_gain [expr {($vref_printed - $veb1) / ($vt_printed * log(10.0))}]
    lappend rows [list "Example 8.5, K" 9.93 $k_gain "" 2]
    lappend rows [list "Example 8.5, R2" 7.44 \
        [expr {$dvbe_printed * 1e-3 / 8e-6 / 1e3}] kOhm 2]
    lappend rows [list "Example 8.5, R1" 7.38 \
        [expr {($vref_printed - $veb1) / 80e-6 / 1e3}] kOhm 2]
    lappend rows [list "Example 8.5, R3" 73.8 \
        [expr {($vref_printed - $veb1) / 8e-6 / 1e3}] kOhm 1]

    # example 8.4
    set slope [expr {(2.3 - 1.0) * $k / 1.6e-19 * log(293.0 / 273.0) * 1e6}]
    lappend rows [list "Example 8.4, dVref/dT at 0 C" 8 $slope uV/K 0]
    set slope_printed [format %.0f $slope]
    lappend rows [list "Example 8.4, in ppm/K of 1.24 V" 6.5 \
        [expr {$slope_printed / 1.24}] ppm/K 1]
    return $rows
}

# A figure holds when the script's value lies within half a unit of the
# lecture's last printed digit of the printed figure, so that 7.375 kOhm
# holds against a printed 7.38 kOhm.
proc sizing::figure_holds {printed value decimals} {
    tc_mismatch::require_number "printed figure" $printed
    tc_mismatch::require_number "script figure" $value
    set half [expr {0.5 * 10.0 ** (-$decimals)}]
    return [expr {abs($value - $printed) <= $half * (1.0 + 1e-9)}]
}

# ---- sweep files -----------------------------------------------------------

# Rows {celsius v1 v2 ...} of a sweep over the 5 C grid from -40 to 125 C.
proc sizing::read_sweep {path count} {
    return [check_grid [tc_mismatch::read_columns $path $count] $path]
}

# Fails unless the rows lie on the 5 C grid from -40 to 125 C of the
# mismatch tempco study, naming the source of the rows.
proc sizing::check_grid {rows source} {
    upvar #0 tc_mismatch::points points tc_mismatch::t_first t_first \
        tc_mismatch::t_step t_step
    if {[llength $rows] != $points} {
        error "$source: sweep has [llength $rows] points, expected $points"
    }
    set index 0
    foreach row $rows {
        set expected [expr {$t_first + $index * $t_step}]
        if {abs([lindex $row 0] - $expected) > 1e-6} {
            error "$source: point [expr {$index + 1}] is at [lindex $row 0] C, expected $expected C"
        }
        incr index
    }
    return $rows
}

proc sizing::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# ---- least squares ---------------------------------------------------------

# Solves the square system a x = b by Gaussian elimination with partial
# pivoting.
proc sizing::solve {a b} {
    set size [llength $b]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $a $row $col]) > abs([lindex $a $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $col]) < 1e-300} {
            error "singular system in the least-squares fit"
        }
        if {$pivot != $col} {
            set swap [lindex $a $col]
            lset a $col [lindex $a $pivot]
            lset a $pivot $swap
            set swap [lindex $b $col]
            lset b $col [lindex $b $pivot]
            lset b $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $a $row $col] / [lindex $a $col $col]}]
            for {set j $col} {$j < $size} {incr j} {
                lset a $row $j [expr {[lindex $a $row $j] - $factor * [lindex $a $col $j]}]
            }
            lset b $row [expr {[lindex $b $row] - $factor * [lindex $b $col]}]
        }
    }
    set x [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $a $row $j] * [lindex $x $j]}]
        }
        lset x $row [expr {$sum / [lindex $a $row $row]}]
    }
    return $x
}

# Eq. 8.10 for a bias current proportional to absolute temperature, where
# the density term is (kT/q) ln(T/T0), so the ln(T0/T) term carries m - 1.
proc sizing::eq810 {vg0 vbe0 m t0 kelvin_value} {
    set vt [thermal_voltage $kelvin_value]
    set ratio [expr {$kelvin_value / $t0}]
    return [expr {$vg0 * (1.0 - $ratio) + $vbe0 * $ratio + ($m - 1.0) * $vt * log($t0 / $kelvin_value)}]
}

# Least-squares fit of VG0, VBE0 and m of eq. 8.10 to rows {celsius vbe}
# taken with a PTAT bias. Returns a dict with vg0, vbe0, m, the largest
# residual (max_residual) and the rms residual, in volts.
proc sizing::fit_vbe {rows t0} {
    tc_mismatch::require_number "T0" $t0
    if {$t0 <= 0} {
        error "T0 must be positive, got $t0"
    }
    if {[llength $rows] < 4} {
        error "too few points to fit eq. 8.10: [llength $rows] given, at least 4 needed"
    }
    set normal {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set right {0.0 0.0 0.0}
    set kelvins {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "fit row must be {celsius vbe}, got '$row'"
        }
        tc_mismatch::require_numbers "fit row" $row 2
        lassign $row celsius vbe
        set t [kelvin $celsius]
        if {$t <= 0} {
            error "fit point at $celsius C is below absolute zero"
        }
        if {$t in $kelvins} {
            error "fit point at $celsius C appears twice"
        }
        lappend kelvins $t
        set basis [list [expr {1.0 - $t / $t0}] [expr {$t / $t0}] \
            [expr {[thermal_voltage $t] * log($t0 / $t)}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $vbe}]
        }
    }
    lassign [solve $normal $right] vg0 vbe0 coefficient
    set m [expr {$coefficient + 1.0}]

    set worst 0.0
    set sum 0.0
    foreach row $rows {
        lassign $row celsius vbe
        set residual [expr {$vbe - [eq810 $vg0 $vbe0 $m $t0 [kelvin $celsius]]}]
        set worst [expr {max($worst, abs($residual))}]
        set sum [expr {$sum + $residual ** 2}]
    }
    return [dict create vg0 $vg0 vbe0 $vbe0 m $m max_residual $worst \
        rms_residual [expr {sqrt($sum / [llength $rows])}]]
}

proc sizing::fit_holds {fit limit} {
    tc_mismatch::require_number "residual limit" $limit
    return [expr {[dict get $fit max_residual] <= $limit}]
}

# ---- box optimum -----------------------------------------------------------

# Least of a function of one variable that falls and then rises on
# [low, high], by golden-section search down to width. Returns {x value}.
proc sizing::golden_min {function low high width} {
    variable golden
    tc_mismatch::require_numbers "search interval" [list $low $high $width] 3
    if {$high <= $low || $width <= 0} {
        error "search needs low < high and a positive width, got $low $high $width"
    }
    set left [expr {$high - $golden * ($high - $low)}]
    set right [expr {$low + $golden * ($high - $low)}]
    set value_left [{*}$function $left]
    set value_right [{*}$function $right]
    while {$high - $low > $width} {
        if {$value_left < $value_right} {
            set high $right
            set right $left
            set value_right $value_left
            set left [expr {$high - $golden * ($high - $low)}]
            set value_left [{*}$function $left]
        } else {
            set low $left
            set left $right
            set value_left $value_right
            set right [expr {$low + $golden * ($high - $low)}]
            set value_right [{*}$function $right]
        }
    }
    set x [expr {($low + $high) / 2.0}]
    return [list $x [{*}$function $x]]
}

# Box TC in ppm/K of veb + gain * dvbe over span kelvin.
proc sizing::core_tc {veb dvbe span gain} {
    if {[llength $veb] != [llength $dvbe]} {
        error "VEB and dVBE curves differ in length: [llength $veb] and [llength $dvbe]"
    }
    set curve {}
    foreach base $veb delta $dvbe {
        lappend curve [expr {$base + $gain * $delta}]
    }
    return [tc_mismatch::box_tc $curve $span]
}

# Keff of the least box TC of VEB1 + Keff * dVBE, searched on [low, high].
# Returns {keff tc}. An optimum on an end of the interval is refused,
# because the true one may lie outside it.
proc sizing::box_optimal_gain {veb dvbe span low high} {
    tc_mismatch::require_numbers VEB $veb 2
    tc_mismatch::require_numbers dVBE $dvbe 2
    set width [expr {($high - $low) * 1e-6}]
    lassign [golden_min [list sizing::core_tc $veb $dvbe $span] $low $high $width] gain tc
    if {$gain - $low < 100 * $width || $high - $gain < 100 * $width} {
        error "box optimum at Keff $gain lies on the end of the search from $low to $high"
    }
    return [list $gain $tc]
}

# ---- unit counts -----------------------------------------------------------

proc sizing::require_counts {names counts least} {
    foreach name $names count $counts {
        if {![string is integer -strict $count] || $count < $least} {
            error "$name must be a whole number of units, at least $least, got '$count'"
        }
    }
}

# Keff and alpha of unit counts with R1 = R3.
proc sizing::gains {n2 n3 n4 n5} {
    require_counts {R2 R5} [list $n2 $n5] 1
    require_counts {R3 R4} [list $n3 $n4] 0
    set alpha [expr {double($n4 + $n5) / $n5}]
    set keff [expr {($n3 + 2.0 * $n4 * $n5 / ($n4 + $n5)) / $n2}]
    return [list $keff $alpha]
}

# The R5 limit Keff * alpha * R2 / (2 (alpha - 1)), in the unit of R2.
# Above it R3/R2 would have to be negative to reach Keff.
proc sizing::r5_limit {keff alpha r2} {
    tc_mismatch::require_numbers "R5 limit inputs" [list $keff $alpha $r2] 3
    if {$alpha <= 1.0} {
        error "alpha must exceed 1, got $alpha"
    }
    return [expr {$keff * $alpha * $r2 / (2.0 * ($alpha - 1.0))}]
}

proc sizing::r5_holds {r5 keff alpha r2} {
    tc_mismatch::require_number R5 $r5
    return [expr {$r5 <= [r5_limit $keff $alpha $r2]}]
}

# Unit counts {n3 n4 n5} for a Keff and a Vref at 27 C, with R2 fixed at n2
# units and n5 from n5_low to n5_high. Vref at 27 C is predicted from VEB1
# and dVBE at 27 C. The score weighs a Keff error of keff_step (relative)
# and a Vref error of vref_step (volts) alike; the lower count of units wins
# a tie. Returns a dict with n1 to n5, keff, alpha, vref and score.
proc sizing::size_units {keff_target vref_target veb27 dvbe27 n2 n5_low n5_high keff_step vref_step} {
    tc_mismatch::require_numbers "sizing inputs" \
        [list $keff_target $vref_target $veb27 $dvbe27 $keff_step $vref_step] 6
    require_counts {R2 "least R5" "greatest R5"} [list $n2 $n5_low $n5_high] 1
    if {$n5_high < $n5_low} {
        error "R5 range from $n5_low to $n5_high units is empty"
    }
    if {$keff_step <= 0 || $vref_step <= 0} {
        error "score steps must be positive, got $keff_step and $vref_step"
    }
    set best {}
    for {set n5 $n5_low} {$n5 <= $n5_high} {incr n5} {
        for {set n4 1} {$n4 <= $n5} {incr n4} {
            set r4_part [expr {[lindex [gains $n2 0 $n4 $n5] 0] * $n2}]
            set n3 [expr {max(1, round($keff_target * $n2 - $r4_part))}]
            foreach candidate [list [expr {$n3 - 1}] $n3 [expr {$n3 + 1}]] {
                if {$candidate < 1} {
                    continue
                }
                lassign [gains $n2 $candidate $n4 $n5] keff alpha
                set vref [expr {$alpha * ($veb27 + $keff * $dvbe27)}]
                set score [expr {abs($keff / $keff_target - 1.0) / $keff_step
                                 + abs($vref - $vref_target) / $vref_step}]
                set units [expr {2 * $candidate + $n2 + $n4 + $n5}]
                if {$best eq "" || $score < [dict get $best score] - 1e-12
                        || (abs($score - [dict get $best score]) <= 1e-12
                            && $units < [dict get $best units])} {
                    set best [dict create n1 $candidate n2 $n2 n3 $candidate \
                        n4 $n4 n5 $n5 keff $keff alpha $alpha vref $vref \
                        score $score units $units]
                }
            }
        }
    }
    return $best
}

# ---- mismatch --------------------------------------------------------------

# First-order sigma of Vref from the saturation-current spread of the npn
# units. An area error e moves VBE by -VT e, so with Q1 and Q2 errors e1
# and e2, Vref = alpha (VEB1 + Keff dVBE) moves by
# -VT (alpha (1 + Keff) e1 - alpha Keff e2). Each group of n units averages
# the spread of one unit down by the square root of n.
proc sizing::npn_sigma {alpha keff q1_units q2_units unit_spread celsius} {
    tc_mismatch::require_numbers "npn sigma inputs" \
        [list $alpha $keff $q1_units $q2_units $unit_spread $celsius] 6
    if {$q1_units < 1 || $q2_units < 1} {
        error "Q1 and Q2 need at least one unit each, got $q1_units and $q2_units"
    }
    set vt [thermal_voltage [kelvin $celsius]]
    set q1_part [expr {$alpha * (1.0 + $keff) * $unit_spread / sqrt($q1_units)}]
    set q2_part [expr {$alpha * $keff * $unit_spread / sqrt($q2_units)}]
    return [expr {$vt * hypot($q1_part, $q2_part)}]
}

# ---- eq. 8.22 --------------------------------------------------------------

# Zero-TC temperature T0 at which eq. 8.22 takes equal values at t_low and
# t_high (kelvin), the box optimum of a first-order reference.
proc sizing::equal_ends_t0 {t_low t_high} {
    tc_mismatch::require_numbers "end temperatures" [list $t_low $t_high] 2
    if {$t_low <= 0 || $t_high <= $t_low} {
        error "need 0 < t_low < t_high, got $t_low and $t_high"
    }
    return [expr {exp(-1.0 + ($t_high * log($t_high) - $t_low * log($t_low)) / ($t_high - $t_low))}]
}

# Vref by eq. 8.22 scaled by alpha at each temperature in Celsius.
proc sizing::eq822 {vg0 m t0 alpha celsius_list} {
    tc_mismatch::require_numbers "eq. 8.22 inputs" [list $vg0 $m $t0 $alpha] 4
    tc_mismatch::require_numbers temperatures $celsius_list 1
    if {$t0 <= 0} {
        error "T0 must be positive, got $t0"
    }
    set curve {}
    foreach celsius $celsius_list {
        set t [kelvin $celsius]
        if {$t <= 0} {
            error "$celsius C is not above absolute zero"
        }
        lappend curve [expr {$alpha * ($vg0 + ($m - 1.0) * [thermal_voltage $t] * (1.0 + log($t0 / $t)))}]
    }
    return $curve
}

# Difference of predicted from simulated Vref at the reference point, and
# the greatest difference in shape after the reference points are aligned.
# Returns {at_reference shape_worst shape_index}, the worst by magnitude
# with its sign, the first on a tie.
proc sizing::tracking {predicted simulated reference} {
    tc_mismatch::require_numbers "predicted Vref" $predicted 2
    tc_mismatch::require_numbers "simulated Vref" $simulated 2
    if {[llength $predicted] != [llength $simulated]} {
        error "predicted and simulated curves differ in length: [llength $predicted] and [llength $simulated]"
    }
    if {![string is integer -strict $reference]
            || $reference < 0 || $reference >= [llength $predicted]} {
        error "reference point $reference lies outside the curves"
    }
    set offset [expr {[lindex $predicted $reference] - [lindex $simulated $reference]}]
    set worst 0.0
    set worst_index 0
    set index 0
    foreach value $predicted other $simulated {
        set difference [expr {$value - $other - $offset}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
            set worst_index $index
        }
        incr index
    }
    return [list $offset $worst $worst_index]
}

# True when value lies within tolerance (relative) of reference.
proc sizing::within {value reference tolerance} {
    tc_mismatch::require_numbers "compared values" [list $value $reference $tolerance] 3
    if {$reference == 0} {
        error "reference value is zero"
    }
    return [expr {abs($value / $reference - 1.0) <= $tolerance * (1.0 + 1e-9)}]
}
