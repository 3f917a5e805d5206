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

proc count_of {rows kind} {
    return [lindex [npn_array::centroid $rows $kind] 0]
}
