# ----------------------------------------------------------------------------
# npn_array.test     parameters and map of the npn13G2 array
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---- map -------------------------------------------------------------------

test map-default {the default map is 8 x 8 with 4, 32 and 28 devices} -body {
    set rows [npn_array::map 6 4]
    list [llength $rows] [string length [lindex $rows 0]] \
        [count_of $rows 1] [count_of $rows 2] [count_of $rows D]
} -result {8 8 4 32 28}

test map-picture {Q1 sits in the centre of the core} -body {
    join [npn_array::map 6 4] \n
} -result [join {
    DDDDDDDD
    D222222D
    D222222D
    D221122D
    D221122D
    D222222D
    D222222D
    DDDDDDDD
} \n]

# Every picture lists the bottom row first, so it reads upside down.

test map-core6-q1-2 {two Q1 take the first diagonal pair of the centre} -body {
    join [npn_array::map 6 2] \n
} -result [join {
    DDDDDDDD
    D222222D
    D222222D
    D221222D
    D222122D
    D222222D
    D222222D
    DDDDDDDD
} \n]

test map-core6-q1-16 {sixteen Q1 fill the inner 4 x 4 of a 6 x 6 core} -body {
    join [npn_array::map 6 16] \n
} -result [join {
    DDDDDDDD
    D222222D
    D211112D
    D211112D
    D211112D
    D211112D
    D222222D
    DDDDDDDD
} \n]

test map-core4-q1-4 {four Q1 fill the centre of a 4 x 4 core} -body {
    join [npn_array::map 4 4] \n
} -result [join {
    DDDDDD
    D2222D
    D2112D
    D2112D
    D2222D
    DDDDDD
} \n]

test map-core4-q1-6 {in a 4 x 4 core the pair beyond the centre starts lower left} -body {
    join [npn_array::map 4 6] \n
} -result [join {
    DDDDDD
    D2222D
    D1112D
    D2111D
    D2222D
    DDDDDD
} \n]

test map-core8-q1-4 {four Q1 fill the centre of an 8 x 8 core} -body {
    join [npn_array::map 8 4] \n
} -result [join {
    DDDDDDDDDD
    D22222222D
    D22222222D
    D22222222D
    D22211222D
    D22211222D
    D22222222D
    D22222222D
    D22222222D
    DDDDDDDDDD
} \n]

test map-core8-q1-6 {in an 8 x 8 core the pair beyond the centre starts lower left} -body {
    join [npn_array::map 8 6] \n
} -result [join {
    DDDDDDDDDD
    D22222222D
    D22222222D
    D22222222D
    D22111222D
    D22211122D
    D22222222D
    D22222222D
    D22222222D
    DDDDDDDDDD
} \n]

test map-core5-q1-1 {one Q1 takes the centre of a 5 x 5 core} -body {
    join [npn_array::map 5 1] \n
} -result [join {
    DDDDDDD
    D22222D
    D22222D
    D22122D
    D22222D
    D22222D
    DDDDDDD
} \n]

test map-core5-q1-3 {after the centre, Q1 takes the places below and above it} -body {
    join [npn_array::map 5 3] \n
} -result [join {
    DDDDDDD
    D22222D
    D22122D
    D22122D
    D22122D
    D22222D
    DDDDDDD
} \n]

test map-core12-q1-16 {sixteen Q1 fill the inner 4 x 4 of a 12 x 12 core} -body {
    join [npn_array::map 12 16] \n
} -result [join {
    DDDDDDDDDDDDDD
    D222222222222D
    D222222222222D
    D222222222222D
    D222222222222D
    D222211112222D
    D222211112222D
    D222211112222D
    D222211112222D
    D222222222222D
    D222222222222D
    D222222222222D
    D222222222222D
    DDDDDDDDDDDDDD
} \n]

test map-core12-counts {the 12 x 12 map is 14 x 14 with 16, 128 and 52 devices} -body {
    set rows [npn_array::map 12 16]
    list [llength $rows] [string length [lindex $rows 0]] \
        [count_of $rows 1] [count_of $rows 2] [count_of $rows D]
} -result {14 14 16 128 52}

test map-core12-centroid {in the 12 x 12 map Q1, Q2 and the dummies share one centroid} -body {
    set rows [npn_array::map 12 16]
    lmap kind {1 2 D} { lrange [npn_array::centroid $rows $kind] 1 2 }
} -result {{6.5 6.5} {6.5 6.5} {6.5 6.5}}

test map-core12-q1-14 {fourteen Q1 leave out the last diagonal pair of the inner 4 x 4} -body {
    join [npn_array::map 12 14] \n
} -result [join {
    DDDDDDDDDDDDDD
    D222222222222D
    D222222222222D
    D222222222222D
    D222222222222D
    D222211122222D
    D222211112222D
    D222211112222D
    D222221112222D
    D222222222222D
    D222222222222D
    D222222222222D
    D222222222222D
    DDDDDDDDDDDDDD
} \n]

test map-core18-q1-36 {36 Q1 take the central places of an 18 x 18 core} -body {
    join [npn_array::map 18 36] \n
} -result [join {
    DDDDDDDDDDDDDDDDDDDD
    D222222222222222222D
    D222222222222222222D
    D222222222222222222D
    D222222222222222222D
    D222222222222222222D
    D222222222222222222D
    D222222111112222222D
    D222222111111222222D
    D222221111111222222D
    D222222111111122222D
    D222222111111222222D
    D222222211111222222D
    D222222222222222222D
    D222222222222222222D
    D222222222222222222D
    D222222222222222222D
    D222222222222222222D
    D222222222222222222D
    DDDDDDDDDDDDDDDDDDDD
} \n]

test map-core18-counts {the 18 x 18 map is 20 x 20 with 36, 288 and 76 devices} -body {
    set rows [npn_array::map 18 36]
    list [llength $rows] [string length [lindex $rows 0]] \
        [count_of $rows 1] [count_of $rows 2] [count_of $rows D]
} -result {20 20 36 288 76}

test map-core18-centroid {in the 18 x 18 map Q1, Q2 and the dummies share one centroid} -body {
    set rows [npn_array::map 18 36]
    lmap kind {1 2 D} { lrange [npn_array::centroid $rows $kind] 1 2 }
} -result {{9.5 9.5} {9.5 9.5} {9.5 9.5}}

# Twelve core places lie 3.54 pitches from the centre, and the last four Q1
# are drawn from them, so the farthest Q1 and the nearest Q2 tie.
test map-core18-central {no Q2 of the 18 x 18 map lies nearer the centre than a Q1} -body {
    set rows [npn_array::map 18 36]
    set far(1) 0.0
    set near(2) 1e9
    for {set row 1} {$row <= 18} {incr row} {
        for {set col 1} {$col <= 18} {incr col} {
            set distance [expr {($row - 9.5) ** 2 + ($col - 9.5) ** 2}]
            switch [string index [lindex $rows $row] $col] {
                1 { set far(1) [expr {max($far(1), $distance)}] }
                2 { set near(2) [expr {min($near(2), $distance)}] }
            }
        }
    }
    list $far(1) $near(2)
} -result {12.5 12.5}

test map-core18-q1-34 {34 Q1 leave out the last mirrored pair of the 36} -body {
    set wide [npn_array::map 18 36]
    set narrow [npn_array::map 18 34]
    set moved {}
    for {set row 0} {$row < 20} {incr row} {
        for {set col 0} {$col < 20} {incr col} {
            set before [string index [lindex $wide $row] $col]
            set after [string index [lindex $narrow $row] $col]
            if {$before ne $after} {
                lappend moved "$row,$col $before$after"
            }
        }
    }
    set moved
} -result {{7,7 12} {12,12 12}}

test map-centroid {Q1, Q2 and the dummies share one centroid} -body {
    set rows [npn_array::map 6 4]
    lmap kind {1 2 D} { lrange [npn_array::centroid $rows $kind] 1 2 }
} -result {{3.5 3.5} {3.5 3.5} {3.5 3.5}}

test map-centroid-wide {every legal Q1 count of a 6 x 6 core is centred} -body {
    set off {}
    for {set q1 2} {$q1 <= 34} {incr q1 2} {
        set rows [npn_array::map 6 $q1]
        foreach kind {1 2} {
            lassign [npn_array::centroid $rows $kind] count x y
            if {$x != 3.5 || $y != 3.5} {
                lappend off "$q1/$kind"
            }
        }
    }
    set off
} -result {}

test map-centroid-core12 {every legal Q1 count of a 12 x 12 core is centred} -body {
    set off {}
    for {set q1 2} {$q1 <= 142} {incr q1 2} {
        set rows [npn_array::map 12 $q1]
        foreach kind {1 2} {
            lassign [npn_array::centroid $rows $kind] count x y
            if {$x != 6.5 || $y != 6.5} {
                lappend off "$q1/$kind"
            }
        }
    }
    set off
} -result {}

test map-centroid-core18 {every legal Q1 count of an 18 x 18 core is centred} -body {
    set off {}
    for {set q1 2} {$q1 <= 322} {incr q1 2} {
        set rows [npn_array::map 18 $q1]
        foreach kind {1 2} {
            lassign [npn_array::centroid $rows $kind] count x y
            if {$x != 9.5 || $y != 9.5} {
                lappend off "$q1/$kind"
            }
        }
    }
    set off
} -result {}

test map-odd-core {an odd core takes an odd Q1 count on its centre} -body {
    set rows [npn_array::map 5 1]
    list [lindex $rows 3] [count_of $rows 1] [count_of $rows 2]
} -result {D22122D 1 24}

test map-no-centroid {an odd Q1 count in an even core has no common centroid} -body {
    failure { npn_array::map 6 3 }
} -match glob -result {q1 = 3 has no common centroid in a 6 x 6 core*}

test map-odd-core-even-count {an even Q1 count in an odd core leaves one place unpaired} -body {
    failure { npn_array::map 5 2 }
} -result {q1 = 2 cannot be placed in mirrored pairs in a 5 x 5 core}

test centroid-empty {a kind that is not in the map fails} -body {
    failure { npn_array::centroid {DDD D2D DDD} 1 }
} -result {the map holds no device of kind 1}

test centroid-order {x comes from the columns and y from the rows, first row as 0} -body {
    list [lrange [npn_array::centroid {D1 DD} 1] 1 2] \
         [lrange [npn_array::centroid {DD 1D} 1] 1 2] \
         [lrange [npn_array::centroid {D1D DD1} 1] 1 2]
} -result {{1.0 0.0} {0.0 1.0} {1.5 0.5}}

# ---- parameter limits ------------------------------------------------------

test params-default {the defaults pass with a 6 x 6 core} -body {
    dict get [npn_array::params] core
} -result 6

test params-core-low {a core of 1 is just below the limit} -body {
    failure { npn_array::params core 1 q1 1 }
} -result {core must lie between 2 and 18, got 1}

test params-core-high {a core of 19 is just above the limit} -body {
    failure { npn_array::params core 19 }
} -result {core must lie between 2 and 18, got 19}

test params-core-high-q36 {a core of 19 is refused with the q36 Q1 count} -body {
    failure { npn_array::params core 19 q1 37 }
} -result {core must lie between 2 and 18, got 19}

test params-core-edges {cores of 2 and 18 are allowed} -body {
    list [dict get [npn_array::params core 2 q1 2] core] \
         [dict get [npn_array::params core 18] core]
} -result {2 18}

test params-core12-q1-16 {the q16 variant passes its parameters} -body {
    set params [npn_array::params core 12 q1 16]
    list [dict get $params core] [dict get $params q1] [dict get $params ring]
} -result {12 16 1.0}

test params-core12-q1-most {142 Q1 is the most a 12 x 12 core places} -body {
    list [dict get [npn_array::params core 12 q1 142] q1] \
         [failure { npn_array::params core 12 q1 143 }] \
         [failure { npn_array::params core 12 q1 144 }]
} -result {142 {q1 = 143 has no common centroid in a 12 x 12 core: an even core needs an even Q1 count} {q1 must lie between 1 and 143, got 144}}

test params-core18-q1-36 {the q36 variant passes its parameters} -body {
    set params [npn_array::params core 18 q1 36]
    list [dict get $params core] [dict get $params q1] [dict get $params ring]
} -result {18 36 1.0}

test params-core18-q1-most {322 Q1 is the most an 18 x 18 core places} -body {
    list [dict get [npn_array::params core 18 q1 322] q1] \
         [failure { npn_array::params core 18 q1 323 }] \
         [failure { npn_array::params core 18 q1 324 }]
} -result {322 {q1 = 323 has no common centroid in a 18 x 18 core: an even core needs an even Q1 count} {q1 must lie between 1 and 323, got 324}}

test params-q1-low {a Q1 count of 0 is just below the limit} -body {
    failure { npn_array::params q1 0 }
} -result {q1 must lie between 1 and 35, got 0}

test params-q1-high {a Q1 count that fills the core leaves no Q2} -body {
    failure { npn_array::params q1 36 }
} -result {q1 must lie between 1 and 35, got 36}

test params-q1-odd-core {a single Q1 is allowed on the centre of an odd core} -body {
    dict get [npn_array::params core 5 q1 1] q1
} -result 1

test params-q1-even-core {a single Q1 is refused in an even core} -body {
    failure { npn_array::params core 6 q1 1 }
} -result {q1 = 1 has no common centroid in a 6 x 6 core: an even core needs an even Q1 count}

test params-q1-most {34 Q1 is the most a 6 x 6 core places} -body {
    dict get [npn_array::params core 6 q1 34] q1
} -result 34

test params-q1-past-most {35 Q1 is refused in a 6 x 6 core although in range} -body {
    failure { npn_array::params core 6 q1 35 }
} -result {q1 = 35 has no common centroid in a 6 x 6 core: an even core needs an even Q1 count}

test params-q1-most-odd {23 Q1 is the most a 5 x 5 core places} -body {
    dict get [npn_array::params core 5 q1 23] q1
} -result 23

test params-q1-past-most-odd {24 Q1 is refused in a 5 x 5 core although in range} -body {
    failure { npn_array::params core 5 q1 24 }
} -result {q1 = 24 cannot be placed in mirrored pairs in a 5 x 5 core}

test params-q1-even-odd-core {two Q1 are refused in a 5 x 5 core} -body {
    failure { npn_array::params core 5 q1 2 }
} -result {q1 = 2 cannot be placed in mirrored pairs in a 5 x 5 core}

test params-q1-core2 {a 2 x 2 core takes two Q1 but not three} -body {
    list [dict get [npn_array::params core 2 q1 2] q1] \
         [failure { npn_array::params core 2 q1 3 }]
} -result {2 {q1 = 3 has no common centroid in a 2 x 2 core: an even core needs an even Q1 count}}

test params-q1-garbled {a Q1 count written as a real number fails} -body {
    failure { npn_array::params q1 1.0 }
} -result {q1 must be a whole number, got '1.0'}

test params-q1-empty {an empty Q1 count fails} -body {
    failure { npn_array::params q1 {} }
} -result {q1 must be a whole number, got ''}

test params-ring-low {a ring of 0.595 um is just below the limit} -body {
    failure { npn_array::params ring 0.595 }
} -result {ring must lie between 0.6 and 5.0 um, got 0.595}

test params-ring-high {a ring of 5.005 um is just above the limit} -body {
    failure { npn_array::params ring 5.005 }
} -result {ring must lie between 0.6 and 5.0 um, got 5.005}

test params-ring-grid {a ring off the 5 nm grid fails} -body {
    failure { npn_array::params ring 1.002 }
} -result {ring must lie on the 5 nm grid, got 1.002}

test params-garbled {a core that is no number fails} -body {
    failure { npn_array::params core six }
} -result {core must be a whole number, got 'six'}

test params-unknown {an unknown parameter fails} -body {
    failure { npn_array::params rows 8 }
} -result {npn_array has no parameter 'rows'}

# ---- kit -------------------------------------------------------------------

test kit-unknown {a kit that is not on this machine fails} -body {
    failure { cobril::require_kit nokit }
} -result {kit 'nokit' is not supported: the library is drawn for ihp-sg13g2 only}

test kit-missing-root {the kit cannot be found without PDK_ROOT} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set message [failure { cobril::require_kit ihp-sg13g2 }]
    set ::env(PDK_ROOT) $saved
    set message
} -result {PDK_ROOT is not set, so kit 'ihp-sg13g2' cannot be found}

test kit-not-installed {a PDK_ROOT without the kit fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $root tests cases]
    set message [failure { cobril::require_kit ihp-sg13g2 }]
    set ::env(PDK_ROOT) $saved
    set message
} -match glob -result {kit 'ihp-sg13g2' is not installed under *tests/cases}

cleanupTests
