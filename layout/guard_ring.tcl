# ----------------------------------------------------------------------------
# guard_ring.tcl     closed pSD substrate ring around a box
# ----------------------------------------------------------------------------

namespace eval guard_ring {
    variable defaults {
        width  1.0
        inner  {0 0 10 10}
        port   vss
    }
}

# ---- parameters ------------------------------------------------------------

proc guard_ring::params {args} {
    variable defaults
    set params [cobril::merge_params guard_ring $defaults $args]

    # a 0.6 um ring keeps 0.4 um inside its 0.1 um insets for one cut row
    cobril::require_length width [dict get $params width] 0.6 5.0

    set inner [dict get $params inner]
    if {[llength $inner] != 4} {
        error "inner must be a box {x1 y1 x2 y2}, got '$inner'"
    }
    foreach value $inner {
        cobril::require_length "inner corner" $value -1000 1000
    }
    lassign $inner x1 y1 x2 y2
    if {$x2 - $x1 < 1.0 || $y2 - $y1 < 1.0} {
        error "inner box must be at least 1 um on each side, got $inner"
    }

    set port [dict get $params port]
    if {$port eq ""} {
        error "port must name a net, got an empty name"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $port]} {
        error "port must start with a lower-case letter and hold only\
               lower-case letters, digits and underscores, got '$port'"
    }
    return $params
}

# Outer box of the ring, for the cell that places it.
proc guard_ring::outer {params} {
    lassign [dict get $params inner] x1 y1 x2 y2
    set width [dict get $params width]
    return [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
                 [expr {$x2 + $width}] [expr {$y2 + $width}]]
}

# ---- drawing ---------------------------------------------------------------

proc guard_ring::draw {name params} {
    cobril::new_cell $name
    lassign [dict get $params inner] x1 y1 x2 y2
    lassign [outer $params] ox1 oy1 ox2 oy2
    set width [dict get $params width]

    # contacts across the whole width of the ring
    set inset 0.10
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2  $ox2 $oy2] \
        [list $ox1 $y1  $x1  $y2] \
        [list $x2  $y1  $ox2 $y2]]
    foreach side $sides {
        cobril::rect ptap {*}$side
        cobril::rect metal1 {*}$side
    }
    cobril::rect ptapc [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] \
        [expr {$ox2 - $inset}] [expr {$y1 - $inset}]
    cobril::rect ptapc [expr {$ox1 + $inset}] [expr {$y2 + $inset}] \
        [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]
    cobril::rect ptapc [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] \
        [expr {$x1 - $inset}] [expr {$oy2 - $inset}]
    cobril::rect ptapc [expr {$x2 + $inset}] [expr {$oy1 + $inset}] \
        [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]

    # tie label on the lower side
    set xm [expr {($x1 + $x2) / 2.0}]
    cobril::pin [dict get $params port] 1 metal1 \
        [expr {$xm - 0.5}] $oy1 [expr {$xm + 0.5}] $y1
    return [outer $params]
}

proc guard_ring::generate {kit outdir args} {
    cobril::require_kit $kit
    set params [params {*}$args]
    draw guard_ring $params
    cobril::write_gds guard_ring $outdir
}
