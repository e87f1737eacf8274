# layout/cdac_pattern.tcl -- where each unit capacitor of one side of the
# C-DAC goes: the common-centroid pattern both kits' layouts draw
# (layout/<kit>/cdac.tcl) and the datasheet shows. Plain Tcl, no kit.
#
# One side is a grid of cols x rows unit cells (both even: the grid has no
# centre cell), every cell a unit of one bit group, and a ring of dummy
# units one cell wide around it. Cell (i,j) and its point image
# (cols-1-i, rows-1-j) form a pair; a group of 2n units takes n pairs, so
# its centroid is the grid's centre exactly and a linear gradient of the
# capacitance density (in any direction) cancels in it. A group of one unit
# cannot: the two one-unit groups (the LSB and the R-DAC's coupling unit)
# share the pair nearest the centre, half a pitch off it each.
# The pairs are dealt out in order of their distance from the centre (ties
# by angle), each to the group furthest behind its share of the pairs dealt
# so far: every group then holds pairs at every radius in proportion to
# its size, so a quadratic (bowl-shaped) gradient, which no point symmetry
# cancels, shifts every group by about the same fraction.

namespace eval cdac {
    # The groups of one side, largest first: name and units. b8..b0 the
    # binary bits (256..1 units), br the redundant decision's 8 units
    # (after the 16-unit bit b4), bx the unit the R-DAC drives. 520 units.
    variable groups {b8 256 b7 128 b6 64 b5 32 b4 16 br 8 b3 8 b2 4 b1 2 b0 1 bx 1}
    # The grid: 26 x 20 = 520 cells, the ring of dummies around it.
    variable cols 26
    variable rows 20
}

proc cdac::units {} {
    set n 0
    foreach {g u} $cdac::groups { incr n $u }
    return $n
}

# The pattern: a dict "i,j" -> group for every cell of the grid (i column
# 0..cols-1 left to right, j row 0..rows-1 bottom to top); the ring's
# cells (i or j one outside the grid) are not in it: they are dummies.
proc cdac::pattern {{cols {}} {rows {}} {groups {}}} {
    if {$cols eq ""} { set cols $cdac::cols }
    if {$rows eq ""} { set rows $cdac::rows }
    if {$groups eq ""} { set groups $cdac::groups }
    if {$cols % 2 || $rows % 2} { error "cdac::pattern: the grid $cols x $rows must be even both ways" }
    set total 0; set odd {}; set pairs [dict create]
    foreach {g u} $groups {
        incr total $u
        if {$u % 2} { lappend odd $g }
        dict set pairs $g [expr {$u / 2}]
    }
    if {$total != $cols * $rows} { error "cdac::pattern: $total units for $cols x $rows cells" }
    if {[llength $odd] % 2} { error "cdac::pattern: an odd number of groups of odd size ($odd)" }
    set cx [expr {($cols - 1) / 2.0}]; set cy [expr {($rows - 1) / 2.0}]
    # Each pair once, by its cell in the lower half (j < rows/2).
    set list {}
    for {set j 0} {$j < $rows / 2} {incr j} {
        for {set i 0} {$i < $cols} {incr i} {
            set dx [expr {$i - $cx}]; set dy [expr {$j - $cy}]
            lappend list [list [expr {$dx*$dx + $dy*$dy}] [expr {atan2($dy, $dx)}] $i $j]
        }
    }
    set list [lsort -real -index 1 $list]
    # (lsort is a merge sort: stable, so equal radii keep the angle order)
    set list [lsort -real -index 0 $list]
    set map [dict create]
    # The odd groups' single units first, one pair shared by two of them.
    foreach {a b} $odd {
        set list [lassign $list first]
        lassign $first - - i j
        dict set map $i,$j $a
        dict set map [expr {$cols - 1 - $i}],[expr {$rows - 1 - $j}] $b
    }
    set npairs [llength $list]
    set dealt [dict create]
    foreach {g u} $groups { dict set dealt $g 0 }
    set n 0
    foreach p $list {
        incr n
        set best ""; set lag -1e9
        foreach {g u} $groups {
            set want [dict get $pairs $g]
            if {[dict get $dealt $g] >= $want} continue
            set l [expr {$n * double($want) / $npairs - [dict get $dealt $g]}]
            if {$l > $lag + 1e-12} { set best $g; set lag $l }
        }
        dict incr dealt $best
        lassign $p - - i j
        dict set map $i,$j $best
        dict set map [expr {$cols - 1 - $i}],[expr {$rows - 1 - $j}] $best
    }
    return $map
}

# The cells of one group, {i j} each, in the grid's order.
proc cdac::cells_of {map group} {
    set out {}
    dict for {k g} $map { if {$g eq $group} { lappend out [split $k ,] } }
    return $out
}

# Each group's centroid offset from the grid's centre and its spread (the
# rms distance of its cells from the centre) in cell pitches: {group dx dy
# rms} each; the datasheet's table of the pattern.
proc cdac::moments {map {cols {}} {rows {}}} {
    if {$cols eq ""} { set cols $cdac::cols }
    if {$rows eq ""} { set rows $cdac::rows }
    set cx [expr {($cols - 1) / 2.0}]; set cy [expr {($rows - 1) / 2.0}]
    set out {}
    foreach {g u} $cdac::groups {
        set sx 0.0; set sy 0.0; set s2 0.0; set n 0
        foreach c [cdac::cells_of $map $g] {
            lassign $c i j
            set dx [expr {$i - $cx}]; set dy [expr {$j - $cy}]
            set sx [expr {$sx + $dx}]; set sy [expr {$sy + $dy}]; set s2 [expr {$s2 + $dx*$dx + $dy*$dy}]
            incr n
        }
        lappend out [list $g [expr {$sx / $n}] [expr {$sy / $n}] [expr {sqrt($s2 / $n)}]]
    }
    return $out
}

# The pattern as text, top row first, one character a cell: the group's
# letter (8..0 for b8..b0, r, x; d a dummy of the ring).
proc cdac::text {map {cols {}} {rows {}}} {
    if {$cols eq ""} { set cols $cdac::cols }
    if {$rows eq ""} { set rows $cdac::rows }
    set lines {}
    for {set j $rows} {$j >= -1} {incr j -1} {
        set l ""
        for {set i -1} {$i <= $cols} {incr i} {
            if {[dict exists $map $i,$j]} { append l [string index [dict get $map $i,$j] 1] } else { append l d }
        }
        lappend lines $l
    }
    join $lines \n
}
