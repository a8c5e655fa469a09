# placement: matched arrays, chains of series units, columns and channels

# point-symmetric assignment of roles to a rows x columns grid
# groups is a list of role lists; roles of one group share slots in turn
proc layout::symmetric_grid {rows columns groups counts} {
    set slots {}
    set cy [expr {($rows - 1) / 2.0}]
    set cx [expr {($columns - 1) / 2.0}]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set distance [expr {hypot(($r - $cy) * 0.25, $c - $cx)}]
            lappend slots [list $distance $r $c]
        }
    }
    set slots [lsort -real -index 0 $slots]
    set pairs {}
    set seen {}
    foreach slot $slots {
        lassign $slot distance r c
        if {[dict exists $seen $r,$c]} continue
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$columns - 1 - $c}]
        dict set seen $r,$c 1
        dict set seen $mr,$mc 1
        lappend pairs [list $r $c $mr $mc]
    }
    set assign [grid_pairs $pairs $groups $counts]

    # columns of roles, bottom row first
    set result {}
    for {set c 0} {$c < $columns} {incr c} {
        set column {}
        for {set r 0} {$r < $rows} {incr r} {
            lappend column [expr {[dict exists $assign $r,$c] ? [dict get $assign $r,$c] : ""}]
        }
        lappend result $column
    }
    return $result
}

# roles into mirrored slot pairs, centre first; odd leftovers take half a pair
proc layout::grid_pairs {pairs groups counts} {
    set assign {}
    set leftovers {}
    set next 0
    foreach group $groups {
        set remaining {}
        foreach role $group {
            dict set remaining $role [expr {[dict get $counts $role] / 2}]
            if {[dict get $counts $role] % 2} { lappend leftovers $role }
        }
        set busy 1
        while {$busy} {
            set busy 0
            foreach role $group {
                if {[dict get $remaining $role] > 0} {
                    if {$next >= [llength $pairs]} { error "grid is too small for [join $group {, }]" }
                    lassign [lindex $pairs $next] r c mr mc
                    incr next
                    dict set assign $r,$c $role
                    dict set assign $mr,$mc $role
                    dict incr remaining $role -1
                    set busy 1
                }
            }
        }
    }
    foreach role $leftovers {
        set placed 0
        while {!$placed} {
            if {$next >= [llength $pairs]} { error "grid is too small for $role" }
            lassign [lindex $pairs $next] r c mr mc
            foreach {sr sc} [list $r $c $mr $mc] {
                if {![dict exists $assign $sr,$sc]} {
                    dict set assign $sr,$sc $role
                    set placed 1
                    break
                }
            }
            if {[dict exists $assign $r,$c] && [dict exists $assign $mr,$mc]} { incr next }
        }
    }
    return $assign
}

# placeable items: a unit alone, or a chain of series units whose inner
# nodes are shared diffusion; an item is {role units left gate right}
proc layout::items {cell units} {
    variable chain_width
    set series [set ${cell}::series]
    set items {}
    set strings {}
    foreach unit $units {
        lassign $unit name model w l drain gate source
        regexp {^(.*)_[0-9]+$} $name - role
        if {![dict exists $series $role]} {
            lappend items [list $role [list $unit] $drain $gate $source]
            continue
        }
        dict lappend strings $role $unit
    }

    # strings cut into chains no wider than chain_width
    dict for {role list} $strings {
        set depth [dict get $series $role]
        lassign [lindex $list 0] name model w l
        set per [expr {max(1, min($depth, ($chain_width - 290) / ([nm $l] + 290)))}]
        while {$depth % $per} { incr per -1 }
        for {set first 0} {$first < [llength $list]} {incr first $per} {
            set chain [lrange $list $first [expr {$first + $per - 1}]]
            lappend items [list $role $chain [lindex $chain 0 4] [lindex $chain 0 5] [lindex $chain end 6]]
        }
    }
    return $items
}

proc layout::item_geometry {item} {
    lassign $item role units
    lassign [lindex $units 0] name model w l
    set geometry [geometry $model $w $l]
    set count [llength $units]
    set step [expr {[nm $l] + 290}]
    set side [expr {[dict get $geometry side] + ($count - 1) * $step / 2}]
    dict set geometry side $side
    dict set geometry step $step
    dict set geometry count $count
    dict set geometry strip_in [expr {$side - 260}]
    return $geometry
}

# items of one kind stacked into columns no taller than the limit; chains of
# one string alternate in sense, so that the node between two of them stays
# on one side of the column
proc layout::stack_columns {items height_limit} {
    variable column_gap
    set columns {}
    set column {}
    set used 0
    set previous ""
    foreach item $items {
        set geometry [item_geometry $item]
        set height [expr {[dict get $geometry top] - [dict get $geometry bottom] + $column_gap}]
        if {[llength $column] && $used + $height > $height_limit} {
            lappend columns $column
            set column {}
            set used 0
        }
        set flip 0
        if {[llength $column] && [lindex $column end 0 0] eq [lindex $item 0]
                && [lindex $column end 0 4] eq [lindex $item 2]} {
            set flip [expr {![lindex $column end 1]}]
        }
        lappend column [list $item $flip]
        incr used $height
    }
    if {[llength $column]} { lappend columns $column }
    return $columns
}

# positions of the items of one column, centred on x = 0, from y = 0 up
proc layout::column_shape {column} {
    variable column_gap
    set y 0
    set side 0
    set placed {}
    foreach entry $column {
        lassign $entry item flip
        set geometry [item_geometry $item]
        set origin [expr {$y - [dict get $geometry bottom]}]
        lappend placed [list $item $flip $origin $geometry]
        set y [expr {$origin + [dict get $geometry top] + $column_gap}]
        set side [expr {max($side, [dict get $geometry side])}]
    }
    return [dict create items $placed height [expr {$y - $column_gap}] side $side]
}

# terminals of a placed item as {net y side}: drain and gate on the left,
# source on the right, both swapped when the item is mirrored
proc layout::terminals {item mirror origin geometry} {
    lassign $item role units left gate right
    set near [expr {$mirror ? "R" : "L"}]
    set far [expr {$mirror ? "L" : "R"}]
    set sd [expr {$origin + [dict get $geometry sd_y]}]
    return [list [list $left $sd $near sd] [list $gate [expr {$origin + [dict get $geometry gate_y]}] $near gate] \
        [list $right $sd $far sd]]
}

proc layout::unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} { lappend result $item }
    }
    return $result
}

# the net that a channel may carry on one track for both columns: a supply
# first, else the first net that both sides have
proc layout::shared_net {left right} {
    set common {}
    foreach net $left {
        if {$net in $right} { lappend common $net }
    }
    foreach net $common {
        if {$net in {VSS VDD VH}} { return $net }
    }
    return [lindex $common 0]
}

# track positions of one channel from x: left-only nets, the shared net,
# right-only nets; returns the positions, the tap centre and the far edge
proc layout::channel_tracks {x left right} {
    variable edge_clear
    variable track
    variable pitch
    variable tap_width
    set shared [shared_net $left $right]
    set order {}
    foreach net $left {
        if {$net ne $shared} { lappend order L $net }
    }
    if {$shared ne ""} { lappend order S $shared }
    foreach net $right {
        if {$net ne $shared} { lappend order R $net }
    }
    set count [expr {[llength $order] / 2}]
    set inner [expr {max($count * $pitch - ($count ? $pitch - $track : 0), $tap_width)}]
    set edge [expr {$x + $edge_clear + ($inner - max($count * $pitch - $pitch + $track, 0)) / 2}]
    set positions {}
    foreach {half net} $order {
        set centre [snap [expr {$edge + $track / 2}]]
        if {$half in {L S}} { dict set positions L,$net $centre }
        if {$half in {R S}} { dict set positions R,$net $centre }
        set edge [expr {$edge + $pitch}]
    }
    set tap [snap [expr {$x + $edge_clear + $inner / 2}]]
    return [list $positions $tap [expr {$x + 2 * $edge_clear + $inner}]]
}

# one block of columns with its channels, in local coordinates from (0, 0);
# columns alternate in sense so that every other channel holds only the
# sources; returns rects, cells {model w l x y name}, tracks {net x y1 y2},
# taps, the column interiors and the size
proc layout::block {columns} {
    variable stub
    variable track
    variable ring_clear
    variable ring_width
    variable via
    variable tap_width

    set shapes {}
    set height 0
    foreach column $columns {
        set shape [column_shape $column]
        lappend shapes $shape
        set height [expr {max($height, [dict get $shape height])}]
    }
    set count [llength $columns]

    # nets entering each channel from the column on its left and on its right
    set sides {}
    for {set i 0} {$i < $count} {incr i} {
        set mirror [expr {$i % 2}]
        set placed {}
        foreach entry [dict get [lindex $shapes $i] items] {
            lassign $entry item flip origin geometry
            set terms [terminals $item [expr {$mirror ^ $flip}] $origin $geometry]
            lappend placed [list $entry $terms]
        }
        lappend sides $placed
    }
    set channels {}
    for {set i 0} {$i <= $count} {incr i} {
        set from_left {}
        set from_right {}
        if {$i > 0} {
            foreach placed [lindex $sides $i-1] {
                foreach term [lindex $placed 1] {
                    if {[lindex $term 2] eq "R"} { lappend from_left [lindex $term 0] }
                }
            }
        }
        if {$i < $count} {
            foreach placed [lindex $sides $i] {
                foreach term [lindex $placed 1] {
                    if {[lindex $term 2] eq "L"} { lappend from_right [lindex $term 0] }
                }
            }
        }
        lappend channels [list [unique $from_left] [unique $from_right]]
    }

    # x positions of tracks, taps and columns
    set x [expr {$ring_width + $ring_clear}]
    set column_x {}
    set track_x {}
    set taps {}
    for {set i 0} {$i <= $count} {incr i} {
        lassign [channel_tracks $x {*}[lindex $channels $i]] positions tap x
        lappend track_x $positions
        lappend taps $tap
        if {$i < $count} {
            set side [dict get [lindex $shapes $i] side]
            lappend column_x [expr {$x + $side}]
            set x [expr {$x + 2 * $side}]
        }
    }
    set inner_right [expr {$x + $ring_clear}]

    # items, stubs and vias
    set rects {}
    set cells {}
    set spans {}
    set y0 [expr {$ring_width + $ring_clear}]
    for {set i 0} {$i < $count} {incr i} {
        set cx [lindex $column_x $i]
        foreach placed [lindex $sides $i] {
            lassign $placed entry terms
            lassign $entry item flip origin geometry
            set cy [expr {$y0 + $origin}]
            lappend rects {*}[item_cells $item $cx $cy $geometry cells]
            set inner [dict get $geometry strip_in]
            foreach term $terms {
                lassign $term net y side kind
                set y [expr {$y0 + $y}]
                if {$side eq "L"} {
                    set tx [dict get [lindex $track_x $i] R,$net]
                    set x1 [expr {$tx - $track / 2}]
                    set x2 [expr {$kind eq "gate" ? $cx : $cx - $inner}]
                    set key $i,$net
                } else {
                    set tx [dict get [lindex $track_x $i+1] L,$net]
                    set x1 [expr {$kind eq "gate" ? $cx : $cx + $inner}]
                    set x2 [expr {$tx + $track / 2}]
                    set key [expr {$i + 1}],$net
                }
                lappend rects [list metal1 [expr {min($x1, $x2)}] [expr {$y - $stub / 2}] \
                    [expr {max($x1, $x2)}] [expr {$y + $stub / 2}]]
                lappend rects [box via1 $tx $y [expr {$via / 2}]]
                dict lappend spans $key [list $tx $y]
            }
        }
    }

    # tracks as spans of their vias, one for each net and x
    set tracks {}
    dict for {key points} $spans {
        lassign [split $key ,] channel net
        set by_x {}
        foreach point $points { dict lappend by_x [lindex $point 0] [lindex $point 1] }
        dict for {tx ys} $by_x {
            lappend tracks [list $net $tx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        }
    }

    set inner_top [expr {$y0 + $height + $ring_clear}]
    set tap_boxes {}
    foreach tx $taps {
        lappend tap_boxes [list [expr {$tx - $tap_width / 2}] $ring_width \
            [expr {$tx + $tap_width / 2}] $inner_top]
    }
    set interiors {}
    foreach cx $column_x shape $shapes {
        set side [dict get $shape side]
        lappend interiors [list [expr {$cx - $side + 500}] [expr {$cx + $side - 500}]]
    }
    return [dict create rects $rects cells $cells tracks $tracks taps $tap_boxes interiors $interiors \
        width [expr {$inner_right + $ring_width}] height [expr {$inner_top + $ring_width}]]
}

# kit cells of one item, with the metal 1 bar that joins the gates of a chain
proc layout::item_cells {item cx cy geometry cellsVar} {
    upvar $cellsVar cells
    lassign $item role units
    set count [dict get $geometry count]
    set step [dict get $geometry step]
    set first [expr {$cx - ($count - 1) * $step / 2}]
    set rects {}
    set k 0
    foreach unit $units {
        lassign $unit name model w l
        lappend cells [list $model $w $l [expr {$first + $k * $step}] $cy $name]
        incr k
    }
    if {$count > 1} {
        set reach [expr {[nm [lindex $units 0 3]] / 2 - 20}]
        set gy [expr {$cy + [dict get $geometry gate_y]}]
        lappend rects [list metal1 [expr {$first - $reach}] [expr {$gy - 115}] \
            [expr {$first + ($count - 1) * $step + $reach}] [expr {$gy + 115}]]
    }
    return $rects
}

# the columns of one block: its matched arrays, then the rest of its kind in
# columns narrowest first, up to `stretch` times the height of the arrays
proc layout::block_columns {cell kind items arrays {stretch 1}} {
    set columns {}
    set used {}
    foreach array $arrays {
        lassign $array groups count
        set counts {}
        set members {}
        foreach group $groups {
            foreach role $group {
                set list {}
                foreach item $items {
                    if {[lindex $item 0] eq $role} { lappend list $item }
                }
                dict set counts $role [llength $list]
                dict set members $role $list
                lappend used {*}$list
            }
        }
        set total [tcl::mathop::+ {*}[dict values $counts]]
        set rows [expr {($total + $count - 1) / $count}]
        set grid [symmetric_grid $rows $count $groups $counts]
        set taken {}
        foreach column $grid {
            set list {}
            foreach role $column {
                if {$role eq ""} continue
                dict incr taken $role
                lappend list [list [lindex [dict get $members $role] [dict get $taken $role]-1] 0]
            }
            lappend columns $list
        }
    }
    set height 0
    foreach column $columns {
        set height [expr {max($height, [dict get [column_shape $column] height])}]
    }

    set rest {}
    foreach item $items {
        set model [lindex $item 1 0 1]
        if {![string match $kind* $model] || $item in $used} continue
        lappend rest [list [dict get [item_geometry $item] side] $model $item]
    }
    set ordered {}
    foreach entry [lsort -integer -index 0 [lsort -index 1 $rest]] {
        lappend ordered [lindex $entry 2]
    }
    lappend columns {*}[stack_columns $ordered [expr {int(max($height, 1) * $stretch)}]]
    return $columns
}
