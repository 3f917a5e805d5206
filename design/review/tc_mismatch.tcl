# ----------------------------------------------------------------------------
# tc_mismatch.tcl     box TC of the bandgap core under npn mismatch
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set out [file join $root build review tc_mismatch]
source [file join $here .. sizing_lib.tcl]
source [file join $here .. spice_lib.tcl]
set channel [open [file join $here tc_mismatch.sp]]
set deck_text [read $channel]
close $channel

set samples      40
set parallel     2
set tc_limit     50
set r2_low       14000.0
set r2_high      19000.0
set r2_step      10.0
set r1           45e3
set r3           45e3
set r4           41e3
set r5           220e3
set q1_units     4
set q2_units     32
set unit_spread  0.1

# ---- unit counts from the command line -------------------------------------

proc usage {message} {
    puts stderr "error: tc_mismatch: $message"
    puts stderr "usage: tclsh design/review/tc_mismatch.tcl ?q1 COUNT? ?q2 COUNT?"
    exit 1
}

if {[llength $argv] % 2 != 0} {
    usage "arguments come in pairs, got '$argv'"
}
foreach {key value} $argv {
    if {$key ni {q1 q2}} {
        usage "unknown argument '$key'"
    }
    if {![string is integer -strict $value] || $value < 1 || $value > 1000} {
        usage "$key must be a whole number of units from 1 to 1000, got '$value'"
    }
    set ${key}_units [scan $value %d]
}
set out [file join $out q${q1_units}_q${q2_units}]

spice::setup

# ---- npn units in the deck -------------------------------------------------
# The deck types out Q1 and Q2 at the default counts, so that it runs on its
# own. Both sections are typed out again here for the counts given.

proc npn_section {name node count} {
    set text [format "* ---- %s, %d units %s\n" $name $count \
        [string repeat - [expr {69 - [string length "$name, $count units"]}]]]
    for {set index 1} {$index <= $count} {incr index} {
        append text [format "%-8s %s  %s  0  0  npn13G2 Nx=1\n" X${name}_$index $node $node]
    }
    return $text
}

set first [string first "* ---- Q1, " $deck_text]
set last [string first "\n.control" $deck_text]
if {$first < 0 || $last < $first} {
    error "tc_mismatch.sp: no Q1 and Q2 sections ahead of .control"
}
set deck_text [string replace $deck_text $first $last \
    "[npn_section Q1 q1 $q1_units]\n[npn_section Q2 q2 $q2_units]\n"]

# ---- ngspice runs ----------------------------------------------------------

proc deck_for {library seed r2} {
    global deck_text
    set text $deck_text
    regsub -line {^\.lib cornerHBT\.lib .*$} $text ".lib cornerHBT.lib $library" text
    regsub -line {^\.option seed=.*$} $text ".option seed=$seed" text
    foreach {param value} [list r1 $::r1 r2 $r2 r3 $::r3 r4 $::r4 r5 $::r5] {
        if {[regsub -line "^\\.param $param = .*\$" $text ".param $param = [format %g $value]" text] != 1} {
            error "tc_mismatch.sp: no single .param $param line"
        }
    }
    return $text
}

# Returns a dict with vref27, vmin, vmax, vmean, tilt and tc in ppm/K.
proc read_result {name dir} {
    if {[catch {tc_mismatch::read_run $dir} result]} {
        error "$name: $result, see [file join $dir ngspice.log]"
    }
    return $result
}

proc run_deck {name library seed r2} {
    global out
    set dir [file join $out $name]
    spice::run $dir tc_mismatch [deck_for $library $seed $r2] vref_temp.txt
    return [read_result $name $dir]
}

# spice::run waits for its ngspice, so the samples are started here as
# pipes, in folders laid out as spice::run lays them out.
proc start_sample {seed r2} {
    global out
    set dir [file join $out [format seed_%02d $seed]]
    file delete -force $dir
    file mkdir $dir
    spice::install $dir
    set channel [open [file join $dir tc_mismatch.sp] w]
    puts -nonewline $channel [deck_for hbt_typ_mismatch $seed $r2]
    close $channel
    set pipe [open |[list sh -c {cd "$1" && exec ngspice -b tc_mismatch.sp > ngspice.log 2>&1} sh $dir]]
    return [list $seed $dir $pipe]
}

proc finish_sample {job} {
    lassign $job seed dir pipe
    read $pipe
    set name [format seed_%02d $seed]
    if {[catch {close $pipe}] || ![file exists [file join $dir vref_temp.txt]]} {
        error "$name: ngspice failed, see [file join $dir ngspice.log]"
    }
    return [read_result $name $dir]
}

# Share of a normal distribution beyond x sigma on either side, erfc(x / sqrt 2)
# by Abramowitz and Stegun 7.1.26, good to 1.5e-7.
proc normal_tail {x} {
    set z [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $z)}]
    set poly [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741
        + $t * (-1.453152027 + $t * 1.061405429))))}]
    return [expr {$poly * exp(-$z * $z)}]
}

proc nominal_tc {r2} {
    return [dict get [run_deck [format "nominal_r2_%.0f" $r2] hbt_typ 1 $r2] tc]
}

# ---- R2 for the least box TC -----------------------------------------------
# Golden-section search on the typical models, then the nearest 10 Ohm.

file delete -force $out
file mkdir $out
puts "tc_mismatch  [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]"
regexp {ngspice-\S+} [exec ngspice -v] version
puts "$version, PDK_ROOT $env(PDK_ROOT)"

lassign [sizing::golden_min ::nominal_tc $r2_low $r2_high $r2_step] r2_centre
set r2 [expr {round($r2_centre / $r2_step) * $r2_step}]
if {$r2 - $r2_low < 2 * $r2_step || $r2_high - $r2 < 2 * $r2_step} {
    error "R2 of the least box TC, $r2 Ohm, lies on the end of the search from $r2_low to $r2_high Ohm"
}
set typical [run_deck typical hbt_typ 1 $r2]

# ---- mismatch samples ------------------------------------------------------

proc record {job} {
    global vref_list tilt_list tc_list sample_file
    set result [finish_sample $job]
    dict with result {
        lappend vref_list $vref27
        lappend tilt_list $tilt
        lappend tc_list $tc
        puts $sample_file [format "%-6d %12.5f %10.2f %10.1f" \
            [lindex $job 0] $vref27 [expr {$tilt * 1e3}] $tc]
    }
}

set vref_list {}
set tilt_list {}
set tc_list {}
set sample_file [open [file join $out samples.txt] w]
puts $sample_file [format "%-6s %12s %10s %10s" seed vref_27c_V tilt_mV tc_ppm_K]

# two runs at a time, in the order of the seeds
set running {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    lappend running [start_sample $seed $r2]
    if {[llength $running] == $parallel} {
        record [lindex $running 0]
        set running [lrange $running 1 end]
    }
}
foreach job $running {
    record $job
}
close $sample_file

# ---- summary ---------------------------------------------------------------

lassign [tc_mismatch::statistics $vref_list] vref_mean vref_sigma
lassign [tc_mismatch::statistics $tilt_list] tilt_mean tilt_sigma
lassign [tc_mismatch::range $vref_list] vref_min vref_max
lassign [tc_mismatch::worst $tc_list] worst_index worst
set over {}
foreach index [tc_mismatch::over_limit $tc_list $tc_limit] {
    lappend over [expr {$index + 1}]
}
set rule [string repeat - 62]

# first-order estimate
# An area error e moves VBE by -VT e. An error proportional to absolute
# temperature tilts Vref(T) by 165 K / 300.15 K of its value at 27 C, and a
# tilt beyond the box limit fails on its own.
set alpha [expr {1.0 + $r4 / $r5}]
set keff [expr {$r3 / $r2 + $r4 * (1.0 + $r3 / $r1) / ($alpha * $r2)}]
set estimate [sizing::npn_sigma $alpha $keff $q1_units $q2_units $unit_spread 27]
set tilt_estimate [expr {$estimate * 165.0 / [sizing::kelvin 27]}]
set tilt_limit [expr {$tc_limit * 1e-6 * 165.0 * $vref_mean}]
set fraction [normal_tail [expr {$tilt_limit / $tilt_estimate}]]

puts ""
puts "typical (hbt_typ), Q1 $q1_units units, Q2 $q2_units units"
puts [format "R1 = R3 = %g Ohm, R4 = %g Ohm, R5 = %g Ohm" $r1 $r4 $r5]
puts $rule
puts [format "%-40s %12.0f Ohm" "R2 for the least box TC" $r2]
puts [format "%-40s %12.5f V" "Vref at 27 C" [dict get $typical vref27]]
puts [format "%-40s %12.2f mV" "Vref(125 C) - Vref(-40 C)" [expr {[dict get $typical tilt] * 1e3}]]
puts [format "%-40s %12.2f mV" "Vref max - min, -40 to 125 C" \
    [expr {([dict get $typical vmax] - [dict get $typical vmin]) * 1e3}]]
puts [format "%-40s %12.2f ppm/K" "box TC" [dict get $typical tc]]

puts ""
puts "mismatch (hbt_typ_mismatch), seeds 1 to $samples"
puts $rule
puts [format "%-40s %12.5f V" "Vref at 27 C, mean" $vref_mean]
puts [format "%-40s %12.2f mV" "Vref at 27 C, sigma" [expr {$vref_sigma * 1e3}]]
puts [format "%-40s %12.5f V" "Vref at 27 C, min" $vref_min]
puts [format "%-40s %12.5f V" "Vref at 27 C, max" $vref_max]
puts [format "%-40s %12.2f mV" "tilt, mean" [expr {$tilt_mean * 1e3}]]
puts [format "%-40s %12.2f mV" "tilt, sigma" [expr {$tilt_sigma * 1e3}]]
puts [format "%-40s %12.1f ppm/K (seed %d)" "box TC, worst" $worst \
    [expr {$worst_index + 1}]]
puts [format "%-40s %8d of %d" "box TC above $tc_limit ppm/K" [llength $over] $samples]
puts [format "%-40s %12s" "seeds above the limit" [join $over ,]]

puts ""
puts "first-order estimate, unit area sigma $unit_spread"
puts $rule
puts [format "%-40s %12.4f" "alpha = 1 + R4/R5" $alpha]
puts [format "%-40s %12.4f" "Keff" $keff]
puts [format "%-40s %12.2f mV" "Vref at 27 C, sigma" [expr {$estimate * 1e3}]]
puts [format "%-40s %12.2f mV" "tilt, sigma" [expr {$tilt_estimate * 1e3}]]
puts [format "%-40s %12.2f mV" "tilt of the box limit" [expr {$tilt_limit * 1e3}]]
puts [format "%-40s %12.1f %%" "samples above the limit" [expr {$fraction * 100}]]
puts ""
puts "samples: [file join $out samples.txt]"
