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

set samples   40
set tc_limit  50
set r2_low    14000.0
set r2_high   19000.0
set r2_step   10.0

spice::setup

# ---- one ngspice run -------------------------------------------------------

# Returns a dict with vref27, vmin, vmax, vmean, tilt and tc in ppm/K.
proc run_deck {name library seed r2} {
    global out deck_text
    set dir [file join $out $name]
    set text $deck_text
    regsub -line {^\.lib cornerHBT\.lib .*$} $text ".lib cornerHBT.lib $library" text
    regsub -line {^\.option seed=.*$} $text ".option seed=$seed" text
    regsub -line {^\.param r2 = .*$} $text ".param r2 = $r2" text
    spice::run $dir tc_mismatch $text vref_temp.txt

    if {[catch {tc_mismatch::read_run $dir} result]} {
        error "$name: $result, see [file join $dir ngspice.log]"
    }
    return $result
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
set typical [run_deck typical hbt_typ 1 $r2]

# ---- mismatch samples ------------------------------------------------------

set vref_list {}
set tilt_list {}
set tc_list {}
set sample_file [open [file join $out samples.txt] w]
puts $sample_file [format "%-6s %12s %10s %10s" seed vref_27c_V tilt_mV tc_ppm_K]
for {set seed 1} {$seed <= $samples} {incr seed} {
    set result [run_deck [format "seed_%02d" $seed] hbt_typ_mismatch $seed $r2]
    dict with result {
        lappend vref_list $vref27
        lappend tilt_list $tilt
        lappend tc_list $tc
        puts $sample_file [format "%-6d %12.5f %10.2f %10.1f" \
            $seed $vref27 [expr {$tilt * 1e3}] $tc]
    }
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

puts ""
puts "typical (hbt_typ), R1 = R3 = 45k, R4 = 41k, R5 = 220k"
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
puts "samples: [file join $out samples.txt]"
