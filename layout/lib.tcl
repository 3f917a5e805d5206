# ----------------------------------------------------------------------------
# lib.tcl     shared procedures of the layout generators
# ----------------------------------------------------------------------------

namespace eval cobril {
    variable kit_cells "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
    variable kit_read  0
}

# ---- kit -------------------------------------------------------------------

proc cobril::require_kit {kit} {
    if {$kit ne "ihp-sg13g2"} {
        error "kit '$kit' is not supported: the library is drawn for ihp-sg13g2 only"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so kit '$kit' cannot be found"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        error "kit '$kit' is not installed under $::env(PDK_ROOT)"
    }
    return $root
}

# ---- parameters ------------------------------------------------------------

proc cobril::merge_params {cell defaults given} {
    if {[llength $given] % 2 != 0} {
        error "$cell parameters must come in name and value pairs, got '$given'"
    }
    foreach key [dict keys $given] {
        if {![dict exists $defaults $key]} {
            error "$cell has no parameter '$key'"
        }
    }
    return [dict merge $defaults $given]
}

proc cobril::require_int {name value low high} {
    if {![string is integer -strict $value]} {
        error "$name must be a whole number, got '$value'"
    }
    if {$value < $low || $value > $high} {
        error "$name must lie between $low and $high, got $value"
    }
    return $value
}

proc cobril::require_length {name value low high} {
    if {![string is double -strict $value]} {
        error "$name must be a length in um, got '$value'"
    }
    if {$value < $low || $value > $high} {
        error "$name must lie between $low and $high um, got $value"
    }

    # Magic's internal grid is 5 nm
    if {abs(round($value * 200.0) - $value * 200.0) > 1e-6} {
        error "$name must lie on the 5 nm grid, got $value"
    }
    return $value
}

# ---- maps ------------------------------------------------------------------

# Count and centroid of one token in a map of rows (lists of tokens, the
# bottom row first), in pitches from the lower left place.
proc cobril::map_centroid {rows token what} {
    set count 0
    set sx 0.0
    set sy 0.0
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set line [lindex $rows $row]
        for {set col 0} {$col < [llength $line]} {incr col} {
            if {[lindex $line $col] eq $token} {
                incr count
                set sx [expr {$sx + $col}]
                set sy [expr {$sy + $row}]
            }
        }
    }
    if {$count == 0} {
        error "the map holds no $what"
    }
    return [list $count [expr {$sx / $count}] [expr {$sy / $count}]]
}

# ---- drawing (Magic only) --------------------------------------------------

proc cobril::um {value} {
    return [format "%.3fum" $value]
}

proc cobril::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A port label needs painted metal below it in the top cell, so the metal is
# drawn here with the label and encloses its pin shape.
proc cobril::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    # Magic's port command fails inside a namespace, so it runs at global level
    uplevel #0 [list port make $index]
}

proc cobril::read_kit_cells {kit} {
    variable kit_cells
    variable kit_read
    if {$kit_read} {
        return
    }
    set root [require_kit $kit]

    # The kit's npn13G2 is read from its own GDS, because Magic's npn
    # generator gives GDS that the DRC deck refuses.
    gds readonly true
    gds rescale false
    gds read [file join $root $kit_cells]
    set kit_read 1
}

proc cobril::cell_box {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return $values
}

# Place a kit cell with its own origin at (x, y).  getcell puts the lower
# left corner of the cell's box at the cursor box instead.
proc cobril::place {cell x y offset} {
    lassign $offset left bottom
    box [um [expr {$x + $left}]] [um [expr {$y + $bottom}]] \
        [um [expr {$x + $left + 1}]] [um [expr {$y + $bottom + 1}]]
    getcell $cell
}

proc cobril::new_cell {name} {
    load $name -silent
    select top cell
    catch {delete}
    select clear
}

proc cobril::write_gds {cell dir} {
    load $cell
    file mkdir $dir
    gds write [file join $dir $cell.gds]
}
