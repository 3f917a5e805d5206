# ----------------------------------------------------------------------------
# rings.test     guard ring check on built and planted GDS
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---- helpers ---------------------------------------------------------------

# The schematic is the cell's own. The standalone guard ring is checked
# around the generator's default inner box unless a box is given.
proc rings_run {gds cell net args} {
    global root
    set schematic [file join $root cells $cell.spice]
    if {$cell eq "guard_ring" && [llength $args] == 0} {
        set args {0 0 10 10}
    }
    return [run_python [file join $root check rings.py] $gds $cell $net $schematic {*}$args]
}

# exit status and last line of the ring check
proc rings {gds cell net args} {
    lassign [rings_run $gds $cell $net {*}$args] status output
    return [list $status [lindex [split $output \n] end]]
}

# every failure the check lists, in its order
proc fails {gds cell net args} {
    lassign [rings_run $gds $cell $net {*}$args] status output
    set found [list $status]
    foreach line [split $output \n] {
        if {[string match {fail: *} $line]} {
            lappend found [string range $line 6 end]
        }
    }
    return $found
}

# planted in turn, each on the copy the step before wrote
proc plant_steps {source name steps} {
    set gds $source
    set step 0
    foreach args $steps {
        set gds [plant $gds ${name}_[incr step] {*}$args]
    }
    return $gds
}

# ---- built cells -----------------------------------------------------------

test rings-guard-ring {the guard ring cell passes on vss} -body {
    rings $guard guard_ring vss
} -result {0 {rings: PASS guard_ring vss}}

test rings-guard-ring-outline {the loop matches the generator defaults by hand} -body {
    # width 1.0 around the inner box {0 0 10 10}
    lassign [rings_run $guard guard_ring vss] status output
    regexp -line {^ring 1: tie loop ([^,]*), hole ([^,]*),} $output -> outer hole
    list $outer $hole
} -result {{-1.000 -1.000 11.000 11.000} {0.000 0.000 10.000 10.000}}

test rings-guard-ring-box {the ring lists the box it guards} -body {
    lassign [rings_run $guard guard_ring vss] status output
    regexp -line -inline {^ring 1: encloses .*$} $output
} -result {{ring 1: encloses the box 0.000 0.000 10.000 10.000}}

test rings-guard-ring-box-edge {a box on the hole edge passes, 5 nm larger fails} -body {
    list [rings $guard guard_ring vss 0 0 10 10] \
         [fails $guard guard_ring vss 0 0 10.005 10]
} -result {{0 {rings: PASS guard_ring vss}} {1 {no ring encloses the box 0.000 0.000 10.005 10.000} {ring 1: guards nothing, it encloses no device and not the box}}}

test rings-npn-array {the npn array passes on vss} -body {
    rings $array npn_array vss
} -result {0 {rings: PASS npn_array vss}}

test rings-npn-array-devices {every npn13G2 is found by its layers and lies inside} -body {
    lassign [rings_run $array npn_array vss] status output
    list [regexp -line -inline {^schematic: .*$} $output] \
         [regexp -line -inline {^devices: .*$} $output] \
         [regexp -line {^uncontacted tie loops, not guard rings: 64$} $output] \
         [regexp -all -line {^ring \d+: tie loop} $output] \
         [regexp -line -inline {^ring 1: encloses .*$} $output]
} -result {{{schematic: npn_array holds 64 npn13G2 emitters and 0 MOS gates}} {{devices: 64 npn13G2 emitters and 0 MOS gates found by layers, 64 inside a ring}} 1 1 {{ring 1: encloses 64 devices}}}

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
    # the cuts in the gap join no metal, so the tie there is out of reach too
    fails [plant $guard guard_open_metal open_metal] guard_ring vss
} -result {1 {ring 1: tie farther than 1.0 um from any contact near -0.500 5.000} {ring 1: Metal1 over the tie is not a closed loop}}

test rings-open-metal-array {the npn array with its ring Metal1 opened fails} -body {
    fails [plant $array array_open_metal open_metal] npn_array vss
} -result {1 {ring 1: tie farther than 1.0 um from any contact near -4.250 25.110} {ring 1: Metal1 over the tie is not a closed loop}}

# ---- loops of other shapes -------------------------------------------------

test rings-open-gatpoly {an open ring is not closed by a GatPoly square on it} -body {
    set gds [plant_steps $guard guard_open_poly {open {square 5 0 5 -0.5 0.2}}]
    fails $gds guard_ring vss
} -result {1 {the layout holds 1 MOS gate, schematic guard_ring holds 0} {1 device outside every ring, first the MOS gate at 5.000 -0.500} {no ring encloses the box 0.000 0.000 10.000 10.000} {ring 1: guards nothing, it encloses no device and not the box}}

test rings-open-small-ring {an open ring is not closed by a small ring tied on by Metal1} -body {
    set gds [plant_steps $guard guard_open_small {open {small_ring 11.3 4}}]
    fails $gds guard_ring vss
} -result {1 {contacted tie without a loop at -1.000 -1.000 11.000 11.000} {no ring encloses the box 0.000 0.000 10.000 10.000} {ring 1: guards nothing, it encloses no device and not the box}}

test rings-small-ring-beside {a closed ring with a small ring beside it fails on the small one} -body {
    fails [plant $guard guard_small small_ring 11.3 4] guard_ring vss
} -result {1 {ring 2: guards nothing, it encloses no device and not the box}}

# ---- meeting sides ---------------------------------------------------------

# The lower side is pulled back from both lower corners until it meets each
# upright side over the given width only.
test rings-corner-touch {sides that meet at one point only leave no loop} -body {
    rings [plant $guard guard_corner_0 corners 0 all] guard_ring vss
} -result {1 {rings: FAIL guard_ring vss: no closed loop of contacted tie diffusion}}

test rings-corner-tie-150 {a tie neck of 0.15 um, the minimum Activ width, passes} -body {
    rings [plant $guard guard_corner_t150 corners 0.15 tie] guard_ring vss
} -result {0 {rings: PASS guard_ring vss}}

test rings-corner-tie-145 {a tie neck of 0.145 um leaves no loop} -body {
    rings [plant $guard guard_corner_t145 corners 0.145 tie] guard_ring vss
} -result {1 {rings: FAIL guard_ring vss: no closed loop of contacted tie diffusion}}

test rings-corner-all-160 {a Metal1 neck of 0.16 um, the minimum Metal1 width, passes} -body {
    rings [plant $guard guard_corner_a160 corners 0.16 all] guard_ring vss
} -result {0 {rings: PASS guard_ring vss}}

test rings-corner-all-155 {a Metal1 neck of 0.155 um opens the Metal1 loop} -body {
    fails [plant $guard guard_corner_a155 corners 0.155 all] guard_ring vss
} -result {1 {ring 1: Metal1 over the tie is not a closed loop}}

test rings-corner-metal-160 {cuts left where Metal1 was pulled back tie nothing} -body {
    fails [plant $guard guard_corner_m160 corners 0.16 metal1] guard_ring vss
} -result {1 {ring 1: tie farther than 1.0 um from any contact near -0.920 -0.920}}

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
    fails [plant $guard guard_onecut onecut] guard_ring vss
} -result {1 {ring 1: tie farther than 1.0 um from any contact near -1.000 0.300}}

test rings-metal-off-cuts {a side whose Metal1 misses its contacts is out of reach} -body {
    # the Metal1 loop stays closed through a strip along the outer edge
    set gds [plant $guard guard_metal_strip metal_strip 0.16]
    lassign [rings_run $gds guard_ring vss] status output
    list $status [regexp -line -inline {^ring 1: tie loop .*$} $output] \
        [regexp -line -inline {^ring 1: Metal1 .*$} $output] \
        [lindex [split $output \n] end]
} -result {1 {{ring 1: tie loop -1.000 -1.000 11.000 11.000, hole 0.000 0.000 10.000 10.000, 206 contacts}} {{ring 1: Metal1 closed over the tie, joined by 206 contacts}} {rings: FAIL guard_ring vss: ring 1: tie farther than 1.0 um from any contact near 5.000 -0.500}}

test rings-metal-off-cuts-array {the array with its lower side Metal1 off the cuts fails} -body {
    lindex [fails [plant $array array_metal_strip metal_strip 0.16] npn_array vss] 1
} -result {ring 1: tie farther than 1.0 um from any contact near 23.450 -4.230}

# Cuts sit at a 0.34 um pitch, 0.22 um inside the tie edge. Without n
# columns the middle of the gap lies (0.34 n + 0.18) / 2 um from the nearest
# cut in x: 0.94 um for five columns and 1.11 um for six, against 1.0 um.
# Moving the next column right by d adds d / 2, so 0.11 and 0.13 um put the
# middle at 0.995 and 1.005 um.
test rings-reach-under {a gap of five cut columns stays within reach} -body {
    rings [plant $guard guard_bare5 bare 5] guard_ring vss
} -result {0 {rings: PASS guard_ring vss}}

test rings-reach-past {a gap of six cut columns is out of reach} -body {
    rings [plant $guard guard_bare6 bare 6] guard_ring vss
} -result {1 {rings: FAIL guard_ring vss: ring 1: tie farther than 1.0 um from any contact near 4.830 -0.500}}

test rings-reach-995 {a tie 0.995 um from the nearest contact passes} -body {
    rings [plant $guard guard_bare5_in bare 5 0.11] guard_ring vss
} -result {0 {rings: PASS guard_ring vss}}

test rings-reach-1005 {a tie 1.005 um from the nearest contact fails} -body {
    rings [plant $guard guard_bare5_out bare 5 0.13] guard_ring vss
} -result {1 {rings: FAIL guard_ring vss: ring 1: tie farther than 1.0 um from any contact near 5.065 -0.500}}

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

test rings-island-label {a second vss label on a floating island fails} -body {
    fails [plant $guard guard_island island vss 5 5] guard_ring vss
} -result {1 {label vss at 5.000 5.000 is on another net, not on a ring}}

test rings-island-label-array {a second vss label inside the array on an island fails} -body {
    fails [plant $array array_island island vss 20 20] npn_array vss
} -result {1 {label vss at 20.000 20.000 is on another net, not on a ring}}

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
} -result {1 {rings: FAIL npn_array vss: 1 device outside every ring, first the npn13G2 at -0.405 0.000}}

test rings-device-outside {a device moved out of the ring fails} -body {
    rings [plant $array array_shift_out shift -20] npn_array vss
} -result {1 {rings: FAIL npn_array vss: 1 device outside every ring, first the npn13G2 at -20.000 0.000}}

test rings-device-flat {a flattened device outside the ring is found by its layers} -body {
    rings [plant $array array_shift_flat shift -20 flat] npn_array vss
} -result {1 {rings: FAIL npn_array vss: 1 device outside every ring, first the npn13G2 at -20.000 0.000}}

test rings-device-renamed {a device in a renamed cell outside the ring is found by its layers} -body {
    rings [plant $array array_shift_renamed shift -20 renamed] npn_array vss
} -result {1 {rings: FAIL npn_array vss: 1 device outside every ring, first the npn13G2 at -20.000 0.000}}

test rings-device-deleted {an array short of one device fails against its schematic} -body {
    rings [plant $array array_delete delete 0 0] npn_array vss
} -result {1 {rings: FAIL npn_array vss: the layout holds 63 npn13G2 emitters, schematic npn_array holds 64}}

test rings-gate-on-ring {a GatPoly square on the tie is a MOS gate the schematic lacks} -body {
    lrange [fails [plant $guard guard_gate square 5 0 5 -0.5 0.2] guard_ring vss] 0 1
} -result {1 {the layout holds 1 MOS gate, schematic guard_ring holds 0}}

test rings-subcell {the ring subcell alone holds none of the array's devices} -body {
    lassign [run_python [file join $root check rings.py] $array npn_array_ring vss \
        [file join $root cells npn_array.spice]] status output
    list $status {*}[lmap line [lsearch -all -inline [split $output \n] {fail: *}] {
        string range $line 6 end
    }]
} -result {1 {the layout holds 0 npn13G2 emitters, schematic npn_array holds 64} {ring 1: guards nothing, it encloses no device}}

# ---- rppd units ------------------------------------------------------------

set resistors [file join $build gds rppd_array.gds]
source [file join $root layout rppd_array.tcl]

# a copy with every rppd unit on a labelled net moved
proc plant_units {source name net dx dy} {
    global root cases
    set target [file join $cases $name.gds]
    file delete $target
    lassign [run_python [file join $root tests cases centroid plant_centroid.py] \
        $source $target shift_net $net $dx $dy] status output
    if {$status != 0} {
        error "planting $name failed: $output"
    }
    return $target
}

test rings-rppd-array {the resistor array passes, its rppd units counted by layers} -body {
    lassign [rings_run $resistors rppd_array vss] status output
    list $status [regexp -line -inline {^schematic: .*$} $output] \
         [regexp -line -inline {^devices: .*$} $output] \
         [lindex [split $output \n] end]
} -result {0 {{schematic: rppd_array holds 0 npn13G2 emitters, 0 MOS gates and 20 rppd units}} {{devices: 0 npn13G2 emitters, 0 MOS gates and 20 rppd units found by layers, 20 inside a ring}} {rings: PASS rppd_array vss}}

# The generator leaves ring_gap between the pSD of the outer units and the
# ring, so the dummies of the left column moved by it touch the hole edge.
test rings-rppd-touching {rppd outlines on the inner ring edge pass} -body {
    rings [plant_units $resistors rppd_edge vss -$rppd_array::ring_gap 0] rppd_array vss
} -result {0 {rings: PASS rppd_array vss}}

test rings-rppd-over-edge {rppd outlines 5 nm over the inner ring edge fail} -body {
    set dx [expr {-$rppd_array::ring_gap - 0.005}]
    rings [plant_units $resistors rppd_over vss $dx 0] rppd_array vss
} -match glob -result {1 {rings: FAIL rppd_array vss: 2 devices outside every ring, first the rppd at *}}

test rings-rppd-outside {an rppd unit moved out of the ring fails} -body {
    set gds [plant_units $resistors rppd_out a_p -30 0]
    lassign [rings_run $gds rppd_array vss] status output
    list $status [regexp -line -inline {^devices: .*$} $output] \
         [regexp -line {^fail: 1 device outside every ring, first the rppd at } $output]
} -result {1 {{devices: 0 npn13G2 emitters, 0 MOS gates and 20 rppd units found by layers, 19 inside a ring}} 1}

test rings-rppd-census {an array with one rppd unit more than its schematic fails} -body {
    set deck [file join $cases rppd_census rppd_array.spice]
    set lines [split [read_text [file join $root cells rppd_array.spice]] \n]
    write_text $deck [join [lsearch -all -inline -not $lines {XD0_0 *}] \n]
    lassign [run_python [file join $root check rings.py] $resistors rppd_array vss $deck] \
        status output
    list $status [lindex [split $output \n] end]
} -result {1 {rings: FAIL rppd_array vss: the layout holds 20 rppd units, schematic rppd_array holds 19}}

# ---- two rings -------------------------------------------------------------

# A copy of the array's ring, its cuts and Metal1 is placed 60 um to the
# right and joined to the ring by Metal1.
test rings-twin-empty {a second ring that guards nothing fails} -body {
    fails [plant $array array_twin twin 60] npn_array vss
} -result {1 {ring 2: guards nothing, it encloses no device}}

test rings-twin-open {a second ring that is open fails} -body {
    fails [plant $array array_twin_open twin 60 open] npn_array vss
} -result {1 {contacted tie without a loop at 55.250 -4.730 111.650 54.950}}

test rings-twin-device {a device inside the second ring is guarded by it} -body {
    set gds [plant_steps $array array_twin_device {{twin 60} {shift 60}}]
    lassign [rings_run $gds npn_array vss] status output
    list $status [regexp -all -line -inline {^ring \d: encloses .*$} $output] \
        [lindex [split $output \n] end]
} -result {0 {{ring 1: encloses 63 devices} {ring 2: encloses 1 device}} {rings: PASS npn_array vss}}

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

test rings-usage {a call without a schematic cannot run} -body {
    lassign [run_python [file join $root check rings.py] $guard guard_ring vss] status output
    list $status $output
} -result {2 {usage: rings.py GDS CELL NET SCHEMATIC [X1 Y1 X2 Y2]}}

test rings-usage-box {a box of three numbers cannot run} -body {
    lassign [run_python [file join $root check rings.py] $guard guard_ring vss \
        [file join $root cells guard_ring.spice] 0 0 10] status output
    list $status $output
} -result {2 {usage: rings.py GDS CELL NET SCHEMATIC [X1 Y1 X2 Y2]}}

test rings-box-garbled {a box corner that is no number cannot run} -body {
    rings $guard guard_ring vss 0 0 10 ten
} -result {2 {rings: FAIL guard_ring vss: cannot run, box must be four numbers in um, got 0 0 10 ten}}

test rings-box-reversed {a box given upper corner first cannot run} -body {
    rings $guard guard_ring vss 10 10 0 0
} -result {2 {rings: FAIL guard_ring vss: cannot run, box must be given lower corner first, got 10 10 0 0}}

test rings-schematic-missing {a cell without its schematic cannot be checked} -body {
    lassign [run_python [file join $root check rings.py] $guard guard_ring vss \
        [file join $cases guard_ring.spice] 0 0 10 10] status output
    list $status [string map [list $cases/ {}] [lindex [split $output \n] end]]
} -result {2 {rings: FAIL guard_ring vss: cannot run, no such file: guard_ring.spice}}

test rings-schematic-garbled {a garbled schematic never judges the layout} -body {
    lassign [run_python [file join $root check rings.py] $array npn_array vss \
        [file join $root tests cases schematic garbled npn_array.spice]] status output
    list $status [llength [split $output \n]] [lindex [split $output \n] end]
} -result {2 1 {rings: FAIL npn_array vss: cannot run, npn_array.spice:8: Nx must be a whole number, got 1.5}}

cleanupTests
