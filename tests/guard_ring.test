source [file join [file dirname [file normalize [info script]]] support.tcl]

# the Python with the klayout module, as make finds it
proc python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

set cases [file join $root build guard_ring]
set check [file join $root checks guard_ring.py]

proc guard_ring {name} {
    return [run [python] $::check [file join $::cases $name.gds]]
}

# where each case drew its gap, from the drawing script's table
proc drawn_gaps {name} {
    set gaps {}
    foreach line [lrange [split [string trim [read_text [file join $::cases cases.tsv]]] \n] 1 end] {
        lassign [split $line \t] case x y
        if {$case eq $name} {
            lappend gaps [list $x $y]
        }
    }
    return $gaps
}

proc reported_gaps {output} {
    set gaps {}
    foreach {- x y} [regexp -all -line -inline \
            {^guard_ring: gap in the P\+ ring at x = (-?[\d.]+) um, y = (-?[\d.]+) um} $output] {
        lappend gaps [list $x $y]
    }
    return $gaps
}

# each reported gap within one tap (0.6 um) of a drawn one, in x and in y
proc gaps_match {name output} {
    set drawn [drawn_gaps $name]
    set reported [reported_gaps $output]
    if {[llength $drawn] != 1 || [llength $reported] != 1} {
        return "drawn $drawn, reported $reported"
    }
    lassign [lindex $drawn 0] dx dy
    lassign [lindex $reported 0] rx ry
    if {abs($dx - $rx) > 0.6 || abs($dy - $ry) > 0.6} {
        return "drawn $dx $dy, reported $rx $ry"
    }
    return ok
}

test guard-ring-draw {the script draws every case} -body {
    file delete -force $cases
    set result [run [python] [file join $root tests cases guard_ring_cases.py] $cases]
    list [dict get $result status] [llength [glob -nocomplain -directory $cases *.gds]]
} -result {0 22}

test guard-ring-clean {a closed ring on VSS around the pair passes} -body {
    set result [guard_ring clean]
    list [dict get $result status] [regexp -line {^guard_ring: PASS on } [dict get $result stdout]] \
        [regexp {encloses all 4 units of the input pair \(2 with gate on A, 2 with gate on IREF\)} \
            [dict get $result stdout]]
} -result {0 1 1}

test guard-ring-clear {a unit 5 nm clear of the ring's inner edge passes} -body {
    set result [guard_ring clear]
    list [dict get $result status] [regexp {encloses all 5 units} [dict get $result stdout]]
} -result {0 1}

test guard-ring-overlap {a unit 5 nm into the ring fails} -body {
    set result [guard_ring overlap]
    list [dict get $result status] \
        [regexp {unit with gate on IREF at x = 10.505 um, y = 1.950 um overlaps the ring} [dict get $result stdout]]
} -result {1 1}

foreach name {gap_right gap_bottom gap_corner cut_top} {
    test guard-ring-$name "a ring with a gap ($name) fails and gives the gap's position" -body {
        set result [guard_ring $name]
        list [dict get $result status] [gaps_match $name [dict get $result stdout]] \
            [regexp -line {^guard_ring: FAIL: 1 finding on } [dict get $result stdout]]
    } -result {1 ok 1}
}

test guard-ring-wrong-net {a ring on VDD fails and names the net} -body {
    set result [guard_ring wrong_net]
    list [dict get $result status] [regexp {the ring \(.*\) is on VDD, not VSS} [dict get $result stdout]]
} -result {1 1}

test guard-ring-unlabelled {a ring on a net without a label fails} -body {
    set result [guard_ring unlabelled]
    list [dict get $result status] [regexp {is on an unlabelled net \$\d+, not VSS} [dict get $result stdout]]
} -result {1 1}

test guard-ring-no-metal {a ring without contacts to metal fails} -body {
    set result [guard_ring no_metal]
    list [dict get $result status] [regexp {is not contacted to metal} [dict get $result stdout]]
} -result {1 1}

test guard-ring-n-ring {a closed N+ ring is no P+ ring} -body {
    set result [guard_ring n_ring]
    list [dict get $result status] [regexp {no P\+ tap ring surrounds the input pair} [dict get $result stdout]]
} -result {1 1}

test guard-ring-no-ring {a pair without a ring fails} -body {
    set result [guard_ring no_ring]
    list [dict get $result status] [regexp {no P\+ tap ring surrounds the input pair} [dict get $result stdout]]
} -result {1 1}

test guard-ring-outside {one unit of the pair outside the ring fails with its position} -body {
    set result [guard_ring outside]
    list [dict get $result status] \
        [regexp {unit with gate on IREF at x = 14.900 um, y = 4.450 um lies outside the ring} [dict get $result stdout]]
} -result {1 1}

test guard-ring-second-ring {each half of the pair in its own closed ring fails} -body {
    set result [guard_ring second_ring]
    list [dict get $result status] [regexp {is enclosed by another ring} [dict get $result stdout]]
} -result {1 1}

# the ring that holds most of the pair is the one reported, whichever is drawn first
test guard-ring-rings-large-first {the small ring is the other one when the large is drawn first} -body {
    set result [guard_ring rings_large_first]
    list [dict get $result status] [regexp {enclosed by another ring \(\(13.200, 0.000\) to \(18.000, 4.200\) um\), not by the ring around the rest of the pair \(\(0.000, 0.000\) to \(12.000, 7.200\) um\)} [dict get $result stdout]]
} -result {1 1}

test guard-ring-rings-small-first {the small ring is the other one when it is drawn first} -body {
    set result [guard_ring rings_small_first]
    list [dict get $result status] [regexp {enclosed by another ring \(\(0.000, 0.000\) to \(4.800, 4.200\) um\), not by the ring around the rest of the pair \(\(6.000, 0.000\) to \(18.000, 7.200\) um\)} [dict get $result stdout]]
} -result {1 1}

test guard-ring-no-label {a layout without a label A fails} -body {
    set result [guard_ring no_label_A]
    list [dict get $result status] [regexp {no net is labelled A} [dict get $result stdout]]
} -result {1 1}

test guard-ring-no-gate {a label A on no gate fails} -body {
    set result [guard_ring no_gate_on_A]
    list [dict get $result status] [regexp {no input pair: no NMOS device has its gate on A} [dict get $result stdout]]
} -result {1 1}

test guard-ring-missing {a missing GDS fails} -body {
    set result [guard_ring nosuch]
    list [dict get $result status] [regexp {^guard_ring: FAIL: no GDS at } [dict get $result stdout]]
} -result {2 1}

foreach name {unreadable empty truncated} {
    test guard-ring-$name "a GDS that cannot be read ($name) fails" -body {
        set result [guard_ring $name]
        list [dict get $result status] [regexp {^guard_ring: FAIL: cannot read GDS } [dict get $result stdout]]
    } -result {2 1}
}

test guard-ring-two-tops {a GDS with two top cells fails} -body {
    set result [guard_ring two_tops]
    list [dict get $result status] [regexp {must have one top cell, it has 2} [dict get $result stdout]]
} -result {2 1}

test guard-ring-usage {no argument fails} -body {
    dict get [run [python] $check] status
} -result 2

cleanupTests
