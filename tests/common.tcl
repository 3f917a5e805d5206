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

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# Runs a deck in its own folder beside a copy of the kit's .spiceinit and
# returns the figures printed as "name = number". Fails on a non-zero exit,
# on any Error line and when one of the figures is missing.
proc spice_run {name dir text figures} {
    global pdk_root
    file delete -force $dir
    file mkdir $dir

    set kit_init [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $kit_init]} {
        error "no ngspice set-up of the kit at $kit_init"
    }
    file copy $kit_init [file join $dir .spiceinit]
    set channel [open [file join $dir .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    write_text [file join $dir run.sp] $text

    set previous [pwd]
    cd $dir
    set failed [catch {exec env PDK=ihp-sg13g2 PDK_ROOT=$pdk_root \
        ngspice -b run.sp >& ngspice.log} message options]
    cd $previous
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$name: ngspice cannot start: $message"
        }
        set status [lindex $code 2]
    }

    set channel [open [file join $dir ngspice.log]]
    set output [read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[string match -nocase error* [string trim $line]]} {
            error "$name: ngspice says [string trim $line]"
        }
    }
    if {$status != 0} {
        error "$name: ngspice exited with status $status"
    }

    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set values [dict create]
    foreach {- figure value} [regexp -all -inline -line \
            "^\\s*(\\w+)\\s*=\\s*($number)\\s*\$" $output] {
        dict set values $figure $value
    }
    foreach figure $figures {
        if {![dict exists $values $figure]} {
            error "$name: no figure $figure in the output"
        }
    }
    return $values
}
