# routing between the blocks: buses over the span they serve, packed into
# rows, risers that join the two stacks, and the port labels

# the cell's quiet nets (the floating gate, then its partner) take the
# facing edges of the two bus stacks, so that no switching bus runs beside
# them: last (top) on the NMOS stack and first (bottom) on the PMOS stack,
# the floating gate next to the gap between the stacks with its partner
# beside it; the other buses keep their order
proc layout::quiet_order {kind buses quiet} {
    if {$kind ni {n p}} {
        error "bus stack '$kind' is neither n nor p"
    }
    set kept {}
    foreach net $buses {
        if {$net ni $quiet} { lappend kept $net }
    }
    set edge {}
    foreach net $quiet {
        if {$net in $buses} { lappend edge $net }
    }
    if {$kind eq "n"} {
        return [concat $kept [lreverse $edge]]
    }
    return [concat $edge $kept]
}

# nets of each block that need a bus: used on more than one track, in the
# other block, or labelled; the block's own supply reaches its ring instead
proc layout::bus_nets {blocks labelled} {
    set count {}
    foreach kind {n p} {
        foreach t [dict get $blocks $kind tracks] {
            dict incr count $kind,[lindex $t 0]
        }
    }
    set result {}
    foreach kind {n p} other {p n} supply {VSS VDD} {
        set buses {}
        foreach t [dict get $blocks $kind tracks] {
            set net [lindex $t 0]
            if {$net in $buses || $net eq $supply} continue
            if {[dict get $count $kind,$net] > 1 || [dict exists $count $other,$net] || $net in $labelled} {
                lappend buses $net
            }
        }
        dict set result $kind $buses
    }
    return $result
}


# one band of buses between the blocks: a net that both blocks use runs on
# one row, which the NMOS tracks reach from below and the PMOS tracks from
# above, so where an NMOS track of one net comes near a PMOS track of
# another the first net's row must lie lower; nets caught in a cycle of
# that order are split into a row for each block joined by a riser
proc layout::band {blocks block_x buses quiet} {
    variable pitch
    set xs {}
    foreach kind {n p} {
        foreach t [dict get $blocks $kind tracks] {
            lassign $t net x
            if {$net ni [dict get $buses $kind]} continue
            dict lappend xs $net,$kind [expr {$x + $block_x}]
        }
    }
    set nets [unique [concat [dict get $buses n] [dict get $buses p]]]

    # entries: a net whole, or its two parts once split
    set split {}
    while 1 {
        set entries {}
        foreach net $nets {
            if {$net in $split} {
                lappend entries [list $net n] [list $net p]
            } else {
                lappend entries [list $net a]
            }
        }
        set below {}
        foreach lower $entries {
            lassign $lower net part
            if {$part eq "p" || ![dict exists $xs $net,n]} continue
            foreach upper $entries {
                lassign $upper other opart
                if {$other eq $net || $opart eq "n" || ![dict exists $xs $other,p]} continue
                if {[near [dict get $xs $net,n] [dict get $xs $other,p] $pitch]} {
                    dict lappend below $upper $lower
                }
            }
        }
        set levels [entry_levels $entries $below]
        if {[lindex $levels 0] eq "cycle"} {
            lappend split [lindex $levels 1]
            continue
        }
        break
    }
    return [dict create entries $entries levels $levels split $split xs $xs]
}

# true when two lists of track positions come closer than the pitch
proc layout::near {one other pitch} {
    foreach x $one {
        foreach y $other {
            if {abs($x - $y) < $pitch} { return 1 }
        }
    }
    return 0
}

# longest-path levels of the entries under `below` (upper -> lowers), or
# {cycle NET} with a net of a cycle
proc layout::entry_levels {entries below} {
    set level {}
    set state {}
    set stack {}
    foreach entry $entries {
        if {[dict exists $level $entry]} continue
        set result [entry_level $entry $below level state]
        if {[lindex $result 0] eq "cycle"} { return $result }
    }
    return $level
}

proc layout::entry_level {entry below levelVar stateVar} {
    upvar $levelVar level
    upvar $stateVar state
    if {[dict exists $level $entry]} { return [dict get $level $entry] }
    if {[dict exists $state $entry]} { return [list cycle [lindex $entry 0]] }
    dict set state $entry 1
    set value 0
    if {[dict exists $below $entry]} {
        foreach lower [dict get $below $entry] {
            set result [entry_level $lower $below level state]
            if {[lindex $result 0] eq "cycle"} { return $result }
            set value [expr {max($value, $result + 1)}]
        }
    }
    dict set level $entry $value
    return $value
}

# risers of the split nets, each over the column interior nearest its tracks
# that both blocks leave free of metal 2
proc layout::riser_positions {blocks block_x split xs} {
    variable track
    variable pitch
    set windows {}
    foreach one [dict get $blocks n interiors] {
        foreach other [dict get $blocks p interiors] {
            set x1 [expr {max([lindex $one 0], [lindex $other 0]) + $block_x + $track / 2}]
            set x2 [expr {min([lindex $one 1], [lindex $other 1]) + $block_x - $track / 2}]
            if {$x2 >= $x1} { lappend windows [list $x1 $x2] }
        }
    }
    set taken {}
    set riser_x {}
    foreach net $split {
        set all [concat [dict get $xs $net,n] [dict get $xs $net,p]]
        set mean [expr {[tcl::mathop::+ {*}$all] / [llength $all]}]
        set best ""
        foreach window $windows {
            lassign $window x1 x2
            for {set x [snap $x1]} {$x <= $x2} {incr x $pitch} {
                set free 1
                foreach other $taken {
                    if {abs($other - $x) < $pitch} { set free 0 }
                }
                if {!$free} continue
                if {$best eq "" || abs($x - $mean) < abs($best - $mean)} { set best $x }
            }
        }
        if {$best eq ""} { error "no room over the columns for the riser of $net" }
        lappend taken $best
        dict set riser_x $net $best
    }
    return $riser_x
}

# rows of the band, bottom first: the levels in turn, each packed by the
# left-edge rule; a quiet net has a row of its own with a free row on each
# side unless another quiet net lies there
proc layout::band_rows {band riser_x quiet} {
    variable track
    variable bus_gap
    set spans {}
    foreach entry [dict get $band entries] {
        lassign $entry net part
        set list {}
        foreach kind {n p} {
            if {($part eq "a" || $part eq $kind) && [dict exists $band xs $net,$kind]} {
                lappend list {*}[dict get $band xs $net,$kind]
            }
        }
        if {[dict exists $riser_x $net]} { lappend list [dict get $riser_x $net] }
        set x1 [expr {[tcl::mathfunc::min {*}$list] - $track / 2}]
        set x2 [expr {max([tcl::mathfunc::max {*}$list] + $track / 2, $x1 + 400 + $track)}]
        dict set spans $entry [list $x1 $x2]
    }

    set levels [dict get $band levels]
    set top [tcl::mathfunc::max {*}[dict values $levels]]
    set rows {}
    for {set level 0} {$level <= $top} {incr level} {
        set ordered {}
        set alone {}
        dict for {entry value} $levels {
            if {$value != $level} continue
            if {[lindex $entry 0] in $quiet} {
                lappend alone $entry
            } else {
                lappend ordered [list $entry {*}[dict get $spans $entry]]
            }
        }
        set packed {}
        set ends {}
        foreach item [lsort -integer -index 1 $ordered] {
            lassign $item entry x1 x2
            set placed 0
            for {set r 0} {$r < [llength $packed]} {incr r} {
                if {[lindex $ends $r] + $bus_gap <= $x1} {
                    lset packed $r [concat [lrange [lindex $packed $r] 0 end] [list $entry]]
                    lset ends $r $x2
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                lappend packed [list $entry]
                lappend ends $x2
            }
        }
        foreach entry $alone { lappend packed [list $entry] }
        lappend rows {*}$packed
    }

    # free rows beside a quiet row, unless the neighbour is quiet too
    set result {}
    set count [llength $rows]
    for {set r 0} {$r < $count} {incr r} {
        set row [lindex $rows $r]
        set here [expr {[lindex $row 0 0] in $quiet}]
        set before [expr {$r > 0 && [lindex $rows $r-1 0 0] in $quiet}]
        set after [expr {$r < $count - 1 && [lindex $rows $r+1 0 0] in $quiet}]
        if {$here && !$before} { lappend result {} }
        lappend result $row
        if {$here && !$after} { lappend result {} }
    }
    return [list $result $spans]
}

# the floor: tabs for the capacitors, the NMOS block, its buses, the PMOS
# buses and the PMOS block, from the bottom up
proc layout::floor {cell blocks} {
    variable bus_width
    variable bus_pitch
    variable region_clear
    variable tab_pitch

    set labelled [concat [set ${cell}::ports] [set ${cell}::labels]]
    set quiet [expr {[info exists ${cell}::quiet] ? [set ${cell}::quiet] : {}}]
    set buses [bus_nets $blocks $labelled]
    set block_x $region_clear
    set band [band $blocks $block_x $buses $quiet]
    set riser_x [riser_positions $blocks $block_x [dict get $band split] [dict get $band xs]]
    lassign [band_rows $band $riser_x $quiet] rows spans

    set n_y [expr {3 * $tab_pitch + $region_clear}]
    set y [expr {$n_y + [dict get $blocks n height] + $region_clear + $bus_width / 2}]
    set bus_y {}
    foreach row $rows {
        foreach entry $row { dict set bus_y $entry $y }
        incr y $bus_pitch
    }
    set p_y [expr {$y - $bus_pitch + $bus_width / 2 + $region_clear}]
    set top [expr {$p_y + [dict get $blocks p height]}]
    set right [expr {$block_x + max([dict get $blocks n width], [dict get $blocks p width])}]

    return [dict create blocks $blocks block_x $block_x n_y $n_y p_y $p_y bus_y $bus_y spans $spans \
        riser_x $riser_x labelled $labelled top $top right $right]
}

# the bus that the tracks of a net in one block reach, or nothing
proc layout::bus_entry {bus_y net kind} {
    foreach entry [list [list $net a] [list $net $kind]] {
        if {[dict exists $bus_y $entry]} { return $entry }
    }
    return ""
}

# everything the blocks and buses draw, in cell coordinates
proc layout::floor_shapes {cell floor} {
    variable via
    variable track
    variable metal2_space
    variable bus_width
    variable ring_width
    dict with floor {}

    set cells {}
    set rects {}
    set rings {}
    set taps {}
    foreach kind {n p} by [list $n_y $p_y] {
        set block [dict get $blocks $kind]
        foreach c [dict get $block cells] {
            lassign $c model w l cx cy name
            lappend cells [list $model $w $l [expr {$cx + $block_x}] [expr {$cy + $by}] $name]
        }
        foreach r [dict get $block rects] { lappend rects [move $r $block_x $by] }
        lappend rings [list $kind $block_x $by [expr {$block_x + [dict get $block width]}] \
            [expr {$by + [dict get $block height]}]]
        foreach t [dict get $block taps] {
            lappend taps [list $kind {*}[lrange [move [list x {*}$t] $block_x $by] 1 end]]
        }
        set ring_edge($kind) [expr {$kind eq "n" ? $by + [dict get $block height] - $ring_width / 2 : $by + $ring_width / 2}]
    }

    # tracks, extended to their bus, or to the ring for the block's supply
    set placed_tracks {}
    set reach {}
    foreach kind {n p} by [list $n_y $p_y] supply {VSS VDD} {
        foreach t [dict get $blocks $kind tracks] {
            lassign $t net x y1 y2
            set x [expr {$x + $block_x}]
            set y1 [expr {$y1 + $by}]
            set y2 [expr {$y2 + $by}]
            set entry [bus_entry $bus_y $net $kind]
            if {$entry ne ""} {
                set yb [dict get $bus_y $entry]
                set y1 [expr {min($y1, $yb)}]
                set y2 [expr {max($y2, $yb)}]
                lappend rects [box via1 $x $yb [expr {$via / 2}]]
                dict lappend reach $entry $x
            }
            if {$net eq $supply} {
                lappend rects [box via1 $x $ring_edge($kind) [expr {$via / 2}]]
                set y1 [expr {min($y1, $ring_edge($kind))}]
                set y2 [expr {max($y2, $ring_edge($kind))}]
            }
            lappend placed_tracks [list $kind $net $x $y1 $y2]
        }
    }

    # tracks of one net from both blocks that meet their bus closer than
    # the metal-2 spacing are joined there, to leave no notch
    dict for {entry xs} $reach {
        set xs [lsort -integer -unique $xs]
        foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
            if {$x2 - $x1 - $track < $metal2_space} {
                set yb [dict get $bus_y $entry]
                lappend rects [list metal2 [expr {$x1 - $track / 2}] [expr {$yb - 200}] \
                    [expr {$x2 + $track / 2}] [expr {$yb + 200}]]
            }
        }
    }

    # buses over their span, and risers
    dict for {entry y} $bus_y {
        lassign [dict get $spans $entry] x1 x2
        lappend rects [list metal1 $x1 [expr {$y - $bus_width / 2}] $x2 [expr {$y + $bus_width / 2}]]
    }
    dict for {net x} $riser_x {
        set y1 [dict get $bus_y [list $net n]]
        set y2 [dict get $bus_y [list $net p]]
        lappend rects [list metal2 [expr {$x - $track / 2}] [expr {min($y1, $y2) - 200}] \
            [expr {$x + $track / 2}] [expr {max($y1, $y2) + 200}]]
        lappend rects [box via1 $x $y1 [expr {$via / 2}]]
        lappend rects [box via1 $x $y2 [expr {$via / 2}]]
    }

    # labels at the left end of a bus, the supplies on their ring
    set labels {}
    foreach net $labelled {
        set port [expr {$net in [set ${cell}::ports]}]
        if {$net in {VSS VDD}} {
            lassign [lindex $rings [expr {$net eq "VSS" ? 0 : 1}]] kind x1 y1
            lappend labels [list $net $port [list metal1 [expr {$x1 + 100}] [expr {$y1 + 100}] \
                [expr {$x1 + 500}] [expr {$y1 + $ring_width - 100}]]]
            continue
        }
        set entry [bus_entry $bus_y $net n]
        if {$entry eq ""} { set entry [bus_entry $bus_y $net p] }
        if {$entry eq ""} { error "net $net has no bus to carry its label" }
        set y [dict get $bus_y $entry]
        set x [lindex [dict get $spans $entry] 0]
        lappend labels [list $net $port \
            [list metal1 $x [expr {$y - $bus_width / 2}] [expr {$x + 400}] [expr {$y + $bus_width / 2}]]]
    }
    return [dict create cells $cells rects $rects rings $rings taps $taps labels $labels tracks $placed_tracks]
}
