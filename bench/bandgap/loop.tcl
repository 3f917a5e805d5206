# ----------------------------------------------------------------------------
# loop.tcl     loop-gain probe at the bandgap pass gate
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. design spice_lib.tcl]

namespace eval loop {
    variable options [dict create \
        -gate   pg \
        -out    vref \
        -cell   bandgap \
        -expect 2 \
        -models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} \
        -reltol {}]

    # bench nets of the cell's ports, as in the dc bench
    variable bench_nets {vdd vdd vss 0 vref vref}

    variable sweep {dec 50 10m 1g}
}

# ---- netlist ---------------------------------------------------------------

proc loop::read_file {path} {
    if {![file isfile $path]} {
        error "no netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Words of a logical line, with spaces around "=" removed, so that quoted
# and braced values stay whole.
proc loop::words {text} {
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {(?:[^\s'\{]+|'[^']*'|\{[^\}]*\})+} $text]
}

# Logical lines of the netlist text, continuation lines joined and inline
# comments dropped, each as {number text} with the number of its first line.
proc loop::logical_lines {text} {
    set lines {}
    set number 0
    foreach raw [split [string map {\r ""} $text] \n] {
        incr number
        regsub {(^|\s)[;$].*$} $raw {} raw
        set trimmed [string trim $raw]
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist line $number continues no line"
            }
            lassign [lindex $lines end] first previous
            lset lines end [list $first "$previous [string range $trimmed 1 end]"]
            continue
        }
        lappend lines [list $number $trimmed]
    }
    return $lines
}

# Parses the netlist into a dict: lines (logical lines), subckts (name to
# ports, the index of its .ends line and its elements), top (elements
# outside any subckt). Each element is {index name nodes model}, lower case.
proc loop::parse {text} {
    set lines [logical_lines $text]
    set subckts [dict create]
    set top {}
    set current ""
    set index -1
    foreach line $lines {
        incr index
        lassign $line number body
        if {$body eq "" || [string index $body 0] eq "*"} {
            continue
        }
        set words [words [string tolower $body]]
        set first [lindex $words 0]

        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "netlist line $number: .subckt inside $current"
            }
            set current [lindex $words 1]
            if {$current eq "" || [string first = $current] >= 0} {
                error "netlist line $number: .subckt without a name"
            }
            if {[dict exists $subckts $current]} {
                error "netlist line $number: subckt $current defined twice"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {$word eq "params:" || [string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            dict set subckts $current [dict create ports $ports ends -1]
            set elements($current) {}
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                error "netlist line $number: .ends without .subckt"
            }
            set name [lindex $words 1]
            if {$name ne "" && $name ne $current} {
                error "netlist line $number: .ends $name closes $current"
            }
            dict set subckts $current ends $index
            set current ""
            continue
        }
        if {$first eq ".end"} {
            error "netlist line $number: .end inside the netlist"
        }
        if {[string index $first 0] eq "."} {
            continue
        }
        if {![string is alpha [string index $first 0]]} {
            error "netlist line $number is no SPICE line: [string range $body 0 40]"
        }

        set element [list $index $first {} ""]
        if {[string index $first 0] eq "x"} {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend nodes $word
            }
            if {[llength $nodes] < 2} {
                error "netlist line $number: instance $first names no subckt"
            }
            set element [list $index $first [lrange $nodes 0 end-1] [lindex $nodes end]]
        } elseif {[llength $words] < 3} {
            error "netlist line $number: element $first has fewer than two nodes"
        } else {
            set element [list $index $first [lrange $words 1 2] ""]
        }
        if {$current eq ""} {
            lappend top $element
        } else {
            lappend elements($current) $element
        }
    }
    if {$current ne ""} {
        error "netlist: subckt $current has no .ends"
    }
    foreach name [dict keys $subckts] {
        dict set subckts $name elements $elements($name)
    }
    return [dict create lines $lines subckts $subckts top $top]
}

# ---- probe site --------------------------------------------------------------

# Every element below the top cell, as {path subckt element nets}, with nets
# as flat names (a port of the top cell by its own name, any other net as
# path/net). Instances of subckts of the netlist are listed and entered.
proc loop::flatten {netlist cell} {
    set subckts [dict get $netlist subckts]
    if {![dict exists $subckts $cell]} {
        error "no subckt $cell in the netlist"
    }
    set map [dict create]
    foreach port [dict get $subckts $cell ports] {
        dict set map $port $port
    }
    set visits {}
    walk $subckts $cell {} $map visits
    return $visits
}

proc loop::walk {subckts subckt path map visitsName} {
    upvar 1 $visitsName visits
    if {[llength $path] > 50} {
        error "subckt $subckt: hierarchy deeper than 50, or a subckt that holds itself"
    }
    foreach element [dict get $subckts $subckt elements] {
        lassign $element index name nodes model
        set nets {}
        foreach node $nodes {
            if {$node eq "0" || $node eq "gnd"} {
                lappend nets 0
            } elseif {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } else {
                lappend nets [join [concat $path $node] /]
            }
        }
        lappend visits [list $path $subckt $element $nets]
        if {$model eq "" || ![dict exists $subckts $model]} {
            continue
        }
        set ports [dict get $subckts $model ports]
        if {[llength $ports] != [llength $nets]} {
            error "instance $name of $subckt has [llength $nets] nodes, subckt $model has [llength $ports] ports"
        }
        set inner [dict create]
        foreach port $ports net $nets {
            dict set inner $port $net
        }
        walk $subckts $model [concat $path $name] $inner visits
    }
}

# every local net name of a subckt
proc loop::nets_of {netlist subckt} {
    set nets [dict get $netlist subckts $subckt ports]
    foreach element [dict get $netlist subckts $subckt elements] {
        lappend nets {*}[lindex $element 2]
    }
    return [lsort -unique $nets]
}

# Finds the pass device and its replica and the one instance path to the
# subckt that holds them. Returns {subckt path devices}, devices as element
# indices.
proc loop::probe_site {netlist options} {
    set gate   [string tolower [dict get $options -gate]]
    set out    [string tolower [dict get $options -out]]
    set cell   [string tolower [dict get $options -cell]]
    set expect [dict get $options -expect]
    set models [string tolower [dict get $options -models]]
    set subckts [dict get $netlist subckts]
    if {[dict size $subckts] == 0} {
        error "the netlist defines no subckt"
    }

    # nets present at all
    set known {}
    dict for {name subckt} $subckts {
        lappend known {*}[nets_of $netlist $name]
    }
    foreach element [dict get $netlist top] {
        lappend known {*}[lindex $element 2]
    }
    foreach net [list $gate $out] {
        if {$net ni $known} {
            error "net $net is in no line of the netlist"
        }
    }

    # MOS gates on the pass-gate net
    set found {}
    foreach element [dict get $netlist top] {
        lassign $element index name nodes model
        if {$model in $models && [lindex $nodes 1] eq $gate} {
            error "$name has its gate on $gate outside any subckt"
        }
    }
    dict for {subckt definition} $subckts {
        foreach element [dict get $definition elements] {
            lassign $element index name nodes model
            if {$model ni $models || [lindex $nodes 1] ne $gate} {
                continue
            }
            if {[llength $nodes] < 3} {
                error "$name in $subckt: $model with fewer than three nodes"
            }
            lappend found [list $subckt $element]
        }
    }
    set names [lmap item $found {
        format "%s in %s" [lindex $item 1 1] [lindex $item 0]
    }]
    if {[llength $found] == 0} {
        error "no MOS gate on net $gate (models [join $models {, }])"
    }
    set holders [lsort -unique [lmap item $found {lindex $item 0}]]
    if {[llength $holders] > 1} {
        error "MOS gates on $gate sit in more than one subckt: [join $names {, }]"
    }
    if {[llength $found] != $expect} {
        set count [expr {[llength $found] == 1 ? "1 MOS gate" : "[llength $found] MOS gates"}]
        error "$count on $gate, expected exactly $expect: [join $names {, }]"
    }
    set holder [lindex $holders 0]
    set touching 0
    foreach item $found {
        lassign [lindex $item 1 2] drain - source
        if {$drain eq $out || $source eq $out} {
            incr touching
        }
    }
    if {$touching == 0} {
        error "none of [join $names {, }] has its drain or source on $out"
    }

    # one instance path from the top cell
    set visits [flatten $netlist $cell]
    set devices [lmap item $found {lindex $item 1 0}]
    set paths {}
    foreach visit $visits {
        lassign $visit path subckt element
        if {$subckt eq $holder && [lindex $element 0] == [lindex $devices 0]} {
            lappend paths $path
        }
    }
    if {[llength $paths] != 1} {
        set where [expr {[llength $paths] == 0 ? "by no instance path" \
            : "by [llength $paths] instance paths ([join [lmap path $paths {join $path .}] {, }])"}]
        error "subckt $holder is reached from $cell $where, not by exactly one"
    }
    set path [lindex $paths 0]

    # A gate on the same net under another name would close a loop that
    # bypasses the probe.
    set flat ""
    foreach visit $visits {
        lassign $visit visit_path subckt element nets
        if {$visit_path eq $path && $subckt eq $holder
                && [lindex $element 0] == [lindex $devices 0]} {
            set flat [lindex $nets 1]
        }
    }
    foreach visit $visits {
        lassign $visit visit_path subckt element nets
        lassign $element index name nodes model
        if {$model in $models && [lindex $nets 1] eq $flat
                && !($visit_path eq $path && $subckt eq $holder && $index in $devices)} {
            error "[join [concat $visit_path $name] .] has its gate on $gate under the name [lindex $nodes 1], outside the probe"
        }
    }
    return [list $holder $path $devices]
}

# ---- deck --------------------------------------------------------------------

# Probe nets and elements, placed in the subckt that holds the gates.
#
#   Vprobe_drive   gate         probe_drive  dc 0
#   Vprobe_inject  probe_drive  probe_join   dc 0 ac 1   (0 in the second run)
#   Iprobe_inject  0            probe_join   dc 0 ac 0   (1 in the second run)
#   Vprobe_load    probe_join   probe_load   dc 0
#
# x is the driver side (probe_drive, the amplifier output) and y the load
# side (probe_load, the moved gates). ngspice's i(V) is the current into the
# source's first node, so i(Vprobe_drive) = ix flows from the driver into
# the probe and i(Vprobe_load) = iy from the probe into the load. With the
# loop gain T defined by x = -T y, both runs give a positive ratio for
# negative feedback:
#
#   Tv = -v(x) / v(y)     Ti = -ix / iy     T = (Tv Ti - 1) / (Tv + Ti + 2)
#
# For an ideal loop whose driver is -A v(y) behind Zo and whose load is Zi,
# Tv = A + Zo/Zi and Ti = (A + 1) Zi/Zo, and T reduces to A Zi / (Zi + Zo).
# The deck takes T multiplied out by v(y) iy, because ideal gates draw no
# current and iy is then exactly zero:
#
#   T = (v(x) ix - v(y) iy) / (2 v(y) iy - v(x) iy - v(y) ix)
proc loop::probe_lines {gate} {
    set lines {}
    foreach {name first second value} [list \
            Vprobe_drive  $gate        probe_drive "dc 0" \
            Vprobe_inject probe_drive  probe_join  "dc 0 ac 1" \
            Iprobe_inject 0            probe_join  "dc 0 ac 0" \
            Vprobe_load   probe_join   probe_load  "dc 0"] {
        lappend lines [format "%-14s %-12s %-12s %s" $name $first $second $value]
    }
    return $lines
}

proc loop::check_names {netlist holder} {
    set nets [nets_of $netlist $holder]
    foreach net {probe_drive probe_join probe_load} {
        if {$net in $nets} {
            error "subckt $holder already has a net $net"
        }
    }
    set names [lmap element [dict get $netlist subckts $holder elements] {
        lindex $element 1
    }]
    foreach name {vprobe_drive vprobe_inject iprobe_inject vprobe_load} {
        if {$name in $names} {
            error "subckt $holder already has an element $name"
        }
    }
}

# the netlist lines, gates moved onto probe_load and the probe added
proc loop::cells_text {netlist holder devices gate} {
    set ends [dict get $netlist subckts $holder ends]
    set text ""
    set index -1
    foreach line [dict get $netlist lines] {
        incr index
        set body [lindex $line 1]
        if {$index in $devices} {
            set words [words $body]
            lset words 2 probe_load
            set body [join $words " "]
        }
        if {$index == $ends} {
            append text [join [probe_lines $gate] \n]\n
        }
        append text $body\n
    }
    return $text
}

# The pin load of a locked row comes as $SIGNOFF_CLOAD (for example 0.1p),
# and runs without one take the other benches' 10 pF.
proc loop::load_capacitance {} {
    global env
    if {![info exists env(SIGNOFF_CLOAD)]} {
        return 10p
    }
    set value [string trim $env(SIGNOFF_CLOAD)]
    if {$value eq ""} {
        error "SIGNOFF_CLOAD is set but empty"
    }
    if {[string index $value 0] eq "-"} {
        error "SIGNOFF_CLOAD $value is negative"
    }
    if {![regexp -nocase {^\+?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[fpnum]?f?$} $value]} {
        error "SIGNOFF_CLOAD $value is no capacitance (a number with an optional f, p, n, u or m)"
    }
    return $value
}

proc loop::deck {netlist header site options cload} {
    variable bench_nets
    variable sweep
    lassign $site holder path devices
    set cell [string tolower [dict get $options -cell]]
    set gate [string tolower [dict get $options -gate]]
    check_names $netlist $holder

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

    set prefix [join [concat xdut $path] .]
    set drive  "v($prefix.probe_drive)"
    set load   "v($prefix.probe_load)"
    set ix     "i(v.$prefix.vprobe_drive)"
    set iy     "i(v.$prefix.vprobe_load)"

    # -reltol is written after the header, so that it takes the place of
    # the configuration's reltol for this deck (ngspice keeps the last).
    set reltol [dict get $options -reltol]
    set text "* loop gain of $cell at the pass gate\n"
    append text ".include [file normalize $header]\n"
    if {$reltol ne ""} {
        append text ".option reltol=$reltol\n"
    }
    append text \n
    append text [cells_text $netlist $holder $devices $gate]\n
    append text [join [list \
        "Vdd    vdd   0     {vdd}" \
        "Xdut   [join $nets { }]  $cell" \
        "Cload  vref  0     $cload" \
        "Rload  vref  0     1meg" \
        "" \
        "* Both runs share one parse of the deck, so mismatch samples are" \
        "* drawn once, and only the ac magnitudes change between them." \
        ".control" \
        "ac $sweep" \
        "let vx = $drive" \
        "let vy = $load" \
        "set voltage_run = \$curplot" \
        "alter @v.$prefix.vprobe_inject\[acmag\] = 0" \
        "alter @i.$prefix.iprobe_inject\[acmag\] = 1" \
        "ac $sweep" \
        "let ix = $ix" \
        "let iy = $iy" \
        "let vx = {\$voltage_run}.vx" \
        "let vy = {\$voltage_run}.vy" \
        "let t = (vx * ix - vy * iy) / (2 * vy * iy - vx * iy - vy * ix)" \
        "let gain_db = db(t)" \
        "let phase_deg = cph(t) * 180 / pi" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=10" \
        "wrdata loop.dat gain_db phase_deg" \
        ".endc" \
        "" \
        ".end"] \n]\n
    return $text
}

# ---- ngspice run -----------------------------------------------------------

# Runs loop.sp in dir beside a copy of the kit's .spiceinit. The kit's rppd
# model prints a debug line on every Newton step outside its vmax, over a
# million lines at some operating points, so those lines are counted and
# left out of ngspice.log.
proc loop::run {dir} {
    spice::setup
    spice::install $dir
    file delete [file join $dir loop.dat]

    set log    [file join $dir ngspice.log]
    set errors [file join $dir ngspice.err]
    set previous [pwd]
    cd $dir
    set failed [catch {
        set pipe [open |[list ngspice -b loop.sp 2> $errors] r]
        set output [open $log w]
        set dropped 0
        while {[gets $pipe line] >= 0} {
            if {[string match "OSDI(debug)*" $line]} {
                incr dropped
            } else {
                puts $output $line
            }
        }
        puts $output "* $dropped OSDI debug lines left out"
        close $output
        close $pipe
    } message]
    cd $previous

    set lines {}
    foreach file [list $log $errors] {
        if {[file isfile $file]} {
            set channel [open $file]
            lappend lines {*}[split [read $channel] \n]
            close $channel
        }
    }
    foreach line $lines {
        if {[string match -nocase error* [string trim $line]]} {
            error "ngspice says [string trim $line] (see $log)"
        }
    }
    if {$failed} {
        error "ngspice failed: [lindex [split $message \n] 0] (see $log)"
    }
    if {![file isfile [file join $dir loop.dat]]} {
        error "ngspice wrote no loop.dat (see $log)"
    }
}

# rows {frequency gain_db phase_deg} of loop.dat
proc loop::read_data {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {frequency gain_db phase_deg}} {
        error "loop.dat: unexpected heading '[lindex $lines 0]'"
    }
    set number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
    set rows {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3} {
            error "loop.dat line $count unparsed: $line"
        }
        foreach value $values {
            if {![regexp $number $value] || abs($value) > 1e300} {
                error "loop.dat line $count unparsed: $line"
            }
        }
        if {[llength $rows] > 0 && [lindex $values 0] <= [lindex $rows end 0]} {
            error "loop.dat line $count: frequency does not rise"
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        error "loop.dat holds fewer than two points"
    }
    return $rows
}

# ---- margin ----------------------------------------------------------------

# Returns {pm_deg crossover_hz gain_1k_db crossings}. The phase is continuous
# from the lowest frequency, so a loop past -180 degrees at its crossover
# gives a negative margin.
proc loop::margin {rows} {
    lassign [lindex $rows 0] frequency gain phase
    if {abs($phase) > 90} {
        error [format "loop sign reversed: phase %.2f deg at %g Hz, where it must be near 0" \
            $phase $frequency]
    }
    if {abs($phase) > 10} {
        puts stderr [format "loop: phase already %.2f deg at %g Hz, the sweep starts late" \
            $phase $frequency]
    }

    set crossings {}
    set gain_1k ""
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous f0 g0 p0
        lassign $row f1 g1 p1
        set decades [expr {log10($f1 / $f0)}]
        if {$g0 >= 0 && $g1 < 0} {
            set fraction [expr {$g0 / ($g0 - $g1)}]
            set frequency [expr {$f0 * 10 ** ($fraction * $decades)}]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            lappend crossings [list [expr {180 + $phase}] $frequency]
        }
        if {$f0 <= 1e3 && $f1 >= 1e3} {
            set fraction [expr {log10(1e3 / $f0) / $decades}]
            set gain_1k [expr {$g0 + $fraction * ($g1 - $g0)}]
        }
        set previous $row
    }

    lassign [lindex $rows end] top_frequency top_gain
    if {$top_gain >= 0} {
        error [format "loop gain still %.2f dB at %g Hz, the last unity crossing is beyond the sweep" \
            $top_gain $top_frequency]
    }
    if {[llength $crossings] == 0} {
        error [format "loop gain never falls through 1 between %g and %g Hz" \
            [lindex $rows 0 0] $top_frequency]
    }
    if {$gain_1k eq ""} {
        error "the sweep does not hold 1 kHz"
    }
    set least [lindex [lsort -real -index 0 $crossings] 0]
    return [list {*}$least $gain_1k [llength $crossings]]
}

# ---- main --------------------------------------------------------------------

proc loop::arguments {arguments} {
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
        if {$key eq "-models"} {
            foreach model [split $value ", "] {
                if {$model ne ""} {
                    dict lappend result -models $model
                }
            }
        } else {
            dict set result $key $value
        }
    }
    set expect [dict get $result -expect]
    if {![string is integer -strict $expect] || $expect < 1} {
        error "-expect must be a count of at least 1, not $expect"
    }
    set reltol [dict get $result -reltol]
    if {$reltol ne "" && (![string is double -strict $reltol] || $reltol <= 0)} {
        error "-reltol must be a number above 0, not $reltol"
    }
    return $result
}

proc loop::main {arguments} {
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

    set cload [load_capacitance]

    set netlist [parse [read_file $env(SIGNOFF_NETLIST)]]
    set site [probe_site $netlist $options]
    set channel [open [file join $dir loop.sp] w]
    puts -nonewline $channel [deck $netlist $header $site $options $cload]
    close $channel

    run $dir
    lassign [margin [read_data [file join $dir loop.dat]]] \
        pm crossover gain_1k crossings
    if {$crossings > 1} {
        puts stderr "loop: $crossings unity crossings, the least margin is printed"
    }
    puts [format "pm_deg = %.3f" $pm]
    puts [format "crossover_khz = %.6g" [expr {$crossover / 1e3}]]
    puts [format "gain_1k_db = %.3f" $gain_1k]
}

if {[catch {loop::main $argv} message]} {
    puts stderr "loop: $message"
    exit 1
}
