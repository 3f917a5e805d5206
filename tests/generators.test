# ----------------------------------------------------------------------------
# generators.test     Magic driver and the generated npn_array netlist
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# exit code and error lines of one Magic run of the driver
proc drive {cell kit} {
    set folder [file join $::build tests drive]
    file mkdir $folder
    set status [catch {
        exec -ignorestderr env COBRIL_CELL=$cell COBRIL_OUT=$folder PDK=$kit \
            magic -dnull -noconsole -rcfile $::magicrc \
            [file join $::root layout run.tcl] 2>@1
    } output]
    set errors [lsearch -all -inline [split $output \n] {error:*}]
    return [list $status $errors]
}

# ---- Magic driver ----------------------------------------------------------

test drive-nokit {a kit that is not on this machine stops the build} -body {
    drive npn_array nokit
} -result {1 {{error: npn_array: kit 'nokit' is not supported: the library is drawn for ihp-sg13g2 only}}}

test drive-no-cell {a cell with no generator stops the build} -body {
    lassign [drive nocell ihp-sg13g2] status errors
    list $status [string match {error: nocell: couldn't read file*} [lindex $errors 0]]
} -result {1 1}

# ---- generated netlist -----------------------------------------------------

set netlist [file join $root cells npn_array.spice]

test netlist-counts {64 instances: 4 on q1, 32 on q2, 28 dummies on vss} -body {
    set file [open $netlist]
    set lines [split [read $file] \n]
    close $file
    set devices [lsearch -all -inline -regexp $lines {^X\S+\s.*npn13G2}]
    list [llength $devices] \
        [llength [lsearch -all -regexp $devices {^XQ1_\S+\s+q1\s+q1\s+vss\s+vss\s}]] \
        [llength [lsearch -all -regexp $devices {^XQ2_\S+\s+q2\s+q2\s+vss\s+vss\s}]] \
        [llength [lsearch -all -regexp $devices {^XD\S+\s+vss\s+vss\s+vss\s+vss\s}]] \
        [llength [lsearch -all -regexp $devices {\sm\s*=}]]
} -result {64 4 32 28 0}

cleanupTests
