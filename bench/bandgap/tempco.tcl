# ----------------------------------------------------------------------------
# tempco.tcl     tempco sweep seeded from the power-up operating point
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. design spice_lib.tcl]
source [file join $here .. .. design netlist_lib.tcl]

namespace eval tempco {
    variable options [dict create \
        -cell      bandgap \
        -deck      [file join $::here tempco.sp] \
        -tolerance 1e-4]

    # bench nets of the cell's ports, as in the tempco deck
    variable bench_nets {vdd vdd vss 0 vref vref}

    variable figures {count vmin vmax tc_ppm}
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
}

# ---- deck ------------------------------------------------------------------

# The tempco deck as {body control start}: the lines between its title and
# .control, the lines from .control to .endc, and the first temperature of
# its dc sweep. The deck's own .param lines give way to the header's.
proc tempco::deck_parts {path} {
    set lines [lrange [split [netlist::read_file $path file] \n] 1 end]
    set first [lsearch -regexp $lines {^\s*\.control\s*$}]
    set last  [lsearch -regexp $lines {^\s*\.endc\s*$}]
    if {$first < 0 || $last < $first} {
        error "$path holds no .control block"
    }
    set body [lsearch -all -inline -not -regexp [lrange $lines 0 [expr {$first - 1}]] \
        {^\s*\.param\s}]
    set control [lrange $lines $first $last]
    set sweeps [lsearch -all -inline -regexp $control {^\s*dc\s+temp\s}]
    if {[llength $sweeps] != 1} {
        error "$path holds [llength $sweeps] dc temp sweeps, not one"
    }
    set start [lindex [regexp -all -inline {\S+} [lindex $sweeps 0]] 2]
    if {![string is double -strict $start]} {
        error "$path: the dc temp sweep starts at $start, which is no temperature"
    }
    return [list [join $body \n] $control $start]
}

# ngspice names of every net of the cell and below it, the ports by their
# bench nets and ground left out
proc tempco::nodes {netlist cell} {
    variable bench_nets
    set names {}
    foreach visit [netlist::flatten $netlist $cell] {
        foreach net [lindex $visit 3] {
            if {$net eq "0"} {
                continue
            }
            if {[string first / $net] < 0} {
                if {![dict exists $bench_nets $net]} {
                    lappend names "xdut.$net"
                } elseif {[dict get $bench_nets $net] ne "0"} {
                    lappend names [dict get $bench_nets $net]
                }
                continue
            }
            lappend names "xdut.[string map {/ .} $net]"
        }
    }
    return [lsort -unique $names]
}

proc tempco::cells_text {netlist} {
    return [join [lmap line [dict get $netlist lines] {lindex $line 1}] \n]
}

# The operating point at the sweep's first temperature, from the end of a
# 20 us start-up from the zero state, printed ten nodes to a line.
proc tempco::seed_deck {netlist header parts nodes} {
    lassign $parts body control start
    set text "* tempco seed at $start C\n.include [file normalize $header]\n"
    append text ".temp $start\n\n[cells_text $netlist]\n\n$body\n"
    append text ".control\noptran 0 0 0 10n 20u 0\nop\noption numdgt=10\n"
    for {set index 0} {$index < [llength $nodes]} {incr index 10} {
        set group [lrange $nodes $index [expr {$index + 9}]]
        append text "print [join [lmap node $group {format v(%s) $node}] { }] >> seed.dat\n"
    }
    append text ".endc\n\n.end\n"
    return $text
}

# node voltages of seed.dat, failing on a node without a number
proc tempco::read_seed {path nodes} {
    variable number
    set printed [dict create]
    foreach line [split [netlist::read_file $path file] \n] {
        if {[regexp {^\s*v\(([^)]+)\)\s*=\s*(\S+)\s*$} $line - node value]} {
            dict set printed [string tolower $node] $value
        }
    }
    set values [dict create]
    foreach node $nodes {
        if {![dict exists $printed $node]} {
            error "the seed run printed no voltage of $node"
        }
        set value [dict get $printed $node]
        if {![regexp $number $value] || abs($value) > 1e3} {
            error "the seed run printed $value for $node, which is no voltage"
        }
        dict set values $node $value
    }
    return $values
}

# The tempco deck with a .nodeset of every node at its seed voltage, and
# the sweep's first Vref printed beside the deck's figures.
proc tempco::sweep_deck {netlist header parts seeds} {
    lassign $parts body control start
    set text "* tempco sweep from the seed at $start C\n.include [file normalize $header]\n\n"
    append text "[cells_text $netlist]\n\n$body\n"
    dict for {node value} $seeds {
        append text ".nodeset v($node)=$value\n"
    }
    append text [join [lrange $control 0 end-1] \n]\n
    append text "let vref_first = v(vref)\[0\]\nprint vref_first\n.endc\n\n.end\n"
    return $text
}

# The sweep must start where the seed ended, or it has left the power-up
# state, which no figure of it may stand for.
proc tempco::check_start {seed first tolerance} {
    if {abs($first - $seed) > $tolerance} {
        error [format "the sweep starts at %.6f V and the seed at %.6f V, more than %g V apart" \
            $first $seed $tolerance]
    }
}

# figures printed as "name = number" in the sweep's log
proc tempco::read_figures {log names} {
    variable number
    set found [dict create]
    foreach line [split [netlist::read_file $log file] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value]
                && [regexp $number $value]} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "the sweep printed no $name (see $log)"
        }
    }
    return $found
}

# ---- main ------------------------------------------------------------------

proc tempco::arguments {arguments} {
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
        dict set result $key $value
    }
    set tolerance [dict get $result -tolerance]
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        error "-tolerance must be a voltage above 0, not $tolerance"
    }
    return $result
}

proc tempco::main {arguments} {
    global env
    variable figures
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
    set netlist [netlist::parse [netlist::read_file $env(SIGNOFF_NETLIST)]]
    set nodes [nodes $netlist $cell]
    if {"vref" ni $nodes} {
        error "subckt $cell has no port vref"
    }
    set parts [deck_parts [dict get $options -deck]]

    spice::setup
    set seed_dir  [file join $dir seed]
    set sweep_dir [file join $dir sweep]
    foreach folder [list $seed_dir $sweep_dir] {
        file delete -force $folder
        file mkdir $folder
        spice::install $folder
    }
    set channel [open [file join $seed_dir seed.sp] w]
    puts -nonewline $channel [seed_deck $netlist $header $parts $nodes]
    close $channel
    spice::batch $seed_dir seed.sp
    set seeds [read_seed [file join $seed_dir seed.dat] $nodes]

    set channel [open [file join $sweep_dir sweep.sp] w]
    puts -nonewline $channel [sweep_deck $netlist $header $parts $seeds]
    close $channel
    set log [spice::batch $sweep_dir sweep.sp]
    set values [read_figures $log [concat $figures vref_first]]
    check_start [dict get $seeds vref] [dict get $values vref_first] \
        [dict get $options -tolerance]

    foreach name $figures {
        puts "$name = [dict get $values $name]"
    }
}

# The procedures are also sourced by the tests, which run no main.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tempco::main $argv} message]} {
        puts stderr "tempco: $message"
        exit 1
    }
}
