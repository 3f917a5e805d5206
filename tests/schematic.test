# ----------------------------------------------------------------------------
# schematic.test     kit device census of SPICE subcircuits
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [file join $root tests cases schematic]

# exit status and output of the census, without the case folder
proc census {path} {
    global root folder
    lassign [run_python [file join $root check schematic.py] $path] status output
    return [list $status [string map [list $folder/ {}] $output]]
}

# ---- counts ----------------------------------------------------------------

test census-npn-array {the array schematic holds 64 emitters and no gate} -body {
    census [file join $root cells npn_array.spice]
} -result {0 {npn_array: 64 npn13G2 emitters, 0 MOS gates}}

test census-guard-ring {the guard ring schematic holds no device} -body {
    census [file join $root cells guard_ring.spice]
} -result {0 {guard_ring: 0 npn13G2 emitters, 0 MOS gates}}

test census-hand {Nx, ng and m at two levels against the count in the file} -body {
    census [file join $folder mixed cnt_mixed.spice]
} -result {0 {cnt_mixed: 4 npn13G2 emitters, 15 MOS gates}}

test census-leaf {a continuation line carries the finger count} -body {
    census [file join $folder mixed cnt_leaf.spice]
} -result {0 {cnt_leaf: 1 npn13G2 emitters, 4 MOS gates}}

# ---- refused schematics ----------------------------------------------------

test census-unknown {a device of no kit cannot be counted} -body {
    census [file join $folder unknown cnt_unknown.spice]
} -result {2 {schematic: cannot count, cnt_unknown.spice:6: nfet_nokit is no kit device and no subcircuit of the library}}

test census-absent {a subcircuit found in no file cannot be counted} -body {
    census [file join $folder lonely cnt_lonely.spice]
} -result {2 {schematic: cannot count, cnt_lonely.spice:6: cnt_absent is no kit device and no subcircuit of the library}}

test census-element {an element other than an instance cannot be counted} -body {
    census [file join $folder element cnt_element.spice]
} -result {2 {schematic: cannot count, cnt_element.spice:6: not a subcircuit instance: R1    a vss 1k}}

test census-self {a subcircuit that places itself cannot be counted} -body {
    census [file join $folder self cnt_self.spice]
} -result {2 {schematic: cannot count, subcircuit cnt_self instantiates itself}}

test census-multiplier {m= on a library subcircuit is refused} -body {
    census [file join $folder multiplier cnt_multiplier.spice]
} -result {2 {schematic: cannot count, cnt_multiplier.spice:6: m= on subcircuit cnt_inner, repeat the instance instead}}

test census-no-ends {a subcircuit cut short cannot be counted} -body {
    census [file join $folder noends cnt_noends.spice]
} -result {2 {schematic: cannot count, cnt_noends.spice: cnt_noends has no .ends}}

test census-fingers {a finger count that is no whole number cannot be counted} -body {
    census [file join $folder fingers cnt_fingers.spice]
} -result {2 {schematic: cannot count, cnt_fingers.spice:6: ng must be a whole number, got two}}

test census-emitters {an emitter count that is no whole number cannot be counted} -body {
    census [file join $folder garbled npn_array.spice]
} -result {2 {schematic: cannot count, npn_array.spice:8: Nx must be a whole number, got 1.5}}

test census-other-name {a file whose subcircuit is named otherwise cannot be counted} -body {
    census [file join $folder other cnt_other.spice]
} -result {2 {schematic: cannot count, subcircuit cnt_other is not in other/cnt_other.spice}}

test census-missing {a missing file cannot be counted} -body {
    census [file join $folder nothing.spice]
} -result {2 {schematic: cannot count, no such file: nothing.spice}}

test census-binary {a GDS file is no schematic} -body {
    census $guard
} -match glob -result {2 {schematic: cannot count, *guard_ring.gds is not a text file}}

test census-usage {a call without a file cannot run} -body {
    lassign [run_python [file join $root check schematic.py]] status output
    list $status $output
} -result {2 {usage: schematic.py SPICE}}

cleanupTests
