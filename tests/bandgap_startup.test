# ----------------------------------------------------------------------------
# bandgap_startup.test     startup bench on stand-in bandgaps
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join $root design bandgap_values.tcl]

set folder    [file join $cases bandgap_startup]
set standins  [file join $root tests cases bandgap startup]
set deck      [file join $root bench bandgap startup.sp]
set models    [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
file delete -force $folder
file mkdir $folder

set figures {settle_us icore_min_ua vce_peak_v
             icore_ramp_ua icore_forced_ua vce_ramp_v vce_forced_v
             vref_end_v vref_peak_v idd_peak_ua}
set limits    [file join $root signoff bandgap.limits.toml]

# ---- bench runs ------------------------------------------------------------

# Runs the deck, or the given deck body, on a stand-in bandgap in
# build/tests/bandgap_startup/name and returns the figures. The stand-ins
# hold an R1 chain of rppd, so the resistor models are loaded.
proc startup {name standin {body ""}} {
    global folder standins deck models figures
    if {$body eq ""} {
        set body [deck_body $deck]
    }
    set text "* startup bench test $name\n"
    append text ".lib [file join $models cornerRES.lib] res_typ\n"
    append text ".include [file join $standins $standin]\n"
    append text $body
    return [spice_run $name [file join $folder $name] $text $figures]
}

# Every value printed under figure in the run of name, in order. The bench
# prints vref_end_v and vref_peak_v once for each run.
proc every {name figure} {
    global folder
    set values {}
    foreach {printed_figure value} [printed [read_text [file join $folder $name ngspice.log]]] {
        if {$printed_figure eq $figure} {
            lappend values $value
        }
    }
    return $values
}

# {min max} of a row of the bandgap's locked limits, "" for a side it lacks
proc row_limits {row} {
    global limits
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    rows = [spec for spec in tomllib.load(handle).get("spec", [])
            if spec.get("name") == sys.argv[2]]
if len(rows) != 1:
    sys.exit(f"{len(rows)} rows named {sys.argv[2]} in {sys.argv[1]}")
print(rows[0].get("min", ""), rows[0].get("max", ""), sep="|")
}
    lassign [run_python -c $script $limits $row] status output
    if {$status != 0} {
        error "row_limits: $output"
    }
    return [split [string trim $output] |]
}

# positions in a list of the values that fall outside a row
proc outside {row values} {
    lassign [row_limits $row] low high
    set found {}
    set index 0
    foreach value $values {
        if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
            lappend found $index
        }
        incr index
    }
    return $found
}

# deck body with one line replaced, failing when the line is not there
proc planted {pattern replacement} {
    global deck
    set body [deck_body $deck]
    if {[regsub -line $pattern $body $replacement body] != 1} {
        error "no line matches $pattern"
    }
    return $body
}

# ---- settling --------------------------------------------------------------

test settle-rc {an RC settles in tau ln 100 after the ramp} -body {
    # tau = (250k || 1meg) * 10p = 200k * 10p = 2 us
    # |Vref / 1.2 - 1| = exp(-t / tau) reaches 0.01 at t = 2 ln 100 = 9.2103 us
    set values [startup settle_rc settle_rc.spice]
    dict with values {}
    list [near_relative $settle_us [expr {2 * log(100)}] 0.01] \
         [near_relative $settle_us 9.2103 0.01] \
         [near_relative $icore_min_ua 2.0 1e-4] \
         [near_relative $vce_peak_v 1.0 1e-6]
} -result {ok ok ok ok}

test band-inside {a bump of 0.99 % stays inside the band} -body {
    # the rise from 1 us to 3 us crosses 0.99 * 1.2 V at 1 + 2 * 0.99 = 2.98 us
    set values [startup band_inside band_inside.spice]
    near [dict get $values settle_us] 1.98 1e-3
} -result ok

test band-above {a bump of 1.01 % leaves the band} -body {
    # falling from 1.21212 V at 15.5 us to 1.2 V at 16 us, it passes
    # 1.212 V at 15.5 + 0.5 * 0.00012 / 0.01212 = 15.50495 us
    set values [startup band_above band_above.spice]
    near [dict get $values settle_us] 14.50495 1e-3
} -result ok

test band-below {a dip of 1.01 % leaves the band} -body {
    # rising from 1.18788 V at 15.5 us to 1.2 V at 16 us, it passes
    # 1.188 V at 15.5 + 0.5 * 0.00012 / 0.01212 = 15.50495 us
    set values [startup band_below band_below.spice]
    near [dict get $values settle_us] 14.50495 1e-3
} -result ok

test settled-early {a Vref inside the band before the ramp ends settles at 0 us} -body {
    # the rise to 1.2 V at 0.5 us passes 0.99 * 1.2 V at 0.495 us
    set values [startup settled_early settled_early.spice]
    dict get $values settle_us
} -result 0.000000e+00

test drift {a Vref that never stops rising settles only near the window's end} -body {
    # 1.001 V at 1 us plus 1 mV/us gives 1.06 V at 60 us, and 0.99 * 1.06 =
    # 1.0494 V is passed at 49.4 us
    set values [startup drift drift.spice]
    set settle_us [dict get $values settle_us]
    list [near $settle_us 48.4 0.01] [expr {$settle_us > 20}]
} -result {ok 1}

test late-drift {a drift starting at 30 us is not hidden by the window} -body {
    # 1.2 V to 1.224 V from 30 us to 60 us passes 0.99 * 1.224 = 1.21176 V
    # at 30 + 30 * 0.01176 / 0.024 = 44.7 us
    set values [startup late_drift late_drift.spice]
    set settle_us [dict get $values settle_us]
    list [near $settle_us 43.7 0.01] [expr {$settle_us > 20}]
} -result {ok 1}

test ringing {a Vref ringing 2 % without end settles only in the last period} -body {
    # 1.2 + 0.024 sin(2 pi 100k t) ends at 1.2 V, and its last exit from
    # 1.2 V +- 12 mV is at phase 330 degrees, 60 - 10 / 12 = 59.1667 us
    set values [startup ringing ringing.spice]
    set settle_us [dict get $values settle_us]
    list [near $settle_us 58.1667 0.05] [expr {$settle_us > 20}]
} -result {ok 1}

# ---- Q1 current and sense VCE ----------------------------------------------

test zero-state {no Q1 current after the forced start gives a least of 0} -body {
    set values [startup zero_state zero_state.spice]
    dict with values {}
    list [near $icore_ramp_ua 2.0 2e-4] \
         [near $icore_forced_ua 0.0 1e-6] \
         [near $icore_min_ua 0.0 1e-6]
} -result {ok ok ok}

test least-ramp {less current after the ramp, higher VCE after the forced start} -body {
    set values [startup ramp_least ramp_least.spice]
    dict with values {}
    list [near $icore_ramp_ua 1.5 1.5e-4] \
         [near $icore_forced_ua 2.5 2.5e-4] \
         [near $icore_min_ua 1.5 1.5e-4] \
         [near $vce_ramp_v 0.9 1e-6] \
         [near $vce_forced_v 1.1 1e-6] \
         [near $vce_peak_v 1.1 1e-6]
} -result {ok ok ok ok ok ok}

test least-forced {less current after the forced start, higher VCE after the ramp} -body {
    set values [startup forced_least forced_least.spice]
    dict with values {}
    list [near $icore_ramp_ua 2.5 2.5e-4] \
         [near $icore_forced_ua 1.5 1.5e-4] \
         [near $icore_min_ua 1.5 1.5e-4] \
         [near $vce_ramp_v 1.1 1e-6] \
         [near $vce_forced_v 0.9 1e-6] \
         [near $vce_peak_v 1.1 1e-6]
} -result {ok ok ok ok ok ok}

# ---- level, peak and a current that drops -----------------------------------

test level-low {a Vref that steps to 0.6 V by 5 us settles yet fails startup_level} -body {
    set values [startup level_low level_low.spice]
    set ends [every level_low vref_end_v]
    list [expr {[dict get $values settle_us] < 20}] [llength $ends] \
        [near [lindex $ends 0] 0.6 1e-6] [near [lindex $ends 1] 0.6 1e-6] \
        [outside startup_level $ends]
} -result {1 2 ok ok {0 1}}

test level-inside {the ends of a 1.2 V start lie inside startup_level} -body {
    startup level_inside settle_rc.spice
    set ends [every level_inside vref_end_v]
    list [llength $ends] [outside startup_level $ends]
} -result {2 {}}

test core-drop {a Q1 current gone from 25 to 45 us gives a least of 0} -body {
    # sampled at 21 us, as the bench once did, it would read 2 uA
    set values [startup core_drop core_drop.spice]
    dict with values {}
    list [near $icore_ramp_ua 0.0 1e-3] [near $icore_forced_ua 2.0 2e-4] \
         [near $icore_min_ua 0.0 1e-3]
} -result {ok ok ok}

test peak-ramp {the higher peak after the ramp fails startup_peak} -body {
    startup peak_ramp peak_ramp.spice
    set peaks [every peak_ramp vref_peak_v]
    set ends [every peak_ramp vref_end_v]
    list [near [lindex $peaks 0] 1.55 1e-6] [near [lindex $peaks 1] 1.45 1e-6] \
        [outside startup_peak $peaks] \
        [near [lindex $ends 0] 1.24 1e-6] [near [lindex $ends 1] 1.25 1e-6]
} -result {ok ok 0 ok ok}

test peak-forced {the higher peak after the forced start fails startup_peak} -body {
    startup peak_forced peak_forced.spice
    set peaks [every peak_forced vref_peak_v]
    list [near [lindex $peaks 0] 1.45 1e-6] [near [lindex $peaks 1] 1.55 1e-6] \
        [outside startup_peak $peaks]
} -result {ok ok 1}

test peak-limits {startup_peak and startup_level are read from the locked rows} -body {
    list [row_limits startup_peak] [row_limits startup_level] \
        [catch {row_limits absent_row} message] $message
} -match glob -result {{{} 1.5} {1.18 1.3} 1 {row_limits: 0 rows named absent_row in */bandgap.limits.toml}}

# ---- held nets -------------------------------------------------------------

# The stand-ins carry their current only when every held net and the supply
# start at the level of the run, so a wrong hold shows as 0 uA. Each case
# runs the deck with one line changed, and the ramp run must keep its
# 2.5 uA while the forced run falls to 0.
proc spoiled {name pattern replacement} {
    set values [startup $name forced_least.spice [planted $pattern $replacement]]
    dict with values {}
    list [near $icore_ramp_ua 2.5 2.5e-4] [near $icore_forced_ua 0.0 1e-6]
}

test hold-nb-high {an NMOS bias net held at VDD spoils the forced start} -body {
    spoiled nb_high {v\(xdut\.nb\)=0} {v(xdut.nb)={vstart}}
} -result {ok ok}

test hold-pg-high {the pass gate, an NMOS gate, held at VDD spoils the forced start} -body {
    spoiled pg_high {v\(xdut\.pg\)=0} {v(xdut.pg)={vstart}}
} -result {ok ok}

test hold-gpu-missing {an unheld pull-up gate spoils the forced start} -body {
    spoiled gpu_missing {v\(xdut\.xstart\.gpu\)=\{vstart\}} {}
} -result {ok ok}

test hold-x1-missing {an unheld PMOS gate spoils the forced start} -body {
    spoiled x1_missing {v\(xdut\.xamp\.x1\)=\{vstart\}} {}
} -result {ok ok}

test hold-supply-low {a forced start from a supply at 0 V is refused by the stand-in} -body {
    spoiled supply_low {^Vdd\s.*$} {Vdd    vdd   0     pwl(0 0 1u {vdd})}
} -result {ok ok}

# ---- refused runs ----------------------------------------------------------

test run-dead {a Vref at 0 V leaves the band undefined and fails} -body {
    failure { startup dead dead.spice }
} -result {dead: ngspice says Error: argument out of range for divide}

test run-no-nets {a bandgap without the probed nets fails} -body {
    failure { startup no_nets no_nets.spice }
} -match glob -result {no_nets: ngspice says Error on line * or its substitute:}

# The hold of the pull-up gate names a start-up net, and ngspice refuses an
# .ic whose level is an expression on a net that does not exist, so the
# deck stops there, before the sense VCE is read.
test run-no-start {a bandgap without the start-up instance fails} -body {
    set message [failure { startup no_start no_start.spice }]
    set log [read_text [file join $folder no_start ngspice.log]]
    list $message [regexp {substitute:\n\s*\.ic [^\n]*v\(xdut\.xstart\.gpu\)[^\n]*\n\s*Error: \.ic syntax error} $log]
} -match glob -result {{no_start: ngspice says Error on line * or its substitute:} 1}

test run-garbled {a stand-in with an unfinished source line fails} -body {
    # ngspice reads the unfinished pwl as a flat 1 uV, which never crosses
    # the band
    failure { startup garbled garbled.spice }
} -result {garbled: ngspice says Error: measure  t_band  when(WHEN) : out of interval}

test run-missing {a stand-in that does not exist fails} -body {
    failure { startup missing absent.spice }
} -match glob -result {missing: ngspice says Error: Could not find include file */tests/cases/bandgap/startup/absent.spice}

# ---- R1 unit count ---------------------------------------------------------

# the value of the deck's r1_units, "" when it has none
proc deck_r1_units {} {
    global deck
    if {![regexp -line {^\.param\s+r1_units\s*=\s*(\d+)\s*$} [read_text $deck] -> count]} {
        return ""
    }
    return $count
}

test r1-units-deck {the deck's R1 copy has the unit count of bandgap_values} -body {
    expr {[deck_r1_units] == $bandgap_values::r1_units}
} -result 1

test r1-units-standin {the stand-in R1 chain has the deck's unit count} -body {
    set text [read_text [file join $standins parts.spice]]
    set units [regexp -all -line {^XR1_\d+\s.*\mrppd\M} $text]
    expr {$units > 0 && $units == [deck_r1_units]}
} -result 1

cleanupTests
