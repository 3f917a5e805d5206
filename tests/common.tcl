# ----------------------------------------------------------------------------
# common.tcl     paths and helpers shared by the test files
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]
source [file join $root layout lib.tcl]
source [file join $root layout guard_ring.tcl]
source [file join $root layout npn_array.tcl]

# error text of a script, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# error text of a script, without the test's own folder
proc failure_here {script} {
    global folder
    return [string map [list $folder/ {}] [uplevel 1 [list failure $script]]]
}

proc count_of {rows kind} {
    return [lindex [npn_array::centroid $rows $kind] 0]
}

# ---- built layouts ---------------------------------------------------------

set python_exe [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set cases      [file join $build tests]
set guard      [file join $build gds guard_ring.gds]
set array      [file join $build gds npn_array.gds]
file mkdir $cases

# exit status and output of a Python script, -1 when it cannot start
proc run_python {args} {
    global python_exe
    if {[catch {exec $python_exe {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list -1 $output]
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc plant {source name mode args} {
    global root cases
    set target [file join $cases $name.gds]
    file delete $target
    lassign [run_python [file join $root tests cases plant_ring.py] \
        $source $target $mode {*}$args] status output
    if {$status != 0} {
        error "planting $name failed: $output"
    }
    return $target
}

# ---- ngspice runs ----------------------------------------------------------

source [file join $root design spice_lib.tcl]
source [file join $root design review tc_lib.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# "ok" when value is within tolerance of expected, else both numbers
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

proc near_relative {value expected relative} {
    return [near $value $expected [expr {abs($expected) * $relative}]]
}

# a deck's lines after its title line
proc deck_body {path} {
    return [join [lrange [split [read_text $path] \n] 1 end] \n]
}

# Runs a deck through spice::run and returns the figures printed as
# "name = number". Fails on a failed run, on any Error line and when one of
# the figures is missing, because ngspice exits cleanly after some of its
# errors. The first Error line names the cause better than the exit status.
# Every "name = number" line of ngspice output, as a flat list of figure
# and value in the order printed.
proc printed {output} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set pairs {}
    foreach {- figure value} [regexp -all -inline -line \
            "^\\s*(\\w+)\\s*=\\s*($number)\\s*\$" $output] {
        lappend pairs $figure $value
    }
    return $pairs
}

proc spice_run {name dir text figures} {
    spice::setup
    set failed [catch {spice::run $dir $name $text {}} message]
    set output [read_text [file join $dir ngspice.log]]
    foreach line [split $output \n] {
        if {[string match -nocase error* [string trim $line]]} {
            error "$name: ngspice says [string trim $line]"
        }
    }
    if {$failed} {
        error $message
    }

    set values [dict create]
    foreach {figure value} [printed $output] {
        dict set values $figure $value
    }
    foreach figure $figures {
        if {![dict exists $values $figure]} {
            error "$name: no figure $figure in the output"
        }
    }
    return $values
}
