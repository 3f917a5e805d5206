# ----------------------------------------------------------------------------
# guard_ring.test     parameters of the substrate guard ring
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---- outline ---------------------------------------------------------------

test outer-default {a 1 um ring grows the 10 um box by 1 um on every side} -body {
    guard_ring::outer [guard_ring::params]
} -result {-1.0 -1.0 11.0 11.0}

test outer-wide {a 2.5 um ring around an offset box} -body {
    guard_ring::outer [guard_ring::params width 2.5 inner {5 -3 20 4}]
} -result {2.5 -5.5 22.5 6.5}

# ---- parameter limits ------------------------------------------------------

test width-low {a ring of 0.595 um is just below the limit} -body {
    failure { guard_ring::params width 0.595 }
} -result {width must lie between 0.6 and 5.0 um, got 0.595}

test width-high {a ring of 5.005 um is just above the limit} -body {
    failure { guard_ring::params width 5.005 }
} -result {width must lie between 0.6 and 5.0 um, got 5.005}

test width-edges {rings of 0.6 and 5.0 um are allowed} -body {
    list [dict get [guard_ring::params width 0.6] width] \
         [dict get [guard_ring::params width 5.0] width]
} -result {0.6 5.0}

test width-grid {a ring off the 5 nm grid fails} -body {
    failure { guard_ring::params width 0.777 }
} -result {width must lie on the 5 nm grid, got 0.777}

test width-garbled {a width that is no number fails} -body {
    failure { guard_ring::params width wide }
} -result {width must be a length in um, got 'wide'}

test inner-narrow {a box of 0.995 um in x is just too narrow} -body {
    failure { guard_ring::params inner {0 0 0.995 5} }
} -result {inner box must be at least 1 um on each side, got 0 0 0.995 5}

test inner-flat {a box of 0.995 um in y is just too flat} -body {
    failure { guard_ring::params inner {0 0 5 0.995} }
} -result {inner box must be at least 1 um on each side, got 0 0 5 0.995}

test inner-edge {a box of exactly 1 um is allowed} -body {
    guard_ring::outer [guard_ring::params inner {0 0 1 1}]
} -result {-1.0 -1.0 2.0 2.0}

test inner-reversed {a box given upper corner first fails} -body {
    failure { guard_ring::params inner {10 10 0 0} }
} -result {inner box must be at least 1 um on each side, got 10 10 0 0}

test inner-short {a box of three numbers fails} -body {
    failure { guard_ring::params inner {0 0 10} }
} -result {inner must be a box {x1 y1 x2 y2}, got '0 0 10'}

test inner-long {a box of five numbers fails} -body {
    failure { guard_ring::params inner {0 0 10 10 5} }
} -result {inner must be a box {x1 y1 x2 y2}, got '0 0 10 10 5'}

test inner-garbled {a box corner that is no number fails} -body {
    failure { guard_ring::params inner {0 0 ten 10} }
} -result {inner corner must be a length in um, got 'ten'}

test inner-corner-high {an upper corner of 1000.005 um is just above the limit} -body {
    list [failure { guard_ring::params inner {0 0 1000.005 10} }] \
         [failure { guard_ring::params inner {0 0 10 1000.005} }]
} -result {{inner corner must lie between -1000 and 1000 um, got 1000.005} {inner corner must lie between -1000 and 1000 um, got 1000.005}}

test inner-corner-low {a lower corner of -1000.005 um is just below the limit} -body {
    list [failure { guard_ring::params inner {-1000.005 0 10 10} }] \
         [failure { guard_ring::params inner {0 -1000.005 10 10} }]
} -result {{inner corner must lie between -1000 and 1000 um, got -1000.005} {inner corner must lie between -1000 and 1000 um, got -1000.005}}

test inner-corner-edges {corners of exactly -1000 and 1000 um are allowed} -body {
    guard_ring::outer [guard_ring::params inner {-1000 -1000 1000 1000}]
} -result {-1001.0 -1001.0 1001.0 1001.0}

test port-name {a port name with upper case fails} -body {
    failure { guard_ring::params port VSS }
} -result {port must start with a lower-case letter and hold only lower-case letters, digits and underscores, got 'VSS'}

test port-digit {a port name that starts with a digit fails} -body {
    failure { guard_ring::params port 1vss }
} -result {port must start with a lower-case letter and hold only lower-case letters, digits and underscores, got '1vss'}

test port-empty {an empty port name fails} -body {
    failure { guard_ring::params port {} }
} -result {port must name a net, got an empty name}

test port-allowed {a port name with digits and an underscore after its letter is allowed} -body {
    dict get [guard_ring::params port vss_2] port
} -result vss_2

test unknown {an unknown parameter fails} -body {
    failure { guard_ring::params gap 1 }
} -result {guard_ring has no parameter 'gap'}

test odd-pairs {a parameter without its value fails} -body {
    failure { guard_ring::params width }
} -result {guard_ring parameters must come in name and value pairs, got 'width'}

cleanupTests
