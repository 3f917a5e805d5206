# ----------------------------------------------------------------------------
# ring_sizes.test     ring check on other sizes of both cells
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set sizes   [file join $cases sizes]
set tclsh   [info nameofexecutable]
set typer   [file join $root cells npn_array.tcl]
set box     [dict get [guard_ring::params] inner]

# ---- helpers ---------------------------------------------------------------

# Exit code and output of one Magic run of the driver. Magic runs inside the
# folder because it leaves files in its working directory. A build takes
# about 2 s, so a run still going after 120 s is stopped and fails (exit
# code 124) rather than holding up the suite.
proc magic_run {folder cell params} {
    global magicrc root
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec env PDK=ihp-sg13g2 COBRIL_CELL=$cell COBRIL_OUT=$folder \
                COBRIL_PARAMS=$params \
                timeout 120 magic -dnull -noconsole -rcfile $magicrc \
                [file join $root layout run.tcl] 2>@1
        } output options]
    } finally {
        cd $here
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "magic cannot start: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc error_lines {output} {
    return [lsearch -all -inline [split $output \n] {error:*}]
}

# GDS of one variant, built once per run. A failed build is not retried, so
# every test of the variant fails with the same error lines.
proc variant {name cell params} {
    global sizes built refused
    if {[info exists built($name)]} {
        return $built($name)
    }
    if {[info exists refused($name)]} {
        error $refused($name)
    }
    set folder [file join $sizes $name]
    set gds [file join $folder $cell.gds]
    file delete $gds
    lassign [magic_run $folder $cell $params] status output
    set errors [error_lines $output]
    if {$status != 0 || ![file exists $gds] || [file size $gds] == 0} {
        if {$errors eq ""} {
            set errors [lrange [split $output \n] end-5 end]
        }
        set refused($name) "building $name ($cell $params) failed with exit code\
            $status:\n[join $errors \n]"
        error $refused($name)
    }
    set built($name) $gds
    return $gds
}

# npn_array netlist typed into the folder of a variant
proc schematic {name args} {
    global sizes tclsh typer
    set path [file join $sizes $name npn_array.spice]
    file mkdir [file dirname $path]
    exec $tclsh $typer {*}$args > $path
    return $path
}

proc ring_run {gds cell schematic args} {
    global root
    return [run_python [file join $root check rings.py] $gds $cell vss $schematic {*}$args]
}

# exit status and last line of the ring check
proc ring_check {gds cell schematic args} {
    lassign [ring_run $gds $cell $schematic {*}$args] status output
    return [list $status [lindex [split $output \n] end]]
}

proc ring_outline {gds cell schematic args} {
    lassign [ring_run $gds $cell $schematic {*}$args] status output
    if {![regexp -line {^ring 1: tie loop ([^,]*), hole ([^,]*),} $output -> outer hole]} {
        return [list $status [lindex [split $output \n] end]]
    }
    return [list $outer $hole]
}

# instances of a netlist: all, Q1 on q1, Q2 on q2, dummies on vss, with m=
proc netlist_counts {path} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set devices [lsearch -all -inline -regexp $lines {^X\S+\s.*npn13G2}]
    return [list [llength $devices] \
        [llength [lsearch -all -regexp $devices {^XQ1_\S+\s+q1\s+q1\s+vss\s+vss\s}]] \
        [llength [lsearch -all -regexp $devices {^XQ2_\S+\s+q2\s+q2\s+vss\s+vss\s}]] \
        [llength [lsearch -all -regexp $devices {^XD\S+\s+vss\s+vss\s+vss\s+vss\s}]] \
        [llength [lsearch -all -regexp $devices {\sm\s*=}]]]
}

set guard_spice [file join $root cells guard_ring.spice]
set array_spice [file join $root cells npn_array.spice]

# ---- guard ring ------------------------------------------------------------

test sizes-guard-thin {a 0.6 um guard ring passes} -body {
    ring_check [variant guard_thin guard_ring {width 0.6}] guard_ring $guard_spice {*}$box
} -result {0 {rings: PASS guard_ring vss}}

test sizes-guard-wide {a 5.0 um guard ring passes} -body {
    ring_check [variant guard_wide guard_ring {width 5.0}] guard_ring $guard_spice {*}$box
} -result {0 {rings: PASS guard_ring vss}}

test sizes-guard-offset {a 0.6 um guard ring around an offset box passes} -body {
    set gds [variant guard_offset guard_ring {width 0.6 inner {2 3 14 9}}]
    ring_check $gds guard_ring $guard_spice 2 3 14 9
} -result {0 {rings: PASS guard_ring vss}}

test sizes-guard-outlines {each ring has the width and box it was built with} -body {
    list [ring_outline [variant guard_thin guard_ring {width 0.6}] \
              guard_ring $guard_spice {*}$box] \
         [ring_outline [variant guard_wide guard_ring {width 5.0}] \
              guard_ring $guard_spice {*}$box] \
         [ring_outline [variant guard_offset guard_ring {width 0.6 inner {2 3 14 9}}] \
              guard_ring $guard_spice 2 3 14 9]
} -result {{{-0.600 -0.600 10.600 10.600} {0.000 0.000 10.000 10.000}} {{-5.000 -5.000 15.000 15.000} {0.000 0.000 10.000 10.000}} {{1.400 2.400 14.600 9.600} {2.000 3.000 14.000 9.000}}}

# ---- npn array -------------------------------------------------------------

test sizes-array-thin {the array in a 0.6 um ring passes} -body {
    ring_check [variant array_thin npn_array {ring 0.6}] npn_array $array_spice
} -result {0 {rings: PASS npn_array vss}}

test sizes-array-wide {the array in a 5.0 um ring passes} -body {
    ring_check [variant array_wide npn_array {ring 5.0}] npn_array $array_spice
} -result {0 {rings: PASS npn_array vss}}

test sizes-array-core2 {a 2 x 2 core with two Q1 passes} -body {
    set gds [variant array_core2 npn_array {core 2 q1 2}]
    ring_check $gds npn_array [schematic array_core2 core 2 q1 2]
} -result {0 {rings: PASS npn_array vss}}

test sizes-array-core8 {an 8 x 8 core with four Q1 passes} -body {
    set gds [variant array_core8 npn_array {core 8 q1 4}]
    ring_check $gds npn_array [schematic array_core8 core 8 q1 4]
} -result {0 {rings: PASS npn_array vss}}

test sizes-array-core12 {a 12 x 12 core with sixteen Q1 passes} -body {
    set gds [variant array_core12 npn_array {core 12 q1 16}]
    ring_check $gds npn_array [schematic array_core12 core 12 q1 16]
} -result {0 {rings: PASS npn_array vss}}

test sizes-array-core12-devices {the ring of the 12 x 12 core encloses all 196 devices} -body {
    set gds [variant array_core12 npn_array {core 12 q1 16}]
    lassign [ring_run $gds npn_array [schematic array_core12 core 12 q1 16]] status output
    list $status [lsearch -all -inline [split $output \n] {devices:*}] \
        [lsearch -all -inline [split $output \n] {ring 1: encloses*}]
} -result {0 {{devices: 196 npn13G2 emitters and 0 MOS gates found by layers, 196 inside a ring}} {{ring 1: encloses 196 devices}}}

test sizes-array-core12-q16-schematic {the 12 x 12 core fails against the 6 x 6 schematic} -body {
    ring_check [variant array_core12 npn_array {core 12 q1 16}] npn_array $array_spice
} -result {1 {rings: FAIL npn_array vss: the layout holds 196 npn13G2 emitters, schematic npn_array holds 64}}

test sizes-array-core5 {a 5 x 5 core with three Q1 in one column passes} -body {
    set gds [variant array_core5 npn_array {core 5 q1 3}]
    ring_check $gds npn_array [schematic array_core5 core 5 q1 3]
} -result {0 {rings: PASS npn_array vss}}

test sizes-array-core18 {an 18 x 18 core with 36 Q1 passes} -body {
    set gds [variant array_core18 npn_array {core 18 q1 36}]
    ring_check $gds npn_array [schematic array_core18 core 18 q1 36]
} -result {0 {rings: PASS npn_array vss}}

test sizes-array-core18-devices {the ring of the 18 x 18 core encloses all 400 devices} -body {
    set gds [variant array_core18 npn_array {core 18 q1 36}]
    lassign [ring_run $gds npn_array [schematic array_core18 core 18 q1 36]] status output
    list $status [lsearch -all -inline [split $output \n] {devices:*}] \
        [lsearch -all -inline [split $output \n] {ring 1: encloses*}]
} -result {0 {{devices: 400 npn13G2 emitters and 0 MOS gates found by layers, 400 inside a ring}} {{ring 1: encloses 400 devices}}}

test sizes-array-core18-q16-schematic {the 18 x 18 core fails against the 12 x 12 schematic} -body {
    ring_check [variant array_core18 npn_array {core 18 q1 36}] npn_array \
        [schematic array_core12 core 12 q1 16]
} -result {1 {rings: FAIL npn_array vss: the layout holds 400 npn13G2 emitters, schematic npn_array holds 196}}

test sizes-array-core12-q36-schematic {the 12 x 12 core fails against the 18 x 18 schematic} -body {
    ring_check [variant array_core12 npn_array {core 12 q1 16}] npn_array \
        [schematic array_core18 core 18 q1 36]
} -result {1 {rings: FAIL npn_array vss: the layout holds 196 npn13G2 emitters, schematic npn_array holds 400}}

# The hole is the outline of every kit cell plus 0.40 um, so it follows the
# core size and the ring width adds on every side.
test sizes-array-outlines {each array ring has the width and core it was built with} -body {
    list [ring_outline [variant array_thin npn_array {ring 0.6}] npn_array $array_spice] \
         [ring_outline [variant array_wide npn_array {ring 5.0}] npn_array $array_spice] \
         [ring_outline [variant array_core2 npn_array {core 2 q1 2}] \
              npn_array [schematic array_core2 core 2 q1 2]] \
         [ring_outline [variant array_core8 npn_array {core 8 q1 4}] \
              npn_array [schematic array_core8 core 8 q1 4]]
} -result {{{-4.350 -4.330 51.250 54.550} {-3.750 -3.730 50.650 53.950}} {{-8.750 -8.730 55.650 58.950} {-3.750 -3.730 50.650 53.950}} {{-4.750 -4.730 24.850 26.510} {-3.750 -3.730 23.850 25.510}} {{-4.750 -4.730 65.050 69.170} {-3.750 -3.730 64.050 68.170}}}

test sizes-array-core12-outline {the 12 x 12 ring follows its core} -body {
    ring_outline [variant array_core12 npn_array {core 12 q1 16}] \
        npn_array [schematic array_core12 core 12 q1 16]
} -result {{-4.750 -4.730 91.850 97.610} {-3.750 -3.730 90.850 96.610}}

test sizes-array-core18-outline {the 18 x 18 ring follows its core} -body {
    ring_outline [variant array_core18 npn_array {core 18 q1 36}] \
        npn_array [schematic array_core18 core 18 q1 36]
} -result {{-4.750 -4.730 132.050 140.270} {-3.750 -3.730 131.050 139.270}}

# ---- typed netlists --------------------------------------------------------

test sizes-netlist-counts {typed netlists hold (core + 2)^2 instances and no m=} -body {
    list [netlist_counts [schematic array_core2 core 2 q1 2]] \
         [netlist_counts [schematic array_core8 core 8 q1 4]]
} -result {{16 2 2 12 0} {100 4 60 36 0}}

test sizes-netlist-core12 {the typed 12 x 12 netlist holds 196 instances and no m=} -body {
    netlist_counts [schematic array_core12 core 12 q1 16]
} -result {196 16 128 52 0}

test sizes-netlist-q16 {the committed q16 netlist is the one typed for core 12 q1 16} -body {
    set committed [file join $root cells q16 npn_array.spice]
    list [netlist_counts $committed] \
        [string equal [read_text $committed] \
            [read_text [schematic array_core12 core 12 q1 16]]]
} -result {{196 16 128 52 0} 1}

test sizes-netlist-core18 {the typed 18 x 18 netlist holds 400 instances and no m=} -body {
    netlist_counts [schematic array_core18 core 18 q1 36]
} -result {400 36 288 76 0}

test sizes-netlist-q36 {the committed q36 netlist is the one typed for core 18 q1 36} -body {
    set committed [file join $root cells q36 npn_array.spice]
    list [netlist_counts $committed] \
        [string equal [read_text $committed] \
            [read_text [schematic array_core18 core 18 q1 36]]]
} -result {{400 36 288 76 0} 1}

# ---- parameters ------------------------------------------------------------

test sizes-params-magic {COBRIL_PARAMS reaches the generator in Magic} -body {
    lassign [magic_run [file join $sizes bad_ring] npn_array {ring 0.595}] status output
    list $status [error_lines $output]
} -result {1 {{error: npn_array: ring must lie between 0.6 and 5.0 um, got 0.595}}}

# A core of 13 is now in range, so the refusal comes from the map.
test sizes-params-core13 {Magic refuses a core of 13 with an even Q1 count} -body {
    lassign [magic_run [file join $sizes bad_core] npn_array {core 13 q1 16}] status output
    list $status [error_lines $output]
} -result {1 {{error: npn_array: q1 = 16 cannot be placed in mirrored pairs in a 13 x 13 core}}}

test sizes-params-core19 {Magic refuses a core of 19} -body {
    lassign [magic_run [file join $sizes bad_core19] npn_array {core 19 q1 37}] status output
    list $status [error_lines $output]
} -result {1 {{error: npn_array: core must lie between 2 and 18, got 19}}}

test sizes-params-netlist-core19 {the netlist generator refuses a core of 19} -body {
    set folder [file join $sizes bad_core19]
    file mkdir $folder
    set status [catch {exec $tclsh $typer core 19 q1 37 2>@1} output options]
    list $status [lindex [dict get $options -errorcode] 0] \
        [lindex [split $output \n] 0]
} -result {1 CHILDSTATUS {error: npn_array: core must lie between 2 and 18, got 19}}

test sizes-params-netlist {the netlist generator refuses an unplaceable Q1 count} -body {
    set folder [file join $sizes bad_q1]
    set out [file join $folder npn_array.spice]
    set errors [file join $folder stderr]
    file mkdir $folder
    catch {exec $tclsh $typer core 5 q1 2 > $out 2> $errors} message options
    set code [dict get $options -errorcode]
    set typed [lmap path [list $out $errors] {
        set file [open $path]
        set text [string trim [read $file]]
        close $file
        set text
    }]
    list [lindex $code 0] [lindex $code 2] {*}$typed
} -result {CHILDSTATUS 1 {} {error: npn_array: q1 = 2 cannot be placed in mirrored pairs in a 5 x 5 core}}

cleanupTests
