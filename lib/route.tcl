# routing between the blocks: buses over the span they serve, packed into
# rows, risers that join the two stacks, and the port labels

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
    return [dict create entries $entries levels $levels below $below split $split xs $xs]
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
    # the row tracks stand over the column interiors too
    set taken {}
    foreach kind {n p} {
        foreach t [dict get $blocks $kind tracks] {
            lappend taken [expr {[lindex $t 1] + $block_x}]
        }
    }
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

# rows of the band, bottom first, with the spans of their buses; classes
# names the quiet, steady and switching nets of the cell
proc layout::band_rows {band riser_x {classes {}}} {
    variable track
    variable via
    variable enclosure
    variable bus_gap
    foreach class {quiet steady switching} {
        set $class [expr {[dict exists $classes $class] ? [dict get $classes $class] : {}}]
    }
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
        set x1 [expr {[tcl::mathfunc::min {*}$list] - $via / 2 - $enclosure}]
        set x2 [expr {max([tcl::mathfunc::max {*}$list] + $via / 2 + $enclosure, $x1 + 400 + $track)}]
        dict set spans $entry [list $x1 $x2]
    }

    # by the left-edge rule, lowest level first: each entry takes the lowest
    # row above every entry that must lie under it where its span is free;
    # a quiet net takes a row of its own, and steady nets share rows only
    # with each other, so that such a row can stand beside a quiet one
    set levels [dict get $band levels]
    set below [dict get $band below]
    set order {}
    dict for {entry level} $levels {
        lappend order [list $entry $level {*}[dict get $spans $entry]]
    }
    set rows {}
    set ends {}
    set kinds {}
    set row_of {}
    foreach item [lsort -integer -index 1 [lsort -integer -index 2 $order]] {
        lassign $item entry level x1 x2
        set net [lindex $entry 0]
        set kind [expr {$net in $quiet ? "quiet" : ($net in $steady ? "steady" : "other")}]
        set lowest 0
        if {[dict exists $below $entry]} {
            foreach lower [dict get $below $entry] {
                set lowest [expr {max($lowest, [dict get $row_of $lower] + [order_gap])}]
            }
        }
        set chosen -1
        if {$kind ne "quiet"} {
            for {set r $lowest} {$r < [llength $rows]} {incr r} {
                if {[lindex $kinds $r] ni [list $kind empty]} continue
                set free 1
                foreach span [lindex $ends $r] {
                    lassign $span a b
                    if {$x1 < $b + $bus_gap && $a < $x2 + $bus_gap} { set free 0; break }
                }
                if {$free} { set chosen $r; break }
            }
        }
        if {$chosen < 0} {
            set chosen [expr {max($lowest, [llength $rows])}]
            while {[llength $rows] <= $chosen} {
                lappend rows {}
                lappend ends {}
                lappend kinds empty
            }
        }
        lset kinds $chosen $kind
        lset rows $chosen [concat [lindex $rows $chosen] [list $entry]]
        lset ends $chosen [concat [lindex $ends $chosen] [list [list $x1 $x2]]]
        dict set row_of $entry $chosen
    }

    set rows [settle_rows $rows $below $classes]
    return [list [spaced_rows $rows $classes] $spans]
}

# free rows around a quiet row: its neighbours hold only quiet or steady
# nets, and no net that moves when the reset is released comes closer than
# the switching distance in rows
proc layout::spaced_rows {rows classes} {
    variable switch_distance
    foreach class {quiet steady switching} {
        set $class [expr {[dict exists $classes $class] ? [dict get $classes $class] : {}}]
    }
    set still [concat $quiet $steady]
    set result {}
    set last_quiet -1
    set last_switching -1
    foreach row $rows {
        set here [expr {[llength $row] && [lindex $row 0 0] in $quiet}]
        set moving 0
        foreach entry $row {
            if {[lindex $entry 0] in $switching} { set moving 1 }
        }
        set count [llength $result]
        if {$here} {
            if {!$count || ![still_row [lindex $result end] $still]} { lappend result {} }
            while {$last_switching >= 0 && [llength $result] - $last_switching < $switch_distance} {
                lappend result {}
            }
        } elseif {$last_quiet >= 0} {
            if {$last_quiet == $count - 1 && ![still_row $row $still]} { lappend result {} }
            while {$moving && [llength $result] - $last_quiet < $switch_distance} {
                lappend result {}
            }
        }
        if {$here} { set last_quiet [llength $result] }
        if {$moving} { set last_switching [llength $result] }
        lappend result $row
    }
    if {$last_quiet >= 0 && $last_quiet == [llength $result] - 1} { lappend result {} }
    return $result
}

# rows moved, one at a time, beside a quiet row wherever that saves a free
# row and keeps every entry above those that must lie under it
proc layout::settle_rows {rows below classes} {
    set quiet [expr {[dict exists $classes quiet] ? [dict get $classes quiet] : {}}]
    set best [llength [spaced_rows $rows $classes]]
    set improved 1
    while {$improved} {
        set improved 0
        set count [llength $rows]
        for {set from 0} {$from < $count && !$improved} {incr from} {
            set rest [lreplace $rows $from $from]
            set targets {}
            set r 0
            foreach row $rest {
                if {[lindex $row 0 0] in $quiet} { lappend targets $r [expr {$r + 1}] }
                incr r
            }
            foreach to [lsort -integer -unique $targets] {
                set trial [linsert $rest $to [lindex $rows $from]]
                set size [llength [spaced_rows $trial $classes]]
                if {$size < $best && [rows_ordered $trial $below]} {
                    set rows $trial
                    set best $size
                    set improved 1
                    break
                }
            }
        }
    }
    return $rows
}

# rows between a bus and one that must lie under it: the ends of two near
# tracks, each past its via by the enclosure, keep the metal-2 spacing
proc layout::order_gap {} {
    variable bus_pitch
    variable via
    variable enclosure
    variable metal2_space
    set need [expr {$via + 2 * $enclosure + $metal2_space}]
    return [expr {($need + $bus_pitch - 1) / $bus_pitch}]
}

proc layout::rows_ordered {rows below} {
    set row_of {}
    set r 0
    foreach row $rows {
        foreach entry $row { dict set row_of $entry $r }
        incr r
    }
    dict for {upper lowers} $below {
        foreach lower $lowers {
            if {[dict get $row_of $upper] - [dict get $row_of $lower] < [order_gap]} { return 0 }
        }
    }
    return 1
}

proc layout::still_row {row nets} {
    foreach entry $row {
        if {[lindex $entry 0] ni $nets} { return 0 }
    }
    return 1
}

# the floor: tabs for the capacitors, the NMOS block, its buses, the PMOS
# buses and the PMOS block, from the bottom up
proc layout::floor {cell blocks} {
    variable tab_clear
    variable bus_width
    variable bus_pitch
    variable region_clear
    variable tab_pitch

    set labelled [concat [set ${cell}::ports] [set ${cell}::labels]]
    set classes {}
    foreach class {quiet steady switching} {
        dict set classes $class [expr {[info exists ${cell}::$class] ? [set ${cell}::$class] : {}}]
    }
    set quiet [dict get $classes quiet]
    set buses [bus_nets $blocks $labelled]
    set block_x $region_clear
    set band [band $blocks $block_x $buses $quiet]
    set riser_x [riser_positions $blocks $block_x [dict get $band split] [dict get $band xs]]
    lassign [band_rows $band $riser_x $classes] rows spans

    # the tabs run in metal 3 over the bottom of the NMOS block, under the
    # MIM array
    set n_y 0
    set array_y [expr {$n_y + 3 * $tab_pitch + $tab_clear}]
    set y [expr {$n_y + [dict get $blocks n height] + $region_clear + $bus_width / 2}]
    set bus_y {}
    foreach row $rows {
        foreach entry $row { dict set bus_y $entry $y }
        incr y $bus_pitch
    }
    set p_y [expr {$y - $bus_pitch + $bus_width / 2 + $region_clear}]
    set top [expr {$p_y + [dict get $blocks p height]}]
    set right [expr {$block_x + max([dict get $blocks n width], [dict get $blocks p width])}]

    return [dict create blocks $blocks block_x $block_x n_y $n_y array_y $array_y p_y $p_y bus_y $bus_y spans $spans \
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
    variable enclosure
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
    # the metal-2 spacing are joined there, to leave no notch, with one via
    # where two would be closer than the via spacing
    dict for {entry xs} $reach {
        set yb [dict get $bus_y $entry]
        set xs [lsort -integer -unique $xs]
        set kept ""
        foreach x1 [concat {{}} [lrange $xs 0 end-1]] x2 $xs {
            if {$x1 ne "" && $x2 - $x1 - $track < $metal2_space} {
                lappend rects [list metal2 [expr {$x1 - $track / 2}] [expr {$yb - $via / 2 - $enclosure}] \
                    [expr {$x2 + $track / 2}] [expr {$yb + $via / 2 + $enclosure}]]
            }
            if {$kept eq "" || $x2 - $kept >= $via + 60} {
                lappend rects [box via1 $x2 $yb [expr {$via / 2}]]
                set kept $x2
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
        set end [expr {$via / 2 + $enclosure}]
        lappend rects [list metal2 [expr {$x - $track / 2}] [expr {min($y1, $y2) - $end}] \
            [expr {$x + $track / 2}] [expr {max($y1, $y2) + $end}]]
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
