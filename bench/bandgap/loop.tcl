# ----------------------------------------------------------------------------
# loop.tcl     loop-gain probe at the bandgap pass gate
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. design spice_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. design netlist_lib.tcl]

namespace eval loop {
    variable options [dict create \
        -gate   pg \
        -out    vref \
        -cell   bandgap \
        -expect 2 \
        -models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} \
        -reltol {} \
        -seedcap 0.2p]

    # bench nets of the cell's ports, as in the dc bench
    variable bench_nets {vdd vdd vss 0 vref vref}

    variable sweep {dec 50 10m 1g}
}

# ---- probe site --------------------------------------------------------------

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
        lappend known {*}[netlist::nets_of $netlist $name]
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
    set visits [netlist::flatten $netlist $cell]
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
    set nets [netlist::nets_of $netlist $holder]
    foreach net {probe_drive probe_join probe_load seed_c seed_top seed_rc} {
        if {$net in $nets} {
            error "subckt $holder already has a net $net"
        }
    }
    set names [lmap element [dict get $netlist subckts $holder elements] {
        lindex $element 1
    }]
    foreach name {vprobe_drive vprobe_inject iprobe_inject vprobe_load
            sseed cseed vseed rseed cseed_rc} {
        if {$name in $names} {
            error "subckt $holder already has an element $name"
        }
    }
}

# the netlist lines, gates moved onto probe_load and the probe added, with
# the extra lines after the probe's
proc loop::cells_text {netlist holder devices gate {extra {}}} {
    set ends [dict get $netlist subckts $holder ends]
    set text ""
    set index -1
    foreach line [dict get $netlist lines] {
        incr index
        set body [lindex $line 1]
        if {$index in $devices} {
            set words [netlist::words $body]
            lset words 2 probe_load
            set body [join $words " "]
        }
        if {$index == $ends} {
            append text [join [concat [probe_lines $gate] $extra] \n]\n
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
    return [capacitance SIGNOFF_CLOAD [string trim $env(SIGNOFF_CLOAD)]]
}

# value as a SPICE capacitance, failing on an empty, negative or garbled one
proc loop::capacitance {name value} {
    if {$value eq ""} {
        error "$name is set but empty"
    }
    if {[string index $value 0] eq "-"} {
        error "$name $value is negative"
    }
    if {![regexp -nocase {^\+?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[fpnum]?f?$} $value]} {
        error "$name $value is no capacitance (a number with an optional f, p, n, u or m)"
    }
    return $value
}

# The seed: a capacitor of -seedcap from the amplifier output to ground
# behind a switch that a timer opens 28.5 us into the 30 us transient that
# gives the operating point. The timer is an RC of 41.1 us from 0 V toward
# 1 V. The switch sees the rest to 1 V (seed_top against seed_rc) and
# conducts while it exceeds 0.5 V, which ends at 41.1 us ln 2 = 28.5 us.
# ngspice holds every source at its value of time 0 during that transient,
# so the timer is an RC and not a source waveform. At the end the switch
# is open, and it stays open in the ac runs, which linearise at the
# transient's last point: the rest to 1 V is 0.482 V there. The capacitor
# carries no current at the operating point, so the point is that of the
# cell. It slows the start-up of the transient, which is why the transient
# is 30 us and not the 20 us of the other benches: with 1 pF and 20 us, at
# ss_wcs and 125 C with 0.1 pF on Vref, the probe read the loop with its
# sign reversed, as a point before the end of the start-up would give.
proc loop::seed_lines {seedcap} {
    set lines {}
    foreach {name nodes value} [list \
            Sseed    "probe_drive seed_c seed_top seed_rc" seed_switch \
            Cseed    "seed_c 0" $seedcap \
            Vseed    "seed_top 0" "dc 1" \
            Rseed    "seed_top seed_rc" 41.1meg \
            Cseed_rc "seed_rc 0" 1p] {
        lappend lines [format "%-14s %-25s %s" $name $nodes $value]
    }
    lappend lines ".model seed_switch sw vt=0.5 vh=0 ron=1 roff=1e15"
    return $lines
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
    append text [cells_text $netlist $holder $devices $gate \
        [seed_lines [dict get $options -seedcap]]]\n

    # The operating point comes from a 30 us transient from the zero state
    # (optran), because Newton meets a NaN in the npn13G2 self-heating
    # network. A loop that oscillates never settles in that transient, and
    # its end is then a point of the oscillation, not the operating point:
    # without the compensation capacitor, at ff_bcs and -40 C, a loop whose
    # margin at the operating point is -2.4 degrees gave +1.7 degrees
    # there. The seed capacitor makes the amplifier output the dominant
    # pole until 28.5 us, so that the loop settles (loop::seed_lines).
    append text [join [list \
        "Vdd    vdd   0     {vdd}" \
        "Xdut   [join $nets { }]  $cell" \
        "Cload  vref  0     $cload" \
        "Rload  vref  0     1meg" \
        "" \
        "* Both runs share one parse of the deck, so mismatch samples are" \
        "* drawn once, and only the ac magnitudes change between them." \
        ".control" \
        "optran 0 0 0 10n 30u 0" \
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

# Runs loop.sp in dir beside a copy of the kit's .spiceinit.
proc loop::run {dir} {
    spice::setup
    spice::install $dir
    file delete [file join $dir loop.dat]
    set log [spice::batch $dir loop.sp]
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
    capacitance -seedcap [dict get $result -seedcap]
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

    set netlist [netlist::parse [netlist::read_file $env(SIGNOFF_NETLIST)]]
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
