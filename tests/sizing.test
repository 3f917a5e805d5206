# ----------------------------------------------------------------------------
# sizing.test     bandgap sizing arithmetic, fits, picks and sweeps
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join $root design sizing_lib.tcl]

set folder [file join $cases sizing]
file delete -force $folder
file mkdir $folder

# ---- helpers ---------------------------------------------------------------

# VBE of eq. 8.10 under a PTAT bias, written out apart from the library
proc vbe_at {vg0 vbe0 m t0 celsius} {
    set kelvin [expr {$celsius + 273.15}]
    set thermal [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    return [expr {$vg0 * (1.0 - $kelvin / $t0) + $vbe0 * $kelvin / $t0
                  + ($m - 1.0) * $thermal * log($t0 / $kelvin)}]
}

# rows {celsius vbe} from -40 to 125 C in 5 C steps
proc vbe_curve {vg0 vbe0 m t0} {
    set rows {}
    for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
        lappend rows [list $celsius [vbe_at $vg0 $vbe0 $m $t0 $celsius]]
    }
    return $rows
}

proc kelvins {} {
    set values {}
    for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
        lappend values [expr {$celsius + 273.15}]
    }
    return $values
}

# VEB falling 2 mV/K through 0.7 V at 300.15 K, dVBE = 55 mV T / 300.15 K
proc linear_veb {} {
    return [lmap kelvin [kelvins] { expr {0.7 - 2e-3 * ($kelvin - 300.15)} }]
}

proc linear_dvbe {} {
    return [lmap kelvin [kelvins] { expr {55e-3 * $kelvin / 300.15} }]
}

# Bent shape in mV over the 34 points: 0 at -40 C, -1 at 10 C, 0 again at
# 85 C and -0.5 at 125 C.
proc bent_shape {} {
    set shape {}
    for {set index 0} {$index < 34} {incr index} {
        if {$index <= 10} {
            lappend shape [expr {-$index / 10.0}]
        } elseif {$index <= 25} {
            lappend shape [expr {-1.0 + ($index - 10) / 15.0}]
        } else {
            lappend shape [expr {-($index - 25) / 16.0}]
        }
    }
    return $shape
}

# VEB that gives 1.2 V plus the shape at a gain of exactly 10
proc bent_veb {shape} {
    return [lmap offset $shape delta [linear_dvbe] {
        expr {1.2 + 1e-3 * $offset - 10.0 * $delta}
    }]
}

proc parabola {centre x} {
    return [expr {($x - $centre) ** 2 + 1.0}]
}

# rows {celsius vref vq1 vq2} on the sweep grid
proc core_rows {count} {
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set vq1 [expr {0.8 - 0.005 * $index}]
        lappend rows [list [expr {-40 + 5 * $index}] [expr {1.24 + 1e-4 * $index}] \
            $vq1 [expr {$vq1 - 0.05}]]
    }
    return $rows
}

# sweep file in the wrdata layout of the decks, celsius first
proc write_sweep {name rows} {
    global folder
    set text ""
    foreach row $rows {
        foreach value $row {
            append text [format " %.8e " $value]
        }
        append text \n
    }
    set path [file join $folder sweep $name.txt]
    write_text $path $text
    return $path
}

proc replace_line {path index line} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    lset lines $index $line
    write_text $path [join $lines \n]
}

# ---- worked figures of the lecture -----------------------------------------

test worked-rows {every worked figure with its printed value, unit and digits} -body {
    lmap row [sizing::worked_figures] { list [lindex $row 1] [lindex $row 3] [lindex $row 4] }
} -result {{59.5 mV 1} {0.198 mV/K 3} {1.24 V 2} {9.93 {} 2} {7.44 kOhm 2} {7.38 kOhm 2} {73.8 kOhm 1} {8 uV/K 0} {6.5 ppm/K 1}}

test worked-hold {every worked figure holds against the lecture} -body {
    lmap row [sizing::worked_figures] {
        lassign $row label printed value unit decimals
        sizing::figure_holds $printed $value $decimals
    }
} -result {1 1 1 1 1 1 1 1 1}

test worked-8.3 {Example 8.3, dVBE and its slope from the rounded 59.5 mV} -body {
    # kT/q = 1.38e-23 * 300 / 1.602e-19 = 25.8427 mV
    # dVBE = 25.8427 mV * ln 10 (2.302585) = 59.505 mV, printed 59.5
    # slope from the printed figure 59.5 / 300 = 0.19833 mV/K, printed 0.198
    # The unrounded 59.505 / 300 = 0.19835 mV/K also reads 0.198, so the
    # rounding does not show in this figure.
    lassign [sizing::worked_figures] dvbe slope
    list [format %.3f [lindex $dvbe 2]] [format %.5f [lindex $slope 2]] \
         [sizing::figure_holds 0.198 [expr {59.50500802 / 300.0}] 3]
} -result {59.505 0.19833 1}

test worked-8.19 {eq. 8.19, Vref0 with kT/q rounded to 25.8 mV} -body {
    # 1.206 + (2.3 - 1) * 25.8 mV = 1.23954 V, printed 1.24
    # with 25.8427 mV it is 1.23960 V and also reads 1.24
    set row [lindex [sizing::worked_figures] 2]
    list [format %.5f [lindex $row 2]] \
         [sizing::figure_holds 1.24 [expr {1.206 + 1.3 * 1.38e-23 * 300.0 / 1.602e-19}] 2]
} -result {1.23954 1}

test worked-8.5-k {Example 8.5, K needs the rounded kT/q and Vref to read 9.93} -body {
    # K = (1.24 - 0.65) / (25.8 mV * ln 10) = 0.59 / 0.0594067 = 9.9315, printed 9.93
    # unrounded kT/q 25.8427 mV: 0.59 / 0.0595050 = 9.9151, which reads 9.92
    # and lies 0.016 from 9.93, over three times the half digit of 0.005
    # (25.8 mV with Vref unrounded at 1.23954 V gives 9.9239, also 9.92)
    set row [lindex [sizing::worked_figures] 3]
    set unrounded [expr {0.59 / (1.38e-23 * 300.0 / 1.602e-19 * log(10.0))}]
    list [format %.4f [lindex $row 2]] [format %.4f $unrounded] [format %.2f $unrounded] \
         [sizing::figure_holds 9.93 $unrounded 2]
} -result {9.9315 9.9151 9.92 0}

test worked-8.5-r {Example 8.5, R2, R1 and R3 from the rounded figures} -body {
    # R2 = 59.5 mV / 8 uA = 7.4375 kOhm, printed 7.44 (unrounded 59.505 mV
    # gives 7.4381 kOhm, also 7.44)
    # R1 = (1.24 - 0.65) V / 80 uA = 7.375 kOhm, printed 7.38, on the edge
    # R3 = (1.24 - 0.65) V / 8 uA = 73.75 kOhm, printed 73.8, on the edge
    # With Vref unrounded at 1.23954 V, R1 = 0.58954 / 80 uA = 7.3693 kOhm,
    # which reads 7.37 and would not hold.
    lassign [lrange [sizing::worked_figures] 4 6] r2 r1 r3
    list [format %.4f [lindex $r2 2]] [format %.4f [lindex $r1 2]] \
         [format %.3f [lindex $r3 2]] \
         [sizing::figure_holds 7.38 [expr {(1.23954 - 0.65) / 80e-6 / 1e3}] 2]
} -result {7.4375 7.3750 73.750 0}

test worked-8.4 {Example 8.4, the ppm figure needs the rounded 8 uV/K} -body {
    # (2.3 - 1) * 1.38e-23 / 1.6e-19 * ln(293 / 273)
    #   = 1.3 * 86.25 uV/K * 0.0707008 = 7.9273 uV/K, printed 8
    # 8 uV/K / 1.24 V = 6.4516 ppm/K, printed 6.5
    # unrounded 7.9273 / 1.24 = 6.3930 ppm/K, which reads 6.4 and misses 6.5
    lassign [lrange [sizing::worked_figures] 7 8] slope ppm
    set unrounded [expr {[lindex $slope 2] / 1.24}]
    list [format %.4f [lindex $slope 2]] [format %.4f [lindex $ppm 2]] \
         [format %.4f $unrounded] [format %.1f $unrounded] \
         [sizing::figure_holds 6.5 $unrounded 1]
} -result {7.9273 6.4516 6.3930 6.4 0}

# ---- printed figure check --------------------------------------------------

test holds-edge {7.375 and 7.385 hold against 7.38 at two decimals} -body {
    list [sizing::figure_holds 7.38 7.375 2] [sizing::figure_holds 7.38 7.385 2]
} -result {1 1}

test holds-below {7.37501 holds and 7.37499 does not} -body {
    list [sizing::figure_holds 7.38 7.37501 2] [sizing::figure_holds 7.38 7.37499 2]
} -result {1 0}

test holds-above {7.38499 holds and 7.38501 does not} -body {
    list [sizing::figure_holds 7.38 7.38499 2] [sizing::figure_holds 7.38 7.38501 2]
} -result {1 0}

test holds-whole {no decimals gives a half unit either side} -body {
    list [sizing::figure_holds 8 7.51 0] [sizing::figure_holds 8 7.49 0] \
         [sizing::figure_holds 8 8.49 0] [sizing::figure_holds 8 8.51 0]
} -result {1 0 1 0}

test holds-garbled-value {a script figure that is no number fails} -body {
    failure { sizing::figure_holds 7.38 7.38k 2 }
} -result {script figure: '7.38k' is not a number}

test holds-garbled-printed {a printed figure that is no number fails} -body {
    failure { sizing::figure_holds {} 7.38 2 }
} -result {printed figure: '' is not a number}

# ---- fit of eq. 8.10 -------------------------------------------------------

test fit-known {the fit recovers VG0 1.206 V, VBE0 0.65 V and m 2.3} -body {
    set fit [sizing::fit_vbe [vbe_curve 1.206 0.65 2.3 300.0] 300.0]
    list [format %.6f [dict get $fit vg0]] [format %.6f [dict get $fit vbe0]] \
         [format %.6f [dict get $fit m]] [expr {[dict get $fit max_residual] < 1e-9}] \
         [expr {[dict get $fit rms_residual] < 1e-9}]
} -result {1.206000 0.650000 2.300000 1 1}

test fit-second {a second set keeps each parameter in its place} -body {
    set fit [sizing::fit_vbe [vbe_curve 0.98 0.72 4.04 300.0] 300.0]
    list [format %.6f [dict get $fit vg0]] [format %.6f [dict get $fit vbe0]] \
         [format %.6f [dict get $fit m]] [expr {[dict get $fit max_residual] < 1e-9}]
} -result {0.980000 0.720000 4.040000 1}

test fit-residual {1 mV added at 25 C leaves a residual under 1 mV} -body {
    # The residuals are (I - H) d for a step d at point i, H being the hat
    # matrix of the fit, so r_i = d (1 - h_ii) and sum r^2 = d^2 (1 - h_ii).
    # Hence 0 < r_i < 1 mV and r_i * 1 mV = 34 rms^2, whatever h_ii is.
    set rows [vbe_curve 1.206 0.65 2.3 300.0]
    lset rows 13 1 [expr {[lindex $rows 13 1] + 1e-3}]
    set fit [sizing::fit_vbe $rows 300.0]
    dict with fit {}
    set own [expr {[lindex $rows 13 1] - [vbe_at $vg0 $vbe0 $m 300.0 25]}]
    list [expr {$max_residual > 0.5e-3 && $max_residual < 1e-3}] \
         [expr {abs($own - $max_residual) < 1e-12}] \
         [expr {abs($max_residual * 1e-3 / (34 * $rms_residual ** 2) - 1.0) < 1e-6}] \
         [expr {abs($m - 2.3) > 0.05 && abs($vg0 - 1.206) > 1e-3}]
} -result {1 1 1 1}

test fit-few {three points are too few} -body {
    failure { sizing::fit_vbe [lrange [vbe_curve 1.206 0.65 2.3 300.0] 0 2] 300.0 }
} -result {too few points to fit eq. 8.10: 3 given, at least 4 needed}

test fit-twice {a temperature given twice fails} -body {
    set rows [vbe_curve 1.206 0.65 2.3 300.0]
    lset rows 20 0 25.0
    failure { sizing::fit_vbe $rows 300.0 }
} -result {fit point at 25.0 C appears twice}

test fit-garbled {a VBE that is no number fails} -body {
    set rows [vbe_curve 1.206 0.65 2.3 300.0]
    lset rows 5 1 0.7V
    failure { sizing::fit_vbe $rows 300.0 }
} -result {fit row: '0.7V' is not a number}

test fit-width {a row of three values fails} -body {
    set rows [vbe_curve 1.206 0.65 2.3 300.0]
    lset rows 5 {-15 0.7 0.6}
    failure { sizing::fit_vbe $rows 300.0 }
} -result {fit row must be {celsius vbe}, got '-15 0.7 0.6'}

test fit-cold {a point below absolute zero fails} -body {
    set rows [vbe_curve 1.206 0.65 2.3 300.0]
    lset rows 0 0 -300
    failure { sizing::fit_vbe $rows 300.0 }
} -result {fit point at -300 C is below absolute zero}

test fit-t0 {T0 of zero, below zero or garbled fails} -body {
    set rows [vbe_curve 1.206 0.65 2.3 300.0]
    list [failure { sizing::fit_vbe $rows 0 }] [failure { sizing::fit_vbe $rows -300.0 }] \
         [failure { sizing::fit_vbe $rows 300K }]
} -result {{T0 must be positive, got 0} {T0 must be positive, got -300.0} {T0: '300K' is not a number}}

test fit-holds {a residual just under the limit holds and just over does not} -body {
    list [sizing::fit_holds {max_residual 0.4999e-3} 0.5e-3] \
         [sizing::fit_holds {max_residual 0.5e-3} 0.5e-3] \
         [sizing::fit_holds {max_residual 0.5001e-3} 0.5e-3]
} -result {1 1 0}

test fit-holds-garbled {a limit that is no number fails} -body {
    failure { sizing::fit_holds {max_residual 0.4e-3} 0.5mV }
} -result {residual limit: '0.5mV' is not a number}

# ---- golden-section search -------------------------------------------------

test golden-left {a minimum left of the middle is found} -body {
    lassign [sizing::golden_min {parabola 2.7} 0.0 10.0 1e-6] x value
    list [format %.5f $x] [format %.9f $value]
} -result {2.70000 1.000000000}

test golden-right {a minimum right of the middle is found} -body {
    lassign [sizing::golden_min {parabola 8.3} 0.0 10.0 1e-6] x value
    list [format %.5f $x] [format %.9f $value]
} -result {8.30000 1.000000000}

test golden-bad {empty, reversed and garbled intervals and bad widths fail} -body {
    list [failure { sizing::golden_min {parabola 1} 5 5 1e-6 }] \
         [failure { sizing::golden_min {parabola 1} 10 0 1e-6 }] \
         [failure { sizing::golden_min {parabola 1} 0 10 0 }] \
         [failure { sizing::golden_min {parabola 1} 0 10 -1e-6 }] \
         [failure { sizing::golden_min {parabola 1} 0 ten 1e-6 }]
} -result {{search needs low < high and a positive width, got 5 5 1e-6} {search needs low < high and a positive width, got 10 0 1e-6} {search needs low < high and a positive width, got 0 10 0} {search needs low < high and a positive width, got 0 10 -1e-6} {search interval: 'ten' is not a number}}

# ---- box optimum -----------------------------------------------------------

test core-tc-hand {box TC of the linear core off its optimum} -body {
    # VEB + G0 dVBE = 0.7 + 2 mV/K * 300.15 K = 1.3003 V at every point for
    # G0 = 2e-3 / (55e-3 / 300.15) = 10.914545.
    # G0 + 300.15 / 55 adds +1 mV/K, so range 165 mV, mean at 315.65 K
    # 1.3003 + 0.31565 = 1.61595 V, TC = 0.165 / (1.61595 * 165) * 1e6 = 618.831
    # G0 - 300.15 / 55 adds -1 mV/K, mean 0.98465 V, TC = 1015.589
    set optimum [expr {2e-3 / (55e-3 / 300.15)}]
    list [format %.3f [sizing::core_tc [linear_veb] [linear_dvbe] 165 [expr {$optimum + 300.15 / 55.0}]]] \
         [format %.3f [sizing::core_tc [linear_veb] [linear_dvbe] 165 [expr {$optimum - 300.15 / 55.0}]]]
} -result {618.831 1015.589}

test core-tc-reversed {reversing both curves keeps the box TC} -body {
    set forward {}
    set backward {}
    foreach gain {5.0 10.0 15.0} {
        lappend forward [format %.6f [sizing::core_tc [linear_veb] [linear_dvbe] 165 $gain]]
        lappend backward [format %.6f [sizing::core_tc [lreverse [linear_veb]] [lreverse [linear_dvbe]] 165 $gain]]
    }
    expr {$forward eq $backward}
} -result 1

test core-tc-length {curves of unequal length fail} -body {
    failure { sizing::core_tc [linear_veb] [lrange [linear_dvbe] 1 end] 165 10 }
} -result {VEB and dVBE curves differ in length: 34 and 33}

test box-linear {the linear core has its zero-TC gain at 2e-3 / (55e-3 / 300.15)} -body {
    # 2e-3 * 300.15 / 55e-3 = 10.914545
    lassign [sizing::box_optimal_gain [linear_veb] [linear_dvbe] 165 3.0 12.0] gain tc
    list [format %.4f $gain] [expr {abs($gain - 10.914545454545) < 1e-5}] [expr {$tc < 1e-3}]
} -result {10.9145 1 1}

test box-bent-first {a bent curve whose optimum peaks at -40 C (and at 85 C)} -body {
    # At a gain of 10 the curve is 1.2 V plus the shape, 0 at the first point
    # and at 85 C with -1 mV between them at 10 C. More gain widens the rise
    # from 10 C to 85 C and less gain the fall from -40 C to 10 C, so 10 is
    # the optimum and the box height is 1 mV.
    # shape sum -5.5 - 7 - 2.25 = -14.75 mV, mean 1.2 - 0.01475 / 34 = 1.199566 V
    # TC = 1e-3 / (1.199566 * 165) * 1e6 = 5.052 ppm/K
    lassign [sizing::box_optimal_gain [bent_veb [bent_shape]] [linear_dvbe] 165 3.0 12.0] gain tc
    list [expr {abs($gain - 10.0) < 1e-5}] [format %.3f $tc]
} -result {1 5.052}

test box-bent-last {the mirrored curve peaks at 125 C (and at 0 C)} -body {
    lassign [sizing::box_optimal_gain [bent_veb [lreverse [bent_shape]]] [linear_dvbe] 165 3.0 12.0] gain tc
    list [expr {abs($gain - 10.0) < 1e-5}] [format %.3f $tc]
} -result {1 5.052}

test box-end-high {an optimum above the search interval is refused} -body {
    failure { sizing::box_optimal_gain [linear_veb] [linear_dvbe] 165 3.0 10.0 }
} -match glob -result {box optimum at Keff 9.99* lies on the end of the search from 3.0 to 10.0}

test box-end-low {an optimum below the search interval is refused} -body {
    failure { sizing::box_optimal_gain [linear_veb] [linear_dvbe] 165 11.0 12.0 }
} -match glob -result {box optimum at Keff 11.000* lies on the end of the search from 11.0 to 12.0}

test box-length {curves of unequal length fail the search} -body {
    failure { sizing::box_optimal_gain [lrange [linear_veb] 1 end] [linear_dvbe] 165 3.0 12.0 }
} -result {VEB and dVBE curves differ in length: 33 and 34}

test box-garbled {a VEB that is no number fails the search} -body {
    failure { sizing::box_optimal_gain [lreplace [linear_veb] 3 3 n/a] [linear_dvbe] 165 3.0 12.0 }
} -result {VEB: 'n/a' is not a number}

# ---- gains and the R5 limit ------------------------------------------------

test gains-hand {Keff and alpha of 9, 33, 18 and 96 units} -body {
    # alpha = (18 + 96) / 96 = 1.1875
    # Keff = (33 + 2 * 18 * 96 / 114) / 9 = (33 + 30.315789) / 9 = 7.035088
    lmap value [sizing::gains 9 33 18 96] { format %.6f $value }
} -result {7.035088 1.187500}

test gains-swapped {R4 and R5 swapped keep Keff and change alpha} -body {
    # alpha = (96 + 18) / 18 = 6.333333, the parallel term is unchanged
    lmap value [sizing::gains 9 33 96 18] { format %.6f $value }
} -result {7.035088 6.333333}

test gains-zero {an R5 of no units fails} -body {
    failure { sizing::gains 9 33 18 0 }
} -result {R5 must be a whole number of units, at least 1, got '0'}

test gains-fraction {a count that is no whole number fails} -body {
    failure { sizing::gains 9 33.5 18 96 }
} -result {R3 must be a whole number of units, at least 0, got '33.5'}

test r5-hand {the R5 limit of 10, 1.25 and 8} -body {
    # 10 * 1.25 * 8 / (2 * 0.25) = 100 / 0.5 = 200
    sizing::r5_limit 10 1.25 8
} -result 200.0

test r5-units {the R5 limit for the gains of 9, 33, 18 and 96 units} -body {
    # Keff * alpha * R2 / (2 (alpha - 1))
    #   = (7218 / 1026) * (114 / 96) * 9 / (2 * 18 / 96) = 7218 / 36 = 200.5
    lassign [sizing::gains 9 33 18 96] keff alpha
    list [format %.6f [sizing::r5_limit $keff $alpha 9]] \
         [sizing::r5_holds 200.49 $keff $alpha 9] [sizing::r5_holds 200.51 $keff $alpha 9] \
         [sizing::r5_holds 96 $keff $alpha 9]
} -result {200.500000 1 0 1}

test r5-edges {R5 just under, at and just over the limit of 200} -body {
    list [sizing::r5_holds 199.99 10 1.25 8] [sizing::r5_holds 200 10 1.25 8] \
         [sizing::r5_holds 200.01 10 1.25 8]
} -result {1 1 0}

test r5-alpha {alpha of 1 and under fails} -body {
    list [failure { sizing::r5_limit 10 1.0 8 }] [failure { sizing::r5_holds 100 10 0.9 8 }]
} -result {{alpha must exceed 1, got 1.0} {alpha must exceed 1, got 0.9}}

test r5-garbled {R5 or a limit input that is no number fails} -body {
    list [failure { sizing::r5_holds 200R 10 1.25 8 }] [failure { sizing::r5_limit 10 1.25 {} }]
} -result {{R5: '200R' is not a number} {R5 limit inputs: '' is not a number}}

# ---- unit counts -----------------------------------------------------------

test size-hand {n2 = 2 and n5 = 3 against the hand pick} -body {
    # Keff 10, Vref 1.5 V, VEB1 0.6 V, dVBE 30 mV, 1 % and 10 mV per score unit
    # n4 = 1: alpha 4/3, 2 R4 || R5 = 1.5, n3 = round(20 - 1.5) = 19
    #   n3 18 to 20: Vref 1.19 to 1.23 V, score over 30
    # n4 = 2: alpha 5/3, 2 R4 || R5 = 2.4, n3 = round(20 - 2.4) = 18
    #   n3 17: Keff 9.7, Vref 1.485 V, score 3 + 1.5 = 4.5
    #   n3 18: Keff 10.2, Vref 5/3 (0.6 + 0.306) = 1.51 V, score 2 + 1 = 3
    #   n3 19: Keff 10.7, Vref 1.535 V, score 7 + 3.5 = 10.5
    # n4 = 3: alpha 2, Vref 1.77 V and up, score over 50
    # units 2 * 18 + 2 + 2 + 3 = 43
    set sized [sizing::size_units 10 1.5 0.6 0.03 2 3 3 0.01 0.01]
    list [dict get $sized n1] [dict get $sized n2] [dict get $sized n3] \
         [dict get $sized n4] [dict get $sized n5] [format %.4f [dict get $sized keff]] \
         [format %.4f [dict get $sized alpha]] [format %.4f [dict get $sized vref]] \
         [format %.4f [dict get $sized score]] [dict get $sized units]
} -result {18 2 18 2 3 10.2000 1.6667 1.5100 3.0000 43}

test size-tie {of two equal scores the fewer units win, found second} -body {
    # VEB1 and dVBE of zero make every Vref zero, so only Keff scores.
    # Keff target 25/6 with n2 = 1 and n5 = 2:
    #   n4 = 1, n3 = 3: Keff 3 + 4/3 = 13/3, 1/6 over, units 2 * 3 + 1 + 1 + 2 = 10
    #   n4 = 2, n3 = 2: Keff 2 + 2 = 4, 1/6 under, units 2 * 2 + 1 + 2 + 2 = 9
    # Both score (1/6) / (25/6) / 0.001 = 40, and n4 = 2 is searched later.
    set sized [sizing::size_units [expr {25.0 / 6.0}] 0 0 0 1 2 2 0.001 0.001]
    list [dict get $sized n3] [dict get $sized n4] [dict get $sized units] \
         [format %.6f [dict get $sized score]]
} -result {2 2 9 40.000000}

test size-ranges {empty or reversed unit ranges fail} -body {
    list [failure { sizing::size_units 10 1.5 0.6 0.03 0 3 3 0.01 0.01 }] \
         [failure { sizing::size_units 10 1.5 0.6 0.03 2 0 3 0.01 0.01 }] \
         [failure { sizing::size_units 10 1.5 0.6 0.03 2 4 3 0.01 0.01 }]
} -result {{R2 must be a whole number of units, at least 1, got '0'} {least R5 must be a whole number of units, at least 1, got '0'} {R5 range from 4 to 3 units is empty}}

test size-garbled {a target that is no number fails} -body {
    failure { sizing::size_units ten 1.5 0.6 0.03 2 3 3 0.01 0.01 }
} -result {sizing inputs: 'ten' is not a number}

test size-fraction {an R2 count that is no whole number fails} -body {
    failure { sizing::size_units 10 1.5 0.6 0.03 2.5 3 3 0.01 0.01 }
} -result {R2 must be a whole number of units, at least 1, got '2.5'}

test size-step {a score step of zero or below fails} -body {
    list [failure { sizing::size_units 10 1.5 0.6 0.03 2 3 3 0 0.01 }] \
         [failure { sizing::size_units 10 1.5 0.6 0.03 2 3 3 -0.01 0.01 }] \
         [failure { sizing::size_units 10 1.5 0.6 0.03 2 3 3 0.01 -0.01 }]
} -result {{score steps must be positive, got 0 and 0.01} {score steps must be positive, got -0.01 and 0.01} {score steps must be positive, got 0.01 and -0.01}}

# ---- eq. 8.22 --------------------------------------------------------------

test t0-hand {T0 of equal ends from 233.15 K to 398.15 K} -body {
    # ln T0 = (398.15 ln 398.15 - 233.15 ln 233.15) / 165 - 1
    #       = (2383.6559 - 1271.0597) / 165 - 1 = 5.7430075
    # T0 = exp(5.7430075) = 312.0013 K
    format %.4f [sizing::equal_ends_t0 233.15 398.15]
} -result 312.0013

test eq822-ends {eq. 8.22 at that T0 is equal at -40 C and 125 C} -body {
    # at 233.15 K: ln(312.0013 / 233.15) = 0.291325
    # 1.1 * (1.206 + 1.3 * 8.617333e-5 * 233.15 * 1.291325)
    #   = 1.1 * (1.206 + 0.0337277) = 1.363701 V
    set t0 [sizing::equal_ends_t0 233.15 398.15]
    lassign [sizing::eq822 1.206 2.3 $t0 1.1 {-40 125}] cold hot
    list [format %.6f $cold] [expr {abs($cold - $hot) < 1e-12}]
} -result {1.363701 1}

test eq822-peak {at T0 the value is alpha (VG0 + (m - 1) kT0/q), above the ends} -body {
    # kT0/q = 8.617333e-5 V/K * 312.0013 K = 26.8862 mV
    # 1.1 * (1.206 + 1.3 * 0.0268862) = 1.1 * 1.2409521 = 1.365047 V
    set t0 [sizing::equal_ends_t0 233.15 398.15]
    lassign [sizing::eq822 1.206 2.3 $t0 1.1 [list [expr {$t0 - 273.15}] -40]] peak cold
    list [format %.6f $peak] [expr {$peak > $cold}]
} -result {1.365047 1}

test t0-garbled {an end temperature that is no number fails} -body {
    failure { sizing::equal_ends_t0 abc 398.15 }
} -result {end temperatures: 'abc' is not a number}

test t0-bad {a zero, equal or reversed temperature range fails} -body {
    list [failure { sizing::equal_ends_t0 0 398.15 }] \
         [failure { sizing::equal_ends_t0 233.15 233.15 }] \
         [failure { sizing::equal_ends_t0 398.15 233.15 }]
} -result {{need 0 < t_low < t_high, got 0 and 398.15} {need 0 < t_low < t_high, got 233.15 and 233.15} {need 0 < t_low < t_high, got 398.15 and 233.15}}

test eq822-cold {a point below absolute zero fails} -body {
    failure { sizing::eq822 1.206 2.3 312.0 1.1 {-40 -300} }
} -result {-300 C is not above absolute zero}

test eq822-garbled {a VG0 that is no number fails} -body {
    failure { sizing::eq822 1.2V 2.3 312.0 1.1 {-40 125} }
} -result {eq. 8.22 inputs: '1.2V' is not a number}

test eq822-t0-zero {a T0 of zero fails rather than giving -Inf} -body {
    failure { sizing::eq822 1.206 2.3 0 1.1 {-40 125} }
} -result {T0 must be positive, got 0}

# ---- tracking of eq. 8.22 against the core ---------------------------------

set simulated {1.200 1.210 1.220 1.215 1.205}

test tracking-first {a +3 mV shape error at the first point, -1 mV at the last} -body {
    # predicted = simulated + 5 mV + {3 0 0 0 -1} mV, referred to point 2
    lassign [sizing::tracking {1.208 1.215 1.225 1.220 1.209} $simulated 2] offset worst index
    list [format %.3f [expr {$offset * 1e3}]] [format %.3f [expr {$worst * 1e3}]] $index
} -result {5.000 3.000 0}

test tracking-last {-1 mV at the first point, +3 mV at the last} -body {
    lassign [sizing::tracking {1.204 1.215 1.225 1.220 1.213} $simulated 2] offset worst index
    list [format %.3f [expr {$offset * 1e3}]] [format %.3f [expr {$worst * 1e3}]] $index
} -result {5.000 3.000 4}

test tracking-negative {-3 mV at the first or the last point keeps its sign} -body {
    # predicted = simulated - 2 mV + {-3 0 0 0 1} mV and the reverse
    lassign [sizing::tracking {1.195 1.208 1.218 1.213 1.204} $simulated 2] offset first index_first
    lassign [sizing::tracking {1.199 1.208 1.218 1.213 1.200} $simulated 2] offset last index_last
    list [format %.3f [expr {$offset * 1e3}]] [format %.3f [expr {$first * 1e3}]] $index_first \
         [format %.3f [expr {$last * 1e3}]] $index_last
} -result {-2.000 -3.000 0 -3.000 4}

test tracking-tie {of two equal shape errors the first is picked} -body {
    list [sizing::tracking {1.0 1.25 1.0 0.75} {1.0 1.0 1.0 1.0} 0] \
         [sizing::tracking {1.0 0.75 1.0 1.25} {1.0 1.0 1.0 1.0} 0]
} -result {{0.0 0.25 1} {0.0 -0.25 1}}

test tracking-length {curves of unequal length fail} -body {
    failure { sizing::tracking {1.2 1.21 1.22} {1.2 1.21} 0 }
} -result {predicted and simulated curves differ in length: 3 and 2}

test tracking-reference {a reference point outside the curves fails} -body {
    list [failure { sizing::tracking $simulated $simulated -1 }] \
         [failure { sizing::tracking $simulated $simulated 5 }]
} -result {{reference point -1 lies outside the curves} {reference point 5 lies outside the curves}}

test tracking-reference-fraction {a reference that is no whole index fails} -body {
    failure { sizing::tracking $simulated $simulated 1.5 }
} -result {reference point 1.5 lies outside the curves}

test tracking-garbled {a Vref that is no number fails} -body {
    list [failure { sizing::tracking {1.2 nan} {1.2 1.2} 0 }] \
         [failure { sizing::tracking {1.2 1.2} {1.2 {}} 0 }]
} -result {{predicted Vref: 'nan' is not a number} {simulated Vref: '' is not a number}}

# ---- relative tolerance ----------------------------------------------------

test within-positive {1.0099 and 0.9901 of 1.25 hold, 1.0101 and 0.9899 do not} -body {
    # 1.25 * 1.0099 = 1.262375, 1.25 * 1.0101 = 1.262625
    # 1.25 * 0.9901 = 1.237625, 1.25 * 0.9899 = 1.237375
    list [sizing::within 1.262375 1.25 0.01] [sizing::within 1.262625 1.25 0.01] \
         [sizing::within 1.237625 1.25 0.01] [sizing::within 1.237375 1.25 0.01]
} -result {1 0 1 0}

test within-negative {the same against -1.25} -body {
    list [sizing::within -1.262375 -1.25 0.01] [sizing::within -1.262625 -1.25 0.01] \
         [sizing::within -1.237625 -1.25 0.01] [sizing::within -1.237375 -1.25 0.01]
} -result {1 0 1 0}

test within-edge {exactly 1 % off holds, on both sides} -body {
    # 1.25 * 1.01 = 1.2625 and 1.25 * 0.99 = 1.2375, which are 1 % off
    # only to within the rounding of binary fractions
    list [sizing::within 1.2625 1.25 0.01] [sizing::within 1.2375 1.25 0.01]
} -result {1 1}

test within-sign {a value of the other sign does not hold} -body {
    sizing::within -1.25 1.25 0.01
} -result 0

test within-zero {a zero reference fails} -body {
    failure { sizing::within 0.001 0.0 0.01 }
} -result {reference value is zero}

test within-garbled {a value that is no number fails} -body {
    failure { sizing::within 1.2V 1.25 0.01 }
} -result {compared values: '1.2V' is not a number}

# ---- npn mismatch ----------------------------------------------------------

test npn-sigma-hand {first-order Vref sigma of the sized core} -body {
    # alpha = 114/96 = 1.1875, Keff = 7218/1026 = 7.03509, VT(300.15 K) = 25.865 mV
    # Q1: 1.1875 * 8.03509 * 0.1 / sqrt(4)  = 0.477084
    # Q2: 1.1875 * 7.03509 * 0.1 / sqrt(32) = 0.147685
    # sqrt(0.477084^2 + 0.147685^2) = 0.499419, times 25.865 mV = 12.917 mV
    lassign [sizing::gains 9 33 18 96] keff alpha
    format %.3f [expr {[sizing::npn_sigma $alpha $keff 4 32 0.1 27] * 1e3}]
} -result 12.917

test npn-sigma-swapped {Q1 and Q2 counts swapped give a different sigma} -body {
    # Q1: 1.1875 * 8.03509 * 0.1 / sqrt(32) = 0.168675
    # Q2: 1.1875 * 7.03509 * 0.1 / sqrt(4)  = 0.417709
    # sqrt(0.168675^2 + 0.417709^2) = 0.450481, times 25.865 mV = 11.652 mV
    lassign [sizing::gains 9 33 18 96] keff alpha
    format %.3f [expr {[sizing::npn_sigma $alpha $keff 32 4 0.1 27] * 1e3}]
} -result 11.652

test npn-sigma-bad {no units or a garbled spread fails} -body {
    list [failure { sizing::npn_sigma 1.1875 7.0 0 32 0.1 27 }] \
         [failure { sizing::npn_sigma 1.1875 7.0 4 32 ten 27 }]
} -result {{Q1 and Q2 need at least one unit each, got 0 and 32} {npn sigma inputs: 'ten' is not a number}}

# ---- sweep files -----------------------------------------------------------

test sweep-read {a core sweep of four columns reads back} -body {
    set rows [sizing::read_sweep [write_sweep core [core_rows 34]] 4]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {34 {-4.00000000e+01 1.24000000e+00 8.00000000e-01 7.50000000e-01} {1.25000000e+02 1.24330000e+00 6.35000000e-01 5.85000000e-01}}

test sweep-read-vbe {a VBE sweep of two columns reads back} -body {
    set rows [sizing::read_sweep [write_sweep vbe [vbe_curve 1.206 0.65 2.3 300.0]] 2]
    list [llength $rows] [lindex $rows 8 0] [format %.6f [lindex $rows 8 1]]
} -result [list 34 0.00000000e+00 [format %.6f [vbe_at 1.206 0.65 2.3 300.0 0]]]

test sweep-missing {a missing file fails} -body {
    failure_here { sizing::read_sweep [file join $folder sweep absent.txt] 4 }
} -result {sweep/absent.txt: no such data file}

test sweep-garbled {an ngspice message in the data fails} -body {
    set path [write_sweep garbled [core_rows 34]]
    replace_line $path 11 "doAnalyses: iteration limit reached"
    failure_here { sizing::read_sweep $path 4 }
} -result {sweep/garbled.txt line 12: 'doAnalyses:' is not a number}

test sweep-nan {a NaN from a failed point fails} -body {
    set path [write_sweep nan [core_rows 34]]
    replace_line $path 2 " -3.00000000e+01  nan  7.90000000e-01  7.40000000e-01 "
    failure_here { sizing::read_sweep $path 4 }
} -result {sweep/nan.txt line 3: 'nan' is not a number}

test sweep-short-line {a last line cut short fails} -body {
    set path [write_sweep short_line [core_rows 34]]
    replace_line $path 33 " 1.25000000e+02  1.24330000e+00  6.35000000e-01 "
    failure_here { sizing::read_sweep $path 4 }
} -result {sweep/short_line.txt line 34: expected 4 columns, got 3}

test sweep-33 {a sweep of 33 rows fails} -body {
    failure_here { sizing::read_sweep [write_sweep rows_33 [core_rows 33]] 4 }
} -result {sweep/rows_33.txt: sweep has 33 points, expected 34}

test sweep-empty {an empty file fails} -body {
    set path [file join $folder sweep empty.txt]
    write_text $path ""
    failure_here { sizing::read_sweep $path 4 }
} -result {sweep/empty.txt: no data rows}

test sweep-temperature {a point at 1 C in place of 0 C fails} -body {
    set rows [core_rows 34]
    lset rows 8 0 1
    failure_here { sizing::read_sweep [write_sweep wrong_point $rows] 4 }
} -result {sweep/wrong_point.txt: point 9 is at 1.00000000e+00 C, expected 0 C}

# ---- driver ----------------------------------------------------------------

# The child finds a stand-in ngspice first on its path, which leaves a mark
# if it is ever started, so the real simulator cannot run from this test.
# ---- ngspice run folders ---------------------------------------------------

source [file join $root design spice_lib.tcl]

# A stand-in ngspice that writes the files named in its script, then exits
# with the given status. Returns the saved PATH and PDK_ROOT.
proc stand_in {status files} {
    global env folder
    set bin [file join $folder stand_in_bin]
    file delete -force $bin
    file mkdir $bin
    set script "#!/bin/sh\n"
    foreach file $files {
        append script "echo 1 > $file\n"
    }
    append script "exit $status\n"
    write_text [file join $bin ngspice] $script
    file attributes [file join $bin ngspice] -permissions 0755
    set kit [file join $folder kit ihp-sg13g2 libs.tech ngspice]
    file mkdir $kit
    write_text [file join $kit .spiceinit] "* stand-in set-up\n"
    set saved [list $env(PATH) [array get env PDK_ROOT]]
    set env(PATH) $bin:$env(PATH)
    set env(PDK_ROOT) [file join $folder kit]
    spice::setup
    return $saved
}

proc restore {saved} {
    global env
    lassign $saved path root
    set env(PATH) $path
    if {[llength $root] > 0} {
        set env(PDK_ROOT) [lindex $root 1]
    } else {
        unset env(PDK_ROOT)
    }
    set spice::spiceinit ""
}

test spice-no-setup {a run before the set-up fails} -body {
    set spice::spiceinit ""
    failure { spice::run [file join $folder run0] deck "* deck\n" out.txt }
} -result {spice::setup has not been called}

test spice-run {a run that writes its file returns the folder} -setup {
    set saved [stand_in 0 out.txt]
} -body {
    set dir [spice::run [file join $folder run1] deck "* deck\n" out.txt]
    list [file tail $dir] [file exists [file join $dir .spiceinit]] \
         [file exists [file join $dir deck.sp]] [file exists [file join $dir out.txt]]
} -cleanup {
    restore $saved
} -result {run1 1 1 1}

test spice-no-file {a run that exits cleanly without its file fails} -setup {
    set saved [stand_in 0 {}]
} -body {
    failure_here { spice::run [file join $folder run2] deck "* deck\n" out.txt }
} -cleanup {
    restore $saved
} -result {deck: ngspice failed, see run2/ngspice.log}

test spice-exit {a run that writes its file but exits with an error fails} -setup {
    set saved [stand_in 1 out.txt]
} -body {
    failure_here { spice::run [file join $folder run3] deck "* deck\n" out.txt }
} -cleanup {
    restore $saved
} -result {deck: ngspice failed, see run3/ngspice.log}

test spice-exit-no-files {a failed exit fails a run that names no file} -setup {
    set saved [stand_in 1 {}]
} -body {
    failure_here { spice::run [file join $folder run6] deck "* deck\n" {} }
} -cleanup {
    restore $saved
} -result {deck: ngspice failed, see run6/ngspice.log}

test spice-second-file {a run that writes one of two files fails} -setup {
    set saved [stand_in 0 out.txt]
} -body {
    failure_here { spice::run [file join $folder run4] deck "* deck\n" {out.txt point.txt} }
} -cleanup {
    restore $saved
} -result {deck: ngspice failed, see run4/ngspice.log}

test spice-stale {a file left by an earlier run does not count} -setup {
    set saved [stand_in 0 {}]
    write_text [file join $folder run5 out.txt] "1\n"
} -body {
    failure_here { spice::run [file join $folder run5] deck "* deck\n" out.txt }
} -cleanup {
    restore $saved
} -result {deck: ngspice failed, see run5/ngspice.log}

test driver-no-kit {a PDK_ROOT without the kit stops the study before ngspice} -setup {
    set nokit [file join $folder nokit]
    set stand_in [file join $folder bin]
    set mark [file join $folder ngspice_started]
    file mkdir $nokit $stand_in
    write_text [file join $stand_in ngspice] "#!/bin/sh\ntouch '$mark'\n"
    file attributes [file join $stand_in ngspice] -permissions 0755
    set saved_root [array get env PDK_ROOT]
    set saved_path $env(PATH)
    set env(PDK_ROOT) $nokit
    set env(PATH) $stand_in:$saved_path
} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root design sizing.tcl] 2>@1
    } output options]
    set code [dict get $options -errorcode]
    list $status [lindex $code 0] [expr {[lindex $code 2] != 0}] \
         [string match "no ngspice set-up of the kit at $nokit/*/.spiceinit" \
             [lindex [split $output \n] 0]] \
         [file exists $mark]
} -cleanup {
    set env(PATH) $saved_path
    if {[llength $saved_root] > 0} {
        set env(PDK_ROOT) [lindex $saved_root 1]
    } else {
        unset env(PDK_ROOT)
    }
} -result {1 CHILDSTATUS 1 1 0}

cleanupTests
