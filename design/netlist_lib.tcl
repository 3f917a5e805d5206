# ----------------------------------------------------------------------------
# netlist_lib.tcl     SPICE netlist parser and flattener
# ----------------------------------------------------------------------------

namespace eval netlist {}

# ---- text ------------------------------------------------------------------

# the text of a file that must exist; what names it in the error
proc netlist::read_file {path {what netlist}} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    # the kit's model cards hold Latin-1 bytes in their headers
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel
    return $text
}

# Words of a logical line, with spaces around "=" removed, so that quoted
# and braced values stay whole.
proc netlist::words {text} {
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {(?:[^\s'\{]+|'[^']*'|\{[^\}]*\})+} $text]
}

# Logical lines of the netlist text, continuation lines joined and inline
# comments dropped, each as {number text} with the number of its first line.
proc netlist::logical_lines {text} {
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
proc netlist::parse {text} {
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

# ---- hierarchy -------------------------------------------------------------

# Every element below the top cell, as {path subckt element nets}, with nets
# as flat names (a port of the top cell by its own name, any other net as
# path/net). Instances of subckts of the netlist are listed and entered.
proc netlist::flatten {netlist cell} {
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

proc netlist::walk {subckts subckt path map visitsName} {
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
proc netlist::nets_of {netlist subckt} {
    set nets [dict get $netlist subckts $subckt ports]
    foreach element [dict get $netlist subckts $subckt elements] {
        lappend nets {*}[lindex $element 2]
    }
    return [lsort -unique $nets]
}
