# ----------------------------------------------------------------------------
# tc_lib.tcl     Vref(T) data, box TC and sample statistics
# ----------------------------------------------------------------------------

namespace eval tc_mismatch {
    variable points      34
    variable t_first     -40
    variable t_step      5
    variable vref_floor  1.0
}

# ---- numbers ---------------------------------------------------------------

# NaN and Inf pass string is double and compare false against the Vref
# floor, so only plain decimal numbers are accepted.
proc tc_mismatch::is_number {value} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
}

proc tc_mismatch::require_number {name value} {
    if {![is_number $value]} {
        error "$name: '$value' is not a number"
    }
}

proc tc_mismatch::require_numbers {name values least} {
    if {[llength $values] < $least} {
        error "too few $name: [llength $values] given, at least $least needed"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "$name: '$value' is not a number"
        }
    }
}

# ---- data files ------------------------------------------------------------

# Rows of the last $count columns of an ngspice wrdata file. Every line must
# have as many columns as the first, because a run that stops while writing
# leaves a short last line. The one-dimensional runs of the studies write no
# blank lines, so a blank line marks a damaged file and fails.
proc tc_mismatch::read_columns {path count} {
    if {![file isfile $path]} {
        error "$path: no such data file"
    }
    set rows {}
    set number 0
    set width 0
    set channel [open $path]
    while {[gets $channel line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            close $channel
            error "$path line $number: blank line"
        }
        if {$width == 0} {
            set width [llength $fields]
        }
        if {[llength $fields] < $count} {
            close $channel
            error "$path line $number: expected $count columns, got [llength $fields]"
        }
        if {[llength $fields] != $width} {
            close $channel
            error "$path line $number: expected $width columns as on the first line, got [llength $fields]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                close $channel
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows [lrange $fields end-[expr {$count - 1}] end]
    }
    close $channel
    if {[llength $rows] == 0} {
        error "$path: no data rows"
    }
    return $rows
}

# ---- picks and statistics --------------------------------------------------

proc tc_mismatch::range {values} {
    require_numbers values $values 1
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Position and value of the greatest, the first one on a tie.
proc tc_mismatch::worst {values} {
    require_numbers samples $values 1
    set worst_index 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $worst_index]} {
            set worst_index $index
        }
        incr index
    }
    return [list $worst_index [lindex $values $worst_index]]
}

# Positions of the values strictly above the limit.
proc tc_mismatch::over_limit {values limit} {
    require_numbers samples $values 1
    require_number limit $limit
    set over {}
    set index 0
    foreach value $values {
        if {$value > $limit} {
            lappend over $index
        }
        incr index
    }
    return $over
}

# Mean and sample standard deviation (n - 1).
proc tc_mismatch::statistics {values} {
    require_numbers samples $values 2
    set count [llength $values]
    set mean [expr {double([tcl::mathop::+ {*}$values]) / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# ---- box TC ----------------------------------------------------------------

# Box temperature coefficient in ppm/K of a Vref curve over span kelvin.
proc tc_mismatch::box_tc {curve span} {
    require_numbers "curve points" $curve 2
    require_number span $span
    if {$span <= 0} {
        error "span must be positive, got $span"
    }
    lassign [range $curve] vmin vmax
    set vmean [expr {double([tcl::mathop::+ {*}$curve]) / [llength $curve]}]
    if {$vmean <= 0} {
        error "mean Vref must be positive, got $vmean"
    }
    return [expr {($vmax - $vmin) / ($vmean * $span) * 1e6}]
}

# ---- run acceptance --------------------------------------------------------

# Returns a dict with vref27, vmin, vmax, vmean, tilt and tc in ppm/K, or
# fails when the sweep is not the full 5 C grid or Vref is under the floor.
proc tc_mismatch::evaluate {vref27 rows} {
    variable points
    variable t_first
    variable t_step
    variable vref_floor

    require_number "Vref at 27 C" $vref27
    if {[llength $rows] != $points} {
        error "temperature sweep has [llength $rows] points, expected $points"
    }
    set curve {}
    set index 0
    foreach row $rows {
        if {[llength $row] != 2} {
            error "sweep row [expr {$index + 1}] must be {celsius vref}, got '$row'"
        }
        require_numbers "sweep row [expr {$index + 1}]" $row 2
        lassign $row celsius vref
        set expected [expr {$t_first + $index * $t_step}]
        if {abs($celsius - $expected) > 1e-6} {
            error "temperature point [expr {$index + 1}] is $celsius C, expected $expected C"
        }
        lappend curve $vref
        incr index
    }

    lassign [range $curve] vmin vmax
    if {$vmin < $vref_floor} {
        error "Vref(T) off the operating branch (min $vmin V)"
    }
    if {$vref27 < $vref_floor} {
        error "Vref at 27 C off the operating branch ($vref27 V)"
    }
    set vmean [expr {double([tcl::mathop::+ {*}$curve]) / [llength $curve]}]
    set tilt [expr {[lindex $curve end] - [lindex $curve 0]}]
    set tc [box_tc $curve [expr {$t_step * ($points - 1)}]]
    return [dict create vref27 $vref27 vmin $vmin vmax $vmax vmean $vmean \
        tilt $tilt tc $tc]
}

# Result of one ngspice run folder.
proc tc_mismatch::read_run {dir} {
    set point [read_columns [file join $dir vref_27c.txt] 2]
    if {[llength $point] != 1} {
        error "[file join $dir vref_27c.txt]: expected one row, got [llength $point]"
    }
    set rows [read_columns [file join $dir vref_temp.txt] 2]
    return [evaluate [lindex $point 0 1] $rows]
}
