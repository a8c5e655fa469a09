namespace eval layout {
    # all lengths in nm
    variable grid 5
    variable stub 260
    variable track 320
    variable pitch 460
    variable column_gap 600
    variable edge_clear 300
    variable half_gap 800
    variable bus_width 320
    variable bus_pitch 460
    variable ring_width 600
    variable ring_clear 1000
    variable region_clear 1000
    variable via 260
}

proc layout::nm {um} {
    variable grid
    set value [expr {round($um * 1000.0)}]
    if {$value % $grid} {
        error "$um um is off the $grid nm grid"
    }
    return $value
}

proc layout::snap {value} {
    variable grid
    return [expr {int(ceil($value / double($grid))) * $grid}]
}

# generator cell outline and terminals, relative to its origin
proc layout::geometry {model w l} {
    set hw [expr {[nm $w] / 2}]
    set hl [expr {[nm $l] / 2}]
    if {[string match n* $model]} {
        set bottom [expr {-$hw - 285}]
        set top [expr {$hw + 285}]
        set side [expr {$hl + 290}]
        set dy -155
        set g0 5
    } else {
        set bottom [expr {-$hw - 490}]
        set top [expr {$hw + 320}]
        set side [expr {$hl + 470}]
        set dy -180
        set g0 25
    }
    set gate_half [expr {max($hl - 20, 145)}]
    return [dict create bottom $bottom top $top side $side \
        strip_in [expr {$hl + 30}] strip_out [expr {$hl + 260}] \
        sd_y $dy gate_y [expr {$hw + $g0 + 115}] gate_half $gate_half]
}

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
                    if {$next >= [llength $pairs]} { error "grid of $rows x $columns is too small" }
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
            if {$next >= [llength $pairs]} { error "grid of $rows x $columns is too small" }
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

# units of a block as columns: each column {unit unit ...}, bottom first,
# a unit is {name model w l drain gate source}
proc layout::stack_columns {units height_limit} {
    variable column_gap
    set columns {}
    set column {}
    set used 0
    foreach unit $units {
        lassign $unit name model w l
        set geometry [geometry $model $w $l]
        set height [expr {[dict get $geometry top] - [dict get $geometry bottom] + $column_gap}]
        if {[llength $column] && $used + $height > $height_limit} {
            lappend columns $column
            set column {}
            set used 0
        }
        lappend column $unit
        incr used $height
    }
    if {[llength $column]} { lappend columns $column }
    return $columns
}

# positions of the units of one column, centred on x = 0, from y = 0 up
proc layout::column_shape {column} {
    variable column_gap
    set y 0
    set side 0
    set placed {}
    foreach unit $column {
        lassign $unit name model w l
        set geometry [geometry $model $w $l]
        set origin [expr {$y - [dict get $geometry bottom]}]
        lappend placed [list $unit $origin $geometry]
        set y [expr {$origin + [dict get $geometry top] + $column_gap}]
        set side [expr {max($side, [dict get $geometry side])}]
    }
    return [dict create units $placed height [expr {$y - $column_gap}] side $side]
}

proc layout::unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} { lappend result $item }
    }
    return $result
}

# one block of columns with its channels, in local coordinates from (0, 0)
# returns rects {layer x1 y1 x2 y2}, cells {model w l x y}, tracks
# {net x y1 y2}, taps {x1 y1 x2 y2} and the inner box of the ring
proc layout::block {columns} {
    variable stub
    variable track
    variable pitch
    variable edge_clear
    variable half_gap
    variable ring_clear
    variable ring_width
    variable via

    set shapes {}
    set height 0
    foreach column $columns {
        set shape [column_shape $column]
        lappend shapes $shape
        set height [expr {max($height, [dict get $shape height])}]
    }

    # nets entering each channel from the left column and from the right one
    set count [llength $columns]
    for {set i 0} {$i <= $count} {incr i} {
        set from_left {}
        set from_right {}
        if {$i > 0} {
            foreach placed [dict get [lindex $shapes $i-1] units] {
                lappend from_left [lindex $placed 0 6]
            }
        }
        if {$i < $count} {
            foreach placed [dict get [lindex $shapes $i] units] {
                lappend from_right [lindex $placed 0 4] [lindex $placed 0 5]
            }
        }
        lappend channels [list [unique $from_left] [unique $from_right]]
    }

    # x positions
    set x [expr {$ring_width + $ring_clear}]
    set column_x {}
    set track_x {}
    set taps {}
    for {set i 0} {$i <= $count} {incr i} {
        lassign [lindex $channels $i] left_nets right_nets
        set positions {}
        set edge [expr {$x + $edge_clear}]
        foreach net $left_nets {
            dict set positions L,$net [expr {$edge + $track / 2}]
            set edge [expr {$edge + $track}]
            if {$net ne [lindex $left_nets end]} { set edge [expr {$edge + $pitch - $track}] }
        }
        lappend taps [snap [expr {$edge + $half_gap / 2}]]
        set edge [expr {$edge + $half_gap}]
        foreach net $right_nets {
            dict set positions R,$net [expr {$edge + $track / 2}]
            set edge [expr {$edge + $track}]
            if {$net ne [lindex $right_nets end]} { set edge [expr {$edge + $pitch - $track}] }
        }
        set x [expr {$edge + $edge_clear}]
        lappend track_x $positions
        if {$i < $count} {
            set side [dict get [lindex $shapes $i] side]
            lappend column_x [expr {$x + $side}]
            set x [expr {$x + 2 * $side}]
        }
    }
    set inner_right [expr {$x + $ring_clear}]

    # units, stubs and vias
    set rects {}
    set cells {}
    set spans {}
    set y0 [expr {$ring_width + $ring_clear}]
    for {set i 0} {$i < $count} {incr i} {
        set cx [lindex $column_x $i]
        set left_tracks [lindex $track_x $i]
        set right_tracks [lindex $track_x $i+1]
        foreach placed [dict get [lindex $shapes $i] units] {
            lassign $placed unit origin geometry
            lassign $unit name model w l drain gate source
            set cy [expr {$y0 + $origin}]
            lappend cells [list $model $w $l $cx $cy $name]
            set inner [dict get $geometry strip_in]
            foreach {net y side} [list \
                    $drain [expr {$cy + [dict get $geometry sd_y]}] L \
                    $gate [expr {$cy + [dict get $geometry gate_y]}] L \
                    $source [expr {$cy + [dict get $geometry sd_y]}] R] {
                if {$side eq "L"} {
                    set tx [dict get $left_tracks R,$net]
                    set x1 [expr {$tx - $track / 2}]
                    if {$y == $cy + [dict get $geometry gate_y]} {
                        set x2 [expr {$cx}]
                    } else {
                        set x2 [expr {$cx - $inner}]
                    }
                    set key $i,R,$net
                } else {
                    set tx [dict get $right_tracks L,$net]
                    set x1 [expr {$cx + $inner}]
                    set x2 [expr {$tx + $track / 2}]
                    set key [expr {$i + 1}],L,$net
                }
                lappend rects [list metal1 [expr {min($x1, $x2)}] [expr {$y - $stub / 2}] \
                    [expr {max($x1, $x2)}] [expr {$y + $stub / 2}]]
                lappend rects [list via1 [expr {$tx - $via / 2}] [expr {$y - $via / 2}] \
                    [expr {$tx + $via / 2}] [expr {$y + $via / 2}]]
                dict lappend spans $key [list $tx $y]
            }
        }
    }

    # tracks as spans of their vias
    set tracks {}
    dict for {key points} $spans {
        lassign [split $key ,] channel half net
        set ys {}
        foreach point $points { lappend ys [lindex $point 1] }
        lappend tracks [list $net [lindex $points 0 0] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }

    set inner_top [expr {$y0 + $height + $ring_clear}]
    set tap_boxes {}
    foreach tx $taps {
        lappend tap_boxes [list [expr {$tx - $ring_width / 2}] $ring_width \
            [expr {$tx + $ring_width / 2}] $inner_top]
    }
    set interiors {}
    foreach cx $column_x shape $shapes {
        set side [dict get $shape side]
        lappend interiors [list [expr {$cx - $side + 500}] [expr {$cx + $side - 500}]]
    }
    return [dict create rects $rects cells $cells tracks $tracks taps $tap_boxes interiors $interiors \
        width [expr {$inner_right + $ring_width}] height [expr {$inner_top + $ring_width}]]
}

proc layout::move {rect dx dy} {
    lassign $rect layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc layout::box {layer x y half_x {half_y {}}} {
    if {$half_y eq ""} { set half_y $half_x }
    return [list $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

# Devices stand in columns, each unit a horizontal strip with its drain on
# the left, its source on the right and its gate contact on top.  Metal 1
# stubs run from every terminal into the channel beside the column, where
# each net has a metal 2 track.  Tracks of nets used more than once end on
# metal 1 buses above the NMOS block and below the PMOS block, and risers
# over the device columns, where no track passes, join the two bus sets.
# Metal 3 and 4 belong to the MIM units over the blocks, whose plates reach
# their tracks through metal 3 tabs under the NMOS block.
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

proc layout::plan {cell design} {
    variable track
    variable via
    variable bus_width
    variable bus_pitch
    variable ring_width
    variable region_clear
    variable pitch

    set units [${cell}::instances $design]

    # matched arrays as grids, units of a role taken in order
    set blocks {}
    foreach {kind groups columns} [set ${cell}::arrays] {
        set counts {}
        set members {}
        foreach group $groups {
            foreach role $group {
                set list {}
                foreach unit $units {
                    if {[regexp "^${role}_\[0-9\]+\$" [lindex $unit 0]]} { lappend list $unit }
                }
                dict set counts $role [llength $list]
                dict set members $role $list
            }
        }
        set total [tcl::mathop::+ {*}[dict values $counts]]
        set rows [expr {($total + $columns - 1) / $columns}]
        if {$rows % 2} { incr rows }
        set grid [symmetric_grid $rows $columns $groups $counts]
        set grid_columns {}
        set taken {}
        foreach column $grid {
            set list {}
            foreach role $column {
                if {$role eq ""} continue
                dict incr taken $role
                set index [dict get $taken $role]
                lappend list [lindex [dict get $members $role] $index-1]
            }
            lappend grid_columns $list
        }
        set used [concat {*}[dict values $members]]
        set height [dict get [column_shape [lindex $grid_columns 0]] height]
        foreach column $grid_columns {
            set height [expr {max($height, [dict get [column_shape $column] height])}]
        }

        # the rest in columns of one model each
        set rest {}
        foreach unit $units {
            set model [lindex $unit 1]
            if {![string match $kind* $model] || $unit in $used} continue
            dict lappend rest $model $unit
        }
        foreach model [lsort [dict keys $rest]] {
            set list [lsort -index 3 -real [dict get $rest $model]]
            lappend grid_columns {*}[stack_columns $list $height]
        }
        dict set blocks $kind [block $grid_columns]
    }

    # buses and risers
    set portnets [set ${cell}::ports]
    set labelnets [set ${cell}::labels]
    set capnets {A IREF FG}
    set count {}
    foreach kind {n p} {
        foreach t [dict get $blocks $kind tracks] {
            dict incr count $kind,[lindex $t 0]
        }
    }
    foreach kind {n p} other {p n} {
        set buses($kind) {}
        foreach t [dict get $blocks $kind tracks] {
            set net [lindex $t 0]
            if {$net in $buses($kind)} continue
            if {[dict get $count $kind,$net] > 1 || [dict exists $count $other,$net]
                    || $net in $portnets || $net in $labelnets} {
                lappend buses($kind) $net
            }
        }
    }
    if {[info exists ${cell}::quiet]} {
        foreach kind {n p} {
            set buses($kind) [quiet_order $kind $buses($kind) [set ${cell}::quiet]]
        }
    }
    set risers {}
    foreach net $buses(n) {
        if {$net in $buses(p)} { lappend risers $net }
    }

    # vertical plan: tabs, NMOS block, NMOS buses, PMOS buses, PMOS block
    set tab_pitch 1400
    set margin [expr {[llength $capnets] * $tab_pitch + $region_clear}]
    set n_y $margin
    set n_top [expr {$n_y + [dict get $blocks n height]}]
    set bus_y {}
    set y [expr {$n_top + $region_clear + $bus_width / 2}]
    foreach net $buses(n) {
        dict set bus_y n,$net $y
        incr y $bus_pitch
    }
    set y [expr {$y + 2 * $region_clear}]
    foreach net $buses(p) {
        dict set bus_y p,$net $y
        incr y $bus_pitch
    }
    set p_y [expr {$y - $bus_pitch + $bus_width / 2 + $region_clear + 2 * $region_clear}]
    set top [expr {$p_y + [dict get $blocks p height]}]

    # risers where a column of each block leaves metal 2 free
    set block_x $region_clear
    set windows {}
    foreach one [dict get $blocks n interiors] {
        foreach other [dict get $blocks p interiors] {
            set x1 [expr {max([lindex $one 0], [lindex $other 0]) + $block_x}]
            set x2 [expr {min([lindex $one 1], [lindex $other 1]) + $block_x}]
            if {$x2 - $x1 >= $track} { lappend windows [list $x1 $x2] }
        }
    }
    set windows [lsort -integer -index 0 $windows]
    set riser_x {}
    set pending $risers
    foreach window $windows {
        lassign $window x1 x2
        set x [snap [expr {$x1 + $track / 2}]]
        while {[llength $pending] && $x + $track / 2 <= $x2} {
            set pending [lassign $pending net]
            dict set riser_x $net $x
            incr x $pitch
        }
    }
    if {[llength $pending]} {
        error "no room over the columns for the risers of [join $pending {, }]"
    }
    set right [expr {$block_x + max([dict get $blocks n width], [dict get $blocks p width])}]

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
        foreach t [dict get $block taps] { lappend taps [list $kind {*}[lrange [move [list x {*}$t] $block_x $by] 1 end]] }
        set ring_edge($kind) [expr {$kind eq "n" ? $by + [dict get $block height] - $ring_width / 2 : $by + $ring_width / 2}]
    }

    # tracks, extended to their bus
    set placed_tracks {}
    foreach kind {n p} by [list $n_y $p_y] {
        foreach t [dict get $blocks $kind tracks] {
            lassign $t net x y1 y2
            set x [expr {$x + $block_x}]
            set y1 [expr {$y1 + $by}]
            set y2 [expr {$y2 + $by}]
            if {[dict exists $bus_y $kind,$net]} {
                set yb [dict get $bus_y $kind,$net]
                set y1 [expr {min($y1, $yb)}]
                set y2 [expr {max($y2, $yb)}]
                lappend rects [box via1 $x $yb [expr {$via / 2}]]
            }
            set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
            if {$net eq $supply} {
                lappend rects [box via1 $x $ring_edge($kind) [expr {$via / 2}]]
                set y1 [expr {min($y1, $ring_edge($kind))}]
                set y2 [expr {max($y2, $ring_edge($kind))}]
            }
            lappend placed_tracks [list $kind $net $x $y1 $y2]
        }
    }

    # buses and risers
    foreach key [dict keys $bus_y] {
        lassign [split $key ,] kind net
        set y [dict get $bus_y $key]
        set x1 [expr {$region_clear / 2}]
        if {[dict exists $riser_x $net]} { set x1 [expr {[dict get $riser_x $net] - $track / 2}] }
        if {$net in $portnets || $net in $labelnets} { set x1 [expr {$region_clear / 2}] }
        lappend rects [list metal1 $x1 [expr {$y - $bus_width / 2}] $right [expr {$y + $bus_width / 2}]]
    }
    foreach net $risers {
        set x [dict get $riser_x $net]
        set y1 [dict get $bus_y n,$net]
        set y2 [dict get $bus_y p,$net]
        lappend rects [list metal2 [expr {$x - $track / 2}] [expr {$y1 - 200}] [expr {$x + $track / 2}] [expr {$y2 + 200}]]
        lappend rects [box via1 $x $y1 [expr {$via / 2}]]
        lappend rects [box via1 $x $y2 [expr {$via / 2}]]
    }

    # labels at the left end of a bus
    set labels {}
    foreach net [concat $portnets $labelnets] {
        set key [expr {[dict exists $bus_y n,$net] ? "n,$net" : "p,$net"}]
        if {![dict exists $bus_y $key]} { error "net $net has no bus to carry its label" }
        set y [dict get $bus_y $key]
        set x [expr {$region_clear / 2}]
        lappend labels [list $net [expr {$net in $portnets}] \
            [list metal1 $x [expr {$y - $bus_width / 2}] [expr {$x + 400}] [expr {$y + $bus_width / 2}]]]
    }

    # capacitor arrays over the blocks: C1 mirrored on the left, C2 on the right
    set caps [capacitor_plan $design $block_x $n_y]
    set runs {}
    set tab_y {}
    set y [expr {$n_y - $region_clear}]
    foreach net $capnets {
        dict set tab_y $net $y
        incr y -$tab_pitch
    }
    foreach net $capnets {
        lassign [dict get $caps tap $net] sx1 sx2 sy
        set ty [dict get $tab_y $net]
        set best ""
        foreach t $placed_tracks {
            lassign $t kind tnet x y1 y2
            if {$kind ne "n" || $tnet ne $net} continue
            set distance [expr {$x < $sx1 ? $sx1 - $x : ($x > $sx2 ? $x - $sx2 : 0)}]
            if {$best eq "" || $distance < [lindex $best 0]} { set best [list $distance $t] }
        }
        if {$best eq ""} { error "net $net has no track in the NMOS block for its capacitor" }
        set t [lindex $best 1]
        lassign $t kind tnet tx y1 y2
        set index [lsearch -exact $placed_tracks $t]
        lset placed_tracks $index [list $kind $tnet $tx [expr {min($y1, $ty)}] $y2]
        set vx [expr {min(max($tx, $sx1 + 500), $sx2 - 500)}]
        if {$net eq "FG"} {
            set vx $sx1
            lassign [dict get $caps drop] dx dtop
            lappend rects [list metal4 [expr {$dx - 1000}] [expr {$ty - 500}] [expr {$dx + 1000}] $dtop]
            lappend rects [box via3 $dx $ty 400]
        } else {
            lappend rects [list metal3 [expr {$vx - 500}] [expr {$ty - 500}] [expr {$vx + 500}] $sy]
        }
        lappend rects [list metal3 [expr {min($vx, $tx) - 500}] [expr {$ty - 500}] [expr {max($vx, $tx) + 500}] [expr {$ty + 500}]]
        lappend rects [box via2 $tx $ty 140]
        lappend rects [box metal2 $tx $ty 160 300]
        lappend runs [list $net $vx $tx $ty $sy]
    }

    # a tab may not cross the run of another net
    foreach run $runs {
        lassign $run net vx tx ty sy
        foreach other $runs {
            lassign $other onet ovx otx oty osy
            if {$onet eq $net || $net eq "FG"} continue
            if {$oty > $ty && $oty < $sy && $vx >= min($ovx, $otx) - 1000 && $vx <= max($ovx, $otx) + 1000} {
                error "the tab of $net crosses the tab of $onet"
            }
        }
    }

    foreach t $placed_tracks {
        lassign $t kind net x y1 y2
        lappend rects [list metal2 [expr {$x - $track / 2}] [expr {$y1 - 200}] [expr {$x + $track / 2}] [expr {$y2 + 200}]]
    }
    lappend rects {*}[dict get $caps rects]

    set width [expr {$right + $region_clear}]
    return [dict create cells $cells rects $rects rings $rings taps $taps labels $labels \
        caps [dict get $caps cells] box [list 0 0 [expr {max($width, [dict get $caps right])}] [expr {max($top, [dict get $caps top])}]]]
}

# MIM units in a grid over the blocks, bottom edge at y_bottom; C1 fills
# columns upwards from the left, C2 the rest of each column downwards, so
# that both bottom plates reach the tabs under the array
proc layout::capacitor_plan {design x_left y_bottom} {
    set c1 [dict get $design capacitors C1]
    set c2 [dict get $design capacitors C2]
    # one pitch for the grid, set by the larger unit
    set w [nm [expr {max([dict get $c1 w], [dict get $c2 w])}]]
    set l [nm [expr {max([dict get $c1 l], [dict get $c2 l])}]]
    set gap 1500
    set pitch_x [expr {$w + 1860 + $gap}]
    set pitch_y [expr {$l + 400 + $gap}]
    set rows 3
    set n1 [dict get $c1 units]
    set n2 [dict get $c2 units]
    set columns [expr {($n1 + $n2 + $rows - 1) / $rows + 1}]

    set slots {}
    set index 0
    for {set col 0} {$col < $columns && $index < $n1} {incr col} {
        for {set row 0} {$row < $rows && $index < $n1} {incr row} {
            dict set slots $col,$row C1
            incr index
        }
    }
    set index 0
    for {set col 0} {$col < $columns && $index < $n2} {incr col} {
        for {set row [expr {$rows - 1}]} {$row >= 0 && $index < $n2} {incr row -1} {
            if {[dict exists $slots $col,$row]} continue
            dict set slots $col,$row C2
            incr index
        }
    }

    set drop_x [expr {$x_left + 2000}]
    set x0 [expr {$x_left + 5000 + $w / 2 + 930}]
    set y0 [expr {$y_bottom + $l / 2 + 200}]
    set cells {}
    set rects {}
    set top_row_y [expr {$y0 + ($rows - 1) * $pitch_y}]
    set bar_y1 [expr {$top_row_y + $l / 2 + 1000}]
    set bar_y2 [expr {$bar_y1 + 2000}]
    set right $drop_x
    set sources {}
    dict for {slot cap} $slots {
        lassign [split $slot ,] col row
        set unit [dict get $design capacitors $cap]
        set uw [nm [dict get $unit w]]
        set ul [nm [dict get $unit l]]
        set xc [expr {$x0 + $col * $pitch_x}]
        set yc [expr {$y0 + $row * $pitch_y}]
        lappend cells [list [dict get $unit w] [dict get $unit l] $xc $yc $cap]
        set right [expr {max($right, $xc + $uw / 2 + 930)}]

        # bottom plates of one capacitor joined in metal 3
        foreach {dc dr} {1 0 0 1} {
            set other [expr {$col + $dc}],[expr {$row + $dr}]
            if {![dict exists $slots $other] || [dict get $slots $other] ne $cap} continue
            if {$dc} {
                lappend rects [list metal3 [expr {$xc + $uw / 2 + 830}] [expr {$yc - 6000}] \
                    [expr {$xc + $pitch_x - $uw / 2 - 830}] [expr {$yc + 6000}]]
            } else {
                lappend rects [list metal3 [expr {$xc - 6000}] [expr {$yc + $ul / 2 + 100}] \
                    [expr {$xc + 6000}] [expr {$yc + $pitch_y - $ul / 2 - 100}]]
            }
        }

        # top plates joined in metal 4, up to the bar over the array
        set above [expr {$col}],[expr {$row + 1}]
        set x1 [expr {$xc - $uw / 2}]
        set x2 [expr {$x1 + 3000}]
        if {[dict exists $slots $above]} {
            lappend rects [list metal4 $x1 [expr {$yc + $ul / 2 - 400}] $x2 [expr {$yc + $pitch_y - $ul / 2 + 400}]]
        } else {
            set topmost 1
            for {set r [expr {$row + 1}]} {$r < $rows} {incr r} {
                if {[dict exists $slots $col,$r]} { set topmost 0 }
            }
            if {$topmost} {
                lappend rects [list metal4 $x1 [expr {$yc + $ul / 2 - 400}] $x2 $bar_y2]
            }
        }

        # bottom plate reachable from below when nothing else is under it
        set clear 1
        for {set r 0} {$r < $row} {incr r} {
            if {[dict exists $slots $col,$r]} { set clear 0 }
        }
        if {$clear} {
            set net [expr {$cap eq "C1" ? "A" : "IREF"}]
            dict lappend sources $net [list [expr {$xc - $uw / 2}] [expr {$xc + $uw / 2}] [expr {$yc - $ul / 2 - 200 + 500}]]
        }
    }
    lappend rects [list metal4 [expr {$drop_x - 1000}] $bar_y1 $right $bar_y2]

    set tap {}
    dict for {net list} $sources {
        set best [lindex [lsort -real -index 0 $list] 0]
        dict set tap $net $best
    }
    dict set tap FG [list $drop_x $drop_x {}]
    return [dict create cells $cells rects $rects tap $tap drop [list $drop_x $bar_y2] top $bar_y2 right $right]
}

# magic box in internal units of 5 nm
proc layout::magic_box {x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % 5} { error "coordinate $value nm is off the 5 nm grid" }
    }
    return "box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]"
}

proc layout::paint {layer x1 y1 x2 y2} {
    return "[magic_box $x1 $y1 $x2 $y2]; paint $layer"
}

# tap band: diffusion, contact stripe, local interconnect, and metal 1 on rings
proc layout::tap_band {kind x1 y1 x2 y2 metal} {
    set diff [expr {$kind eq "n" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    set lines {}
    lappend lines [paint $diff $x1 $y1 $x2 $y2]
    set vertical [expr {$y2 - $y1 > $x2 - $x1}]
    if {$vertical} {
        set c [expr {($x1 + $x2) / 2}]
        set stripe [list [expr {$c - 85}] [expr {$y1 + 200}] [expr {$c + 85}] [expr {$y2 - 200}]]
        set li [list [expr {$c - 200}] $y1 [expr {$c + 200}] $y2]
    } else {
        set c [expr {($y1 + $y2) / 2}]
        set stripe [list [expr {$x1 + 200}] [expr {$c - 85}] [expr {$x2 - 200}] [expr {$c + 85}]]
        set li [list $x1 [expr {$c - 200}] $x2 [expr {$c + 200}]]
    }
    lappend lines [paint $contact {*}$stripe]
    lappend lines [paint locali {*}$li]
    if {$metal} {
        lappend lines [paint viali {*}$stripe]
        lappend lines [paint metal1 $x1 $y1 $x2 $y2]
    }
    return $lines
}

proc layout::write {cell design path gds lef} {
    variable ring_width
    set plan [plan $cell $design]
    set lines {}
    lappend lines "# $cell layout, generated by bin/saaexpsizer layout $cell from design/$cell.tcl; do not edit"
    lappend lines "# run from the project root: magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $path"
    lappend lines "if \{\[catch \{"
    lappend lines "drc off"
    lappend lines "snap internal"
    lappend lines "load $cell -silent"
    lappend lines "cellname rename $cell $cell"

    # device cells from the kit's generators
    set made {}
    foreach c [dict get $plan cells] {
        lassign $c model w l
        set key $model,$w,$l
        if {[dict exists $made $key]} continue
        dict set made $key 1
        lappend lines "set device($key) \[magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 guard 0 topc 1 botc 0\]"
    }
    foreach c [dict get $plan caps] {
        lassign $c w l
        set key cap,$w,$l
        if {[dict exists $made $key]} continue
        dict set made $key 1
        lappend lines "set device($key) \[magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1\]"
    }
    lappend lines "load $cell"
    lappend lines "select clear"

    # instances
    foreach c [dict get $plan cells] {
        lassign $c model w l x y name
        lappend lines "[magic_box $x $y $x $y]; getcell \$device($model,$w,$l) child 0 0; identify X$name"
    }
    set count {}
    foreach c [dict get $plan caps] {
        lassign $c w l x y name
        dict incr count $name
        set index [dict get $count $name]
        lappend lines "[magic_box $x $y $x $y]; getcell \$device(cap,$w,$l) child 0 0; identify X${name}_$index"
    }
    lappend lines "select clear"

    # wells, rings and taps
    foreach ring [dict get $plan rings] {
        lassign $ring kind x1 y1 x2 y2
        if {$kind eq "p"} {
            lappend lines [paint nwell [expr {$x1 - 400}] [expr {$y1 - 400}] [expr {$x2 + 400}] [expr {$y2 + 400}]]
        }
        set w $ring_width
        foreach side [list \
                [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
                [list $x1 [expr {$y2 - $w}] $x2 $y2] \
                [list $x1 $y1 [expr {$x1 + $w}] $y2] \
                [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
            lappend lines {*}[tap_band $kind {*}$side 1]
        }
    }
    foreach tap [dict get $plan taps] {
        lassign $tap kind x1 y1 x2 y2
        lassign [lindex [dict get $plan rings] [expr {$kind eq "n" ? 0 : 1}]] k rx1 ry1 rx2 ry2
        lappend lines {*}[tap_band $kind $x1 [expr {$ry1 + 100}] $x2 [expr {$ry2 - 100}] 0]
    }

    # wiring
    foreach rect [dict get $plan rects] {
        lappend lines [paint {*}$rect]
    }

    # labels
    set index 0
    foreach label [dict get $plan labels] {
        lassign $label net port rect
        lassign $rect layer x1 y1 x2 y2
        lappend lines "[magic_box $x1 $y1 $x2 $y2]; label $net c $layer"
        if {$port} {
            incr index
            set use [expr {$net eq "VDD" ? "power" : ($net eq "VSS" ? "ground" : "signal")}]
            lappend lines "port make $index; port use $use; port class inout"
        }
    }

    lappend lines "select top cell"
    lappend lines "file mkdir [file dirname $gds] [file dirname $lef]"
    lappend lines "gds write $gds"
    lappend lines "lef write $lef"
    lappend lines "\} message\]\} \{"
    lappend lines "    puts stderr \"layout of $cell failed: \$message\""
    lappend lines "    exit 1"
    lappend lines "\}"
    lappend lines "quit -noprompt"
    util::write_file $path [join $lines \n]\n
}
