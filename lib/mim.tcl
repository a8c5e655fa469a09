# the MIM array over the floor and its plates' way down to the tracks

# MIM units in a grid over the floor, bottom edge at y_bottom; C1 fills
# columns upwards from the left, C2 the rest of each column downwards, so
# that both bottom plates reach the tabs under the array
proc layout::capacitor_plan {design x_left y_bottom rows} {
    set c1 [dict get $design capacitors C1]
    set c2 [dict get $design capacitors C2]
    # one pitch for the grid, set by the larger unit
    set w [nm [expr {max([dict get $c1 w], [dict get $c2 w])}]]
    set l [nm [expr {max([dict get $c1 l], [dict get $c2 l])}]]
    set gap 1500
    set pitch_x [expr {$w + 1860 + $gap}]
    set pitch_y [expr {$l + 400 + $gap}]
    set n1 [dict get $c1 units]
    set n2 [dict get $c2 units]
    set columns [expr {($n1 + $n2 + $rows - 1) / $rows}]
    set slots [capacitor_slots $n1 $n2 $rows $columns]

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
        set above $col,[expr {$row + 1}]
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
        dict set tap $net [lindex [lsort -real -index 0 $list] 0]
    }
    dict set tap FG [list $drop_x $drop_x {}]
    return [dict create cells $cells rects $rects tap $tap drop [list $drop_x $bar_y2] top $bar_y2 right $right]
}

# C1 fills columns upwards from the left, C2 the rest downwards
proc layout::capacitor_slots {n1 n2 rows columns} {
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
    if {$index < $n2} { error "$rows rows of MIM units hold neither C1 nor C2 whole" }
    return $slots
}

# metal 3 tabs under the NMOS block from each plate to its nearest track,
# the floating gate's from the metal 4 drop beside the array; the tracks in
# `tracks` are lengthened down to their tab
proc layout::capacitor_taps {caps capnets array_y tracksVar} {
    upvar $tracksVar placed_tracks
    variable tab_pitch
    variable tab_clear
    variable tab_width
    set tab_half [expr {$tab_width / 2}]
    set rects {}
    set runs {}
    set tab_y {}
    set y [expr {$array_y - $tab_clear}]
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
            lappend rects [list metal4 [expr {$dx - 1000}] [expr {$ty - $tab_half}] [expr {$dx + 1000}] $dtop]
            lappend rects [box via3 $dx $ty 200]
        } else {
            lappend rects [list metal3 [expr {$vx - 500}] [expr {$ty - $tab_half}] [expr {$vx + 500}] $sy]
        }
        lappend rects [list metal3 [expr {min($vx, $tx) - 500}] [expr {$ty - $tab_half}] [expr {max($vx, $tx) + 500}] [expr {$ty + $tab_half}]]
        lappend rects [box via2 $tx $ty 140]
        lappend rects [box metal2 $tx $ty 140 300]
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
    return $rects
}
