# ----------------------------------------------------------------------------
# npn_array.tcl     npn13G2 common-centroid array in a dummy ring
# ----------------------------------------------------------------------------

namespace eval npn_array {
    variable defaults {
        core   6
        q1     4
        ring   1.0
    }

    # kit cell pitch, set by its own pSD outline
    variable pitch_x 6.70
    variable pitch_y 7.11
    variable half    {-3.35 -3.33 3.35 3.78}

    # Device-local wiring. The via pad sits clear above the collector strip:
    # with the pad at 0.80 to 1.30 um, Magic's extraction gave q1 and q2 an
    # infinite capacitance and ext2spice hung.
    variable link     {0.80 -1.26 1.30 2.00}
    variable tap      {1.40 1.90}
    variable track_q2 {1.90 2.40}
    variable track_q1 {-2.40 -1.90}
    variable strap    {-0.785 0.77}
    variable gap      0.40
}

# ---- parameters ------------------------------------------------------------

proc npn_array::params {args} {
    variable defaults
    set params [cobril::merge_params npn_array $defaults $args]
    set core [cobril::require_int core [dict get $params core] 2 18]
    set q1 [cobril::require_int q1 [dict get $params q1] \
        1 [expr {$core * $core - 1}]]

    # Some counts in range cannot be placed in mirrored pairs. The map finds
    # them, and its error is passed on unchanged.
    map $core $q1

    cobril::require_length ring [dict get $params ring] 0.6 5.0
    return $params
}

# Rows of the array from the bottom up: D dummy, 1 for Q1, 2 for Q2.  Q1
# takes the core places nearest the centre, in pairs mirrored through it,
# so both groups share the centre as centroid.
proc npn_array::map {core q1} {
    if {$core % 2 == 0 && $q1 % 2 == 1} {
        error "q1 = $q1 has no common centroid in a $core x $core core:\
               an even core needs an even Q1 count"
    }
    set centre [expr {($core - 1) / 2.0}]
    set places {}
    for {set row 0} {$row < $core} {incr row} {
        for {set col 0} {$col < $core} {incr col} {
            set dx [expr {$col - $centre}]
            set dy [expr {$row - $centre}]
            lappend places [list [expr {$dx * $dx + $dy * $dy}] \
                [expr {atan2($dy, $dx)}] $row $col]
        }
    }
    set places [lsort -real -index 1 $places]
    set places [lsort -real -index 0 $places]

    set chosen {}
    set left $q1
    foreach place $places {
        if {$left == 0} {
            break
        }
        lassign $place distance angle row col
        set key "$row,$col"
        if {[dict exists $chosen $key]} {
            continue
        }
        set mirror "[expr {$core - 1 - $row}],[expr {$core - 1 - $col}]"
        dict set chosen $key 1
        incr left -1
        if {$mirror ne $key} {
            dict set chosen $mirror 1
            incr left -1
        }
    }
    if {$left != 0} {
        error "q1 = $q1 cannot be placed in mirrored pairs in a $core x $core core"
    }

    set size [expr {$core + 2}]
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        set line ""
        for {set col 0} {$col < $size} {incr col} {
            if {$row == 0 || $col == 0 || $row == $size - 1 || $col == $size - 1} {
                append line D
            } elseif {[dict exists $chosen "[expr {$row - 1}],[expr {$col - 1}]"]} {
                append line 1
            } else {
                append line 2
            }
        }
        lappend rows $line
    }
    return $rows
}

# Centroid of one group of the map, in pitch units.
proc npn_array::centroid {rows kind} {
    return [cobril::map_centroid [lmap line $rows {split $line ""}] $kind \
        "device of kind $kind"]
}

# ---- drawing ---------------------------------------------------------------

proc npn_array::origin {row col} {
    variable pitch_x
    variable pitch_y
    return [list [expr {$col * $pitch_x}] [expr {$row * $pitch_y}]]
}

proc npn_array::wire {kind x y} {
    variable link
    variable tap
    variable track_q1
    variable track_q2
    lassign $link lx1 ly1 lx2 ly2
    cobril::rect metal1 [expr {$x + $lx1}] [expr {$y + $ly1}] \
        [expr {$x + $lx2}] [expr {$y + $ly2}]

    # a dummy's collector and base drop onto its own emitter strap
    if {$kind eq "D"} {
        cobril::rect via1 [expr {$x + $lx1 + 0.05}] [expr {$y - 0.20}] \
            [expr {$x + $lx2 - 0.05}] [expr {$y + 0.20}]
        return
    }

    if {$kind eq "1"} {
        lassign $track_q1 tx1 tx2
    } else {
        lassign $track_q2 tx1 tx2
    }
    lassign $tap ty1 ty2
    cobril::rect metal2 [expr {$x + min($tx1, $lx1)}] [expr {$y + $ty1}] \
        [expr {$x + max($tx2, $lx2)}] [expr {$y + $ty2}]
    cobril::rect via1 [expr {$x + $lx1 + 0.05}] [expr {$y + $ty1 + 0.05}] \
        [expr {$x + $lx2 - 0.05}] [expr {$y + $ty2 - 0.05}]
    cobril::rect via2 [expr {$x + $tx1 + 0.05}] [expr {$y + $ty1 + 0.05}] \
        [expr {$x + $tx2 - 0.05}] [expr {$y + $ty2 - 0.05}]
}

proc npn_array::draw {name params kit} {
    variable half
    variable strap
    variable gap
    variable track_q1
    variable track_q2
    cobril::read_kit_cells $kit
    lassign [cobril::cell_box npn13G2] bx1 by1
    set rows [map [dict get $params core] [dict get $params q1]]
    set size [llength $rows]

    # guard ring around the outline of every kit cell
    lassign $half hx1 hy1 hx2 hy2
    lassign [origin [expr {$size - 1}] [expr {$size - 1}]] xn yn
    set inner [list [expr {$hx1 - $gap}] [expr {$hy1 - $gap}] \
                    [expr {$xn + $hx2 + $gap}] [expr {$yn + $hy2 + $gap}]]
    set ring [guard_ring::params width [dict get $params ring] inner $inner port vss]
    lassign [guard_ring::draw ${name}_ring $ring] ox1 oy1 ox2 oy2
    set width [dict get $params ring]

    cobril::new_cell $name
    box 0 0 0 0
    cobril::place ${name}_ring 0 0 [list $ox1 $oy1]
    for {set row 0} {$row < $size} {incr row} {
        for {set col 0} {$col < $size} {incr col} {
            lassign [origin $row $col] x y
            cobril::place npn13G2 $x $y [list $bx1 $by1]
            wire [string index [lindex $rows $row] $col] $x $y
        }
    }

    # emitter straps, one per row and all of one length, tied to the ring
    lassign $strap sy1 sy2
    for {set row 0} {$row < $size} {incr row} {
        lassign [origin $row 0] x y
        cobril::rect metal2 $ox1 [expr {$y + $sy1}] $ox2 [expr {$y + $sy2}]
        foreach edge [list $ox1 [expr {$ox2 - $width}]] {
            cobril::rect via1 [expr {$edge + 0.15}] [expr {$y + $sy1 + 0.15}] \
                [expr {$edge + $width - 0.15}] [expr {$y + $sy2 - 0.15}]
        }
    }

    # collector tracks on Metal3: q2 up to a bar above the ring, q1 down
    set bottom [expr {$hy1}]
    set top [expr {$yn + $hy2}]
    set q1_bar [list [expr {$oy1 - 1.60}] [expr {$oy1 - 0.60}]]
    set q2_bar [list [expr {$oy2 + 0.60}] [expr {$oy2 + 1.60}]]
    set q1_span {}
    set q2_span {}
    for {set col 0} {$col < $size} {incr col} {
        set column ""
        for {set row 0} {$row < $size} {incr row} {
            append column [string index [lindex $rows $row] $col]
        }
        lassign [origin 0 $col] x y
        if {[string first 1 $column] >= 0} {
            lassign $track_q1 tx1 tx2
            cobril::rect metal3 [expr {$x + $tx1}] [lindex $q1_bar 0] \
                [expr {$x + $tx2}] $top
            lappend q1_span [expr {$x + $tx1}] [expr {$x + $tx2}]
        }
        if {[string first 2 $column] >= 0} {
            lassign $track_q2 tx1 tx2
            cobril::rect metal3 [expr {$x + $tx1}] $bottom \
                [expr {$x + $tx2}] [lindex $q2_bar 1]
            lappend q2_span [expr {$x + $tx1}] [expr {$x + $tx2}]
        }
    }

    # Each bar also runs under its pin in the middle, which a single track
    # of Q1 (an odd core with Q1 in its centre column) would miss.
    set xm [expr {($ox1 + $ox2) / 2.0}]
    lappend q1_span [expr {$xm - 0.5}] [expr {$xm + 0.5}]
    lappend q2_span [expr {$xm - 0.5}] [expr {$xm + 0.5}]
    set q1_span [lsort -real $q1_span]
    set q2_span [lsort -real $q2_span]
    cobril::rect metal3 [lindex $q1_span 0] [lindex $q1_bar 0] \
        [lindex $q1_span end] [lindex $q1_bar 1]
    cobril::rect metal3 [lindex $q2_span 0] [lindex $q2_bar 0] \
        [lindex $q2_span end] [lindex $q2_bar 1]

    # ports
    cobril::pin q1 1 metal3 [expr {$xm - 0.5}] [lindex $q1_bar 0] \
        [expr {$xm + 0.5}] [lindex $q1_bar 1]
    cobril::pin q2 2 metal3 [expr {$xm - 0.5}] [lindex $q2_bar 0] \
        [expr {$xm + 0.5}] [lindex $q2_bar 1]
    cobril::pin vss 3 metal1 [expr {$xm - 0.5}] $oy1 [expr {$xm + 0.5}] \
        [expr {$oy1 + $width}]
    return $rows
}

proc npn_array::generate {kit outdir args} {
    cobril::require_kit $kit
    set params [params {*}$args]
    draw npn_array $params $kit
    cobril::write_gds npn_array $outdir
}
