# ----------------------------------------------------------------------------
# rppd_array.test     map, nets and refusals of the rppd array
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join $root layout rppd_array.tcl]

set kit ihp-sg13g2

# every group of a map with its centroid, in unit pitches
proc centroids {map} {
    set found {}
    foreach name [lsort -unique [concat {*}$map]] {
        lappend found $name [rppd_array::centroid $map $name]
    }
    return $found
}

# ---- map -------------------------------------------------------------------

# Every picture lists the bottom row first, so it reads upside down.

test map-default {two groups of eight interleave over two rows} -body {
    join [rppd_array::map {{a 8 series} {b 8 series}} 2] \n
} -result [join {
    {D a b a b a b a b D}
    {D b a b a b a b a D}
} \n]

test map-default-centroids {both groups and the dummies share the centre} -body {
    centroids [rppd_array::map {{a 8 series} {b 8 series}} 2]
} -result {D {4 4.5 0.5} a {8 4.5 0.5} b {8 4.5 0.5}}

test map-parallel-one-row {four and four in one row mirror about the centre} -body {
    rppd_array::map {{a 4 parallel} {b 4 parallel}} 1
} -result {{D a b a b b a b a D}}

test map-one-to-eight {a pair of two against sixteen takes the centre column} -body {
    set map [rppd_array::map {{a 2 series} {b 16 series}} 2]
    list $map [centroids $map]
} -result {{{D b b b b a b b b b D} {D b b b b a b b b b D}} {D {4 5.0 0.5} a {2 5.0 0.5} b {16 5.0 0.5}}}

test map-three-groups {three groups of 6, 4 and 10 over four rows} -body {
    set map [rppd_array::map {{r1 6 series} {r2 4 series} {r3 10 series}} 4]
    list [join $map \n] [centroids $map]
} -result [list [join {
    {D r3 r1 r2 r3 r1 D}
    {D r3 r3 r2 r1 r3 D}
    {D r3 r1 r2 r3 r3 D}
    {D r1 r3 r2 r1 r3 D}
} \n] {D {8 3.0 1.5} r1 {6 3.0 1.5} r2 {4 3.0 1.5} r3 {10 3.0 1.5}}]

test map-odd-centre {the one odd group takes the centre of an odd array} -body {
    set map [rppd_array::map {{a 1 series} {b 8 series}} 1]
    list $map [centroids $map]
} -result {{{D b b b b a b b b b D}} {D {2 5.0 0.0} a {1 5.0 0.0} b {8 5.0 0.0}}}

# ---- refusals --------------------------------------------------------------

test map-two-odd {two odd groups have no common centroid} -body {
    failure {rppd_array::map {{a 3 series} {b 5 series}} 2}
} -result {groups a and b have odd counts, so they cannot all share the centroid of one array}

test map-uneven-rows {units that do not fill the rows evenly are refused} -body {
    failure {rppd_array::map {{a 4 series} {b 4 series}} 3}
} -result {8 units do not fill 3 rows evenly}

test params-nokit {a kit that is not on this machine is refused} -body {
    failure {rppd_array::params nokit}
} -result {kit 'nokit' is not supported: the library is drawn for ihp-sg13g2 only}

test params-narrow {a unit narrower than the kit's least rppd width is refused} -body {
    failure {rppd_array::params $kit w 0.45}
} -result {w 0.45 um is under the kit's least rppd width of 0.50 um}

test params-short {a unit shorter than the kit's least rppd length is refused} -body {
    failure {rppd_array::params $kit l 0.45}
} -result {l 0.45 um is under the kit's least rppd length of 0.50 um}

test params-least {the kit's least unit is taken} -body {
    set params [rppd_array::params $kit w 0.5 l 0.5]
    list [dict get $params w] [dict get $params l]
} -result {0.5 0.5}

test params-off-grid {a width off the 5 nm grid is refused} -body {
    failure {rppd_array::params $kit w 1.002}
} -result {w must lie on the 5 nm grid, got 1.002}

test params-no-centroid {a group list without a common centroid stops the generator} -body {
    failure {rppd_array::params $kit groups {{a 3 series} {b 5 series}} rows 1}
} -result {groups a and b have odd counts, so they cannot all share the centroid of one array}

test params-one-group {one group has nothing to match} -body {
    failure {rppd_array::params $kit groups {{a 8 series}}}
} -result {an array needs at least two groups to match, got 1}

test params-name {a group name in capitals is refused} -body {
    failure {rppd_array::params $kit groups {{A 8 series} {b 8 series}}}
} -result {group name must start with a lower-case letter and hold only lower-case letters and digits, got 'A'}

test params-twice {a group named twice is refused} -body {
    failure {rppd_array::params $kit groups {{a 8 series} {a 8 series}}}
} -result {group a is given twice}

test params-join {a join other than series or parallel is refused} -body {
    failure {rppd_array::params $kit groups {{a 8 serial} {b 8 series}}}
} -result {group a must be joined in series or parallel, got 'serial'}

test params-unknown {an unknown parameter is refused} -body {
    failure {rppd_array::params $kit pitch 2}
} -result {rppd_array has no parameter 'pitch'}

# ---- nets ------------------------------------------------------------------

# nets of the units of one group, in the order of its chain
proc chain {units name} {
    set nets {}
    foreach unit $units {
        lassign $unit row col group bottom top
        if {$group eq $name} {
            lappend nets [list $bottom $top]
        }
    }
    return $nets
}

test units-series-chain {group a runs a_p to a_n through each join once} -body {
    set groups {{a 8 series} {b 8 series}}
    set units [rppd_array::units $groups [rppd_array::map $groups 2]]
    set ends {}
    foreach pair [chain $units a] {
        foreach net $pair {
            dict incr ends $net
        }
    }
    lsort -stride 2 -index 0 $ends
} -result {a_1 2 a_2 2 a_3 2 a_4 2 a_5 2 a_6 2 a_7 2 a_n 1 a_p 1}

test units-parallel {parallel units all run from NAME_p to NAME_n} -body {
    set groups {{a 4 parallel} {b 4 parallel}}
    set units [rppd_array::units $groups [rppd_array::map $groups 1]]
    lsort -unique [chain $units b]
} -result {{b_p b_n}}

test units-dummies {every dummy has both heads on vss} -body {
    set groups {{a 8 series} {b 8 series}}
    lsort -unique [chain [rppd_array::units $groups [rppd_array::map $groups 2]] D]
} -result {{vss vss}}

test ports-order {ports follow the groups, then vss} -body {
    rppd_array::ports {{r1 6 series} {r2 4 series} {r3 10 series}}
} -result {r1_p r1_n r2_p r2_n r3_p r3_n vss}

# ---- generated netlist -----------------------------------------------------

test netlist-counts {20 instances: 8 on each chain, 4 dummies, no m=} -body {
    set lines [split [read_text [file join $root cells rppd_array.spice]] \n]
    set devices [lsearch -all -inline -regexp $lines {^X\S+\s.*\srppd\s}]
    list [llength $devices] \
        [llength [lsearch -all -regexp $devices {^XRA_\S+\s+a_\S+\s+a_\S+\s+vss\s+rppd w=1u l=8u b=0$}]] \
        [llength [lsearch -all -regexp $devices {^XRB_\S+\s+b_\S+\s+b_\S+\s+vss\s+rppd w=1u l=8u b=0$}]] \
        [llength [lsearch -all -regexp $devices {^XD\S+\s+vss\s+vss\s+vss\s+rppd\s}]] \
        [llength [lsearch -all -regexp $devices {\sm\s*=}]]
} -result {20 8 8 4 0}

test netlist-refuses {the netlist generator stops on a group list without a centroid} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root cells rppd_array.tcl] \
            groups {{a 3 series} {b 5 series}} 2>@1
    } output]
    list $status $output
} -result {1 {error: rppd_array: groups a and b have odd counts, so they cannot all share the centroid of one array
child process exited abnormally}}

# ---- built layout ----------------------------------------------------------

set rppd_gds [file join $build gds rppd_array.gds]

# EXTBlock, poly and unit placements of the built array, in um
set probe {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("rppd_array")
def region(cell, number):
    index = layout.find_layer(number, 0)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
units = [cell for cell in layout.each_cell() if not region(cell, 128).is_empty()
         and cell.name != "rppd_array"]
unit = units[0]
poly = (region(unit, 5) + region(unit, 128)).merged()
block = region(unit, 111).merged()
print(len(units), top.dbbox().width() > 0,
      [round(value * layout.dbu, 3) for value in (block.bbox().left - poly.bbox().left,
                                                  poly.bbox().bottom - block.bbox().bottom)],
      (poly.sized(round(0.18 / layout.dbu)) - block).is_empty(),
      region(top, 128).count(), region(top, 111).count())
}

test layout-extblock {EXTBlock covers each unit's poly by 0.18 um and nothing else} -body {
    set script [file join $cases extblock_probe.py]
    write_text $script $probe
    run_python $script $rppd_gds
} -result {0 {1 True [-0.18, 0.18] True 20 20}}

test extblock-garbled {the EXTBlock step stops on a garbled GDS} -body {
    set copy [file join $cases extblock_garbled.gds]
    file copy -force [file join $root tests cases garbled.gds] $copy
    lassign [run_python [file join $root layout extblock.py] $copy] status output
    list $status [string match {extblock: cannot read *} $output]
} -result {2 1}

test extblock-missing {the EXTBlock step stops on a missing GDS} -body {
    lassign [run_python [file join $root layout extblock.py] \
        [file join $cases no_such.gds]] status output
    list $status [string match {extblock: cannot read *} $output]
} -result {2 1}

# ---- Magic builds ----------------------------------------------------------

set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# exit code and error lines of one Magic build with the given parameters
proc build_array {folder params} {
    global magicrc root
    set folder [file join $::build tests $folder]
    file mkdir $folder
    set status [catch {
        exec -ignorestderr env COBRIL_CELL=rppd_array COBRIL_OUT=$folder \
            COBRIL_PARAMS=$params PDK=ihp-sg13g2 \
            magic -dnull -noconsole -rcfile $magicrc \
            [file join $root layout run.tcl] 2>@1
    } output]
    set errors [lsearch -all -inline [split $output \n] {error:*}]
    return [list $status $errors [file join $folder rppd_array.gds]]
}

test build-three-groups {Magic builds three groups over four rows with their ports} -body {
    lassign [build_array three {groups {{r1 6 series} {r2 4 series} {r3 10 series}} rows 4}] \
        status errors gds
    set script [file join $cases labels_probe.py]
    write_text $script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("rppd_array")
names = set()
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            names.add(shape.text_string)
print(" ".join(sorted(names)))
}
    list $status $errors [run_python $script $gds]
} -result {0 {} {0 {r1_n r1_p r2_n r2_p r3_n r3_p vss}}}

test build-no-centroid {Magic stops on a group list without a centroid} -body {
    lassign [build_array odd {groups {{a 3 series} {b 5 series}}}] status errors
    list $status $errors
} -result {1 {{error: rppd_array: groups a and b have odd counts, so they cannot all share the centroid of one array}}}

cleanupTests
