# ----------------------------------------------------------------------------
# tc_mismatch.test     box TC, picks and run acceptance of the study
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join $root design review tc_lib.tcl]

set folder [file join $cases tc_mismatch]
file delete -force $folder
file mkdir $folder

# ---- helpers ---------------------------------------------------------------

# rows {celsius vref} on the 5 C grid from -40 C, Vref rising by step each row
proc sweep {count first step} {
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [list [expr {-40 + 5 * $index}] [expr {$first + $step * $index}]]
    }
    return $rows
}

proc with_point {rows index vref} {
    lset rows $index 1 $vref
    return $rows
}

# A straight line of height d around 1.2 V has a box TC of
# d / (1.2 V * 165 K) * 1e6, so d = tc * 1.98e-4 V.
proc sweep_for_tc {tc} {
    set height [expr {$tc * 165e-6 * 1.2}]
    return [sweep 34 [expr {1.2 - $height / 2.0}] [expr {$height / 33.0}]]
}

# lines of a sweep file in the wrdata layout of the deck, a scale column first
proc sweep_lines {rows} {
    return [lmap row $rows { format " %.8e %.8e  %.8e " 1.0 {*}$row }]
}

# run folder in the wrdata layout of the deck
proc write_run {name vref27 rows} {
    global folder
    set dir [file join $folder $name]
    write_text [file join $dir vref_27c.txt] [format " %.8e  %.8e \n" $vref27 $vref27]
    write_text [file join $dir vref_temp.txt] [join [sweep_lines $rows] \n]\n
    return $dir
}

proc summary {result} {
    dict with result {
        return [list [format %.3f $tc] [format %.3f [expr {$tilt * 1e3}]] \
            [format %.5f $vmin] [format %.5f $vmax]]
    }
}

# ---- box TC ----------------------------------------------------------------

test box-tc-hand {three points against the hand value} -body {
    # max - min = 10 mV, mean = 1.205 V
    # 0.010 / (1.205 * 100) * 1e6 = 82.988 ppm/K
    format %.3f [tc_mismatch::box_tc {1.200 1.210 1.205} 100]
} -result 82.988

test box-tc-reversed {the reversed curve has the same box TC} -body {
    format %.3f [tc_mismatch::box_tc {1.205 1.210 1.200} 100]
} -result 82.988

test box-tc-rising {a rising 34-point sweep against the hand value} -body {
    # 0.5 mV per 5 C step from 1.2 V, so max - min = 33 * 0.5 mV = 16.5 mV,
    # mean = 1.20825 V and tilt = +16.5 mV
    # 0.0165 / (1.20825 * 165) * 1e6 = 82.764 ppm/K
    summary [tc_mismatch::evaluate 1.2 [sweep 34 1.2 0.0005]]
} -result {82.764 16.500 1.20000 1.21650}

test box-tc-falling {a falling sweep keeps the TC and flips the tilt} -body {
    summary [tc_mismatch::evaluate 1.2 [sweep 34 1.2165 -0.0005]]
} -result {82.764 -16.500 1.20000 1.21650}

test box-tc-flat {a flat sweep has no TC} -body {
    summary [tc_mismatch::evaluate 1.2 [sweep 34 1.2 0.0]]
} -result {0.000 0.000 1.20000 1.20000}

test box-tc-one-point {a curve of one point fails} -body {
    failure { tc_mismatch::box_tc {1.2} 100 }
} -result {too few curve points: 1 given, at least 2 needed}

test box-tc-garbled {a curve point that is no number fails} -body {
    failure { tc_mismatch::box_tc {1.2 volts} 100 }
} -result {curve points: 'volts' is not a number}

test box-tc-span {a span of zero fails} -body {
    failure { tc_mismatch::box_tc {1.2 1.21} 0 }
} -result {span must be positive, got 0}

test box-tc-span-negative {negative spans fail} -body {
    list [failure { tc_mismatch::box_tc {1.2 1.21} -0.005 }] \
         [failure { tc_mismatch::box_tc {1.2 1.21} -165 }]
} -result {{span must be positive, got -0.005} {span must be positive, got -165}}

test box-tc-span-small {a span of 0.005 K is accepted} -body {
    # 0.010 / (1.205 * 0.005) * 1e6 = 1659751.037 ppm/K
    format %.3f [tc_mismatch::box_tc {1.2 1.21} 0.005]
} -result 1659751.037

test box-tc-mean-zero {a curve with a mean Vref of zero fails} -body {
    failure { tc_mismatch::box_tc {-0.005 0.005} 100 }
} -result {mean Vref must be positive, got 0.0}

test box-tc-mean-negative {a curve with a negative mean Vref fails} -body {
    failure { tc_mismatch::box_tc {-1.21 -1.2} 100 }
} -result {mean Vref must be positive, got -1.205}

test box-tc-mean-small {a curve with a mean Vref of 1.5 mV is accepted} -body {
    # 0.001 / (0.0015 * 100) * 1e6 = 6666.667 ppm/K
    format %.3f [tc_mismatch::box_tc {0.001 0.002} 100]
} -result 6666.667

# ---- worst, least and greatest ---------------------------------------------

test worst-order {the worst TC is found first and last} -body {
    list [tc_mismatch::worst {20.0 10.0}] [tc_mismatch::worst {10.0 20.0}] \
         [tc_mismatch::worst {96.1 75.1 51.7}] [tc_mismatch::worst {51.7 75.1 96.1}]
} -result {{0 20.0} {1 20.0} {0 96.1} {2 96.1}}

test worst-tie {the first of two equal worst TCs is picked} -body {
    tc_mismatch::worst {51.7 96.1 96.1}
} -result {1 96.1}

test worst-empty {no samples fail the worst pick} -body {
    failure { tc_mismatch::worst {} }
} -result {too few samples: 0 given, at least 1 needed}

test worst-garbled {a TC that is no number fails the worst pick} -body {
    failure { tc_mismatch::worst {51.7 n/a} }
} -result {samples: 'n/a' is not a number}

test range-order {least and greatest Vref in both orders} -body {
    list [tc_mismatch::range {1.21038 1.27097}] [tc_mismatch::range {1.27097 1.21038}] \
         [tc_mismatch::range {1.23720 1.27097 1.21038}]
} -result {{1.21038 1.27097} {1.21038 1.27097} {1.21038 1.27097}}

test range-sweep-order {least and greatest of a sweep in both orders} -body {
    set rising [with_point [with_point [sweep 34 1.2 0.0] 3 1.19] 30 1.25]
    set falling [with_point [with_point [sweep 34 1.2 0.0] 3 1.25] 30 1.19]
    list [lrange [summary [tc_mismatch::evaluate 1.2 $rising]] 2 3] \
         [lrange [summary [tc_mismatch::evaluate 1.2 $falling]] 2 3]
} -result {{1.19000 1.25000} {1.19000 1.25000}}

test range-empty {no values fail the range} -body {
    failure { tc_mismatch::range {} }
} -result {too few values: 0 given, at least 1 needed}

# ---- count above the limit -------------------------------------------------

test over-edge {49.9 ppm/K is not counted and 50.1 ppm/K is, in both orders} -body {
    list [tc_mismatch::over_limit {49.9 50.1} 50] [tc_mismatch::over_limit {50.1 49.9} 50]
} -result {1 0}

test over-at-limit {exactly 50 ppm/K is not above the limit} -body {
    tc_mismatch::over_limit {50.0 50} 50
} -result {}

test over-samples {sweeps of 49.9 and 50.1 ppm/K against the limit} -body {
    set low [dict get [tc_mismatch::evaluate 1.2 [sweep_for_tc 49.9]] tc]
    set high [dict get [tc_mismatch::evaluate 1.2 [sweep_for_tc 50.1]] tc]
    list [format %.3f $low] [format %.3f $high] \
         [tc_mismatch::over_limit [list $low $high] 50] \
         [tc_mismatch::over_limit [list $high $low] 50]
} -result {49.900 50.100 1 0}

test over-empty {no samples fail the count} -body {
    failure { tc_mismatch::over_limit {} 50 }
} -result {too few samples: 0 given, at least 1 needed}

test over-garbled {a TC that is no number fails the count} -body {
    failure { tc_mismatch::over_limit {49.9 NaN} 50 }
} -result {samples: 'NaN' is not a number}

test over-limit-garbled {a limit that is no number fails the count} -body {
    failure { tc_mismatch::over_limit {49.9 50.1} fifty }
} -result {limit: 'fifty' is not a number}

# ---- statistics ------------------------------------------------------------

test statistics-hand {mean and n - 1 sigma against the hand value} -body {
    # mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5
    # sigma = sqrt(5 / 3) = 1.2910 (sqrt(5 / 4) = 1.1180 with n)
    lmap value [tc_mismatch::statistics {1 2 3 4}] { format %.4f $value }
} -result {2.5000 1.2910}

test statistics-order {the reversed samples give the same figures} -body {
    lmap value [tc_mismatch::statistics {4.0 3.0 2.0 1.0}] { format %.4f $value }
} -result {2.5000 1.2910}

test statistics-single {one sample has no sigma and fails} -body {
    failure { tc_mismatch::statistics {1.23} }
} -result {too few samples: 1 given, at least 2 needed}

test statistics-garbled {a sample that is no number fails} -body {
    failure { tc_mismatch::statistics {1.23 1.24 {}} }
} -result {samples: '' is not a number}

# ---- run acceptance --------------------------------------------------------

test floor-sweep-low {a sweep point at 0.999 V is rejected} -body {
    failure { tc_mismatch::evaluate 1.2 [with_point [sweep 34 1.2 0.0] 25 0.999] }
} -result {Vref(T) off the operating branch (min 0.999 V)}

test floor-sweep-high {a sweep point at 1.001 V is accepted} -body {
    dict get [tc_mismatch::evaluate 1.2 [with_point [sweep 34 1.2 0.0] 25 1.001]] vmin
} -result 1.001

test floor-sweep-edge {a sweep point of exactly 1 V is accepted} -body {
    dict get [tc_mismatch::evaluate 1.2 [with_point [sweep 34 1.2 0.0] 25 1.0]] vmin
} -result 1.0

test floor-27-low {Vref of 0.999 V at 27 C is rejected} -body {
    failure { tc_mismatch::evaluate 0.999 [sweep 34 1.2 0.0] }
} -result {Vref at 27 C off the operating branch (0.999 V)}

test floor-27-high {Vref of 1.001 V at 27 C is accepted} -body {
    dict get [tc_mismatch::evaluate 1.001 [sweep 34 1.2 0.0]] vref27
} -result 1.001

test floor-27-edge {Vref of exactly 1 V at 27 C is accepted} -body {
    dict get [tc_mismatch::evaluate 1.0 [sweep 34 1.2 0.0]] vref27
} -result 1.0

test points-33 {a sweep of 33 points is rejected} -body {
    failure { tc_mismatch::evaluate 1.2 [sweep 33 1.2 0.0] }
} -result {temperature sweep has 33 points, expected 34}

test points-34 {a sweep of 34 points is accepted} -body {
    summary [tc_mismatch::evaluate 1.2 [sweep 34 1.2 0.0]]
} -result {0.000 0.000 1.20000 1.20000}

test points-35 {a sweep of 35 points is rejected} -body {
    failure { tc_mismatch::evaluate 1.2 [sweep 35 1.2 0.0] }
} -result {temperature sweep has 35 points, expected 34}

test points-gap {0 C missing and 125 C written twice is rejected} -body {
    set rows [sweep 34 1.2 0.0]
    set rows [concat [lreplace $rows 8 8] [list [lindex $rows end]]]
    failure { tc_mismatch::evaluate 1.2 $rows }
} -result {temperature point 9 is 5 C, expected 0 C}

test points-row-wide {a sweep row of three fields is rejected} -body {
    set rows [sweep 34 1.2 0.0]
    lset rows 4 {-20 1.2 1.2}
    failure { tc_mismatch::evaluate 1.2 $rows }
} -result {sweep row 5 must be {celsius vref}, got '-20 1.2 1.2'}

test points-row-narrow {a sweep row of one field is rejected} -body {
    set rows [sweep 34 1.2 0.0]
    lset rows 4 {-20}
    failure { tc_mismatch::evaluate 1.2 $rows }
} -result {sweep row 5 must be {celsius vref}, got '-20'}

test points-off-grid {0 C written as 2.5 C, 0.1 C or 1e-5 C is rejected} -body {
    lmap celsius {2.5 0.1 1e-5} {
        set rows [sweep 34 1.2 0.0]
        lset rows 8 0 $celsius
        failure { tc_mismatch::evaluate 1.2 $rows }
    }
} -result {{temperature point 9 is 2.5 C, expected 0 C} {temperature point 9 is 0.1 C, expected 0 C} {temperature point 9 is 1e-5 C, expected 0 C}}

test points-grid-rounding {0 C written as 1e-7 C is accepted} -body {
    set rows [sweep 34 1.2 0.0]
    lset rows 8 0 1e-7
    summary [tc_mismatch::evaluate 1.2 $rows]
} -result {0.000 0.000 1.20000 1.20000}

test points-garbled {a sweep row that is no number is rejected} -body {
    failure { tc_mismatch::evaluate 1.2 [with_point [sweep 34 1.2 0.0] 2 1.2V] }
} -result {sweep row 3: '1.2V' is not a number}

test vref27-garbled {Vref at 27 C that is no number is rejected} -body {
    failure { tc_mismatch::evaluate {} [sweep 34 1.2 0.0] }
} -result {Vref at 27 C: '' is not a number}

# ---- data files ------------------------------------------------------------

test file-read {a run folder in the deck layout reads back} -body {
    set dir [write_run good 1.23557495 [sweep 34 1.2 0.0005]]
    list [lindex [tc_mismatch::read_columns [file join $dir vref_temp.txt] 2] end] \
         [summary [tc_mismatch::read_run $dir]] \
         [format %.5f [dict get [tc_mismatch::read_run $dir] vref27]]
} -result {{1.25000000e+02 1.21650000e+00} {82.764 16.500 1.20000 1.21650} 1.23557}

test file-columns {the scale column is dropped and Celsius is read before Vref} -body {
    set dir [write_run columns 1.2 [sweep 34 1.2 0.0005]]
    write_text [file join $dir vref_27c.txt] " 1.31000000e+00  1.23557495e+00 \n"
    set result [tc_mismatch::read_run $dir]
    list [lindex [tc_mismatch::read_columns [file join $dir vref_temp.txt] 2] 0] \
         [dict get $result vref27] [summary $result]
} -result {{-4.00000000e+01 1.20000000e+00} 1.23557495e+00 {82.764 16.500 1.20000 1.21650}}

test file-columns-swapped {a sweep file with Vref before Celsius fails} -body {
    set dir [write_run swapped 1.2 [sweep 34 1.2 0.0]]
    set swapped [lmap row [sweep 34 1.2 0.0] { lreverse $row }]
    write_text [file join $dir vref_temp.txt] [join [sweep_lines $swapped] \n]\n
    failure_here { tc_mismatch::read_run $dir }
} -result {temperature point 1 is 1.20000000e+00 C, expected -40 C}

test file-end-of-line {a sweep file reads with and without its last newline} -body {
    set dir [write_run end_of_line 1.2 [sweep 34 1.2 0.0005]]
    set with [summary [tc_mismatch::read_run $dir]]
    write_text [file join $dir vref_temp.txt] [join [sweep_lines [sweep 34 1.2 0.0005]] \n]
    list $with [summary [tc_mismatch::read_run $dir]]
} -result {{82.764 16.500 1.20000 1.21650} {82.764 16.500 1.20000 1.21650}}

test file-blank-middle {a blank line inside the sweep file fails} -body {
    set dir [write_run blank_middle 1.2 [sweep 34 1.2 0.0]]
    set lines [linsert [sweep_lines [sweep 34 1.2 0.0]] 17 ""]
    write_text [file join $dir vref_temp.txt] [join $lines \n]\n
    failure_here { tc_mismatch::read_run $dir }
} -result {blank_middle/vref_temp.txt line 18: blank line}

test file-blank-spaces {a line of spaces inside the sweep file fails} -body {
    set dir [write_run blank_spaces 1.2 [sweep 34 1.2 0.0]]
    set lines [linsert [sweep_lines [sweep 34 1.2 0.0]] 1 "   \t "]
    write_text [file join $dir vref_temp.txt] [join $lines \n]\n
    failure_here { tc_mismatch::read_run $dir }
} -result {blank_spaces/vref_temp.txt line 2: blank line}

test file-blank-first {a blank first line of the 27 C file fails} -body {
    set dir [write_run blank_first 1.2 [sweep 34 1.2 0.0]]
    write_text [file join $dir vref_27c.txt] "\n 1.23557495e+00  1.23557495e+00 \n"
    failure_here { tc_mismatch::read_run $dir }
} -result {blank_first/vref_27c.txt line 1: blank line}

test file-blank-end {a blank line after the last row fails} -body {
    set dir [write_run blank_end 1.2 [sweep 34 1.2 0.0]]
    write_text [file join $dir vref_temp.txt] [join [sweep_lines [sweep 34 1.2 0.0]] \n]\n\n
    failure_here { tc_mismatch::read_run $dir }
} -result {blank_end/vref_temp.txt line 35: blank line}

test file-missing {a folder without data files fails} -body {
    file mkdir [file join $folder empty]
    failure_here { tc_mismatch::read_run [file join $folder empty] }
} -result {empty/vref_27c.txt: no such data file}

test file-missing-sweep {a folder without the sweep file fails} -body {
    set dir [write_run no_sweep 1.2 [sweep 34 1.2 0.0]]
    file delete [file join $dir vref_temp.txt]
    failure_here { tc_mismatch::read_run $dir }
} -result {no_sweep/vref_temp.txt: no such data file}

test file-garbled {an ngspice message in place of data fails} -body {
    set dir [write_run garbled 1.2 [sweep 34 1.2 0.0]]
    write_text [file join $dir vref_temp.txt] "Error: no such vector v(vref)\n"
    failure_here { tc_mismatch::read_run $dir }
} -result {garbled/vref_temp.txt line 1: 'Error:' is not a number}

test file-nan {a NaN from a failed op fails} -body {
    set dir [write_run nan 1.2 [sweep 34 1.2 0.0]]
    set channel [open [file join $dir vref_temp.txt]]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    lset lines 2 " 1.00000000e+00 -3.00000000e+01  nan "
    write_text [file join $dir vref_temp.txt] [join $lines \n]
    failure_here { tc_mismatch::read_run $dir }
} -result {nan/vref_temp.txt line 3: 'nan' is not a number}

test file-one-column {a file of one column fails} -body {
    set dir [write_run one_column 1.2 [sweep 34 1.2 0.0]]
    write_text [file join $dir vref_27c.txt] " 1.23557495e+00 \n"
    failure_here { tc_mismatch::read_run $dir }
} -result {one_column/vref_27c.txt line 1: expected 2 columns, got 1}

test file-short-line {a last line cut short fails} -body {
    set rows [sweep 34 1.2 0.0]
    set dir [write_run short_line 1.2 [lrange $rows 0 end-1]]
    set channel [open [file join $dir vref_temp.txt] a]
    puts $channel " 1.00000000e+00 1.25000000e+02"
    close $channel
    failure_here { tc_mismatch::read_run $dir }
} -result {short_line/vref_temp.txt line 34: expected 3 columns as on the first line, got 2}

test file-short-rows {a sweep file of 20 rows fails} -body {
    failure_here { tc_mismatch::read_run [write_run short_rows 1.2 [sweep 20 1.2 0.0]] }
} -result {temperature sweep has 20 points, expected 34}

test file-empty {an empty sweep file fails} -body {
    set dir [write_run empty_sweep 1.2 [sweep 34 1.2 0.0]]
    write_text [file join $dir vref_temp.txt] ""
    failure_here { tc_mismatch::read_run $dir }
} -result {empty_sweep/vref_temp.txt: no data rows}

test file-two-points {two rows for the 27 C point fail} -body {
    set dir [write_run two_points 1.2 [sweep 34 1.2 0.0]]
    write_text [file join $dir vref_27c.txt] " 1.2e+00 1.2e+00 \n 1.3e+00 1.3e+00 \n"
    failure_here { tc_mismatch::read_run $dir }
} -result {two_points/vref_27c.txt: expected one row, got 2}

cleanupTests
