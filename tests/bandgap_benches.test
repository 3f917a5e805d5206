# ----------------------------------------------------------------------------
# bandgap_benches.test     bandgap bench decks and resistor unit chains
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join $root design bandgap_values.tcl]

set folder    [file join $cases bandgap]
set standins  [file join $root tests cases bandgap]
set benches   [file join $root bench bandgap]
file delete -force $folder
file mkdir $folder

# ---- bench runs ------------------------------------------------------------

# Runs the bench deck on a stand-in bandgap in build/tests/bandgap/name and
# returns the figures printed as "name = number".
proc bench {name standin deck figures} {
    global folder standins benches
    set text "* bandgap bench test $name\n"
    append text ".include [file join $standins $standin]\n"
    append text [deck_body [file join $benches $deck]]
    return [spice_run $name [file join $folder $name] $text $figures]
}

# count, vmin, vmax and box TC of a curve over the bench grid
proc grid_tc {curve} {
    set values {}
    for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
        lappend values [apply [list {T} [list expr $curve]] $celsius]
    }
    return [list [llength $values] {*}[tc_mismatch::range $values] \
        [tc_mismatch::box_tc $values 165]]
}

set tempco_figures {count vmin vmax tc_ppm}

# ---- tempco.sp -------------------------------------------------------------

test tempco-rising {a line rising 10 uV/K gives the box TC of the grid} -body {
    # mean over the grid at 42.5 C, 1.2 + 15.5e-5 = 1.200155 V, span 1.65 mV
    # 1.65e-3 / (1.200155 * 165) * 1e6 = 8.33226 ppm/K
    set values [bench rising rising.spice tempco.sp $tempco_figures]
    dict with values {}
    list [expr {$count == 34}] \
         [near $vmin 1.19933 1e-6] \
         [near $vmax 1.20098 1e-6] \
         [near_relative $tc_ppm [expr {1.65e-3 / (1.200155 * 165) * 1e6}] 1e-3] \
         [near_relative $tc_ppm 8.33226 1e-3]
} -result {1 ok ok ok ok}

test tempco-falling {a falling line puts vmin at 125 C and vmax at -40 C} -body {
    # vmin 1.2 - 98e-5 = 1.19902 V, vmax 1.2 + 67e-5 = 1.20067 V
    # 1.65e-3 / (1.199845 * 165) * 1e6 = 8.33441 ppm/K
    set values [bench falling falling.spice tempco.sp $tempco_figures]
    dict with values {}
    list [expr {$count == 34}] \
         [near $vmin 1.19902 1e-6] \
         [near $vmax 1.20067 1e-6] \
         [near_relative $tc_ppm [expr {1.65e-3 / (1.199845 * 165) * 1e6}] 1e-3] \
         [near_relative $tc_ppm 8.33441 1e-3]
} -result {1 ok ok ok ok}

test tempco-parabola {a parabola peaking between grid points} -body {
    # vmax at 40 and 45 C, 1.2 - 2e-7 * 2.5^2 = 1.19999875 V
    # vmin at both ends, 1.2 - 2e-7 * 82.5^2 = 1.19863875 V
    # mean of (T - 42.5)^2 is 6.25 * 6545 / 17 = 2406.25, so 1.19951875 V
    # 1.36e-3 / (1.19951875 * 165) * 1e6 = 6.87144 ppm/K
    set values [bench parabola parabola.spice tempco.sp $tempco_figures]
    dict with values {}
    lassign [grid_tc {1.2 - 2e-7 * ($T - 42.5) ** 2}] points low high tc
    list [expr {$count == $points}] \
         [near $vmin $low 1e-6] \
         [near $vmax $high 1e-6] \
         [near_relative $tc_ppm $tc 1e-3] \
         [near_relative $tc_ppm 6.87144 1e-3]
} -result {1 ok ok ok ok}

test tempco-limit {lines of 50.5 and 49.5 ppm/K fall either side of 50} -body {
    # mean 1.2 V around 42.5 C, so tc = slope / 1.2 * 1e6
    # 6.06e-5 / 1.2 * 1e6 = 50.5 and 5.94e-5 / 1.2 * 1e6 = 49.5
    set above [dict get [bench limit_above limit_above.spice tempco.sp tc_ppm] tc_ppm]
    set below [dict get [bench limit_below limit_below.spice tempco.sp tc_ppm] tc_ppm]
    list [near_relative $above [lindex [grid_tc {1.2 + 6.06e-5 * ($T - 42.5)}] 3] 1e-3] \
         [near_relative $below [lindex [grid_tc {1.2 + 5.94e-5 * ($T - 42.5)}] 3] 1e-3] \
         [near_relative $above 50.5 1e-3] \
         [near_relative $below 49.5 1e-3] \
         [expr {$above > 50.0 && $below < 50.0}]
} -result {ok ok ok ok 1}

# ---- dc.sp -----------------------------------------------------------------

test dc-supply-fed {the supply carries the leak and the bench load} -body {
    # vref = 3.3 - 2.05 = 1.25 V, the 1 MOhm load draws from vdd
    # 3.3 / 100k * 1e6 + 1.25 / 1meg * 1e6 = 33 + 1.25 = 34.25 uA
    set values [bench supply_fed supply_fed.spice dc.sp {vref idd_ua}]
    dict with values {}
    list [near_relative $vref 1.25 1e-3] \
         [near_relative $idd_ua [expr {3.3 / 100e3 * 1e6 + 1.25 / 1e6 * 1e6}] 1e-3] \
         [near_relative $idd_ua 34.25 1e-3]
} -result {ok ok ok}

test dc-ground-fed {a load fed from vss does not reach the supply current} -body {
    # the 1.25 uA load returns through the source to vss, 3.3 / 100k * 1e6 = 33 uA
    set values [bench ground_fed ground_fed.spice dc.sp {vref idd_ua}]
    dict with values {}
    list [near_relative $vref 1.25 1e-3] \
         [near_relative $idd_ua [expr {3.3 / 100e3 * 1e6}] 1e-3]
} -result {ok ok}

# ---- psrr.sp ---------------------------------------------------------------

test psrr-flat {a flat ripple gain of 1e-3 is 60 dB} -body {
    # -20 * log10(1e-3) = 60.0 dB
    set values [bench flat_ripple flat_ripple.spice psrr.sp psrr_1k_db]
    near [dict get $values psrr_1k_db] [expr {-20 * log10(1e-3)}] 1e-3
} -result ok

test psrr-pole {a ripple gain of 1e-2 behind a 10 kHz pole} -body {
    # fp = 1 / (2 pi 1k 15.9155n) = 10.000 kHz
    # -20 * log10(1e-2 / sqrt(1 + 0.1^2)) = 40 + 10 * log10(1.01) = 40.0432 dB
    set values [bench pole_ripple pole_ripple.spice psrr.sp psrr_1k_db]
    set pole [expr {1.0 / (2 * acos(-1) * 1e3 * 15.9155e-9)}]
    set ratio [expr {1e3 / $pole}]
    list [near [dict get $values psrr_1k_db] \
             [expr {-20 * log10(1e-2 / sqrt(1 + $ratio ** 2))}] 1e-3] \
         [near [dict get $values psrr_1k_db] 40.0432 1e-3]
} -result {ok ok}

# ---- refused runs ----------------------------------------------------------

test run-no-port {a bandgap without a vref port fails} -body {
    failure { bench two_ports two_ports.spice tempco.sp $tempco_figures }
} -result {two_ports: ngspice says Error: incomplete or empty netlist}

test run-syntax {a stand-in with a syntax error fails} -body {
    failure { bench syntax syntax.spice dc.sp {vref idd_ua} }
} -result {syntax: ngspice says ERROR: fatal error in ngspice, exit(1)}

test run-missing {a stand-in that does not exist fails} -body {
    failure { bench missing absent.spice dc.sp {vref idd_ua} }
} -match glob -result {missing: ngspice says Error: Could not find include file */tests/cases/bandgap/absent.spice}

test run-floating {a floating vref leaves the box TC undefined and fails} -body {
    failure { bench floating floating.spice tempco.sp $tempco_figures }
} -result {floating: ngspice says Error: argument out of range for divide}

test run-no-figure {a figure the deck does not print fails} -body {
    failure { bench no_figure ground_fed.spice dc.sp {vref idd_ua tc_ppm} }
} -result {no_figure: no figure tc_ppm in the output}

# ---- resistor unit chains --------------------------------------------------

# SPICE value with an optional scale suffix, "" when it is no number
proc spice_value {text} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$} \
            $text -> mantissa suffix]} {
        return ""
    }
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc same_value {text value} {
    set number [spice_value $text]
    return [expr {$number ne "" && abs($number - $value) <= 1e-9 * abs($value)}]
}

proc unit_count {count} {
    return [expr {$count == 1 ? "1 unit" : "$count units"}]
}

# Problems of the R1 to R5 unit chains in the bandgap text against the
# counts and unit size of bandgap_values, an empty list when there are none.
proc unit_problems {text} {
    set ends {
        1 {core  q1}
        2 {r23   q2}
        3 {core  r23}
        4 {vref  core}
        5 {core  vss}
    }
    set width  $bandgap_values::unit_width
    set length $bandgap_values::unit_length
    set problems {}

    # units by chain
    set units [dict create]
    foreach line [split $text \n] {
        if {![string match XR* $line]} {
            continue
        }
        if {![regexp {^(XR([1-5])_\d+)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\M(.*)$} \
                $line -> name chain first second rest]} {
            lappend problems "not an rppd unit of R1 to R5: $line"
            continue
        }
        set params [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            dict set params $key $value
        }
        set w [expr {[dict exists $params w] ? [dict get $params w] : "none"}]
        set l [expr {[dict exists $params l] ? [dict get $params l] : "none"}]
        if {![same_value $w $width] || ![same_value $l $length]} {
            lappend problems "$name is w=$w l=$l, the unit is $width by $length"
        }
        dict lappend units $chain [list $name $first $second]
    }

    # nets of each chain
    set owners [dict create]
    dict for {chain list} $units {
        foreach unit $list {
            foreach net [lrange $unit 1 2] {
                dict set owners $net $chain 1
            }
        }
    }

    foreach {chain pair} $ends {
        lassign $pair start end
        set list [expr {[dict exists $units $chain] ? [dict get $units $chain] : {}}]
        set expected [set bandgap_values::r${chain}_units]
        if {[llength $list] != $expected} {
            lappend problems "R$chain holds [llength $list] units, r${chain}_units is $expected"
        }

        set uses [dict create $start 0 $end 0]
        foreach unit $list {
            foreach net [lrange $unit 1 2] {
                dict incr uses $net
            }
        }
        foreach net [list $start $end] {
            if {[dict get $uses $net] != 1} {
                lappend problems "R$chain: end $net is used by [unit_count [dict get $uses $net]], not 1"
            }
        }
        foreach net [lsort -dictionary [dict keys $uses]] {
            if {$net eq $start || $net eq $end} {
                continue
            }
            if {[dict get $uses $net] != 2} {
                lappend problems "R$chain: $net is used by [unit_count [dict get $uses $net]], not 2"
            }
            foreach other [dict keys [dict get $owners $net]] {
                if {$other != $chain} {
                    lappend problems "R$chain: $net also belongs to R$other"
                }
            }
        }

        # walk from the start end
        set net $start
        set left $list
        while {1} {
            set index [lsearch -exact -index 1 $left $net]
            if {$index >= 0} {
                set net [lindex $left $index 2]
            } else {
                set index [lsearch -exact -index 2 $left $net]
                if {$index < 0} {
                    break
                }
                set net [lindex $left $index 1]
            }
            set left [lreplace $left $index $index]
        }
        if {$net ne $end || [llength $left] > 0} {
            lappend problems "R$chain is no series chain from $start to $end"
        }
    }
    return $problems
}

proc cell_text {} {
    global root
    return [read_text [file join $root cells bandgap.spice]]
}

test units-cell {the bandgap cell matches bandgap_values} -body {
    unit_problems [cell_text]
} -result {}

test units-r2-short {a copy without XR2_5 breaks R2} -body {
    set text [cell_text]
    if {[regsub -line {^XR2_5\s.*\n} $text {} planted] != 1} {
        error "no XR2_5 to remove"
    }
    unit_problems $planted
} -result {{R2 holds 8 units, r2_units is 9} {R2: r2_4 is used by 1 unit, not 2} {R2: r2_5 is used by 1 unit, not 2} {R2 is no series chain from r23 to q2}}

test units-length {a copy with one short R3 unit fails} -body {
    set text [cell_text]
    if {[regsub -line {^(XR3_7\s.*l=)8u} $text {\14u} planted] != 1} {
        error "no XR3_7 to shorten"
    }
    unit_problems $planted
} -result {{XR3_7 is w=1u l=4u, the unit is 1e-06 by 8e-06}}

test units-crossed {a copy whose R1 unit lands on an R3 net fails} -body {
    set text [cell_text]
    if {[regsub -line {^(XR1_10\s+)r1_9} $text {\1r3_9} planted] != 1} {
        error "no XR1_10 to move"
    }
    unit_problems $planted
} -result {{R1: r1_9 is used by 1 unit, not 2} {R1: r3_9 is used by 1 unit, not 2} {R1: r3_9 also belongs to R3} {R1 is no series chain from core to q1} {R3: r3_9 also belongs to R1}}

cleanupTests
