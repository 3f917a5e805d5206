# ----------------------------------------------------------------------------
# bandgap_tempco.test     tempco sweep seeded from the power-up state
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder   [file join $cases tempco]
set standins [file join $root tests cases bandgap]
set script   [file join $root bench bandgap tempco.tcl]
set deck     [file join $root bench bandgap tempco.sp]
file delete -force $folder
file mkdir $folder

source $script

# Runs the tempco script in build/tests/tempco/name as signoff would and
# returns its exit status, figures and error text.
proc probe {name netlist args} {
    global env folder script
    set dir [file join $folder $name]
    file mkdir $dir
    set header [file join $dir header.spice]
    write_text $header "* stand-in corner\n.temp 27\n.param vdd=3.3\n"
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $dir SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST $netlist]
    set status [catch {
        exec [info nameofexecutable] $script {*}$args 2> [file join $dir stderr.txt]
    } output]
    array unset env SIGNOFF_*
    array set env $saved
    regsub {\n?child process exited abnormally$} $output {} output
    set figures [dict create]
    foreach {figure value} [printed $output] {
        dict set figures $figure $value
    }
    set errors [string map [list $dir/ {}] \
        [string trim [read_text [file join $dir stderr.txt]]]]
    return [dict create status $status figures $figures errors $errors dir $dir]
}

# ---- nodes -----------------------------------------------------------------

set nested [netlist::parse [join {
    ".subckt inner a b"
    "R1 a b 1k"
    ".ends"
    ".subckt bandgap vdd vss vref"
    "Xi vref mid inner"
    "R2 mid vss 1k"
    "R3 vdd vref 1k"
    ".ends"
} \n]]

test nodes-mapped {ports take their bench nets, vss is left out, inner nets get paths} -body {
    tempco::nodes $nested bandgap
} -result {vdd vref xdut.mid}

test nodes-inner {a net inside an instance takes the instance path} -body {
    set deeper [netlist::parse [join {
        ".subckt inner a b"
        "R1 a c 1k"
        "R2 c b 1k"
        ".ends"
        ".subckt bandgap vdd vss vref"
        "Xi vref vss inner"
        ".ends"
    } \n]]
    tempco::nodes $deeper bandgap
} -result {vref xdut.xi.c}

# ---- deck ------------------------------------------------------------------

test deck-parts {the tempco deck sweeps from -40 C and its .param line gives way} -body {
    lassign [tempco::deck_parts $deck] body control start
    list $start [regexp {\.param} $body] [lindex $control 0] [lindex $control end]
} -result {-40 0 .control .endc}

test deck-no-control {a deck without .control fails} -body {
    set path [file join $folder no_control.sp]
    write_text $path "* title\nVdd vdd 0 3.3\n.end\n"
    failure_here { tempco::deck_parts $path }
} -result {no_control.sp holds no .control block}

test deck-two-sweeps {a deck with two dc temp sweeps fails} -body {
    set path [file join $folder two_sweeps.sp]
    write_text $path "* title\n.control\ndc temp -40 125 5\ndc temp 0 50 5\n.endc\n"
    failure_here { tempco::deck_parts $path }
} -result {two_sweeps.sp holds 2 dc temp sweeps, not one}

test deck-bad-start {a sweep that starts at no number fails} -body {
    set path [file join $folder bad_start.sp]
    write_text $path "* title\n.control\ndc temp cold 125 5\n.endc\n"
    failure_here { tempco::deck_parts $path }
} -result {bad_start.sp: the dc temp sweep starts at cold, which is no temperature}

# ---- seed and start --------------------------------------------------------

test seed-missing-node {a node that the seed run did not print fails} -body {
    set path [file join $folder seed_missing.dat]
    write_text $path "v(vref) = 1.2\n"
    failure_here { tempco::read_seed $path {vref xdut.mid} }
} -result {the seed run printed no voltage of xdut.mid}

test seed-garbled {a seed value that is no number fails} -body {
    set path [file join $folder seed_garbled.dat]
    write_text $path "v(vref) = nan\n"
    failure_here { tempco::read_seed $path {vref} }
} -result {the seed run printed nan for vref, which is no voltage}

test seed-read {seed values are read by node} -body {
    set path [file join $folder seed_read.dat]
    write_text $path "v(vref) = 1.2\nv(xdut.mid) = 6.000000000e-01\n"
    tempco::read_seed $path {vref xdut.mid}
} -result {vref 1.2 xdut.mid 6.000000000e-01}

test start-inside {a sweep that starts 0.05 mV from the seed passes, either side} -body {
    tempco::check_start 1.20000 1.20005 1e-4
    tempco::check_start 1.20005 1.20000 1e-4
} -result {}

test start-apart-above {a sweep that starts 0.2 mV above the seed fails} -body {
    failure { tempco::check_start 1.20000 1.20020 1e-4 }
} -result {the sweep starts at 1.200200 V and the seed at 1.200000 V, more than 0.0001 V apart}

test start-apart-below {a sweep that starts 0.2 mV below the seed fails} -body {
    failure { tempco::check_start 1.20020 1.20000 1e-4 }
} -result {the sweep starts at 1.200000 V and the seed at 1.200200 V, more than 0.0001 V apart}

# ---- runs ------------------------------------------------------------------

# The rising stand-in gives the figures of the tempco deck run alone
# (tempco-rising in bandgap_benches.test): 34 points from 1.19933 to
# 1.20098 V and 8.33226 ppm/K. The seed is taken at -40 C, where Vref is
# 1.2 - 67e-5 = 1.19933 V, not at the header's 27 C.
test run-rising {the seeded sweep of the rising stand-in gives the deck's figures} -body {
    set run [probe rising [file join $standins rising.spice]]
    if {[dict get $run status] != 0} {
        return [dict get $run errors]
    }
    dict with run figures {}
    set seed [tempco::read_seed [file join [dict get $run dir] seed seed.dat] vref]
    list [expr {$count == 34}] [near $vmin 1.19933 1e-6] [near $vmax 1.20098 1e-6] \
        [near_relative $tc_ppm 8.33226 1e-3] [near [dict get $seed vref] 1.19933 1e-6]
} -result {1 ok ok ok ok}

test run-missing-netlist {a netlist that does not exist fails} -body {
    dict get [probe missing [file join $standins absent.spice]] errors
} -match glob -result {tempco: no netlist at */absent.spice}

test run-unknown-option {an unknown option fails} -body {
    dict get [probe option [file join $standins rising.spice] -step 5] errors
} -result {tempco: unknown option -step (options: -cell, -deck, -tolerance)}

test run-no-vref {a cell without a vref port fails} -body {
    set path [file join $folder no_vref.spice]
    write_text $path ".subckt bandgap vdd vss out\nR1 vdd out 1k\nR2 out vss 1k\n.ends\n"
    dict get [probe no_vref $path] errors
} -result {tempco: subckt bandgap has no port vref}

cleanupTests
