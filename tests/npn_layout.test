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

test straps-missing {a missing GDS stops the strap listing} -body {
    lassign [run_python [file join $root tests cases strap_lengths.py] \
        [file join $cases none.gds] npn_array] status output
    list $status [string match {strap_lengths: cannot read *} $output]
} -result {2 1}

cleanupTests
