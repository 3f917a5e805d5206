# ----------------------------------------------------------------------------
# rings.test     guard ring check on built and planted GDS
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---- helpers ---------------------------------------------------------------

proc rings_run {gds cell net} {
    global root
    return [run_python [file join $root check rings.py] $gds $cell $net]
}

# exit status and last line of the ring check
proc rings {gds cell net} {
    lassign [rings_run $gds $cell $net] status output
    return [list $status [lindex [split $output \n] end]]
}

# ---- built cells -----------------------------------------------------------

test rings-built {make has written both GDS files} -body {
    list [file isfile $guard] [file isfile $array]
} -result {1 1}

test rings-guard-ring {the guard ring cell passes on vss} -body {
    rings $guard guard_ring vss
} -result {0 {rings: PASS guard_ring vss}}

test rings-guard-ring-outline {the loop matches the generator defaults by hand} -body {
    # width 1.0 around the inner box {0 0 10 10}
    lassign [rings_run $guard guard_ring vss] status output
    regexp -line {^ring 1: tie loop ([^,]*), hole ([^,]*),} $output -> outer hole
    list $outer $hole
} -result {{-1.000 -1.000 11.000 11.000} {0.000 0.000 10.000 10.000}}

test rings-npn-array {the npn array passes on vss} -body {
    rings $array npn_array vss
} -result {0 {rings: PASS npn_array vss}}

test rings-npn-array-devices {every npn13G2 is inside and its own ring is set aside} -body {
    lassign [rings_run $array npn_array vss] status output
    list [regexp -line {^devices: 64 npn13G2, 64 inside a ring$} $output] \
         [regexp -line {^uncontacted tie loops, not guard rings: 64$} $output] \
         [regexp -all -line {^ring \d+: tie loop} $output]
} -result {1 1 1}

# ---- closed loop -----------------------------------------------------------

test rings-open {a ring with a 2 um gap in one side fails} -body {
    rings [plant $guard guard_open open] guard_ring vss
} -result {1 {rings: FAIL guard_ring vss: no closed loop of contacted tie diffusion}}

test rings-open-outline {the opened tie keeps its outline but loses its hole} -body {
    lassign [rings_run [plant $guard guard_open open] guard_ring vss] status output
    regexp -line -inline {^contacted tie without a loop: .*$} $output
} -result {{contacted tie without a loop: -1.000 -1.000 11.000 11.000}}

test rings-open-array {the npn array with an opened ring fails} -body {
    rings [plant $array array_open open] npn_array vss
} -result {1 {rings: FAIL npn_array vss: no closed loop of contacted tie diffusion}}

test rings-open-tie {a gap in the tie under closed Metal1 fails} -body {
    rings [plant $array array_open_tie open_tie] npn_array vss
} -result {1 {rings: FAIL npn_array vss: no closed loop of contacted tie diffusion}}

test rings-open-metal {a gap in the Metal1 over a closed tie fails} -body {
    rings [plant $guard guard_open_metal open_metal] guard_ring vss
} -result {1 {rings: FAIL guard_ring vss: ring 1: Metal1 over the tie is not a closed loop}}

test rings-open-metal-array {the npn array with its ring Metal1 opened fails} -body {
    rings [plant $array array_open_metal open_metal] npn_array vss
} -result {1 {rings: FAIL npn_array vss: ring 1: Metal1 over the tie is not a closed loop}}

# ---- contacts --------------------------------------------------------------

test rings-no-contacts {a ring without Cont is no guard ring} -body {
    set gds [plant $guard guard_nocont nocont]
    lassign [rings_run $gds guard_ring vss] status output
    list $status [regexp -line {^uncontacted tie loops, not guard rings: 1$} $output] \
        [lindex [split $output \n] end]
} -result {1 1 {rings: FAIL guard_ring vss: no closed loop of contacted tie diffusion}}

test rings-no-contacts-array {the kit's own rings do not stand in for the guard ring} -body {
    set gds [plant $array array_nocont nocont]
    lassign [rings_run $gds npn_array vss] status output
    list $status [regexp -line {^uncontacted tie loops, not guard rings: 65$} $output] \
        [lindex [split $output \n] end]
} -result {1 1 {rings: FAIL npn_array vss: no closed loop of contacted tie diffusion}}

test rings-one-contact {a single remaining Cont leaves most of the ring untied} -body {
    set gds [plant $guard guard_onecut onecut]
    lassign [rings_run $gds guard_ring vss] status output
    list $status [regexp -line {^rings: FAIL guard_ring vss: ring 1: tie farther than 1.0 um from any contact near } $output]
} -result {1 1}

# Cuts sit at a 0.34 um pitch, 0.22 um inside the tie edge. Without n
# columns the middle of the gap lies (0.34 n + 0.18) / 2 um from the nearest
# cut in x: 0.94 um for five columns and 1.11 um for six, against 1.0 um.
test rings-reach-under {a gap of five cut columns stays within reach} -body {
    rings [plant $guard guard_bare5 bare 5] guard_ring vss
} -result {0 {rings: PASS guard_ring vss}}

test rings-reach-past {a gap of six cut columns is just out of reach} -body {
    rings [plant $guard guard_bare6 bare 6] guard_ring vss
} -result {1 {rings: FAIL guard_ring vss: ring 1: tie farther than 1.0 um from any contact near 4.830 -0.500}}

# ---- tie to the net --------------------------------------------------------

test rings-unlabelled {a ring without its vss label fails} -body {
    rings [plant $guard guard_unlabel unlabel vss] guard_ring vss
} -result {1 {rings: FAIL guard_ring vss: no label vss in guard_ring}}

test rings-unlabelled-array {the label in the ring subcell is no port of the array} -body {
    rings [plant $array array_unlabel unlabel vss] npn_array vss
} -result {1 {rings: FAIL npn_array vss: no label vss in npn_array}}

test rings-label-inside {a label 5 nm inside the ring Metal1 passes} -body {
    rings [plant $guard guard_label_in label vss 0 -0.495] guard_ring vss
} -result {0 {rings: PASS guard_ring vss}}

test rings-label-outside {a label 5 nm outside the ring Metal1 fails} -body {
    set gds [plant $guard guard_label_out label vss 0 -0.505]
    lassign [rings_run $gds guard_ring vss] status output
    list $status [regexp -line {label vss at 5.000 -1.005 \(metal1\) lies on no metal$} $output] \
        [lindex [split $output \n] end]
} -result {1 1 {rings: FAIL guard_ring vss: ring 1: not connected to label vss}}

test rings-untied {the array with its vss label moved off the ring fails} -body {
    rings [plant $array array_untied label vss 0 -20] npn_array vss
} -result {1 {rings: FAIL npn_array vss: ring 1: not connected to label vss}}

test rings-wrong-net {a net name that labels nothing fails} -body {
    rings $array npn_array vdd
} -result {1 {rings: FAIL npn_array vdd: no label vdd in npn_array}}

test rings-other-net {a label that names another net fails} -body {
    rings $array npn_array q1
} -result {1 {rings: FAIL npn_array q1: ring 1: not connected to label q1}}

test rings-shorted {a ring net that carries a second label fails} -body {
    rings [plant $array array_shorted extra_label vss q7] npn_array vss
} -result {1 {rings: FAIL npn_array vss: ring 1: ring net also carries q7}}

# ---- enclosure -------------------------------------------------------------

test rings-device-touching {a device outline on the inner ring edge passes} -body {
    rings [plant $array array_shift_edge shift -0.40] npn_array vss
} -result {0 {rings: PASS npn_array vss}}

test rings-device-over-edge {a device 5 nm over the inner ring edge fails} -body {
    rings [plant $array array_shift_over shift -0.405] npn_array vss
} -result {1 {rings: FAIL npn_array vss: 1 npn13G2 outside every ring, first at -0.405 0.000}}

test rings-device-outside {a device moved out of the ring fails} -body {
    rings [plant $array array_shift_out shift -20] npn_array vss
} -result {1 {rings: FAIL npn_array vss: 1 npn13G2 outside every ring, first at -20.000 0.000}}

# ---- input -----------------------------------------------------------------

test rings-missing-file {a missing GDS cannot be checked} -body {
    rings [file join $cases nothing.gds] guard_ring vss
} -match glob -result {2 {rings: FAIL guard_ring vss: cannot run, no such file: *nothing.gds}}

test rings-garbled-file {a text file is no GDS} -body {
    rings [file join $root tests cases garbled.gds] guard_ring vss
} -match glob -result {2 {rings: FAIL guard_ring vss: cannot run, cannot read *garbled.gds: Stream has unknown format*}}

test rings-truncated-file {a GDS cut short cannot be checked} -body {
    set source [open $guard rb]
    set head [read $source 300]
    close $source
    set target [file join $cases truncated.gds]
    set sink [open $target wb]
    puts -nonewline $sink $head
    close $sink
    rings $target guard_ring vss
} -match glob -result {2 {rings: FAIL guard_ring vss: cannot run, cannot read *truncated.gds: Unexpected end-of-file*}}

test rings-missing-cell {a cell that is not in the GDS cannot be checked} -body {
    rings $guard nocell vss
} -match glob -result {2 {rings: FAIL nocell vss: cannot run, cell nocell is not in *guard_ring.gds}}

test rings-usage {a call without a net name cannot run} -body {
    lassign [run_python [file join $root check rings.py] $guard guard_ring] status output
    list $status $output
} -result {2 {usage: rings.py GDS CELL NET}}

cleanupTests
