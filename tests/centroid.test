# ----------------------------------------------------------------------------
# centroid.test     common centroid check on built and planted arrays
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set resistors [file join $build gds rppd_array.gds]
set q16_array [file join $build gds q16 npn_array.gds]
set q36_array [file join $build gds q36 npn_array.gds]
set magicrc   [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# ---- helpers ---------------------------------------------------------------

proc centroid_run {gds cell} {
    global root
    return [run_python [file join $root check centroid.py] $gds $cell]
}

# exit status and last line of the check
proc centroid {gds cell} {
    lassign [centroid_run $gds $cell] status output
    return [list $status [lindex [split $output \n] end]]
}

# group lines as {name units chains x y}, in the order printed
proc groups {output} {
    set found {}
    foreach {- name units chains x y} [regexp -all -line -inline \
            {^\S+ (\S+): (\d+) units?(?: in (\d+) chains?)?, centroid (\S+) (\S+)$} $output] {
        lappend found [list $name $units $chains $x $y]
    }
    return $found
}

# pair lines as {first second units dx dy error_x error_y}
proc pairs {output} {
    set found {}
    foreach {- first second units dx dy ex ey} [regexp -all -line -inline \
            {^\S+ (\S+) to (\S+): units (\S+), offset (\S+) (\S+) um, ratio error (\S+) % in x and (\S+) % in y$} \
            $output] {
        lappend found [list $first $second $units $dx $dy $ex $ey]
    }
    return $found
}

proc plant_units {source name mode args} {
    global root cases
    set target [file join $cases centroid $name.gds]
    file delete $target
    lassign [run_python [file join $root tests cases centroid plant_centroid.py] \
        $source $target $mode {*}$args] status output
    if {$status != 0} {
        error "planting $name failed: $output"
    }
    return $target
}

proc build_resistors {name params} {
    global build magicrc root
    set folder [file join $build tests centroid $name]
    set gds [file join $folder rppd_array.gds]
    file mkdir $folder
    file delete $gds
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec env PDK=ihp-sg13g2 COBRIL_CELL=rppd_array COBRIL_OUT=$folder \
                COBRIL_PARAMS=$params \
                timeout 120 magic -dnull -noconsole -rcfile $magicrc \
                [file join $root layout run.tcl] 2>@1
        } output]
    } finally {
        cd $here
    }
    if {$status || ![file exists $gds]} {
        error "building rppd_array ($params) failed:\
            [lsearch -all -inline [split $output \n] {error:*}]"
    }

    # the build adds EXTBlock after Magic, as the Makefile does
    lassign [run_python [file join $root layout extblock.py] $gds] status output
    if {$status != 0} {
        error "adding EXTBlock to rppd_array ($params) failed: $output"
    }
    return $gds
}

# ---- built arrays ----------------------------------------------------------

test centroid-npn-array {Q1 and Q2 of the npn array share their centroid} -body {
    lassign [centroid_run $array npn_array] status output
    list $status [regexp -line -inline {^npn13G2: .*$} $output] [groups $output] \
        [lindex [split $output \n] end]
} -result {0 {{npn13G2: 64 units found by layers, 28 dummies dropped}} {{q1 4 {} 23.450 24.885} {q2 32 {} 23.450 24.885}} {centroid: PASS npn_array}}

test centroid-q16-q36 {the q16 and q36 arrays pass} -body {
    list [centroid $q16_array npn_array] [centroid $q36_array npn_array]
} -result {{0 {centroid: PASS npn_array}} {0 {centroid: PASS npn_array}}}

test centroid-rppd-array {the two series chains of the resistor array share their centroid} -body {
    lassign [centroid_run $resistors rppd_array] status output
    set found [groups $output]
    list $status [regexp -line -inline {^rppd: .*$} $output] \
        [lmap group $found {lrange $group 0 2}] \
        [expr {[lrange [lindex $found 0] 3 4] eq [lrange [lindex $found 1] 3 4]}] \
        [lindex [split $output \n] end]
} -result {0 {{rppd: 20 units found by layers, 4 dummies dropped}} {{a_n/a_p 8 1} {b_n/b_p 8 1}} 1 {centroid: PASS rppd_array}}

test centroid-rppd-parallel {parallel units are grouped by their pair of head nets} -body {
    set gds [build_resistors parallel {groups {{a 4 parallel} {b 4 parallel}} rows 2}]
    lassign [centroid_run $gds rppd_array] status output
    list $status [lmap group [groups $output] {lrange $group 0 2}] \
        [lindex [split $output \n] end]
} -result {0 {{a_n/a_p 4 4} {b_n/b_p 4 4}} {centroid: PASS rppd_array}}

# ---- gradient --------------------------------------------------------------

# Core places of the default array sit at 6.7 um by 7.11 um pitches, with
# Q1 in columns and rows 3 and 4, so both groups have their centroid at
# 23.45 24.885. Q1 in column 3, row 3 trades places with the Q2 below it,
# so Q1 moves down by a quarter of 7.11 um and Q2 up by a 32nd.
test centroid-permuted {an npn array with one Q1 and one Q2 traded fails, by hand} -body {
    lassign [npn_array::origin 3 3] x1 y1
    lassign [npn_array::origin 2 3] x2 y2
    set gds [plant $array centroid_swap swap $x1 $y1 $x2 $y2]
    lassign [centroid_run $gds npn_array] status output
    set q1 [expr {24.885 - 7.11 / 4}]
    set q2 [expr {24.885 + 7.11 / 32}]
    set error [expr {100.0 * ((1 + 1e-3 * $q1) / (1 + 1e-3 * $q2) - 1)}]
    lassign [groups $output] first second
    lassign [lindex [pairs $output] 0] - - units dx dy ex ey
    list $status [regexp -line {^gradient: 0.001 per um} $output] \
        [near [lindex $first 4] $q1 0.0005] [near [lindex $second 4] $q2 0.0005] \
        [near $dy [expr {$q2 - $q1}] 0.0005] $units $dx $ex [near $ey $error 2e-6] \
        [lindex [split $output \n] end]
} -result {1 1 ok ok ok 4:32 0.000 +0.000000 ok {centroid: FAIL npn_array: q1 and q2 differ in centroid by 0.000 um in x and 2.000 um in y}}

# ---- tolerance -------------------------------------------------------------

# Every Q1 unit moves, so the Q1 centroid moves by the full step.
test centroid-npn-x-5nm {Q1 moved by one 5 nm grid step in x passes} -body {
    centroid [plant_units $array npn_x5 shift_net q1 0.005 0] npn_array
} -result {0 {centroid: PASS npn_array}}

test centroid-npn-x-10nm {Q1 moved by 10 nm in x fails, its ratio error by hand} -body {
    lassign [centroid_run [plant_units $array npn_x10 shift_net q1 0.010 0] npn_array] \
        status output
    set error [expr {100.0 * ((1 + 1e-3 * 23.46) / (1 + 1e-3 * 23.45) - 1)}]
    lassign [lindex [pairs $output] 0] - - - dx dy ex ey
    list $status $dx $dy [near $ex $error 2e-6] $ey [lindex [split $output \n] end]
} -result {1 -0.010 0.000 ok +0.000000 {centroid: FAIL npn_array: q1 and q2 differ in centroid by 0.010 um in x and 0.000 um in y}}

test centroid-npn-y-5nm {Q1 moved by one 5 nm grid step down passes} -body {
    centroid [plant_units $array npn_y5 shift_net q1 0 -0.005] npn_array
} -result {0 {centroid: PASS npn_array}}

test centroid-npn-y-10nm {Q1 moved by 10 nm down fails} -body {
    centroid [plant_units $array npn_y10 shift_net q1 0 -0.010] npn_array
} -result {1 {centroid: FAIL npn_array: q1 and q2 differ in centroid by 0.000 um in x and 0.010 um in y}}

# Only the first unit of a chain is on its port, so it moves eight times
# the step of the chain's centroid. It moves in x only, because its heads
# overlap their Metal1 stubs by 25 nm in y.
test centroid-rppd-x-5nm {a chain's centroid moved by 5 nm in x passes} -body {
    centroid [plant_units $resistors rppd_x5 shift_net a_p 0.040 0] rppd_array
} -result {0 {centroid: PASS rppd_array}}

test centroid-rppd-x-10nm {a chain's centroid moved by 10 nm in x fails} -body {
    centroid [plant_units $resistors rppd_x10 shift_net a_p 0.080 0] rppd_array
} -result {1 {centroid: FAIL rppd_array: a_n/a_p and b_n/b_p differ in centroid by 0.010 um in x and 0.000 um in y}}

test centroid-parallel-10nm {parallel units moved by 10 nm in x fail} -body {
    set gds [build_resistors parallel {groups {{a 4 parallel} {b 4 parallel}} rows 2}]
    centroid [plant_units $gds parallel_x10 shift_net b_p -0.010 0] rppd_array
} -result {1 {centroid: FAIL rppd_array: a_n/a_p and b_n/b_p differ in centroid by 0.010 um in x and 0.000 um in y}}

# ---- order -----------------------------------------------------------------

# The labels q1 and q2 trade places, so the moved group of four sorts last.
test centroid-order {groups of 4 and 32 units give one verdict in both orders} -body {
    set moved [plant_units $array order_a shift_net q1 0.010 0]
    set renamed [plant_units $moved order_b swap_labels q1 q2]
    set found {}
    foreach gds [list $moved $renamed] {
        lassign [centroid_run $gds npn_array] status output
        lassign [lindex [pairs $output] 0] first second units dx
        lappend found [list $status $units $dx [lindex [split $output \n] end]]
    }
    set found
} -result {{1 4:32 -0.010 {centroid: FAIL npn_array: q1 and q2 differ in centroid by 0.010 um in x and 0.000 um in y}} {1 32:4 0.010 {centroid: FAIL npn_array: q1 and q2 differ in centroid by 0.010 um in x and 0.000 um in y}}}

# ---- chains ----------------------------------------------------------------

# The unit of chain a whose head is on a_4 is looked up in the schematic,
# which names instances by row and column and lists the lower head first.
test centroid-port-mid-chain {a label in the middle of a chain splits it in two} -body {
    set text [read_text [file join $root cells rppd_array.spice]]
    regexp -line {^XRA_(\d+)_(\d+)\s+(\S+)\s+(\S+)} \
        [lindex [regexp -all -line -inline {^XRA_\d+_\d+\s+.*\ma_4\M.*$} $text] 0] \
        -> row column lower upper
    set side [expr {$lower eq "a_4" ? "lower" : "upper"}]
    set gds [plant_units $resistors mid_chain label_head $row $column $side a_4]
    lassign [centroid_run $gds rppd_array] status output
    list $status [lmap group [groups $output] {lrange $group 0 2}] \
        [string match {centroid: FAIL rppd_array: a_4/a_n and a_4/a_p differ *} \
            [lindex [split $output \n] end]]
} -result {1 {{a_4/a_n 4 1} {a_4/a_p 4 1} {b_n/b_p 8 1}} 1}

# ---- refused inputs --------------------------------------------------------

test centroid-one-group {an npn array without Q1 has no matched set} -body {
    set gds $array
    set step 0
    foreach {column row} {3 3 3 4 4 3 4 4} {
        lassign [npn_array::origin $row $column] x y
        set gds [plant $gds centroid_no_q1_[incr step] delete $x $y]
    }
    centroid $gds npn_array
} -result {2 {centroid: cannot check, no matched set of npn13G2 in npn_array, one group q2 only}}

test centroid-alike {two groups labelled alike cannot be told apart} -body {
    set gds [plant_units $array alike rename_label q2 q1]
    centroid $gds npn_array
} -result {2 {centroid: cannot check, two npn13G2 groups of npn_array are both named q1}}

test centroid-uncontacted {rppd heads without contacts cannot be checked} -body {
    centroid [plant $resistors centroid_nocont erase 6 0] rppd_array
} -match glob -result {2 {centroid: cannot check, the rppd head at * has no contact to Metal1}}

test centroid-no-device {a cell without devices cannot be checked} -body {
    centroid $guard guard_ring
} -result {2 {centroid: cannot check, no npn13G2 or rppd device in guard_ring}}

test centroid-missing-file {a missing GDS cannot be checked} -body {
    centroid [file join $cases nothing.gds] npn_array
} -match glob -result {2 {centroid: cannot check, no such file: *nothing.gds}}

test centroid-garbled-file {a text file is no GDS} -body {
    centroid [file join $root tests cases garbled.gds] npn_array
} -match glob -result {2 {centroid: cannot check, cannot read *garbled.gds: Stream has unknown format*}}

test centroid-missing-cell {a cell that is not in the GDS cannot be checked} -body {
    centroid $array nocell
} -match glob -result {2 {centroid: cannot check, cell nocell is not in *npn_array.gds}}

test centroid-usage {a call without a cell cannot run} -body {
    lassign [run_python [file join $root check centroid.py] $array] status output
    list $status $output
} -result {2 {usage: centroid.py GDS CELL}}

# ---- listed misses ---------------------------------------------------------

# A unit moved off the Metal1 stub of its port leaves its chain ending on a
# net that joins nothing. The check still groups the chain by that net and
# passes, so the case stays as a listed miss (knownBug) until it is caught.
test centroid-miss-port-cut {a chain cut off its port is not passed} -constraints knownBug -body {
    lindex [centroid [plant_units $resistors cut_port shift_net b_n 0 0.040] rppd_array] 0
} -result 2

cleanupTests
