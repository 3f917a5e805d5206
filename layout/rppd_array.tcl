# ----------------------------------------------------------------------------
# rppd_array.tcl     interdigitated rppd unit array in a guard ring
# ----------------------------------------------------------------------------

namespace eval rppd_array {
    variable defaults {
        groups {{a 8 series} {b 8 series}}
        rows   2
        w      1.0
        l      8.0
        ring   1.0
    }

    # unit wiring, in um from the unit centre or the head edge
    variable head_outer 0.385
    variable head_inner 0.095
    variable head_half  0.48
    variable stub_half  0.15
    variable track_half 0.15
    variable track_first 0.45
    variable track_pitch 0.60
    variable track_end  0.25
    variable track_gap  0.30
    variable column_half 0.20
    variable column_pitch 0.80

    # The kit generator draws pSD and EXTBlock 0.18 um around the poly.
    variable implant    0.18
    variable unit_gap   1.00
    variable ring_gap   1.00
    variable row_gap    0.60
}

# ---- kit -------------------------------------------------------------------

# Least rppd width and length, read from the kit's Magic device generator
# so that the bound follows the kit.
proc rppd_array::kit_minimum {kit} {
    set root [cobril::require_kit $kit]
    set path [file join $root libs.tech magic ihp-sg13g2-res.tcl]
    if {[catch {open $path} channel]} {
        error "cannot read the kit's resistor generator $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp {proc sg13g2::rppd_defaults \{\} \{\s*return \{([^\}]*)\}} \
            $text -> values]} {
        error "the kit's resistor generator holds no rppd defaults: $path"
    }
    set values [string map {\\ " "} $values]
    foreach key {wmin lmin} {
        if {![dict exists $values $key] \
                || ![string is double -strict [dict get $values $key]]} {
            error "the kit's rppd defaults give no $key: $path"
        }
    }
    return [list [dict get $values wmin] [dict get $values lmin]]
}

# ---- parameters ------------------------------------------------------------

proc rppd_array::params {kit args} {
    variable defaults
    set params [cobril::merge_params rppd_array $defaults $args]

    lassign [kit_minimum $kit] wmin lmin
    foreach {key least limit noun} [list w $wmin 10.0 width l $lmin 50.0 length] {
        set value [dict get $params $key]
        if {[string is double -strict $value] && $value < $least} {
            error "$key $value um is under the kit's least rppd $noun of $least um"
        }
        cobril::require_length $key $value $least $limit
    }
    cobril::require_length ring [dict get $params ring] 0.6 5.0
    set rows [cobril::require_int rows [dict get $params rows] 1 16]

    set names {}
    foreach group [dict get $params groups] {
        if {[llength $group] != 3} {
            error "each group must be {name count join}, got '$group'"
        }
        lassign $group name count join
        if {![regexp {^[a-z][a-z0-9]*$} $name]} {
            error "group name must start with a lower-case letter and hold\
                   only lower-case letters and digits, got '$name'"
        }
        if {$name in $names} {
            error "group $name is given twice"
        }
        lappend names $name
        cobril::require_int "count of group $name" $count 1 512
        if {$join ni {series parallel}} {
            error "group $name must be joined in series or parallel, got '$join'"
        }
    }
    if {[llength $names] < 2} {
        error "an array needs at least two groups to match, got [llength $names]"
    }

    # the map refuses a group list without a common centroid
    map [dict get $params groups] $rows
    return $params
}

# ---- map -------------------------------------------------------------------

# Rows of the array from the bottom up, each a list of group names between
# two dummies (D).  Places are taken in pairs mirrored through the centre
# of the array, so every group has the centre as its centroid, and along
# the first half the pairs are dealt to the groups in proportion to their
# counts, so that the groups interleave.
proc rppd_array::map {groups rows} {
    set total 0
    set odd {}
    foreach group $groups {
        lassign $group name count
        incr total $count
        if {$count % 2 == 1} {
            lappend odd $name
        }
    }
    if {$total % $rows != 0} {
        error "$total units do not fill $rows rows evenly"
    }
    if {[llength $odd] > 1} {
        error "groups [join $odd { and }] have odd counts, so they cannot\
               all share the centroid of one array"
    }
    set columns [expr {$total / $rows}]
    set pairs [expr {$total / 2}]

    set dealt {}
    foreach group $groups {
        dict set dealt [lindex $group 0] 0
    }
    set place {}
    for {set index 0} {$index < $pairs} {incr index} {
        set best ""
        set lag -1e9
        foreach group $groups {
            lassign $group name count
            set share [expr {double($count / 2) * ($index + 1) / $pairs}]
            set behind [expr {$share - [dict get $dealt $name]}]
            if {[dict get $dealt $name] < $count / 2 && $behind > $lag + 1e-9} {
                set best $name
                set lag $behind
            }
        }
        dict incr dealt $best
        lappend place $best
    }

    # the odd group takes the centre, which only an odd array has
    if {[llength $odd] == 1} {
        lappend place [lindex $odd 0]
    }
    for {set index [expr {$total - [llength $place] - 1}]} {$index >= 0} {incr index -1} {
        lappend place [lindex $place $index]
    }

    set map {}
    for {set row 0} {$row < $rows} {incr row} {
        set first [expr {$row * $columns}]
        lappend map [list D {*}[lrange $place $first [expr {$first + $columns - 1}]] D]
    }
    return $map
}

# Centroid of one group of the map, in unit pitches.
proc rppd_array::centroid {map name} {
    return [cobril::map_centroid $map $name "unit of group $name"]
}

# ---- nets ------------------------------------------------------------------

# Every unit with the nets on its lower and upper head: a list of
# {row col group bottom top}.  A series chain runs along the rows in turns,
# left to right on even rows, and each unit is entered on the head where
# the last one left off, so that a join stays in one channel.  A chain
# enters a new row on the lower head.  Parallel units have the lower heads
# on NAME_p and the upper ones on NAME_n.  Dummies have both on vss.
proc rppd_array::units {groups map} {
    set found {}
    set state {}
    foreach group $groups {
        lassign $group name count join
        dict set state $name [dict create join $join left $count side bottom \
            net ${name}_p row -1 joins 0]
    }
    for {set row 0} {$row < [llength $map]} {incr row} {
        set line [lindex $map $row]
        set columns [lsearch -all $line *]
        if {$row % 2 == 1} {
            set columns [lreverse $columns]
        }
        foreach col $columns {
            set name [lindex $line $col]
            if {$name eq "D"} {
                lappend found [list $row $col D vss vss]
                continue
            }
            set chain [dict get $state $name]
            if {[dict get $chain join] eq "parallel"} {
                lappend found [list $row $col $name ${name}_p ${name}_n]
                continue
            }
            if {[dict get $chain row] != $row} {
                dict set chain side bottom
                dict set chain row $row
            }
            dict incr chain left -1
            if {[dict get $chain left] == 0} {
                set next ${name}_n
            } else {
                dict incr chain joins
                set next ${name}_[dict get $chain joins]
            }
            if {[dict get $chain side] eq "bottom"} {
                lappend found [list $row $col $name [dict get $chain net] $next]
                dict set chain side top
            } else {
                lappend found [list $row $col $name $next [dict get $chain net]]
                dict set chain side bottom
            }
            dict set chain net $next
            dict set state $name $chain
        }
    }
    return [lsort -integer -index 0 [lsort -integer -index 1 $found]]
}

proc rppd_array::ports {groups} {
    set ports {}
    foreach group $groups {
        lappend ports [lindex $group 0]_p [lindex $group 0]_n
    }
    lappend ports vss
    return $ports
}

# ---- routing plan ----------------------------------------------------------

# Tracks of one channel by the left-edge method.  Each span is
# {net left right}, and the result holds {net left right track}.
proc rppd_array::tracks {spans gap} {
    set placed {}
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $gap > $left} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $track $right
        }
        lappend placed [list $net $left $right $track]
    }
    return $placed
}

# ---- drawing ---------------------------------------------------------------

proc rppd_array::unit_cell {params} {
    set values [sg13g2::rppd_defaults]
    dict set values w [dict get $params w]
    dict set values l [dict get $params l]

    # bar 0 keeps the contact rows clear of CntB.h1, and the guard ring is
    # the array's own
    dict set values guard 0
    dict set values bar 0
    dict set values vias 0

    cobril::new_cell rppd_array_scratch
    box 0 0 0 0
    magic::gencell sg13g2::rppd rppd_unit {*}$values
    set children [cellname list children rppd_array_scratch]
    if {[llength $children] != 1} {
        error "the kit's rppd generator drew [llength $children] cells, expected one"
    }
    return [lindex $children 0]
}

proc rppd_array::draw {name params kit} {
    variable head_outer
    variable head_inner
    variable head_half
    variable stub_half
    variable track_half
    variable track_first
    variable track_pitch
    variable track_end
    variable track_gap
    variable column_half
    variable column_pitch
    variable implant
    variable unit_gap
    variable ring_gap
    variable row_gap

    set groups [dict get $params groups]
    set map [map $groups [dict get $params rows]]
    set units [units $groups $map]
    set ports [ports $groups]
    set w [dict get $params w]
    set l [dict get $params l]

    set unit [unit_cell $params]
    lassign [cobril::cell_box $unit] bx1 by1 bx2 by2
    set half [expr {($by2 - $by1) / 2.0}]
    if {$bx2 - $bx1 < $w - 1e-6 || $half < $l / 2.0} {
        error "the kit's rppd generator drew a $bx1 $by1 $bx2 $by2 unit\
               for w $w and l $l"
    }
    set pitch [expr {$w + 2 * $implant + $unit_gap}]
    set columns [llength [lindex $map 0]]
    set right_edge [expr {($columns - 1) * $pitch + $w / 2.0 + $implant + $ring_gap}]

    # Nets that leave their channel (ports, and chains that go on in
    # another row) run out to a Metal3 column right of the ring.
    set seen {}
    foreach unit_nets $units {
        lassign $unit_nets row col group bottom top
        if {$group eq "D"} {
            continue
        }
        dict lappend seen $bottom [list $row bottom [expr {$col * $pitch}]]
        dict lappend seen $top [list $row top [expr {$col * $pitch}]]
    }
    set outside {}
    dict for {net ends} $seen {
        set channels [lsort -unique [lmap end $ends {lrange $end 0 1}]]
        if {$net in $ports || [llength $channels] > 1} {
            lappend outside $net
        }
    }
    set column_x {}
    set index 0
    foreach net $outside {
        dict set column_x $net [expr {$right_edge + [dict get $params ring] \
            + 1.0 + $column_half + $index * $column_pitch}]
        incr index
    }

    # tracks of every channel
    set channel_tracks {}
    for {set row 0} {$row < [llength $map]} {incr row} {
        foreach side {bottom top} {
            set spans {}
            dict for {net ends} $seen {
                set xs {}
                foreach end $ends {
                    lassign $end end_row end_side x
                    if {$end_row == $row && $end_side eq $side} {
                        lappend xs $x
                    }
                }
                if {$xs eq ""} {
                    continue
                }
                set xs [lsort -real $xs]
                set right [expr {[lindex $xs end] + $track_end}]
                if {[dict exists $column_x $net]} {
                    set right [expr {[dict get $column_x $net] + $column_half}]
                }
                lappend spans [list $net [expr {[lindex $xs 0] - $track_end}] $right]
            }
            dict set channel_tracks $row,$side [tracks $spans $track_gap]
        }
    }

    # row heights from their channels
    set reach_unit [expr {$half + $implant}]
    set centres {}
    set y 0.0
    set low ""
    for {set row 0} {$row < [llength $map]} {incr row} {
        set extent {}
        foreach side {bottom top} {
            set count 0
            foreach track [dict get $channel_tracks $row,$side] {
                set count [expr {max($count, [lindex $track 3] + 1)}]
            }
            set reach $reach_unit
            if {$count > 0} {
                set reach [expr {max($reach, $half - $head_inner + $head_outer \
                    + $track_first + ($count - 1) * $track_pitch + $track_half)}]
            }
            dict set extent $side $reach
        }
        if {$row == 0} {
            set centre [dict get $extent bottom]
            set low 0.0
        } else {
            set centre [expr {$y + $row_gap + [dict get $extent bottom]}]
        }
        lappend centres $centre
        set y [expr {$centre + [dict get $extent top]}]
    }
    set high $y

    # guard ring
    set left_edge [expr {-$w / 2.0 - $implant - $ring_gap}]
    set inner [list $left_edge [expr {$low - $ring_gap}] $right_edge [expr {$high + $ring_gap}]]
    set ring [guard_ring::params width [dict get $params ring] inner $inner port vss]
    lassign [guard_ring::draw ${name}_ring $ring] ox1 oy1 ox2 oy2

    cobril::new_cell $name
    box 0 0 0 0
    cobril::place ${name}_ring 0 0 [list $ox1 $oy1]

    # units, with each head's wire
    set track_y {}
    foreach unit_nets $units {
        lassign $unit_nets row col group bottom top
        set x [expr {$col * $pitch}]
        set yc [lindex $centres $row]
        cobril::place $unit $x $yc [list $bx1 $by1]
        if {$group eq "D"} {
            # dummy heads onto the ring beside them
            set edge [expr {$col == 0 ? $left_edge - 0.1 : $right_edge + 0.1}]
            foreach sign {-1 1} {
                set y1 [expr {$yc + $sign * ($half - $head_inner)}]
                set y2 [expr {$yc + $sign * ($half - $head_outer)}]
                cobril::rect metal1 [expr {min($edge, $x)}] [expr {min($y1, $y2)}] \
                    [expr {max($edge, $x)}] [expr {max($y1, $y2)}]
            }
        }
    }

    # stubs, tracks and vias
    set vias1 {}
    set vias2 {}
    set column_span {}
    dict for {key placed} $channel_tracks {
        lassign [split $key ,] row side
        set sign [expr {$side eq "top" ? 1 : -1}]
        set yc [lindex $centres $row]
        set head [expr {$yc + $sign * ($half - $head_inner)}]
        foreach track $placed {
            lassign $track net left right index
            set ty [expr {$yc + $sign * ($half - $head_inner + $head_outer \
                + $track_first + $index * $track_pitch)}]
            dict set track_y $row,$side,$net $ty
            cobril::rect metal2 $left [expr {$ty - $track_half}] $right [expr {$ty + $track_half}]
            foreach end [dict get $seen $net] {
                lassign $end end_row end_side x
                if {$end_row != $row || $end_side ne $side} {
                    continue
                }
                set far [expr {$ty + $sign * $track_half}]
                cobril::rect metal1 [expr {$x - $stub_half}] [expr {min($head, $far)}] \
                    [expr {$x + $stub_half}] [expr {max($head, $far)}]
                lappend vias1 [list [expr {$x - $stub_half}] [expr {$ty - $track_half}] \
                    [expr {$x + $stub_half}] [expr {$ty + $track_half}]]
            }
            if {[dict exists $column_x $net]} {
                set cx [dict get $column_x $net]
                lappend vias2 [list [expr {$cx - $column_half}] [expr {$ty - $track_half}] \
                    [expr {$cx + $column_half}] [expr {$ty + $track_half}]]
                dict lappend column_span $net $ty
            }
        }
    }
    dict for {net ys} $column_span {
        set cx [dict get $column_x $net]
        set ys [lsort -real $ys]
        cobril::rect metal3 [expr {$cx - $column_half}] [expr {[lindex $ys 0] - 0.5}] \
            [expr {$cx + $column_half}] [expr {[lindex $ys end] + 0.5}]
    }
    foreach via $vias1 {
        cobril::rect via1 {*}$via
    }
    foreach via $vias2 {
        cobril::rect via2 {*}$via
    }

    # ports
    set index 0
    foreach net $ports {
        incr index
        if {$net eq "vss"} {
            set xm [expr {($ox1 + $ox2) / 2.0}]
            cobril::pin vss $index metal1 [expr {$xm - 0.5}] $oy1 [expr {$xm + 0.5}] \
                [expr {$oy1 + [dict get $params ring]}]
            continue
        }
        set cx [dict get $column_x $net]
        set ys [lsort -real [dict get $column_span $net]]
        set y1 [expr {[lindex $ys 0] - 0.5}]
        cobril::pin $net $index metal3 [expr {$cx - $column_half}] $y1 \
            [expr {$cx + $column_half}] [expr {$y1 + 0.5}]
    }

    # the scratch cell only held the generator's instance
    load rppd_array_scratch
    select top cell
    catch {delete}
    load $name
    return $map
}

proc rppd_array::generate {kit outdir args} {
    set params [params $kit {*}$args]
    draw rppd_array $params $kit
    cobril::write_gds rppd_array $outdir
}
