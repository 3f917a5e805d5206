# ----------------------------------------------------------------------------
# bandgap_amp.test     amplifier offset, loop sign and the 1:1 fault
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [file join $cases bandgap_amp]
set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
file delete -force $folder
file mkdir $folder

# ---- helpers ---------------------------------------------------------------

# simulator options of the bandgap sign-off, so that both solve alike
proc bandgap_options {} {
    global root
    set text [read_text [file join $root signoff bandgap.toml]]
    if {![regexp -line {^options\s*=\s*"([^"]+)"} $text -> options]} {
        error "signoff/bandgap.toml holds no simulator options"
    }
    return $options
}

# model sections of the typical corner, with mismatch for a non-zero seed
proc kit_header {seed} {
    global models
    set suffix [expr {$seed == 0 ? "" : "_mismatch"}]
    set text ""
    foreach {file section} {
        cornerMOSlv.lib mos_tt  cornerMOShv.lib mos_tt
        cornerRES.lib   res_typ cornerCAP.lib   cap_typ
        cornerHBT.lib   hbt_typ
    } {
        append text ".lib [file join $models $file] $section$suffix\n"
    }
    append text ".lib [file join $models cornerDIO.lib] dio_tt\n"
    append text ".option seed=$seed [bandgap_options]\n"
    return $text
}

# pass gate with the core forced to 1.20 V and to 1.28 V, loop opened at
# the amplifier output; swap exchanges the amplifier inputs. The amplifier
# is biased from the pass replica, so with the pass follower off it would
# have no bias at all. The opened copy feeds nb and ncas 0.3 uA each to keep
# both bias branches live. With nb alone, on the revision with the tail
# filter, the opened amplifier settled with its cascodes off and the pass
# gate near 0.2 V at both levels, because ncas comes from the replica.
# With the kit's self-heating the solver finds no operating point here, so
# each level is a 40 us transient that starts with the pass gate at 2.2 V.
proc loop_sign {name swap} {
    global root folder
    set core [read_text [file join $root cells bandgap.spice]]
    set line {XAMP    vdd   vss   q1    r23   vref  pg }
    if {[string first $line $core] < 0} {
        error "cells/bandgap.spice: no amplifier line to open"
    }
    set inputs [expr {$swap ? "r23   q1  " : "q1    r23 "}]
    set core [string map [list $line \
        "XAMP    vdd   vss   $inputs  vamp  pg " \
        ".ends" "Rvamp   vamp  vss   110k\nIlive   vdd   nb    0.3u\nIcas    vdd   ncas  0.3u\n.ends"] $core]

    set text "* loop sign $name\n[kit_header 0]"
    foreach cell {q36/npn_array bandgap_amp bandgap_startup} {
        append text ".include [file join $root cells $cell.spice]\n"
    }
    append text $core\n
    append text [join {
        "Vdd     vdd   0     3.3"
        ".param  vcore = 1.20"
        "Vforce  vref  0     {vcore}"
        "Xdut    vdd   0     vref  bandgap"
        ".ic     v(xdut.pg)=2.2"
        ".control"
        "tran 10n 40u uic"
        "let pg_low = v(xdut.pg)\[length(v(xdut.pg)) - 1\]"
        "print pg_low"
        "alterparam vcore = 1.28"
        "reset"
        "tran 10n 40u uic"
        "let pg_high = v(xdut.pg)\[length(v(xdut.pg)) - 1\]"
        "print pg_high"
        ".endc"
        ".end"
    } \n]
    set values [spice_run $name [file join $folder $name] $text \
        {pg_low pg_high}]
    return [expr {[dict get $values pg_high] - [dict get $values pg_low]}]
}

# ---- offset over 40 mismatch samples ---------------------------------------

# The amplifier alone, as a follower at the core's common mode, over the
# seeds that the sign-off uses. The specification's budget is 0.7 mV.
test amp-offset {input offset sigma of the amplifier alone is at most 0.7 mV} -body {
    set deck [deck_body [file join $root bench bandgap amp_offset.sp]]
    set offsets {}
    for {set seed 1} {$seed <= 40} {incr seed} {
        set text "* amplifier offset, seed $seed\n[kit_header $seed]"
        append text ".include [file join $root cells bandgap_amp.spice]\n"
        append text $deck
        set values [spice_run offset_$seed \
            [file join $folder offset_$seed] $text offset_mv]
        lappend offsets [dict get $values offset_mv]
    }
    set sigma [lindex [tc_mismatch::statistics $offsets] 1]
    puts "amplifier offset over 40 samples: sigma [format %.3f $sigma] mV"
    expr {$sigma <= 0.7 ? "within" : "sigma $sigma mV"}
} -result within

# A 1 mV source in series with the non-inverting input must read as 1 mV
# more offset, which catches a wrong scale or sign of the figure.
test amp-offset-shift {a known 1 mV input shift reads as +1 mV} -body {
    set deck [deck_body [file join $root bench bandgap amp_offset.sp]]
    set text "* amplifier offset, no mismatch\n[kit_header 0]"
    append text ".include [file join $root cells bandgap_amp.spice]\n"
    set plain [dict get [spice_run offset_plain \
        [file join $folder offset_plain] $text$deck offset_mv] offset_mv]

    set pin {Xamp   vdd   0     inp   }
    if {[string first $pin $deck] < 0} {
        error "bench/bandgap/amp_offset.sp: no amplifier line to shift"
    }
    set shifted [string map [list $pin \
        "Vshift shifted inp 1m\nXamp   vdd   0     shifted "] $deck]
    set moved [dict get [spice_run offset_shifted \
        [file join $folder offset_shifted] $text$shifted offset_mv] offset_mv]
    format %.2f [expr {$moved - $plain}]
} -result 1.00

# ---- loop sign -------------------------------------------------------------

# Raising the core lowers the pass gate and so the follower's source, which
# is negative feedback. With the inputs swapped the loop would latch.
test loop-sign {a higher core node pulls the pass gate down} -body {
    expr {[loop_sign sign 0] < -1.0}
} -result 1

test loop-sign-swapped {swapped inputs pull it up instead} -body {
    expr {[loop_sign swapped 1] > 1.0}
} -result 1

# ---- equal Q1 and Q2 counts ------------------------------------------------

# The patch of the sign-off fault entry at the typical corner alone, so that
# a broken patch shows in the tests before the sign-off runs.
test fault-hbt-ratio {with equal counts Vref leaves its window at tt} -body {
    set copy [file join $folder hbt_ratio]
    file mkdir $copy
    file copy -force [file join $root cells] $copy
    set patch [file join $root tests faults hbt_ratio_1to1.patch]
    exec patch -s -p1 -d $copy -i $patch

    set text "* equal counts\n[kit_header 0]"
    foreach cell {q36/npn_array bandgap_amp bandgap_startup bandgap} {
        append text ".include [file join $copy cells $cell.spice]\n"
    }
    append text [deck_body [file join $root bench bandgap dc.sp]]
    set vref [dict get [spice_run hbt_ratio_dc \
        [file join $folder hbt_ratio_dc] $text vref] vref]
    expr {$vref < 1.18 ? "outside" : "vref $vref V"}
} -result outside

cleanupTests
