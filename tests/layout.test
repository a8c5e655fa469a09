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

# the quiet nets go to the facing edges of the two bus stacks, in either
# order of the buses found, and the other buses keep theirs
foreach {name buses} {
    fg-first  {FG D1 A PB VH}
    fg-last   {VH PB A D1 FG}
} {
    test layout-quiet-$name "quiet buses at the facing edges ($name)" -body {
        list [layout::quiet_order n $buses {FG A}] [layout::quiet_order p $buses {FG A}]
    } -result [list [concat [lsearch -all -inline -not -regexp $buses {^(FG|A)$}] A FG] \
        [concat FG A [lsearch -all -inline -not -regexp $buses {^(FG|A)$}]]]
}

test layout-quiet-absent {a quiet net without a bus on a stack is left out} -body {
    layout::quiet_order p {PB VH A} {FG A}
} -result {A PB VH}

test layout-quiet-stack {a stack that is neither n nor p stops} -body {
    layout::quiet_order x {FG A} {FG A}
} -returnCodes error -result {bus stack 'x' is neither n nor p}

cleanupTests
