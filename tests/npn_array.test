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

test map-odd-core {an odd core takes an odd Q1 count on its centre} -body {
    set rows [npn_array::map 5 1]
    list [lindex $rows 3] [count_of $rows 1] [count_of $rows 2]
} -result {D22122D 1 24}

test map-no-centroid {an odd Q1 count in an even core has no common centroid} -body {
    failure { npn_array::map 6 3 }
} -match glob -result {q1 = 3 has no common centroid in a 6 x 6 core*}

test centroid-empty {a kind that is not in the map fails} -body {
    failure { npn_array::centroid {DDD D2D DDD} 1 }
} -result {the map holds no device of kind 1}

test centroid-order {centroid does not depend on which corner comes first} -body {
    list [lrange [npn_array::centroid {1D D2} 1] 1 2] \
         [lrange [npn_array::centroid {D2 1D} 1] 1 2]
} -result {{0.0 0.0} {0.0 1.0}}

# ---- parameter limits ------------------------------------------------------

test params-default {the defaults pass with a 6 x 6 core} -body {
    dict get [npn_array::params] core
} -result 6

test params-core-low {a core of 1 is just below the limit} -body {
    failure { npn_array::params core 1 q1 1 }
} -result {core must lie between 2 and 8, got 1}

test params-core-high {a core of 9 is just above the limit} -body {
    failure { npn_array::params core 9 }
} -result {core must lie between 2 and 8, got 9}

test params-core-edges {cores of 2 and 8 are allowed} -body {
    list [dict get [npn_array::params core 2 q1 2] core] \
         [dict get [npn_array::params core 8] core]
} -result {2 8}

test params-q1-low {a Q1 count of 0 is just below the limit} -body {
    failure { npn_array::params q1 0 }
} -result {q1 must lie between 1 and 35, got 0}

test params-q1-high {a Q1 count that fills the core leaves no Q2} -body {
    failure { npn_array::params q1 36 }
} -result {q1 must lie between 1 and 35, got 36}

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
