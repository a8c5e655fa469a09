source [file join [file dirname [file normalize [info script]]] support.tcl]
foreach part {util design pseudoexp layout} {
    source [file join $root lib $part.tcl]
}

# write the script into dir, run it in Magic from the project root and
# return the Magic run; magic exits 0 after a Tcl error, so callers check the files
proc magic_run {dir} {
    set script [file join $dir pseudoexp.tcl]
    set result [saaexpsizer layout pseudoexp -o $script \
        -gds [file join $dir pseudoexp.gds] -lef [file join $dir pseudoexp.lef]]
    if {[dict get $result status] != 0} {
        error "layout script not written: [dict get $result stderr]"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rcfile]} {
        error "no Magic startup file at $rcfile"
    }
    return [run -directory $::root -limit 120 magic -dnull -noconsole -rcfile $rcfile $script]
}

proc lef_pins {path} {
    set pins {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line - pin]} {
            lappend pins $pin
        }
    }
    return $pins
}

test layout-gds {Magic runs the layout script and writes a GDS of the cell} -setup {
    set dir [scratch]
} -body {
    set result [magic_run $dir]
    set gds [file join $dir pseudoexp.gds]
    if {![file exists $gds]} {
        error "no GDS written\n[dict get $result stdout][dict get $result stderr]"
    }
    set data [read_bytes $gds]

    # a GDS stream opens with the HEADER record, 6 bytes of type 0x0002
    list [dict get $result status] [expr {[string length $data] > 0}] \
        [expr {[string range $data 0 3] eq "\x00\x06\x00\x02"}] \
        [expr {[string first pseudoexp $data] >= 0}]
} -cleanup {
    discard $dir
} -result {0 1 1 1}

test layout-lef-macro {the LEF holds the macro pseudoexp} -setup {
    set dir [scratch]
} -body {
    set result [magic_run $dir]
    set lef [file join $dir pseudoexp.lef]
    if {![file exists $lef]} {
        error "no LEF written\n[dict get $result stdout][dict get $result stderr]"
    }
    regexp -all -inline -line {^\s*MACRO\s+\S+} [read_text $lef]
} -cleanup {
    discard $dir
} -result {{MACRO pseudoexp}}

test layout-lef-pins {the LEF has a pin for each of the eight ports} -setup {
    set dir [scratch]
} -body {
    set result [magic_run $dir]
    set lef [file join $dir pseudoexp.lef]
    if {![file exists $lef]} {
        error "no LEF written\n[dict get $result stdout][dict get $result stderr]"
    }
    lsort [lef_pins $lef]
} -cleanup {
    discard $dir
} -result [lsort $ports]

# an odd grid leaves its centre, its own mirror, to a leftover unit only
test layout-grid-odd-even {eight units on a 3 x 3 grid leave the centre empty} -body {
    set grid [layout::symmetric_grid 3 3 {{P Q}} {P 4 Q 4}]
    list [lindex $grid 1 1] [llength [lsearch -all [concat {*}$grid] P]] [llength [lsearch -all [concat {*}$grid] Q]]
} -result {{} 4 4}

test layout-grid-odd-leftover {nine units on a 3 x 3 grid put the odd one in the centre} -body {
    set grid [layout::symmetric_grid 3 3 {{P Q}} {P 5 Q 4}]
    list [lindex $grid 1 1] [llength [lsearch -all [concat {*}$grid] P]] [llength [lsearch -all [concat {*}$grid] Q]]
} -result {P 5 4}

test layout-grid-full {ten units do not fit a 3 x 3 grid} -body {
    layout::symmetric_grid 3 3 {{P Q}} {P 6 Q 4}
} -returnCodes error -match glob -result {grid is too small for *}

# stubs that meet on one track: joined below the metal-1 spacing, one via
# below the via spacing; the limits are 400 nm and 320 nm between centres
proc via_count {rects} { llength [lsearch -all -index 0 $rects via1] }
proc patch_count {rects} { llength [lsearch -all -index 0 $rects metal1] }
foreach {name ys vias patches} {
    apart      {1000 1400} 2 0
    join       {1000 1399} 2 1
    one-via    {1000 1319} 1 1
    two-vias   {1000 1320} 2 1
} {
    test layout-track-vias-$name "stubs on one track ($name), in both orders" -body {
        set one [layout::track_vias [dict create 5000 $ys]]
        set other [layout::track_vias [dict create 5000 [lreverse $ys]]]
        list [via_count $one] [patch_count $one] [expr {$one eq $other}]
    } -result [list $vias $patches 1]
}

# tracks of one channel: a pitch within a half, the wider pitch where the
# stubs of the two sides meet
test layout-channel-pitch {the change of half takes the wider pitch} -body {
    lassign [layout::channel_tracks 0 {A B} {C D}] positions
    list [expr {[dict get $positions L,B] - [dict get $positions L,A]}] \
        [expr {[dict get $positions R,C] - [dict get $positions L,B]}] \
        [expr {[dict get $positions R,D] - [dict get $positions R,C]}]
} -result [list $layout::pitch $layout::split_pitch $layout::pitch]

test layout-channel-shared {a supply on both sides takes one track between the halves} -body {
    lassign [layout::channel_tracks 0 {A VSS} {VSS D}] positions
    list [expr {[dict get $positions L,VSS] == [dict get $positions R,VSS]}] \
        [expr {[dict get $positions L,VSS] - [dict get $positions L,A]}] \
        [expr {[dict get $positions R,D] - [dict get $positions R,VSS]}]
} -result [list 1 $layout::split_pitch $layout::split_pitch]

# bus rows: an entry that must lie above another takes a higher row even
# where a lower one is free; a quiet row keeps a free row beside it unless
# the neighbour holds only steady or quiet nets
proc band_of {entries spans below} {
    set xs {}
    foreach entry $entries span $spans {
        lassign $span x1 x2
        dict set xs [lindex $entry 0],n [list [expr {$x1 + 130}] [expr {$x2 - 130}]]
    }
    set levels {}
    foreach entry $entries { dict set levels $entry 0 }
    dict for {upper lowers} $below {
        dict set levels $upper 1
    }
    return [dict create entries $entries levels $levels below $below split {} xs $xs]
}

test layout-band-order {a bus that must lie above another does, both orders} -body {
    set entries {{P a} {Q a}}
    set spans {{0 5000} {10000 15000}}
    set one [lindex [layout::band_rows [band_of $entries $spans {{Q a} {{P a}}}] {}] 0]
    set other [lindex [layout::band_rows [band_of [lreverse $entries] [lreverse $spans] {{Q a} {{P a}}}] {}] 0]
    list $one $other
} -result [lrepeat 2 [concat {{{P a}}} [lrepeat [expr {[layout::order_gap] - 1}] {}] {{{Q a}}}]]

test layout-band-share {buses apart in x share a row} -body {
    lindex [layout::band_rows [band_of {{P a} {Q a}} {{0 5000} {10000 15000}} {}] {}] 0
} -result {{{P a} {Q a}}}

test layout-band-quiet {a quiet bus keeps free rows beside another one} -body {
    lindex [layout::band_rows [band_of {{S a} {FG a}} {{0 5000} {0 5000}} {}] {} {quiet FG}] 0
} -result {{{S a}} {} {{FG a}} {}}

test layout-band-steady {a steady bus may run beside a quiet one} -body {
    lindex [layout::band_rows [band_of {{S a} {FG a}} {{0 5000} {0 5000}} {}] {} {quiet FG steady S}] 0
} -result {{{S a}} {{FG a}} {}}

# a bus that moves at the release stays the switching distance from a quiet
# one, below it and above it
test layout-band-switching {a switching bus keeps its distance from a quiet one} -body {
    set classes {quiet FG switching R}
    set below [layout::spaced_rows {{{R a}} {{FG a}}} $classes]
    set above [layout::spaced_rows {{{FG a}} {{R a}}} $classes]
    list [expr {[lsearch $below {{FG a}}] - [lsearch $below {{R a}}]}] \
        [expr {[lsearch $above {{R a}}] - [lsearch $above {{FG a}}]}]
} -result [list $layout::switch_distance $layout::switch_distance]

test layout-band-switching-far {a switching bus already far enough gets no free row} -body {
    layout::spaced_rows {{{R a}} {{S a}} {{T a}} {{FG a}}} {quiet FG steady T switching R}
} -result {{{R a}} {{S a}} {{T a}} {{FG a}} {}}

test layout-order-gap {two rows keep apart the ends of near tracks at a 400 nm bus pitch} -body {
    set saved $layout::bus_pitch
    set gaps {}
    foreach pitch {400 460} {
        set layout::bus_pitch $pitch
        lappend gaps [layout::order_gap]
    }
    set layout::bus_pitch $saved
    set gaps
} -result {2 1}

# the row of small devices: each inside a column's footprint with its three
# tracks, what finds no room handed back
set small {INV1 {{INV1_1 nfet_01v8 0.42 0.5 OUT IN VSS VSS}} OUT IN VSS}
test layout-row-fit {a device wider than every column comes back} -body {
    set width [layout::row_width $small]
    set placed [layout::place_row [list $small $small] [list [list 0 [expr {$width - 5}]] [list 10000 [expr {10000 + $width}]]] 0]
    list [llength [dict get $placed leftover]] [llength [dict get $placed cells]] \
        [lsort -unique [lmap t [dict get $placed tracks] {expr {[lindex $t 1] > 10000 && [lindex $t 1] < 10000 + $width}}]]
} -result {1 1 1}

test layout-row-quiet {a row device on a quiet net keeps its gate track two pitches away} -body {
    set placed [layout::place_row [list $small] {{0 5000}} 0 OUT]
    lassign [dict get $placed tracks] drain gate source
    list [expr {[lindex $gate 1] - [lindex $drain 1] >= 2 * $layout::pitch}] \
        [expr {[layout::row_width $small OUT] > [layout::row_width $small]}]
} -result {1 1}

test layout-row-tracks {the drain, gate and source tracks of a row device, a pitch or more apart} -body {
    set placed [layout::place_row [list $small] {{0 5000}} 0]
    lassign [dict get $placed tracks] drain gate source
    list [lindex $drain 0] [lindex $gate 0] [lindex $source 0] \
        [expr {[lindex $gate 1] - [lindex $drain 1] >= $layout::pitch}] \
        [expr {[lindex $source 1] - [lindex $gate 1] >= $layout::pitch}]
} -result {OUT IN VSS 1 1}

# the box of the plan against the box that Magic writes into the LEF
test layout-box-lef {the plan's box is the LEF's size within 0.2 um} -setup {
    set dir [scratch]
} -body {
    set result [magic_run $dir]
    set lef [file join $dir pseudoexp.lef]
    if {![file exists $lef]} {
        error "no LEF written\n[dict get $result stdout][dict get $result stderr]"
    }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [read_text $lef] - width height]} {
        error "the LEF has no SIZE line"
    }
    set design [design::read [file join $root design pseudoexp.tcl] [pseudoexp::role_names] [pseudoexp::capacitor_names]]
    lassign [dict get [layout::plan pseudoexp $design] box] x1 y1 x2 y2
    list [expr {abs($width - ($x2 - $x1) / 1000.0) < 0.2}] [expr {abs($height - ($y2 - $y1) / 1000.0) < 0.2}]
} -cleanup {
    discard $dir
} -result {1 1}

cleanupTests
