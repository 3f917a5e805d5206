# ----------------------------------------------------------------------------
# soa.test     device voltage ratings of the bandgap cells
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [file join $cases soa]
set inputs [file join $root tests cases soa]
set script [file join $root bench bandgap soa.tcl]
set known  [file join $inputs known.spice]
file delete -force $folder
file mkdir $folder

source $script

# ---- runs of the script ----------------------------------------------------

# Runs the soa script in build/tests/soa/name as signoff would and returns
# its exit status, the figures it printed and its error text.
proc probe {name netlist header args} {
    global env folder script
    set dir [file join $folder $name]
    file mkdir $dir
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $dir SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST $netlist]
    set status [catch {
        exec [info nameofexecutable] $script {*}$args 2> [file join $dir stderr.txt]
    } output]
    array unset env SIGNOFF_*
    array set env $saved

    regsub {\n?child process exited abnormally$} $output {} output
    set figures [dict create]
    foreach {figure value} [printed $output] {
        dict set figures $figure $value
    }
    set errors [string trim [read_text [file join $dir stderr.txt]]]
    return [dict create status $status figures $figures errors $errors dir $dir]
}

# error text of a run that must fail, without the test folders
proc refusal {run} {
    global folder inputs
    if {[dict get $run status] == 0} {
        return "passed with [dict get $run figures]"
    }
    return [string map [list $folder/ {} $inputs/ {}] [dict get $run errors]]
}

proc figure {run name} {
    if {![dict exists $run figures $name]} {
        return "no $name: [dict get $run errors]"
    }
    return [dict get $run figures $name]
}

# model sections of the typical corner, as a signoff header
proc kit_header {} {
    global folder pdk_root
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set text "* typical corner\n"
    foreach {file section} {
        cornerMOSlv.lib mos_tt  cornerMOShv.lib mos_tt
        cornerRES.lib   res_typ cornerCAP.lib   cap_typ
        cornerHBT.lib   hbt_typ cornerDIO.lib   dio_tt
    } {
        append text ".lib [file join $models $file] $section\n"
    }
    append text ".include [file join $models sg13g2_bondpad.lib]\n"
    append text ".option seed=1 reltol=1e-5 itl1=1000 itl2=500 rshunt=1e12\n"
    append text ".temp 27\n.param vdd=3.3\n"
    set path [file join $folder kit_header.spice]
    write_text $path $text
    return $path
}

# Writes a copy of the known cell with the string map applied, and fails
# when the map changes nothing.
proc variant {name map} {
    global folder known
    set text [read_text $known]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "variant $name: the map changes nothing"
    }
    set path [file join $folder $name.spice]
    write_text $path $changed
    return $path
}

# the lines of a report after its first, as lists of words
proc report_rows {path} {
    set lines [split [string trim [read_text $path]] \n]
    return [lmap line [lrange $lines 2 end] {regexp -all -inline {\S+} $line}]
}

# ---- margins ---------------------------------------------------------------

# ratings of the kit's HV NMOS and npn13G2, as their model cards give them
set mos_ratings {
    vgs {3.0 g s} vgd {3.0 g d} vgb {3.0 g b}
    vds {3.0 d s} vsb {1.6 s b} vdb {1.6 d b}
}
set npn_ratings {vbe {1.6 b e} vbc {5.1 b c} vce {1.6 c e}}

# margin of one rating in mV, to 0.1 mV
proc margin_mv {ratings voltages rating} {
    format %.1f [expr {[dict get [soa::margins $ratings $voltages] $rating] * 1e3}]
}

# Each rating is taken 3 mV inside and 3 mV past its limit. Four of the
# pairs are reversed, because the sign of the difference must not matter.
foreach {rating ratings inside past} {
    vgs mos_ratings {d 0.5 g 2.997 s 0.0   b 0.0}   {d 0.5 g 3.003 s 0.0   b 0.0}
    vgd mos_ratings {d 3.3 g 0.303 s 1.0   b 1.0}   {d 3.3 g 0.297 s 1.0   b 1.0}
    vgb mos_ratings {d 1.0 g 0.0   s 1.0   b 2.997} {d 1.0 g 0.0   s 1.0   b 3.003}
    vds mos_ratings {d 3.2 g 2.0   s 0.203 b 1.7}   {d 3.2 g 2.0   s 0.197 b 1.7}
    vsb mos_ratings {d 1.0 g 1.0   s 1.597 b 0.0}   {d 1.0 g 1.0   s 1.603 b 0.0}
    vdb mos_ratings {d 1.7 g 2.0   s 2.0   b 3.297} {d 1.7 g 2.0   s 2.0   b 3.303}
    vce npn_ratings {c 0.0 b 0.7   e 1.597}         {c 0.0 b 0.7   e 1.603}
} {
    test margin-$rating "[string toupper $rating]_MAX 3 mV inside and 3 mV past" -body {
        list [margin_mv [set $ratings] $inside $rating] [margin_mv [set $ratings] $past $rating]
    } -result {3.0 -3.0}
}

test margin-binding {the rating past its limit binds the device} -body {
    set margins [soa::margins $mos_ratings {d 1.603 g 1.0 s 0.0 b 0.0}]
    lassign [soa::binding $margins] rating margin
    list $rating [format %.1f [expr {$margin * 1e3}]]
} -result {vdb -3.0}

# two devices with unequal margins
set device_a [dict create name xa margins {vds 0.020 vdb -0.010}]
set device_b [dict create name xb margins {vds 0.005 vdb 0.300}]

test least-either-order {the least margin is found in either order} -body {
    lassign [soa::least [list $device_a $device_b]] forward each_forward
    lassign [soa::least [list $device_b $device_a]] backward each_backward
    list $forward $backward [dict get $each_forward vds] [dict get $each_backward vds] \
        [dict get $each_forward vdb] [dict get $each_backward vdb]
} -result {{-0.010 xa vdb} {-0.010 xa vdb} 0.005 0.005 -0.010 -0.010}

test least-by-rating-either-order {each rating names its own least device in either order} -body {
    list [soa::least_by_rating [list $device_a $device_b]] \
        [soa::least_by_rating [list $device_b $device_a]]
} -result {{vds {0.005 xb} vdb {-0.010 xa}} {vds {0.005 xb} vdb {-0.010 xa}}}

test least-by-rating-ties {a tie in one rating goes to the first name} -body {
    soa::least_by_rating [list [dict create name xb margins {vds 0.1}] \
        [dict create name xa margins {vds 0.1}]]
} -result {vds {0.1 xa}}

test worst-either-order {the ten-worst list keeps its order in either order} -body {
    set devices {}
    foreach index {1 2 3 4 5 6 7 8 9 10 11 12} {
        lappend devices [dict create name x$index margins \
            [list vds [expr {0.9 - 0.05 * $index}] vdb [expr {0.01 * $index}]]]
    }
    # Every device binds on vdb, 10 mV times its index, while vds falls
    # with the index, so a list ranked by vds would run backwards.
    set forward  [lmap device [soa::worst $devices 10] {dict get $device name}]
    set backward [lmap device [soa::worst [lreverse $devices] 10] {dict get $device name}]
    list [expr {$forward eq $backward}] $forward
} -result {1 {x1 x2 x3 x4 x5 x6 x7 x8 x9 x10}}

test worst-ties {devices of equal margin are listed by name} -body {
    set devices [list [dict create name xb margins {vds 0.1}] \
        [dict create name xa margins {vds 0.1}] [dict create name xc margins {vds 0.05}]]
    lmap device [soa::worst $devices 10] {dict get $device name}
} -result {xc xa xb}

# ---- saturation ------------------------------------------------------------

test saturation-no-match {a pattern that matches no MOS fails} -body {
    set chosen [soa::chosen {xamp.xm1 xamp.xm2 xm3} [soa::names "xamp.*, xm9*"]]
} -returnCodes error -result {-saturated pattern xm9* matches no MOS (xamp.xm1, xamp.xm2, xm3)}

test saturation-least {the least margin is that of the chosen devices} -body {
    set chosen [soa::chosen {xamp.xm1 xamp.xm2 xm3} [soa::names "xamp.xm2,xamp.xm1"]]
    lassign [soa::saturation {{xm3 0.1 0.2} {xamp.xm1 -0.5 0.1} {xamp.xm2 0.3 0.1}} $chosen] \
        rows least
    list $chosen [format "%.1f %s" [expr {[lindex $least 0] * 1e3}] [lindex $least 1]] \
        [lmap row $rows {lindex $row 0}]
} -result {{xamp.xm1 xamp.xm2} {200.0 xamp.xm2} {xm3 xamp.xm2 xamp.xm1}}

# ---- kit ratings -----------------------------------------------------------

set library [soa::library [kit_header]]

proc sorted {ratings} {
    return [lsort -stride 2 -index 0 $ratings]
}

test kit-hv-nmos {the HV NMOS ratings come from its PSP card} -body {
    set entry [soa::ratings $library sg13_hv_nmos]
    list [dict get $entry kind] [dict get $entry element] [sorted [dict get $entry ratings]]
} -result {mos nsg13_hv_nmos {vdb {1.6 d b} vds {3.0 d s} vgb {3.0 g b} vgd {3.0 g d} vgs {3.0 g s} vsb {1.6 s b}}}

test kit-lv-pmos {the LV PMOS ratings are 1.6 V throughout} -body {
    sorted [dict get [soa::ratings $library sg13_lv_pmos] ratings]
} -result {vdb {1.6 d b} vds {1.6 d s} vgb {1.6 g b} vgd {1.6 g d} vgs {1.6 g s} vsb {1.6 s b}}

test kit-npn {the npn13G2 ratings come from its VBIC card} -body {
    set entry [soa::ratings $library npn13g2]
    list [dict get $entry kind] [sorted [dict get $entry ratings]]
} -result {bipolar {vbc {5.1 b c} vbe {1.6 b e} vce {1.6 c e}}}

test kit-not-a-device {a resistor of the kit is no rated device} -body {
    soa::ratings $library rppd
} -returnCodes error -result {no model card of a MOS or bipolar element in subckt rppd}

test local-cards {a card inside a subckt belongs to that subckt alone} -body {
    set local [soa::library [file join $inputs local_header.spice]]
    list [dict get [soa::ratings $local sg13_hv_nmos] ratings vdb] \
        [dict get [soa::ratings $local sg13_hv_pmos] ratings vdb]
} -result {{1.6 d b} {1.9 d b}}

# ---- refused inputs --------------------------------------------------------

test refuse-no-vdb {a model card without VDB_MAX fails} -body {
    refusal [probe no_vdb $known [file join $inputs no_vdb_header.spice] \
        -models sg13_hv_nmos]
} -result {soa: sg13_hv_nmos has no rating VDB_MAX in its model cards (standin_psp at standin/no_vdb.lib line 8)}

test refuse-conflict {two values of one rating in two files fail} -body {
    refusal [probe conflict $known [file join $inputs conflict_header.spice] \
        -models sg13_hv_nmos]
} -result {soa: VDB_MAX of sg13_hv_nmos is 1.6 at standin/vdb_16.lib line 8 (standin_psp) and 1.8 at standin/vdb_18.lib line 5 (standin_psp)}

test refuse-missing-netlist {a netlist that does not exist fails} -body {
    refusal [probe missing_netlist [file join $folder absent.spice] [kit_header]]
} -result {soa: no netlist at absent.spice}

test refuse-garbled {a line that is no SPICE fails} -body {
    set path [variant garbled {"Rv     vref" "#&% 17\nRv     vref"}]
    refusal [probe garbled $path [kit_header]]
} -result {soa: netlist line 22 is no SPICE line: #&% 17}

test refuse-header-file {a header that names a missing file fails} -body {
    set header [file join $folder absent_header.spice]
    write_text $header "* corner\n.lib [file join $folder absent.lib] mos_tt\n.param vdd=3.3\n"
    refusal [probe header_file $known $header]
} -result {soa: header line 2: .lib names no file at absent.lib}

test refuse-missing-header {a header that does not exist fails} -body {
    refusal [probe missing_header $known [file join $folder absent.spice]]
} -result {soa: no header at absent.spice}

test refuse-saturated {a -saturated pattern that matches no MOS fails} -body {
    refusal [probe saturated $known [kit_header] -saturated "xamp.*,xq*"]
} -result {soa: -saturated pattern xq* matches no MOS (xamp.xm1, xm2)}

test refuse-no-device {a cell without a rated device fails} -body {
    refusal [probe no_device $known [kit_header] -models sg13_lv_nmos]
} -result {soa: no instance of sg13_lv_nmos below bandgap}

test refuse-reltol {a -reltol that is no number fails} -body {
    refusal [probe reltol $known [kit_header] -reltol tight]
} -result {soa: -reltol must be a number above 0, not tight}

# ---- run with ngspice ------------------------------------------------------

# Terminal voltages of the known cell and their margins in mV:
#   xamp.xm1  HV NMOS  d 2.5  g 1.0  s 0    b 0
#             VGS 2000  VGD 1500  VGB 2000  VDS 500   VSB 1600  VDB -900
#   xm2       HV PMOS  d 1.5  g 2.0  s 3.3  b 3.3
#             VGS 1700  VGD 2500  VGB 1700  VDS 1200  VSB 1600  VDB -200
#   xq1       npn13G2  c 2.0  b 0.6  e 0    bn 0
#             VBE 1000  VBC 3700  VCE -400
set run [probe known $known [kit_header] -saturated xamp.*]

test run-figures {the least margins are those worked out by hand} -body {
    set found {}
    foreach {name expected} {
        margin_mv     -900  margin_vdb_mv -900  margin_vds_mv 500
        margin_vgs_mv 1700  margin_vgd_mv 1500  margin_vgb_mv 1700
        margin_vsb_mv 1600  margin_vbe_mv 1000  margin_vbc_mv 3700
        margin_vce_mv -400
    } {
        lappend found $name [near [figure $run $name] $expected 0.1]
    }
    set found
} -result {margin_mv ok margin_vdb_mv ok margin_vds_mv ok margin_vgs_mv ok margin_vgd_mv ok margin_vgb_mv ok margin_vsb_mv ok margin_vbe_mv ok margin_vbc_mv ok margin_vce_mv ok}

test run-worst {soa_worst.txt lists the devices least margin first} -body {
    lmap row [report_rows [file join [dict get $run dir] soa_worst.txt]] {
        lreplace $row 2 2 [near [lindex $row 2] [lindex {-900 -400 -200} [incr index]] 0.1]
    }
} -setup {set index -1} -result {{xamp.xm1 sg13_hv_nmos ok VDB_MAX 1.600 2.5000 d=2.5000 g=1.0000 s=0.0000 b=0.0000} {xq1 npn13g2 ok VCE_MAX 1.600 2.0000 c=2.0000 b=0.6000 e=0.0000 bn=0.0000} {xm2 sg13_hv_pmos ok VDB_MAX 1.600 1.8000 d=1.5000 g=2.0000 s=3.3000 b=3.3000}}

test run-ratings {soa_ratings.txt names the least device of every rating} -body {
    lmap row [report_rows [file join [dict get $run dir] soa_ratings.txt]] {
        lassign $row rating name margin
        list $rating $name [format %.0f $margin]
    }
} -result {{VBC_MAX xq1 3700} {VBE_MAX xq1 1000} {VCE_MAX xq1 -400} {VDB_MAX xamp.xm1 -900} {VDS_MAX xamp.xm1 500} {VGB_MAX xm2 1700} {VGD_MAX xamp.xm1 1500} {VGS_MAX xm2 1700} {VSB_MAX xamp.xm1 1600}}

# The saturation voltage comes from the model, so it is checked against
# the row of saturation.txt and against a wide range only.
test run-saturation {sat_margin_mv is |VDS| - VDSAT of the chosen device} -body {
    set path [file join [dict get $run dir] saturation.txt]
    set first [lindex [split [read_text $path] \n] 0]
    set rows [dict create]
    foreach row [lrange [split [string trim [read_text $path]] \n] 2 end] {
        lassign $row name vds vdsat margin listed
        dict set rows $name [list $vds $vdsat $margin $listed]
    }
    lassign [dict get $rows xamp.xm1] vds vdsat margin listed
    set sat [figure $run sat_margin_mv]
    list $first [lsort [dict keys $rows]] $vds $listed [lindex [dict get $rows xm2] 3] \
        [near $sat [expr {($vds - $vdsat) * 1e3}] 0.2] [near $sat $margin 0.1] \
        [expr {$vdsat > 0.05 && $vdsat < 1.0}]
} -result {xamp.xm1 {xamp.xm1 xm2} 2.5000 yes no ok ok 1}

test run-unsaturated {without -saturated no sat_margin_mv is printed} -body {
    set plain [probe plain $known [kit_header]]
    list [dict get $plain status] [dict exists $plain figures sat_margin_mv] \
        [near [figure $plain margin_mv] -900 0.1] \
        [lindex [split [read_text [file join [dict get $plain dir] saturation.txt]] \n] 0]
} -result {0 0 ok {* no -saturated patterns}}

test run-failed {an instance of an unknown subckt fails the run} -body {
    set path [variant unknown {"Rv     vref" "XU     vref  vss   nosuchmodel\nRv     vref"}]
    refusal [probe unknown $path [kit_header]]
} -result {soa: ngspice says Error: unknown subckt: xdut.xu vref 0 nosuchmodel (see unknown/ngspice.log)}

cleanupTests
