# ----------------------------------------------------------------------------
# bandgap_loop.test     loop-gain probe of the bandgap pass gate
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set folder [file join $cases bandgap_loop]
set inputs [file join $root tests cases bandgap loop]
set script [file join $root bench bandgap loop.tcl]
set ideal  [file join $inputs ideal_header.spice]
set pi     [expr {acos(-1)}]
file delete -force $folder
file mkdir $folder

# ---- runs of the script ----------------------------------------------------

# Runs the loop script in build/tests/bandgap_loop/name as signoff would and
# returns its exit status, the figures it printed and its error text.
proc probe {name netlist header args} {
    global env folder script cload
    set dir [file join $folder $name]
    file mkdir $dir
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $dir SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST $netlist]
    if {[info exists cload]} {
        set env(SIGNOFF_CLOAD) $cload
    }
    set status [catch {
        exec [info nameofexecutable] $script {*}$args 2> [file join $dir stderr.txt]
    } output]
    array unset env SIGNOFF_*
    array set env $saved

    regsub {\n?child process exited abnormally$} $output {} output
    set figures [dict create]
    foreach {- figure value} [regexp -all -inline -line \
            {^(\w+) = ([-+0-9.eE]+)$} $output] {
        dict set figures $figure $value
    }
    set errors [string trim [read_text [file join $dir stderr.txt]]]
    return [dict create status $status figures $figures errors $errors]
}

# a run on a case of ideal elements, with the ideal pass device admitted
proc ideal {name case args} {
    global inputs ideal
    return [probe $name [file join $inputs $case.spice] $ideal \
        -models ideal_pmos {*}$args]
}

# Writes a copy of a case with the string map applied, and fails when the
# map changes nothing.
proc variant {name case map} {
    global folder inputs
    set text [read_text [file join $inputs $case.spice]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "variant $name: the map changes nothing in $case"
    }
    set path [file join $folder $name.spice]
    write_text $path $changed
    return $path
}

# error text of a run that must fail, or its figures when it did not
proc refusal {run} {
    if {[dict get $run status] == 0} {
        return "passed with [dict get $run figures]"
    }
    global folder
    return [string map [list $folder/ {}] [dict get $run errors]]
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
    append text ".option seed=1 reltol=1e-5 itl1=1000 itl2=500 rshunt=1e12\n"
    append text ".temp 27\n.param vdd=3.3\n"
    set path [file join $folder kit_header.spice]
    write_text $path $text
    return $path
}

# a run of the ideal two-pole loop with SIGNOFF_CLOAD set to value
proc loaded {name value} {
    global cload
    set cload $value
    try {
        return [ideal $name two_pole_45]
    } finally {
        unset cload
    }
}

# Margin, crossover and gain at 1 kHz of the ideal two-pole loop with cpg
# at pg and cload on vref, from |T| = 1 solved as a quadratic in the
# square of the frequency:
#   u^2 / (p1 p2)^2 + u (1/p1^2 + 1/p2^2) + 1 - A0^2 = 0, u = fc^2
proc two_pole {cpg cload} {
    global pi vref_r
    set p1 [expr {1 / (2 * $pi * 1e6 * $cpg)}]
    set p2 [expr {1 / (2 * $pi * $vref_r * $cload)}]
    set a0 [expr {1e-3 * 0.1e-3 * $vref_r * 1e6}]
    set a [expr {1 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1 / ($p1 * $p1) + 1 / ($p2 * $p2)}]
    set c [expr {1 - $a0 * $a0}]
    set fc [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set pm [expr {180 - (atan($fc / $p1) + atan($fc / $p2)) * 180 / $pi}]
    set g1k [expr {20 * log10($a0 / sqrt((1 + (1e3 / $p1) ** 2) * (1 + (1e3 / $p2) ** 2)))}]
    return [list $pm $fc $g1k]
}

proc figure {run name} {
    if {![dict exists $run figures $name]} {
        return "no $name: [dict get $run errors]"
    }
    return [dict get $run figures $name]
}

# ---- expected loops --------------------------------------------------------

# Each term of a loop gain is {magnitude phase_deg}, with a phase that is
# continuous over frequency on its own.

proc rc_term {f r c} {
    global pi
    set x [expr {2 * $pi * $f * $r * $c}]
    return [list [expr {$r / sqrt(1 + $x * $x)}] [expr {-atan($x) * 180 / $pi}]]
}

# series L-R into C, taken across C
proc lowpass_term {f l r c} {
    global pi
    set w [expr {2 * $pi * $f}]
    set re [expr {1 - $w * $w * $l * $c}]
    set im [expr {$w * $r * $c}]
    return [list [expr {1 / hypot($re, $im)}] [expr {-atan2($im, $re) * 180 / $pi}]]
}

# r in parallel with a series branch rs + L + C
proc notch_term {f r rs l c} {
    global pi
    set w [expr {2 * $pi * $f}]
    set x [expr {$w * $l - 1 / ($w * $c)}]
    set magnitude [expr {$r * hypot($rs, $x) / hypot($r + $rs, $x)}]
    set phase [expr {(atan2($x, $rs) - atan2($x, $r + $rs)) * 180 / $pi}]
    return [list $magnitude $phase]
}

proc product {gain terms} {
    set phase 0.0
    foreach term $terms {
        lassign $term magnitude angle
        set gain [expr {$gain * $magnitude}]
        set phase [expr {$phase + $angle}]
    }
    return [list $gain $phase]
}

# Downward unity crossings of a loop, as {pm_deg frequency}, scanned at 1000
# points per decade from 10 mHz to 1 GHz and refined by bisection.
proc crossings {loop} {
    set found {}
    set step 0.001
    set previous [lindex [{*}$loop 1e-2] 0]
    for {set index 1} {$index <= 11000} {incr index} {
        set exponent [expr {-2 + $index * $step}]
        set gain [lindex [{*}$loop [expr {10 ** $exponent}]] 0]
        if {$previous >= 1 && $gain < 1} {
            set low [expr {$exponent - $step}]
            set high $exponent
            for {set halving 0} {$halving < 60} {incr halving} {
                set middle [expr {($low + $high) / 2}]
                if {[lindex [{*}$loop [expr {10 ** $middle}]] 0] >= 1} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set frequency [expr {10 ** $low}]
            lappend found [list [expr {180 + [lindex [{*}$loop $frequency] 1]}] $frequency]
        }
        set previous $gain
    }
    return $found
}

proc gain_db {loop f} {
    return [expr {20 * log10([lindex [{*}$loop $f] 0])}]
}

# 10 kOhm in the cell against the bench's 1 MOhm and 10 pF
set vref_r [expr {10e3 * 1e6 / (10e3 + 1e6)}]

proc three_pole {f} {
    global vref_r
    return [product [expr {1e-3 * 0.1e-3 * 10e-6}] [list \
        [rc_term $f $vref_r 10e-12] [rc_term $f 10e3 10e-12] [rc_term $f 1e6 2e-12]]]
}

proc resonance {f} {
    global vref_r
    return [product [expr {1e-3 * 0.1e-3}] [list \
        [rc_term $f $vref_r 10e-12] [lowpass_term $f 2.5e-3 250 1e-9] \
        [rc_term $f 1e6 5e-9]]]
}

proc notch {f} {
    global vref_r
    return [product [expr {1e-3 * 0.1e-3 * 0.1e-3}] [list \
        [rc_term $f $vref_r 10e-12] [notch_term $f 10e3 100 47e-3 5.3e-9] \
        [rc_term $f 1e6 1.6e-9]]]
}

# The vref path and the replica path meet at pg, and both have positive
# real parts, so the phase of their sum is taken directly.
proc replica_loop {f} {
    global pi vref_r
    lassign [rc_term $f $vref_r 10e-12] magnitude phase
    set re [expr {1e-3 * 0.1e-3 * $magnitude * cos($phase * $pi / 180) + 1e-3 * 10e3 * 0.1e-3}]
    set im [expr {1e-3 * 0.1e-3 * $magnitude * sin($phase * $pi / 180)}]
    set sum [list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180 / $pi}]]
    return [product 1.0 [list $sum [rc_term $f 1e6 69e-12]]]
}

# the gates' 2 MOhm each, 1 MOhm together, in parallel with the driver
proc shared_load {f} {
    global vref_r
    set driver [expr {1e6 * 1e6 / (1e6 + 1e6)}]
    return [product [expr {1e-3 * 0.1e-3}] [list \
        [rc_term $f $vref_r 10e-12] [rc_term $f $driver 69e-12]]]
}

# ---- written deck ----------------------------------------------------------

test deck-kit-pair {the kit pass device and its replica both move onto the probe} -body {
    set run [probe kit_pair [file join $inputs kit_pair.spice] [kit_header]]
    set deck [read_text [file join $folder kit_pair loop.sp]]
    set gates {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^(x\S+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_hv_pmos\M} \
                $line -> name gate]} {
            lappend gates [list $name $gate]
        }
    }
    set probe [lsearch -all -inline -regexp [split $deck \n] {^[VI]probe_}]
    list [dict get $run status] $gates \
        [regexp {\nVprobe_load[^\n]*\nSseed[^\n]*\n(?:[^\n]*\n){4}\.model seed_switch[^\n]*\n\.ends kit_amp\n} $deck] \
        [lmap line $probe {lrange $line 0 2}] \
        [dict exists $run figures pm_deg]
} -result {0 {{XMP probe_load} {XMR probe_load}} 1 {{Vprobe_drive pg probe_drive} {Vprobe_inject probe_drive probe_join} {Iprobe_inject 0 probe_join} {Vprobe_load probe_join probe_load}} 1}

test deck-top {the bench instance follows the port order of the cell} -body {
    set path [variant port_order two_pole_45 {
        ".subckt bandgap vdd vss vref" ".subckt bandgap vref vdd vss"}]
    set run [probe port_order $path $ideal -models ideal_pmos]
    set deck [read_text [file join $folder port_order loop.sp]]
    list [dict get $run status] [regexp -line -inline {^Xdut.*$} $deck] \
        [near [figure $run pm_deg] [figure [ideal order_base two_pole_45] pm_deg] 1e-3]
} -result {0 {{Xdut   vref vdd 0  bandgap}} ok}

# -reltol is written after the header, so that it takes the place of the
# configuration's reltol there (ngspice keeps the last value).
test deck-reltol {-reltol is written right after the header} -body {
    set run [ideal reltol two_pole_45 -reltol 1e-3]
    set lines [split [read_text [file join $folder reltol loop.sp]] \n]
    set at [lsearch -regexp $lines {^\.include }]
    list [dict get $run status] [lindex $lines $at] [lindex $lines [expr {$at + 1}]] \
        [llength [lsearch -all -regexp $lines {^\.option }]] \
        [near [figure $run pm_deg] [figure [ideal reltol_base two_pole_45] pm_deg] 1e-3]
} -result [list 0 ".include [file normalize $ideal]" ".option reltol=1e-3" 1 ok]

test deck-no-reltol {without -reltol the deck keeps the header's options} -body {
    set run [ideal no_reltol two_pole_45]
    set lines [split [read_text [file join $folder no_reltol loop.sp]] \n]
    list [dict get $run status] [llength [lsearch -all -regexp $lines {^\.option }]]
} -result {0 0}

test refuse-reltol {a -reltol of 0, below 0 or no number fails} -body {
    list [refusal [ideal reltol_zero two_pole_45 -reltol 0]] \
         [refusal [ideal reltol_negative two_pole_45 -reltol -1e-3]] \
         [refusal [ideal reltol_word two_pole_45 -reltol tight]]
} -result {{loop: -reltol must be a number above 0, not 0} {loop: -reltol must be a number above 0, not -1e-3} {loop: -reltol must be a number above 0, not tight}}

# ---- ideal loops -----------------------------------------------------------

test ideal-two-pole-45 {a two-pole loop of 45 degrees} -body {
    # A0 = 1m * 0.1m * 9900.99 * 1meg = 990.099
    # p1 = 1 / (2 pi 1meg 69p) = 2306.59 Hz at pg
    # p2 = 1 / (2 pi 9900.99 10p) = 1.607465 MHz at vref
    # fc = 1.612387 MHz, pm = 180 - 89.918 - 45.088 = 44.994 degrees
    set run [ideal two_pole_45 two_pole_45]
    lassign [two_pole 69e-12 10e-12] pm fc g1k
    list [near [figure $run pm_deg] $pm 2] [near [figure $run pm_deg] 44.994 2] \
        [near [figure $run crossover_khz] [expr {$fc / 1e3}] [expr {$fc / 1e3 * 0.01}]] \
        [near [figure $run gain_1k_db] $g1k 0.05]
} -result {ok ok ok ok}

test ideal-two-pole-60 {a two-pole loop of 60 degrees} -body {
    # p1 = 1 / (2 pi 1meg 147p) = 1082.69 Hz, A0 and p2 as for 45 degrees
    # fc = 928.294 kHz, pm = 180 - 89.933 - 30.006 = 60.061 degrees
    set run [ideal two_pole_60 two_pole_60]
    lassign [two_pole 147e-12 10e-12] pm fc
    list [near [figure $run pm_deg] $pm 2] [near [figure $run pm_deg] 60.061 2] \
        [near [figure $run crossover_khz] [expr {$fc / 1e3}] [expr {$fc / 1e3 * 0.01}]]
} -result {ok ok ok}

# ---- seed capacitor ------------------------------------------------------------

# The seed switch must be open in the ac runs. A seed equal to the 69 pF
# at pg would, if it stayed in, double that capacitance and give the
# margin of the 138 pF loop, near 60 degrees.
test seed-open-in-ac {a 69 pF seed leaves the margin of the two-pole loop} -body {
    set run [ideal seed_69p two_pole_45 -seedcap 69p]
    lassign [two_pole 69e-12 10e-12] pm
    lassign [two_pole 138e-12 10e-12] closed
    list [near [figure $run pm_deg] $pm 2] [expr {$closed - $pm > 10}]
} -result {ok 1}

# The timer opens the switch when the rest to 1 V falls to 0.5 V, at
# R C ln 2, which must lie inside the 30 us transient, in its last tenth.
test seed-timer {the seed switch opens between 27 and 30 us} -body {
    set run [ideal seed_timer two_pole_45]
    set deck [read_text [file join $folder seed_timer loop.sp]]
    foreach name {Rseed Cseed_rc} {
        regexp -line "^$name\\s+\\S+\\s+\\S+\\s+(\\S+)\$" $deck - value($name)
    }
    set scale {meg *1e6 p *1e-12}
    set r [expr [string map $scale $value(Rseed)]]
    set c [expr [string map $scale $value(Cseed_rc)]]
    set open [expr {$r * $c * log(2)}]
    list [dict get $run status] [expr {$open > 27e-6 && $open < 30e-6}] \
        [regexp -line {^optran 0 0 0 10n 30u 0$} $deck] \
        [regexp -line {^Cseed\s+seed_c 0\s+0.2p$} $deck]
} -result {0 1 1 1}

test refuse-seedcap {a -seedcap below 0 or no capacitance fails} -body {
    list [refusal [ideal seed_negative two_pole_45 -seedcap -1p]] \
         [refusal [ideal seed_word two_pole_45 -seedcap large]]
} -result {{loop: -seedcap -1p is negative} {loop: -seedcap large is no capacitance (a number with an optional f, p, n, u or m)}}

# ---- pin load ----------------------------------------------------------------

test cload-1p {1 pF on vref moves the vref pole up tenfold} -body {
    # p2 = 1 / (2 pi 9900.99 1p) = 16.07465 MHz, fc = 2.261484 MHz, pm 82.050 degrees
    set run [loaded cload_1p 1p]
    lassign [two_pole 69e-12 1e-12] pm fc
    list [near [figure $run pm_deg] $pm 1] [near $pm 82.050 0.001] \
        [near [figure $run crossover_khz] [expr {$fc / 1e3}] [expr {$fc / 1e3 * 0.01}]]
} -result {ok ok ok}

test cload-10p {10 pF on vref gives the margin of the unloaded run} -body {
    set run [loaded cload_10p 10p]
    set plain [ideal cload_none two_pole_45]
    lassign [two_pole 69e-12 10e-12] pm fc
    list [near [figure $run pm_deg] $pm 2] [near [figure $run pm_deg] 44.994 2] \
        [expr {abs([figure $run pm_deg] - [figure $plain pm_deg]) < 1e-6}]
} -result {ok ok 1}

test cload-apart {the margins at 1 pF and 10 pF differ by the analytic step} -body {
    set small [figure [loaded apart_1p 1p] pm_deg]
    set large [figure [loaded apart_10p 1e-11] pm_deg]
    set step [expr {[lindex [two_pole 69e-12 1e-12] 0] - [lindex [two_pole 69e-12 10e-12] 0]}]
    list [near [expr {$small - $large}] $step 1] [expr {$step > 35}]
} -result {ok 1}

test cload-empty {an empty SIGNOFF_CLOAD fails} -body {
    refusal [loaded cload_empty ""]
} -result {loop: SIGNOFF_CLOAD is set but empty}

test cload-word {a SIGNOFF_CLOAD that is no number fails} -body {
    refusal [loaded cload_word tenp]
} -result {loop: SIGNOFF_CLOAD tenp is no capacitance (a number with an optional f, p, n, u or m)}

test cload-negative {a negative SIGNOFF_CLOAD fails} -body {
    refusal [loaded cload_negative -1p]
} -result {loop: SIGNOFF_CLOAD -1p is negative}

test ideal-three-pole {a loop past -180 degrees prints its negative margin} -body {
    # A0 = 1m * 10u * 10k * 0.1m * 1meg * 9900.99 = 99.0099
    # poles 79.577 kHz (pg), 1.607465 MHz (vref), 1.591549 MHz (s1)
    # fc = 2.40914 MHz, pm = 180 - 88.108 - 56.287 - 56.550 = -20.946 degrees
    set run [ideal three_pole three_pole]
    lassign [lindex [crossings three_pole] 0] pm fc
    list [near [figure $run pm_deg] $pm 2] [near $pm -20.946 0.001] \
        [near [figure $run crossover_khz] [expr {$fc / 1e3}] [expr {$fc / 1e3 * 0.01}]]
} -result {ok ok ok}

test ideal-reversed {the same loop with the sign reversed fails without a margin} -body {
    set path [variant reversed three_pole {
        "Gamp   vss   pg    s1    vss   0.1m" "Gamp   vss   pg    vss   s1    0.1m"}]
    set run [probe reversed $path $ideal -models ideal_pmos]
    list [dict get $run status] [dict exists $run figures pm_deg] [refusal $run]
} -result {1 0 {loop: loop sign reversed: phase 180.00 deg at 0.01 Hz, where it must be near 0}}

test ideal-later-worse {of two crossings the later one has the lesser margin} -body {
    # crossings near 36 kHz (85.0 degrees) and 111 kHz (-55.6 degrees)
    set run [ideal resonance resonance]
    set found [crossings resonance]
    lassign [lindex $found 1] pm fc
    list [llength $found] [near [figure $run pm_deg] $pm 2] \
        [near [figure $run crossover_khz] [expr {$fc / 1e3}] [expr {$fc / 1e3 * 0.01}]] \
        [expr {[lindex $found 0 0] > $pm + 100}]
} -result {2 ok ok 1}

test ideal-earlier-worse {of two crossings the earlier one has the lesser margin} -body {
    # crossings near 8.7 kHz (11.8 degrees) and 92 kHz (107.2 degrees)
    set run [ideal notch notch]
    set found [crossings notch]
    lassign [lindex $found 0] pm fc
    list [llength $found] [near [figure $run pm_deg] $pm 2] \
        [near [figure $run crossover_khz] [expr {$fc / 1e3}] [expr {$fc / 1e3 * 0.01}]] \
        [expr {[lindex $found 1 0] > $pm + 90}]
} -result {2 ok ok 1}

test ideal-replica {the replica's own path is inside the measured loop} -body {
    # A0 = 1m * 0.1m * 1meg * (9900.99 + 10k) = 1990.1, 65.98 dB
    set run [ideal replica_loop replica_loop]
    lassign [lindex [crossings replica_loop] 0] pm fc
    list [near [figure $run pm_deg] $pm 2] \
        [near [figure $run gain_1k_db] [gain_db replica_loop 1e3] 0.05]
} -result {ok ok}

test ideal-shared-load {gates that load the driver halve the loop gain} -body {
    # T = A Zi / (Zi + Zo) with Zi = Zo = 1 MOhm: 1m * 0.1m * 9900.99 * 500k
    # = 495.05 (53.893 dB) behind 1 / (2 pi 500k 69p) = 4613.19 Hz, so
    # 53.893 - 10 log10(1 + (1k / 4613.19)^2) = 53.693 dB at 1 kHz.
    # Voltage injection alone reads Tv = A + Zo/Zi, about 59.17 dB there.
    set run [ideal shared_load shared_load]
    lassign [lindex [crossings shared_load] 0] pm fc
    list [near [figure $run pm_deg] $pm 2] \
        [near [figure $run gain_1k_db] [gain_db shared_load 1e3] 0.05] \
        [near [figure $run gain_1k_db] 53.693 0.05]
} -result {ok ok ok}

test ideal-low-gain {a loop gain below 1 everywhere fails} -body {
    set path [variant low_gain two_pole_45 {
        "Gamp   vss   pg    vref  vss   0.1m" "Gamp   vss   pg    vref  vss   0.1u"}]
    refusal [probe low_gain $path $ideal -models ideal_pmos]
} -result {loop: loop gain never falls through 1 between 0.01 and 1e+09 Hz}

test ideal-still-high {a loop gain above 1 at the top of the sweep fails} -body {
    refusal [ideal single_pole single_pole]
} -result {loop: loop gain still 24.04 dB at 1e+09 Hz, the last unity crossing is beyond the sweep}

# ---- refused netlists ------------------------------------------------------

# the two-pole loop with its pass-gate net labelled gate
proc relabelled {name} {
    return [variant $name two_pole_45 {
        ".subckt amp vdd vss vref pg nb" ".subckt amp vdd vss vref gate nb"
        "pg    vdd" "gate  vdd" "pg    vref" "gate  vref"
        "vref  pg    vdd" "vref  gate  vdd" "nb    pg    vdd" "nb    gate  vdd"
        "vref  pg    nb    amp" "vref  n1    nb    amp"}]
}

test refuse-no-labels {a netlist without the labelled pass-gate net fails} -body {
    refusal [probe no_labels [relabelled no_labels] $ideal -models ideal_pmos]
} -result {loop: net pg is in no line of the netlist}

test option-gate {the pass-gate net can carry another label} -body {
    set run [probe gate_label [relabelled gate_label] $ideal \
        -models ideal_pmos -gate gate]
    near [figure $run pm_deg] [figure [ideal label_base two_pole_45] pm_deg] 1e-3
} -result ok

test refuse-no-gate {a pass-gate net that reaches no MOS gate fails} -body {
    set path [variant no_gate two_pole_45 {
        "XMP    vref  pg    vdd" "XMP    vref  pgx   vdd"
        "XMR    nb    pg    vdd" "XMR    nb    pgx   vdd"}]
    refusal [probe no_gate $path $ideal -models ideal_pmos]
} -result {loop: no MOS gate on net pg (models sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos, ideal_pmos)}

test refuse-models {without the option the ideal pass device is no MOS} -body {
    refusal [probe kit_models [file join $inputs two_pole_45.spice] $ideal]
} -result {loop: no MOS gate on net pg (models sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos)}

test refuse-one-more {a third gate on the pass-gate net fails} -body {
    set path [variant one_more two_pole_45 {
        "Rnb    nb    vss   10k" "Rnb    nb    vss   10k\nXMX    nx    pg    vdd   vdd   ideal_pmos\nRnx    nx    vss   10k"}]
    refusal [probe one_more $path $ideal -models ideal_pmos]
} -result {loop: 3 MOS gates on pg, expected exactly 2: xmp in amp, xmr in amp, xmx in amp}

test refuse-one-less {a pass device without its replica fails} -body {
    set path [variant one_less two_pole_45 {
        "XMR    nb    pg    vdd   vdd   ideal_pmos gm=1m\n" ""}]
    refusal [probe one_less $path $ideal -models ideal_pmos]
} -result {loop: 1 MOS gate on pg, expected exactly 2: xmp in amp}

test refuse-expect {an exact count is required either way} -body {
    list [refusal [ideal expect_three two_pole_45 -expect 3]] \
         [refusal [ideal expect_one two_pole_45 -expect 1]]
} -result {{loop: 2 MOS gates on pg, expected exactly 3: xmp in amp, xmr in amp} {loop: 2 MOS gates on pg, expected exactly 1: xmp in amp, xmr in amp}}

test refuse-no-output {gates on pg none of which drives vref fail} -body {
    set path [variant no_output two_pole_45 {
        "XMP    vref  pg" "XMP    vout  pg" "Rnb    nb    vss   10k" "Rnb    nb    vss   10k\nRout   vout  vss   10k"}]
    refusal [probe no_output $path $ideal -models ideal_pmos]
} -result {loop: none of xmp in amp, xmr in amp has its drain or source on vref}

test refuse-split {pass device and replica in two subckts fail} -body {
    refusal [ideal split split]
} -result {loop: MOS gates on pg sit in more than one subckt: xmp in amp, xmr in bias}

test refuse-two-paths {a subckt placed twice fails} -body {
    refusal [ideal two_paths two_paths]
} -result {loop: subckt amp is reached from bandgap by 2 instance paths (xamp1, xamp2), not by exactly one}

test refuse-unreached {a subckt the cell does not place fails} -body {
    refusal [ideal unreached unreached]
} -result {loop: subckt amp is reached from bandgap by no instance path, not by exactly one}

test refuse-alias {a gate on pg under another name fails} -body {
    refusal [ideal alias alias]
} -result {loop: xmir.xmm has its gate on pg under the name gate, outside the probe}

test refuse-no-cell {a netlist without the bandgap cell fails} -body {
    refusal [ideal other_cell two_pole_45 -cell other]
} -result {loop: no subckt other in the netlist}

# ---- garbled and missing inputs --------------------------------------------

test garbled-no-ends {a subckt without .ends fails} -body {
    set path [variant no_ends two_pole_45 {".ends amp\n" ""}]
    refusal [probe no_ends $path $ideal -models ideal_pmos]
} -result {loop: netlist line 19: .subckt inside amp}

test garbled-open-end {a last subckt without .ends fails} -body {
    set path [variant open_end two_pole_45 {".ends bandgap\n" ""}]
    refusal [probe open_end $path $ideal -models ideal_pmos]
} -result {loop: netlist: subckt bandgap has no .ends}

test garbled-junk {a line that is no SPICE fails} -body {
    set path [variant junk two_pole_45 {"Rv     vref" "#&% 17 \u00e9\u00e8\nRv     vref"}]
    refusal [probe junk $path $ideal -models ideal_pmos]
} -match glob -result {loop: netlist line 22 is no SPICE line: #&% 17 *}

test garbled-continuation {a continuation line with nothing to continue fails} -body {
    set path [file join $folder continuation.spice]
    write_text $path "+ vdd vss vref\n[read_text [file join $inputs two_pole_45.spice]]"
    refusal [probe continuation $path $ideal -models ideal_pmos]
} -result {loop: netlist line 1 continues no line}

test garbled-empty {an empty netlist fails} -body {
    set path [file join $folder empty.spice]
    write_text $path ""
    refusal [probe empty $path $ideal -models ideal_pmos]
} -result {loop: the netlist defines no subckt}

test missing-netlist {a netlist that does not exist fails} -body {
    refusal [probe missing [file join $folder absent.spice] $ideal -models ideal_pmos]
} -result {loop: no netlist at absent.spice}

test missing-header {a header that does not exist fails} -body {
    refusal [probe no_header [file join $inputs two_pole_45.spice] \
        [file join $folder absent.spice] -models ideal_pmos]
} -result {loop: no header at absent.spice}

test missing-variable {a run without SIGNOFF_NETLIST fails} -body {
    refusal [probe no_variable "" $ideal -models ideal_pmos]
} -result {loop: SIGNOFF_NETLIST is not set}

test missing-option {an unknown option fails} -body {
    refusal [ideal bad_option two_pole_45 -gain 2]
} -result {loop: unknown option -gain (options: -gate, -out, -cell, -expect, -models, -reltol, -seedcap)}

# ---- failed simulation -----------------------------------------------------

test failed-unknown-model {an unknown model fails the run} -body {
    set path [variant unknown_model two_pole_45 {
        "Rnb    nb    vss   10k" "Rnb    nb    vss   10k\nXU     nb    vss   nosuchmodel"}]
    refusal [probe unknown_model $path $ideal -models ideal_pmos]
} -result {loop: ngspice says Error: unknown subckt: xdut.xamp.xu xdut.nb 0 nosuchmodel (see unknown_model/ngspice.log)}

test failed-header {a header that breaks the deck fails the run} -body {
    set path [file join $folder broken_header.spice]
    write_text $path ".lib [file join $folder absent.lib] mos_tt\n.param vdd=3.3\n"
    set run [probe broken_header [file join $inputs two_pole_45.spice] $path -models ideal_pmos]
    list [dict get $run status] [dict size [dict get $run figures]] \
        [string match "loop: ngspice says Error*" [refusal $run]]
} -result {1 0 1}

cleanupTests
