# ----------------------------------------------------------------------------
# soa.tcl     device terminal voltages against the kit's ratings
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. design spice_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. design netlist_lib.tcl]

namespace eval soa {
    variable options [dict create \
        -cell      bandgap \
        -models    {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos npn13G2} \
        -reltol    {} \
        -saturated {}]

    # bench nets of the cell's ports, as in the dc bench
    variable bench_nets {vdd vdd vss 0 vref vref}

    # terminals of a kit element in node order, by its first letter
    variable terminals {m {d g s b} n {d g s b} q {c b e s}}

    # ratings that every device of a kind must carry
    variable required {
        mos     {vgs vgd vgb vds vsb vdb}
        bipolar {vbe vbc vce}
    }

    variable worst_count 10
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
}

# ---- devices ---------------------------------------------------------------

# Every instance of a rated model below the cell, as a dict of name (flat,
# dot-joined), model, path (ngspice's, below the bench's xdut) and nets (the
# flat nets on the model's ports, in order).
proc soa::devices {netlist options} {
    set cell   [string tolower [dict get $options -cell]]
    set models [string tolower [dict get $options -models]]
    set devices {}
    foreach visit [netlist::flatten $netlist $cell] {
        lassign $visit path subckt element nets
        lassign $element index name nodes model
        if {$model ni $models} {
            continue
        }
        set flat [join [concat $path $name] .]
        lappend devices [dict create name $flat model $model \
            path [join [concat xdut $path $name] .] nets $nets]
    }
    if {[llength $devices] == 0} {
        error "no instance of [join $models {, }] below $cell"
    }
    return $devices
}

# ngspice's name of a flat net of the cell, 0 for ground
proc soa::node {netlist cell net} {
    variable bench_nets
    if {$net eq "0"} {
        return 0
    }
    if {$net in [dict get $netlist subckts $cell ports]} {
        return [dict get $bench_nets $net]
    }
    return xdut.[string map {/ .} $net]
}

# ---- model cards -----------------------------------------------------------

# logical lines of a model file, read once per lookup
proc soa::lines_of {path stateName} {
    upvar 1 $stateName state
    if {![dict exists $state files $path]} {
        if {[catch {netlist::logical_lines [netlist::read_file $path file]} lines]} {
            error "$path: $lines"
        }
        dict set state files $path $lines
    }
    return [dict get $state files $path]
}

# the lines of a file between ".lib section" and the next .endl
proc soa::section_of {lines section path} {
    set section [string tolower $section]
    set inside 0
    set found {}
    foreach line $lines {
        set words [netlist::words [string tolower [lindex $line 1]]]
        if {!$inside} {
            if {[lindex $words 0] eq ".lib" && [llength $words] == 2
                    && [lindex $words 1] eq $section} {
                set inside 1
            }
            continue
        }
        if {[lindex $words 0] eq ".endl"} {
            return $found
        }
        lappend found $line
    }
    if {$inside} {
        error "$path: section $section has no .endl"
    }
    error "$path has no section $section"
}

# a file named on a line, against the folder of the file that names it
proc soa::target {path word where keyword} {
    set name [string trim $word {"'}]
    if {$name eq ""} {
        error "$where: $keyword names no file"
    }
    set target [file join [file dirname $path] $name]
    if {![file isfile $target]} {
        error "$where: $keyword names no file at $target"
    }
    return $target
}

# Reads subckts and model cards from a file, or from one of its sections,
# into state: defs, subckt definitions by number, and cards, by scope and
# name. A .model inside a subckt is local to that definition, also when an
# .include brings it in there, as the kit's parameter files do, so its
# scope is the definition's number. Other cards have an empty scope.
proc soa::scan {path section label stateName} {
    upvar 1 $stateName state
    variable number
    if {[dict get $state depth] >= 20} {
        error "$label: model files include each other more than 20 deep"
    }
    dict incr state depth
    set lines [lines_of $path state]
    if {$section ne ""} {
        set lines [section_of $lines $section $path]
    }

    set skipped ""
    foreach line $lines {
        lassign $line row body
        if {$body eq "" || [string index $body 0] eq "*"} {
            continue
        }
        set where "$label line $row"
        set words [netlist::words $body]
        set first [string tolower [lindex $words 0]]

        # sections that no line calls
        if {$skipped ne ""} {
            if {$first eq ".endl"} {
                set skipped ""
            }
            continue
        }

        switch -- $first {
            .include - .inc {
                set file [target $path [lindex $words 1] $where $first]
                scan $file "" $file state
            }
            .lib {
                if {[llength $words] >= 3} {
                    set file [target $path [lindex $words 1] $where .lib]
                    scan $file [lindex $words 2] $file state
                } elseif {[llength $words] == 2} {
                    set skipped [lindex $words 1]
                } else {
                    error "$where: .lib names neither a file nor a section"
                }
            }
            .subckt {
                if {[dict get $state open] ne ""} {
                    error "$where: .subckt inside [dict get $state defs [dict get $state open] name]"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string tolower $word] eq "params:" || [string first = $word] >= 0} {
                        break
                    }
                    lappend ports [string tolower $word]
                }
                set id [dict size [dict get $state defs]]
                dict set state defs $id [dict create \
                    name [string tolower [lindex $words 1]] where $where \
                    ports $ports elements {}]
                dict set state open $id
            }
            .ends {
                if {[dict get $state open] eq ""} {
                    error "$where: .ends without .subckt"
                }
                dict set state open ""
            }
            .model {
                set name [string tolower [lindex $words 1]]
                set type [string tolower [lindex $words 2]]
                set ratings [dict create]
                foreach word [lrange $words 3 end] {
                    set word [string trim $word ()]
                    if {![regexp {^([^=]+)=(.*)$} $word - key value]} {
                        continue
                    }
                    set key [string tolower $key]
                    if {![regexp {^v([a-z])([a-z])_max$} $key]} {
                        continue
                    }
                    if {![regexp $number $value]} {
                        error "$where: [string toupper $key] = $value of $name is no number"
                    }
                    dict set ratings [string range $key 0 2] $value
                }
                set cards [dict get $state cards]
                dict lappend cards [list [dict get $state open] $name] \
                    [dict create where $where type $type ratings $ratings]
                dict set state cards $cards
            }
            default {
                set open [dict get $state open]
                if {$open eq "" || [string index $first 0] eq "."} {
                    continue
                }
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes [string tolower $word]
                }
                set elements [dict get $state defs $open elements]
                lappend elements [dict create name $first \
                    nodes [lrange $nodes 0 end-1] model [lindex $nodes end]]
                dict set state defs $open elements $elements
            }
        }
    }
    dict incr state depth -1
}

# subckts and model cards of every file that the header loads
proc soa::library {header} {
    set state [dict create files {} defs {} cards {} open "" depth 0]
    scan $header "" header state
    if {[dict get $state open] ne ""} {
        set definition [dict get $state defs [dict get $state open]]
        error "subckt [dict get $definition name] at [dict get $definition where] has no .ends"
    }
    return $state
}

# MOS or bipolar, from an element's letter and its card's type
proc soa::kind {letter type} {
    if {$letter eq "q"} {
        return bipolar
    }
    if {$letter eq "m" || ($letter eq "n" && [regexp {^(psp|bsim)} $type])} {
        return mos
    }
    return ""
}

# The ratings of a kit model, from the cards of the elements in its subckt:
# a dict of kind, element (the element's name inside the subckt), ports,
# and ratings (name such as vds to {limit port port}). A rating names two
# terminals of the element, which sit on the subckt's ports.
proc soa::ratings {library model} {
    variable terminals
    variable required
    set definitions {}
    dict for {id definition} [dict get $library defs] {
        if {[dict get $definition name] eq $model} {
            lappend definitions $id $definition
        }
    }
    if {[llength $definitions] == 0} {
        error "no subckt $model in the model files of the header"
    }

    set kinds {}
    set elements {}
    set ports {}
    set seen {}
    set ratings [dict create]
    set sources [dict create]
    foreach {id definition} $definitions {
        set where [dict get $definition where]
        if {$ports ne "" && [dict get $definition ports] ne $ports} {
            error "subckt $model has ports [join $ports] and, at $where, [join [dict get $definition ports]]"
        }
        set ports [dict get $definition ports]
        foreach element [dict get $definition elements] {
            set name   [dict get $element name]
            set letter [string index $name 0]
            if {![dict exists $terminals $letter]} {
                continue
            }
            set card_name [dict get $element model]
            set key [list $id $card_name]
            if {![dict exists $library cards $key]} {
                set key [list "" $card_name]
            }
            if {![dict exists $library cards $key]} {
                continue
            }
            foreach card [dict get $library cards $key] {
                set kind [kind $letter [dict get $card type]]
                if {$kind eq ""} {
                    continue
                }
                lappend kinds $kind
                lappend elements $name
                lappend seen "$card_name at [dict get $card where]"
                dict for {rating limit} [dict get $card ratings] {
                    set pair {}
                    foreach letter_name [split [string range $rating 1 2] ""] {
                        set position [lsearch -exact [dict get $terminals $letter] $letter_name]
                        if {$position < 0} {
                            error "[string toupper $rating]_MAX of $card_name at [dict get $card where] names a terminal $letter_name, which $name has not"
                        }
                        set node [lindex [dict get $element nodes] $position]
                        if {$node ni $ports} {
                            error "[string toupper $rating]_MAX of $card_name at [dict get $card where]: terminal $letter_name of $name is on $node, no port of $model"
                        }
                        lappend pair $node
                    }
                    set source "[dict get $card where] ($card_name)"
                    if {[dict exists $ratings $rating]} {
                        lassign [dict get $ratings $rating] known
                        if {$known != $limit || [lrange [dict get $ratings $rating] 1 2] ne $pair} {
                            error "[string toupper $rating]_MAX of $model is $known at [dict get $sources $rating] and $limit at $source"
                        }
                        continue
                    }
                    dict set ratings $rating [list $limit {*}$pair]
                    dict set sources $rating $source
                }
            }
        }
    }

    set kinds [lsort -unique $kinds]
    if {[llength $kinds] == 0} {
        error "no model card of a MOS or bipolar element in subckt $model"
    }
    if {[llength $kinds] > 1} {
        error "subckt $model holds both [join $kinds { and }] elements"
    }
    set kind [lindex $kinds 0]
    set missing {}
    foreach rating [dict get $required $kind] {
        if {![dict exists $ratings $rating]} {
            lappend missing [string toupper $rating]_MAX
        }
    }
    if {[llength $missing] > 0} {
        error "$model has no rating [join $missing {, }] in its model cards ([join [lsort -unique $seen] {, }])"
    }
    set elements [lsort -unique $elements]
    if {[llength $elements] > 1} {
        error "subckt $model holds more than one rated element: [join $elements {, }]"
    }
    return [dict create kind $kind element [lindex $elements 0] ports $ports ratings $ratings]
}

# devices with their model's kind, element, ratings and terminal nets
proc soa::rate {devices library} {
    set models [dict create]
    set rated {}
    foreach device $devices {
        set model [dict get $device model]
        if {![dict exists $models $model]} {
            dict set models $model [ratings $library $model]
        }
        set entry [dict get $models $model]
        set ports [dict get $entry ports]
        set nets  [dict get $device nets]
        if {[llength $ports] != [llength $nets]} {
            error "[dict get $device name] has [llength $nets] nodes, $model has [llength $ports] ports"
        }
        set terminals [dict create]
        foreach port $ports net $nets {
            dict set terminals $port $net
        }
        lappend rated [dict merge $device [dict remove $entry ports] \
            [dict create terminals $terminals]]
    }
    return $rated
}

# ---- margins ---------------------------------------------------------------

# The margin of every rating, limit - |V(X) - V(Y)| in volts, for ratings
# as {limit X Y} and voltages by terminal.
proc soa::margins {ratings voltages} {
    set margins [dict create]
    dict for {rating definition} $ratings {
        lassign $definition limit first second
        set applied [expr {abs([dict get $voltages $first] - [dict get $voltages $second])}]
        dict set margins $rating [expr {$limit - $applied}]
    }
    return $margins
}

# the rating of a device with the least margin, as {rating margin}
proc soa::binding {margins} {
    set least ""
    dict for {rating margin} $margins {
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $rating $margin]
        }
    }
    return $least
}

# The least margin over devices (each a dict with name and margins), as
# {margin name rating}, and the least of each rating.
proc soa::least {devices} {
    set overall ""
    set each [dict create]
    foreach device $devices {
        dict for {rating margin} [dict get $device margins] {
            if {$overall eq "" || $margin < [lindex $overall 0]} {
                set overall [list $margin [dict get $device name] $rating]
            }
            if {![dict exists $each $rating] || $margin < [dict get $each $rating]} {
                dict set each $rating $margin
            }
        }
    }
    if {$overall eq ""} {
        error "no device with a rating"
    }
    return [list $overall $each]
}

# the device with the least margin of each rating, as rating to
# {margin name}, ties by name
proc soa::least_by_rating {devices} {
    set each [dict create]
    foreach device [lsort -command {apply {{a b} {
            string compare [dict get $a name] [dict get $b name]}}} $devices] {
        dict for {rating margin} [dict get $device margins] {
            if {![dict exists $each $rating] || $margin < [lindex [dict get $each $rating] 0]} {
                dict set each $rating [list $margin [dict get $device name]]
            }
        }
    }
    return $each
}

proc soa::write_ratings {path cell devices} {
    set channel [open $path w]
    puts $channel "* least margin of each rating of $cell"
    puts $channel [format "%-8s %-24s %10s" rating device margin_mv]
    set each [least_by_rating $devices]
    foreach rating [lsort [dict keys $each]] {
        lassign [dict get $each $rating] margin name
        puts $channel [format "%-8s %-24s %10.1f" [string toupper $rating]_MAX $name \
            [expr {$margin * 1e3}]]
    }
    close $channel
}

# the devices with the least margins, least first, ties by name
proc soa::worst {devices count} {
    set ranked [lmap device $devices {
        list [lindex [binding [dict get $device margins]] 1] [dict get $device name] $device
    }]
    set ranked [lsort -real -index 0 [lsort -index 1 $ranked]]
    return [lmap item [lrange $ranked 0 [expr {$count - 1}]] {lindex $item 2}]
}

# ---- saturation ------------------------------------------------------------

# names that match the patterns, failing on a pattern that matches none
proc soa::chosen {names patterns} {
    set chosen {}
    foreach pattern $patterns {
        set matches [lsearch -all -inline -glob $names $pattern]
        if {[llength $matches] == 0} {
            error "-saturated pattern $pattern matches no MOS ([join $names {, }])"
        }
        lappend chosen {*}$matches
    }
    return [lsort -unique $chosen]
}

# Rows {name vds vdsat margin chosen} for MOS given as {name vds vdsat},
# least margin first, and the least margin of the chosen as {margin name}.
proc soa::saturation {mos chosen} {
    set rows {}
    set least ""
    foreach item [lsort -index 0 $mos] {
        lassign $item name vds vdsat
        set margin [expr {abs($vds) - $vdsat}]
        set listed [expr {$name in $chosen}]
        lappend rows [list $name [expr {abs($vds)}] $vdsat $margin $listed]
        if {$listed && ($least eq "" || $margin < [lindex $least 0])} {
            set least [list $margin $name]
        }
    }
    return [list [lsort -real -index 3 $rows] $least]
}

# ---- deck ------------------------------------------------------------------

# the quantities the run prints, as expressions for ngspice
proc soa::quantities {netlist cell devices} {
    set wanted {}
    foreach device $devices {
        dict for {port net} [dict get $device terminals] {
            set node [node $netlist $cell $net]
            if {$node ne "0"} {
                lappend wanted "v($node)"
            }
        }
        if {[dict get $device kind] eq "mos"} {
            lappend wanted [saturation_quantity $device]
        }
    }
    return [lsort -unique $wanted]
}

# PSP gives the saturation voltage as vdss, BSIM as vdsat.
proc soa::saturation_quantity {device} {
    set element [dict get $device element]
    set letter [string index $element 0]
    set name [expr {$letter eq "n" ? "vdss" : "vdsat"}]
    return "@$letter.[dict get $device path].$element\[$name\]"
}

proc soa::deck {netlist header options quantities} {
    variable bench_nets
    set cell [string tolower [dict get $options -cell]]
    set nets {}
    foreach port [dict get $netlist subckts $cell ports] {
        if {![dict exists $bench_nets $port]} {
            error "port $port of $cell has no net in the bench (vdd, vss, vref)"
        }
        lappend nets [dict get $bench_nets $port]
    }
    foreach port [dict keys $bench_nets] {
        if {$port ni [dict get $netlist subckts $cell ports]} {
            error "subckt $cell has no port $port"
        }
    }

    # -reltol is written after the header, so that it takes the place of
    # the configuration's reltol for this deck (ngspice keeps the last).
    set reltol [dict get $options -reltol]
    set text "* terminal voltages of $cell against the device ratings\n"
    append text ".include [file normalize $header]\n"
    if {$reltol ne ""} {
        append text ".option reltol=$reltol\n"
    }
    append text \n
    foreach line [dict get $netlist lines] {
        append text [lindex $line 1]\n
    }

    # The operating point comes from a 20 us transient from the zero state
    # (optran), because Newton meets a NaN in the npn13G2 self-heating
    # network.
    append text \n[join [list \
        "Vdd    vdd   0     {vdd}" \
        "Xdut   [join $nets { }]  $cell" \
        "Cload  vref  0     10p" \
        "Rload  vref  0     1meg" \
        "" \
        ".control" \
        "optran 0 0 0 10n 20u 0" \
        "op" \
        "option numdgt=10"] \n]\n

    # One print per value, so that a value ngspice lacks is missing alone.
    set index 0
    foreach quantity $quantities {
        incr index
        append text "let s_$index = $quantity\n"
        append text "print s_$index >> soa.dat\n"
    }
    append text ".endc\n\n.end\n"
    return $text
}

# ---- ngspice run -----------------------------------------------------------

proc soa::run {dir} {
    spice::setup
    spice::install $dir
    file delete [file join $dir soa.dat]
    set log [spice::batch $dir soa.sp]
    if {![file isfile [file join $dir soa.dat]]} {
        error "ngspice wrote no soa.dat (see $log)"
    }
    return $log
}

# values of soa.dat by quantity
proc soa::read_values {path quantities log} {
    variable number
    set printed [dict create]
    foreach line [split [netlist::read_file $path file] \n] {
        if {[regexp {^\s*s_(\d+)\s*=\s*(\S+)\s*$} $line - index value]} {
            dict set printed $index $value
        }
    }
    set values [dict create]
    set index 0
    foreach quantity $quantities {
        incr index
        if {![dict exists $printed $index]} {
            error "ngspice printed no value of $quantity (see $log)"
        }
        set value [dict get $printed $index]
        if {![regexp $number $value] || abs($value) > 1e30} {
            error "ngspice printed $value for $quantity, which is no number (see $log)"
        }
        dict set values $quantity $value
    }
    return $values
}

# ---- reports ---------------------------------------------------------------

proc soa::write_worst {path cell devices} {
    variable worst_count
    set channel [open $path w]
    puts $channel "* least margins of $cell against the device ratings"
    puts $channel [format "%-24s %-14s %10s  %-7s %8s %10s  %s" \
        device model margin_mv rating limit_v applied_v terminals_v]
    foreach device [worst $devices $worst_count] {
        lassign [binding [dict get $device margins]] rating margin
        set limit [lindex [dict get $device ratings $rating] 0]
        set terminals [lmap {port voltage} [dict get $device voltages] {
            format "%s=%.4f" $port $voltage
        }]
        puts $channel [format "%-24s %-14s %10.1f  %-7s %8.3f %10.4f  %s" \
            [dict get $device name] [dict get $device model] [expr {$margin * 1e3}] \
            [string toupper $rating]_MAX $limit [expr {$limit - $margin}] \
            [join $terminals " "]]
    }
    close $channel
}

proc soa::write_saturation {path rows least} {
    set channel [open $path w]
    if {$least eq ""} {
        puts $channel "* no -saturated patterns"
    } else {
        puts $channel [lindex $least 1]
    }
    puts $channel [format "%-24s %10s %10s %10s  %s" device vds_v vdsat_v margin_mv saturated]
    foreach row $rows {
        lassign $row name vds vdsat margin listed
        puts $channel [format "%-24s %10.4f %10.4f %10.1f  %s" $name $vds $vdsat \
            [expr {$margin * 1e3}] [expr {$listed ? "yes" : "no"}]]
    }
    close $channel
}

# ---- main ------------------------------------------------------------------

# names given with commas or spaces between them, in lower case
proc soa::names {value} {
    set names {}
    foreach name [split [string tolower $value] ", "] {
        if {$name ne ""} {
            lappend names $name
        }
    }
    return $names
}

proc soa::arguments {arguments} {
    variable options
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] needs a value"
    }
    set result $options
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key (options: [join [dict keys $options] {, }])"
        }
        if {$value eq ""} {
            error "option $key needs a value"
        }
        if {$key in {-models -saturated}} {
            set value [names $value]
        }
        dict set result $key $value
    }
    set reltol [dict get $result -reltol]
    if {$reltol ne "" && (![string is double -strict $reltol] || $reltol <= 0)} {
        error "-reltol must be a number above 0, not $reltol"
    }
    return $result
}

proc soa::main {arguments} {
    global env
    set options [arguments $arguments]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    if {![file isdirectory $dir]} {
        error "no run folder $dir"
    }
    set header $env(SIGNOFF_HEADER)
    if {![file isfile $header]} {
        error "no header at $header"
    }
    set cell [string tolower [dict get $options -cell]]

    # devices and their ratings
    set netlist [netlist::parse [netlist::read_file $env(SIGNOFF_NETLIST)]]
    set devices [rate [devices $netlist $options] [library $header]]
    set mos_names {}
    foreach device $devices {
        if {[dict get $device kind] eq "mos"} {
            lappend mos_names [dict get $device name]
        }
    }
    set chosen [chosen $mos_names [dict get $options -saturated]]

    # operating point
    set quantities [quantities $netlist $cell $devices]
    set channel [open [file join $dir soa.sp] w]
    puts -nonewline $channel [deck $netlist $header $options $quantities]
    close $channel
    set log [run $dir]
    set values [read_values [file join $dir soa.dat] $quantities $log]

    # margins
    set mos {}
    set checked {}
    foreach device $devices {
        set voltages [dict create]
        dict for {port net} [dict get $device terminals] {
            set node [node $netlist $cell $net]
            dict set voltages $port [expr {$node eq "0" ? 0.0 : [dict get $values "v($node)"]}]
        }
        dict set device voltages $voltages
        dict set device margins [margins [dict get $device ratings] $voltages]
        lappend checked $device
        if {[dict get $device kind] eq "mos"} {
            lassign [dict get $device ratings vds] - drain source
            set vds [expr {[dict get $voltages $drain] - [dict get $voltages $source]}]
            lappend mos [list [dict get $device name] $vds \
                [dict get $values [saturation_quantity $device]]]
        }
    }
    lassign [least $checked] overall each
    write_worst [file join $dir soa_worst.txt] $cell $checked
    write_ratings [file join $dir soa_ratings.txt] $cell $checked
    lassign [saturation $mos $chosen] rows least_saturated
    write_saturation [file join $dir saturation.txt] $rows $least_saturated

    puts [format "margin_mv = %.1f" [expr {[lindex $overall 0] * 1e3}]]
    foreach rating [lsort [dict keys $each]] {
        puts [format "margin_%s_mv = %.1f" $rating [expr {[dict get $each $rating] * 1e3}]]
    }
    if {[llength $chosen] > 0} {
        puts [format "sat_margin_mv = %.1f" [expr {[lindex $least_saturated 0] * 1e3}]]
    }
}

# The procedures are also sourced by the tests, which run no main.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {soa::main $argv} message]} {
        puts stderr "soa: $message"
        exit 1
    }
}
