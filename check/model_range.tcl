# ----------------------------------------------------------------------------
# model_range.tcl     device sizes against the kit's model ranges
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. design netlist_lib.tcl]

namespace eval range {
    variable mos_card {sg13g2_moshv_parm.lib}
    variable hbt_card {sg13g2_hbt_mod.lib}
}

# ---- model cards -------------------------------------------------------------

proc range::models_dir {} {
    global env
    foreach name {PDK_ROOT PDK} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    return [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice models]
}

# The card headers hold a micro sign in another encoding, so they are read
# as bytes.

# Ranges as a dict: model to {parameter {least greatest}}, lengths and
# widths in um. Each range is read from the card's header and must be the
# same wherever the header repeats it.
proc range::read_ranges {dir} {
    variable mos_card
    variable hbt_card
    set ranges [dict create]

    set path [file join $dir $mos_card]
    set text [netlist::read_file $path "model card"]
    set number {(\d+(?:\.\d+)?)}
    set lengths [regexp -all -inline "L = \\($number - $number\\)um\\s+(nmos|pmos)" $text]
    set widths  [regexp -all -inline "W = \\($number - $number\\)um" $text]
    if {[llength $lengths] == 0 || [llength $widths] == 0} {
        error "$path: no valid range of L and W in its header"
    }
    foreach {- least greatest type} $lengths {
        add ranges sg13_hv_$type l [list $least $greatest] $path
    }
    foreach {- least greatest} $widths {
        foreach type {nmos pmos} {
            add ranges sg13_hv_$type wf [list $least $greatest] $path
        }
    }
    foreach type {nmos pmos} {
        foreach parameter {l wf} {
            if {![dict exists $ranges sg13_hv_$type $parameter]} {
                error "$path: no range of $parameter for sg13_hv_$type"
            }
        }
    }

    # the header just above .subckt npn13G2
    set path [file join $dir $hbt_card]
    set text [netlist::read_file $path "model card"]
    set end [string first ".subckt npn13G2 " $text]
    if {$end < 0} {
        error "$path: no subckt npn13G2"
    }
    set found [regexp -all -inline -nocase "Valid numbers: NX = $number - $number" \
        [string range $text 0 $end]]
    if {[llength $found] == 0} {
        error "$path: no valid range of Nx above .subckt npn13G2"
    }
    lassign [lrange $found end-2 end] - least greatest
    add ranges npn13g2 nx [list $least $greatest] $path
    return $ranges
}

proc range::add {rangesName model parameter range path} {
    upvar 1 $rangesName ranges
    if {[dict exists $ranges $model $parameter]
            && [dict get $ranges $model $parameter] ne $range} {
        error "$path: two ranges of $parameter for $model"
    }
    dict set ranges $model $parameter $range
}

# ---- values ------------------------------------------------------------------

# a SPICE number with an optional scale suffix, in the given unit's scale
proc range::value {text scale} {
    set factors {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} \
            $text - mantissa suffix]} {
        error "'$text' is no number"
    }
    set factor [expr {$suffix eq "" ? 1.0 : [dict get $factors $suffix]}]
    return [expr {$mantissa * $factor / $scale}]
}

# ---- check -------------------------------------------------------------------

# Problems of one netlist file, each as "file:line name: text". The file's
# devices are those whose model is in ranges. Kit parts outside it
# (resistors, capacitors) are counted in skipped by model.
proc range::check_file {path ranges skippedName countName} {
    upvar 1 $skippedName skipped $countName count
    set netlist [netlist::parse [netlist::read_file $path]]
    set lines [dict get $netlist lines]
    set elements [dict get $netlist top]
    dict for {name definition} [dict get $netlist subckts] {
        lappend elements {*}[dict get $definition elements]
    }
    set kits {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos npn13g2
        npn13g2l npn13g2v rppd rhigh rsil cap_cmim}

    set problems {}
    foreach element $elements {
        lassign $element index name nodes model
        lassign [lindex $lines $index] number body
        set where "$path:$number $name"
        set parameters [dict create]
        foreach word [netlist::words [string tolower $body]] {
            if {[regexp {^([a-z_][a-z0-9_]*)=(.+)$} $word - key text]} {
                dict set parameters $key $text
            }
        }
        if {[dict exists $parameters selft]} {
            lappend problems "$where: selft set, the kit's self-heating must stay as it is"
        }
        if {![dict exists $ranges $model]} {
            if {$model in $kits} {
                if {[string match sg13_* $model] || [string match npn* $model]} {
                    lappend problems "$where: no range read for model $model"
                } else {
                    dict incr skipped $model
                }
            }
            continue
        }
        incr count

        set sizes [dict create]
        if {$model eq "npn13g2"} {
            set nx [expr {[dict exists $parameters nx] ? [dict get $parameters nx] : 1}]
            dict set sizes nx [value $nx 1]
        } else {
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    lappend problems "$where: no $key"
                    continue
                }
                if {[catch {value [dict get $parameters $key] 1e-6} size]} {
                    lappend problems "$where: $key $size"
                    continue
                }
                dict set sizes $key $size
            }
            set ng 1
            if {[dict exists $parameters ng]} {
                set ng [dict get $parameters ng]
                if {![string is integer -strict $ng] || $ng < 1} {
                    lappend problems "$where: ng $ng is no finger count"
                    continue
                }
            }
            if {[dict exists $sizes w]} {
                dict set sizes wf [expr {[dict get $sizes w] / $ng}]
            }
        }
        dict for {key size} $sizes {
            if {![dict exists $ranges $model $key]} {
                continue
            }
            lassign [dict get $ranges $model $key] least greatest
            set label [dict get {l "L" wf "W per finger" nx "Nx"} $key]
            set unit [expr {$key eq "nx" ? "" : " um"}]
            if {$size < $least - 1e-9 || $size > $greatest + 1e-9} {
                lappend problems [format "%s: %s %g%s outside the card's %g to %g%s" \
                    $where $label $size $unit $least $greatest $unit]
            }
        }
    }
    return $problems
}

proc range::main {paths} {
    if {[llength $paths] == 0} {
        error "usage: model_range.tcl FILE.spice ..."
    }
    set ranges [read_ranges [models_dir]]
    set problems {}
    set skipped [dict create]
    set count 0
    foreach path $paths {
        lappend problems {*}[check_file $path $ranges skipped count]
    }
    foreach problem $problems {
        puts $problem
    }
    if {[dict size $skipped] > 0} {
        set parts {}
        dict for {model number} $skipped {
            lappend parts "$model $number"
        }
        puts "model_range: not held to a range: [join $parts {, }]"
    }
    if {[llength $problems] > 0} {
        puts "model_range: [llength $problems] problems in [llength $paths] files"
        return 1
    }
    if {$count == 0} {
        puts "model_range: no MOS or npn13G2 device in [llength $paths] files"
        return 1
    }
    puts "model_range: $count devices in [llength $paths] files inside the card's ranges"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {range::main $argv} status]} {
        puts stderr "model_range: $status"
        exit 1
    }
    exit $status
}
