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
} -result {0 {npn_array: 64 npn13G2 emitters, 0 MOS gates, 0 rppd units}}

test census-guard-ring {the guard ring schematic holds no device} -body {
    census [file join $root cells guard_ring.spice]
} -result {0 {guard_ring: 0 npn13G2 emitters, 0 MOS gates, 0 rppd units}}

test census-rppd-array {the resistor array schematic holds 16 units and 4 dummies} -body {
    census [file join $root cells rppd_array.spice]
} -result {0 {rppd_array: 0 npn13G2 emitters, 0 MOS gates, 20 rppd units}}

test census-hand {Nx, ng and m at two levels against the count in the file} -body {
    census [file join $folder mixed cnt_mixed.spice]
} -result {0 {cnt_mixed: 4 npn13G2 emitters, 15 MOS gates, 0 rppd units}}

test census-leaf {a continuation line carries the finger count} -body {
    census [file join $folder mixed cnt_leaf.spice]
} -result {0 {cnt_leaf: 1 npn13G2 emitters, 4 MOS gates, 0 rppd units}}

# written here, 1 + 3 + 2 x 2 = 8 rppd units
test census-rppd-hand {rppd units with m at two levels against a hand count} -body {
    set deck [file join $cases schematic cnt_rppd.spice]
    write_text $deck [join {
        {.subckt cnt_rppd a b vss}
        {X1    a b vss rppd w=1u l=8u b=0}
        {X2    a b vss rppd w=1u l=8u b=0 m=3}
        {X3    a b vss cnt_rppd_pair}
        {X4    a b vss cnt_rppd_pair}
        {.ends cnt_rppd}
        {.subckt cnt_rppd_pair a b vss}
        {X1    a c vss rppd w=1u l=8u b=0}
        {X2    c b vss rppd w=1u l=8u b=0}
        {.ends cnt_rppd_pair}
    } \n]\n
    lassign [run_python [file join $root check schematic.py] $deck] status output
    list $status $output
} -result {0 {cnt_rppd: 0 npn13G2 emitters, 0 MOS gates, 8 rppd units}}

test census-rppd-multiplier {an rppd multiplier that is no whole number cannot be counted} -body {
    set deck [file join $cases schematic cnt_rppd_m.spice]
    write_text $deck ".subckt cnt_rppd_m a b vss\nX1    a b vss rppd w=1u l=8u m=2.5\n.ends cnt_rppd_m\n"
    lassign [run_python [file join $root check schematic.py] $deck] status output
    list $status $output
} -result {2 {schematic: cannot count, cnt_rppd_m.spice:2: m must be a whole number, got 2.5}}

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
