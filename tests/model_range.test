# ----------------------------------------------------------------------------
# model_range.test     device sizes against the kit's model ranges
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set script [file join $root check model_range.tcl]
set here   [file join $root tests cases model_range]

# exit status and output of the check, with the case folder left out
proc check_range {args} {
    global script here root
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string map [list $here/ {} $root/ {}] $output]]
}

proc with_env {name value script} {
    global env
    set saved [expr {[info exists env($name)] ? $env($name) : ""}]
    set env($name) $value
    set result [uplevel 1 $script]
    if {$saved eq ""} {
        unset env($name)
    } else {
        set env($name) $saved
    }
    return $result
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2

# ---- the library's cells -----------------------------------------------------

test cells-in-range {every MOS and npn13G2 in cells/ lies inside its card's range} -body {
    lassign [check_range {*}[glob [file join $root cells *.spice]] \
        {*}[glob [file join $root cells * npn_array.spice]]] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {0 {model_range: * devices in * files inside the card's ranges}}

test cells-no-long-mos {no sg13_hv device in cells/ is longer than 10 um, read without the check} -body {
    set long {}
    foreach path [glob [file join $root cells *.spice] [file join $root cells * *.spice]] {
        foreach line [split [read_text $path] \n] {
            if {[regexp -nocase {sg13_hv_[np]mos.*\sl=([0-9.]+)u} $line - length]
                    && $length > 10} {
                lappend long [lindex $line 0]
            }
        }
    }
    set long
} -result {}

# ---- edges -----------------------------------------------------------------

test edges-pass {sizes on the edges of every range pass} -body {
    check_range [file join $here edges.spice]
} -result {0 {model_range: not held to a range: rppd 1
model_range: 6 devices in 1 files inside the card's ranges}}

test just-past {sizes just past every edge fail, each named} -body {
    check_range [file join $here past.spice]
} -result {1 {past.spice:5 xn1: L 0.44 um outside the card's 0.45 to 10 um
past.spice:6 xn2: L 10.01 um outside the card's 0.45 to 10 um
past.spice:7 xp1: L 0.39 um outside the card's 0.4 to 10 um
past.spice:8 xp2: W per finger 10.1 um outside the card's 0.3 to 10 um
past.spice:9 xp3: W per finger 0.29 um outside the card's 0.3 to 10 um
past.spice:10 xq1: Nx 11 outside the card's 1 to 10
past.spice:11 xq2: selft set, the kit's self-heating must stay as it is
model_range: 7 problems in 1 files}}

# ---- refusals --------------------------------------------------------------

test garbled-sizes {a size that is no number, a finger count of 0 and a missing L fail} -body {
    check_range [file join $here garbled.spice]
} -result {1 {garbled.spice:5 xn1: l 'abc' is no number
garbled.spice:6 xn2: ng 0 is no finger count
garbled.spice:7 xn3: no w
model_range: 3 problems in 1 files}}

test no-devices {a file with no MOS or npn13G2 fails} -body {
    check_range [file join $here empty.spice]
} -result {1 {model_range: not held to a range: rppd 1
model_range: no MOS or npn13G2 device in 1 files}}

test missing-file {a missing netlist fails} -body {
    check_range [file join $here absent.spice]
} -result {1 {model_range: no netlist at absent.spice}}

test no-arguments {no file at all fails} -body {
    check_range
} -result {1 {model_range: usage: model_range.tcl FILE.spice ...}}

test wrong-kit {a kit that is not installed fails} -body {
    with_env PDK nokit {
        check_range [file join $here edges.spice]
    }
} -match glob -result {1 {model_range: no model card at */nokit/libs.tech/ngspice/models/sg13g2_moshv_parm.lib}}

test card-without-range {a card whose header gives no range fails} -setup {
    set fake [file join $build tests model_range kit]
    file delete -force $fake
    file mkdir [file join $fake ihp-sg13g2 libs.tech ngspice models]
    write_text [file join $fake ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_parm.lib] \
        "* Valid range for model:   L = (0.45 - 10)um   nmos\n"
} -body {
    with_env PDK_ROOT $fake {
        lindex [check_range [file join $here edges.spice]] 1
    }
} -match glob -result {model_range: *sg13g2_moshv_parm.lib: no valid range of L and W in its header}

cleanupTests
