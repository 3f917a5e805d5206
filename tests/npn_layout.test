# ----------------------------------------------------------------------------
# npn_layout.test     npn13G2 terminal nets of the built array
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---- helpers ---------------------------------------------------------------

proc roles {gds cell} {
    global root
    return [run_python [file join $root check npn_roles.py] $gds $cell]
}

# one line per map place, bottom row first, as npn_roles.py sorts them
proc expected_roles {rows} {
    set nets {D {vss vss vss} 1 {q1 q1 vss} 2 {q2 q2 vss}}
    set lines {}
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set line [lindex $rows $row]
        for {set col 0} {$col < [string length $line]} {incr col} {
            lassign [dict get $nets [string index $line $col]] collector base emitter
            lassign [npn_array::origin $row $col] x y
            lappend lines [format "%.3f %.3f C=%s B=%s E=%s" \
                $x $y $collector $base $emitter]
        }
    }
    return $lines
}

# every difference between the map and the listing, empty when they agree
proc compare_roles {expected output} {
    set lines [split [string trimright $output \n] \n]
    set listed [lrange $lines 0 end-1]
    set misses {}
    if {[lindex $lines end] ne "instances [llength $listed]"} {
        lappend misses "the listing holds [llength $listed] lines but ends in\
            '[lindex $lines end]'"
    }
    if {[llength $listed] != [llength $expected]} {
        lappend misses "expected [llength $expected] instances, got [llength $listed]"
    }
    foreach want $expected got $listed {
        if {$want eq $got} {
            continue
        }
        if {$got eq ""} {
            lappend misses "[lrange $want 0 1]: missing, expected '[lrange $want 2 end]'"
        } elseif {$want eq ""} {
            lappend misses "[lrange $got 0 1]: not in the map, got '[lrange $got 2 end]'"
        } elseif {[lrange $want 0 1] ne [lrange $got 0 1]} {
            lappend misses "[lrange $want 0 1]: expected '[lrange $want 2 end]',\
                got '$got'"
        } else {
            lappend misses "[lrange $want 0 1]: expected '[lrange $want 2 end]',\
                got '[lrange $got 2 end]'"
        }
    }
    return $misses
}

set default_map [npn_array::map 6 4]
set q16_map     [npn_array::map 12 16]
set q16_array   [file join $build gds q16 npn_array.gds]
set q36_map     [npn_array::map 18 36]
set q36_array   [file join $build gds q36 npn_array.gds]
set magicrc     [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# GDS of npn_array built with other parameters. A build still going after
# 120 s is stopped and fails.
proc build_array {name params} {
    global build magicrc root
    set folder [file join $build tests layout $name]
    set gds [file join $folder npn_array.gds]
    file mkdir $folder
    file delete $gds
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec env PDK=ihp-sg13g2 COBRIL_CELL=npn_array COBRIL_OUT=$folder \
                COBRIL_PARAMS=$params \
                timeout 120 magic -dnull -noconsole -rcfile $magicrc \
                [file join $root layout run.tcl] 2>@1
        } output]
    } finally {
        cd $here
    }
    if {$status || ![file exists $gds]} {
        error "building npn_array ($params) failed:\
            [lsearch -all -inline [split $output \n] {error:*}]"
    }
    return $gds
}

# ---- built array -----------------------------------------------------------

test roles-count {the built array lists 64 instances} -body {
    lassign [roles $array npn_array] status output
    list $status [lindex [split $output \n] end] [llength [split $output \n]]
} -result {0 {instances 64} 65}

test roles-map {every instance has the terminal nets of its map place} -body {
    lassign [roles $array npn_array] status output
    list $status [compare_roles [expected_roles $default_map] $output]
} -result {0 {}}

test roles-guard-ring {the guard ring holds no npn13G2} -body {
    roles $guard guard_ring
} -result {0 {instances 0}}

# ---- q16 variant -----------------------------------------------------------

test roles-q16-count {the built q16 array lists 196 instances} -body {
    lassign [roles $q16_array npn_array] status output
    list $status [lindex [split $output \n] end] [llength [split $output \n]]
} -result {0 {instances 196} 197}

test roles-q16-map {every q16 instance has the terminal nets of its map place} -body {
    lassign [roles $q16_array npn_array] status output
    list $status [compare_roles [expected_roles $q16_map] $output]
} -result {0 {}}

test roles-q16-default-map {the q16 array differs from the default map} -body {
    lassign [roles $q16_array npn_array] status output
    lrange [compare_roles [expected_roles $default_map] $output] 0 1
} -result {{expected 64 instances, got 196} {0.000 7.110: expected 'C=vss B=vss E=vss', got '53.600 0.000 C=vss B=vss E=vss'}}

# ---- q36 variant -----------------------------------------------------------

test roles-q36-count {the built q36 array lists 400 instances} -body {
    lassign [roles $q36_array npn_array] status output
    list $status [lindex [split $output \n] end] [llength [split $output \n]]
} -result {0 {instances 400} 401}

test roles-q36-map {every q36 instance has the terminal nets of its map place} -body {
    lassign [roles $q36_array npn_array] status output
    list $status [compare_roles [expected_roles $q36_map] $output]
} -result {0 {}}

test roles-q36-groups {the q36 array has 36 units on q1, 288 on q2 and 76 dummies} -body {
    lassign [roles $q36_array npn_array] status output
    list $status [regexp -all -line {C=q1 B=q1 E=vss$} $output] \
        [regexp -all -line {C=q2 B=q2 E=vss$} $output] \
        [regexp -all -line {C=vss B=vss E=vss$} $output]
} -result {0 36 288 76}

test roles-q36-q16-map {the q36 array differs from the q16 map} -body {
    lassign [roles $q36_array npn_array] status output
    lrange [compare_roles [expected_roles $q16_map] $output] 0 1
} -result {{expected 196 instances, got 400} {0.000 7.110: expected 'C=vss B=vss E=vss', got '93.800 0.000 C=vss B=vss E=vss'}}

test roles-q16-q36-map {the q16 array differs from the q36 map} -body {
    lassign [roles $q16_array npn_array] status output
    lrange [compare_roles [expected_roles $q36_map] $output] 0 1
} -result {{expected 400 instances, got 196} {93.800 0.000: expected 'C=vss B=vss E=vss', got '0.000 7.110 C=vss B=vss E=vss'}}

# An odd core with three Q1 has them all in its centre column, so the q1
# bar reaches its pin in the middle only by running under it.
test roles-odd-core {three Q1 in one column of a 5 x 5 core reach q1} -body {
    set gds [build_array core5_q1_3 {core 5 q1 3}]
    lassign [roles $gds npn_array] status output
    list $status [compare_roles [expected_roles [npn_array::map 5 3]] $output]
} -result {0 {}}

# ---- planted faults --------------------------------------------------------

test roles-swapped {a Q1 swapped with the Q2 below it is reported at both places} -body {
    lassign [npn_array::origin 3 3] x1 y1
    lassign [npn_array::origin 2 3] x2 y2
    set gds [plant $array roles_swap swap $x1 $y1 $x2 $y2]
    lassign [roles $gds npn_array] status output
    list $status [compare_roles [expected_roles $default_map] $output]
} -result {0 {{20.100 14.220: expected 'C=q2 B=q2 E=vss', got 'C=q1 B=q1 E=vss'} {20.100 21.330: expected 'C=q1 B=q1 E=vss', got 'C=q2 B=q2 E=vss'}}}

test roles-swapped-dummy {a dummy swapped with a Q2 is reported at both places} -body {
    lassign [npn_array::origin 0 3] x1 y1
    lassign [npn_array::origin 1 3] x2 y2
    set gds [plant $array roles_swap_dummy swap $x1 $y1 $x2 $y2]
    lassign [roles $gds npn_array] status output
    list $status [compare_roles [expected_roles $default_map] $output]
} -result {0 {{20.100 0.000: expected 'C=vss B=vss E=vss', got 'C=q2 B=q2 E=vss'} {20.100 7.110: expected 'C=q2 B=q2 E=vss', got 'C=vss B=vss E=vss'}}}

test roles-unlabelled {without the q1 label the Q1 terminals reach no labelled net} -body {
    set gds [plant $array roles_unlabel_q1 unlabel q1]
    lassign [roles $gds npn_array] status output
    list $status [regexp -all -line {C=- B=- E=vss$} $output] \
        [llength [compare_roles [expected_roles $default_map] $output]]
} -result {0 4 4}

test roles-moved-out {an instance moved out of its wiring reaches no labelled net} -body {
    set gds [plant $array roles_shift_out shift -20]
    lassign [roles $gds npn_array] status output
    list $status [lindex [split $output \n] 0] [lindex [split $output \n] end]
} -result {0 {-20.000 0.000 C=- B=- E=-} {instances 64}}

test roles-no-metal {a terminal probe that finds no metal is marked} -body {
    set gds [plant $array roles_no_metal2 erase 10 0]
    lassign [roles $gds npn_array] status output
    list $status [regexp -all -line {C=\S+ B=\S+ E=\?$} $output] \
        [lindex [split $output \n] end]
} -result {0 64 {instances 64}}

test roles-deleted {an array without its last instance lists 63 and misses that place} -body {
    set gds [plant $array roles_delete delete 46.900 49.770]
    lassign [roles $gds npn_array] status output
    list $status [lindex [split $output \n] end] \
        [compare_roles [expected_roles $default_map] $output]
} -result {0 {instances 63} {{expected 64 instances, got 63} {46.900 49.770: missing, expected 'C=vss B=vss E=vss'}}}

test roles-moved-5nm {an instance moved by 5 nm is listed at its new place} -body {
    set gds [plant $array roles_shift_5nm shift 0.005]
    lassign [roles $gds npn_array] status output
    list $status [lindex [split $output \n] 0] [lindex [split $output \n] end] \
        [compare_roles [expected_roles $default_map] $output]
} -result {0 {0.005 0.000 C=vss B=vss E=vss} {instances 64} {{0.000 0.000: expected 'C=vss B=vss E=vss', got '0.005 0.000 C=vss B=vss E=vss'}}}

# ---- input -----------------------------------------------------------------

test roles-missing-file {a missing GDS cannot be listed} -body {
    roles [file join $cases nothing.gds] npn_array
} -match glob -result {2 {npn_roles: cannot run, no such file: *nothing.gds}}

test roles-garbled-file {a text file is no GDS} -body {
    roles [file join $root tests cases garbled.gds] npn_array
} -match glob -result {2 {npn_roles: cannot run, cannot read *garbled.gds: Stream has unknown format*}}

test roles-missing-cell {a cell that is not in the GDS cannot be listed} -body {
    roles $array nocell
} -match glob -result {2 {npn_roles: cannot run, cell nocell is not in *npn_array.gds}}

test roles-usage {a call without a cell name cannot run} -body {
    lassign [run_python [file join $root check npn_roles.py] $array] status output
    list $status $output
} -result {2 {usage: npn_roles.py GDS CELL}}

# ---- emitter straps --------------------------------------------------------

# The ring's outer edge lies 3.35 + 0.40 + 1.00 um outside the outer unit
# centres, so every strap runs from -4.75 to 46.90 + 4.75 = 51.65 um.
test straps-equal {one Metal2 strap per row, all of one length, ring to ring} -body {
    lassign [run_python [file join $root tests cases strap_lengths.py] $array npn_array] \
        status output
    set lines [split $output \n]
    set bad {}
    for {set row 0} {$row < 8} {incr row} {
        set want [format "%.3f -4.750 51.650 56.400" [expr {$row * 7.11 - 0.785}]]
        if {[lindex $lines $row] ne $want} {
            lappend bad "row $row: [lindex $lines $row]"
        }
    }
    list $status [lindex $lines end] $bad
} -result {0 {straps 8} {}}

# The q16 ring's outer edge lies at 13 x 6.70 + 4.75 = 91.85 um.
test straps-q16-equal {the q16 array has 14 straps, all of one length, ring to ring} -body {
    lassign [run_python [file join $root tests cases strap_lengths.py] $q16_array npn_array] \
        status output
    set lines [split $output \n]
    set bad {}
    for {set row 0} {$row < 14} {incr row} {
        set want [format "%.3f -4.750 91.850 96.600" [expr {$row * 7.11 - 0.785}]]
        if {[lindex $lines $row] ne $want} {
            lappend bad "row $row: [lindex $lines $row]"
        }
    }
    list $status [lindex $lines end] $bad
} -result {0 {straps 14} {}}

# The q36 ring's outer edge lies at 19 x 6.70 + 4.75 = 132.05 um.
test straps-q36-equal {the q36 array has 20 straps, all of one length, ring to ring} -body {
    lassign [run_python [file join $root tests cases strap_lengths.py] $q36_array npn_array] \
        status output
    set lines [split $output \n]
    set bad {}
    for {set row 0} {$row < 20} {incr row} {
        set want [format "%.3f -4.750 132.050 136.800" [expr {$row * 7.11 - 0.785}]]
        if {[lindex $lines $row] ne $want} {
            lappend bad "row $row: [lindex $lines $row]"
        }
    }
    list $status [lindex $lines end] $bad
} -result {0 {straps 20} {}}

test straps-missing {a missing GDS stops the strap listing} -body {
    lassign [run_python [file join $root tests cases strap_lengths.py] \
        [file join $cases none.gds] npn_array] status output
    list $status [string match {strap_lengths: cannot read *} $output]
} -result {2 1}

cleanupTests
