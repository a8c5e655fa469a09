source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $root tests cases]

# the design file with another wiring estimate, in fF
proc design_with_wiring {dir estimate} {
    set text [read_text [file join $::root design pseudoexp.tcl]]
    if {![regsub -line {^param cp_wiring_ff .*$} $text "param cp_wiring_ff $estimate" text]} {
        error "design/pseudoexp.tcl has no param cp_wiring_ff"
    }
    set path [file join $dir design.tcl]
    write_text $path $text
    return $path
}

test wiring-shares {coupling to A and to IREF in both orders, the rest apart} -body {
    set result [saaexpsizer wiring pseudoexp -netlist [file join $cases extracted_fg.spice]]
    set out [dict get $result stdout]
    list [dict get $result status] \
        [regexp {to A \(adds to C1\)\s+2\.0 fF} $out] \
        [regexp {to IREF \(adds to C2\)\s+1\.0 fF} $out] \
        [regexp {to other nets \(C_P\)\s+1\.0 fF} $out]
} -result {0 1 1 1}

# the fixture's wiring term is 1.0 fF, and the limit is 10 %
foreach {name estimate status} {
    high-inside  0.9092 0
    high-past    0.909  1
    low-inside   1.111  0
    low-past     1.1112 1
} {
    test wiring-check-$name "wiring term against an estimate of $estimate fF" -setup {
        set dir [scratch]
    } -body {
        set result [saaexpsizer -design [design_with_wiring $dir $estimate] \
            wiring pseudoexp -netlist [file join $cases extracted_fg.spice] -check]
        list [dict get $result status] [expr {$status == 0 || [string match "*not within 10 %*" [dict get $result stderr]]}]
    } -cleanup {
        discard $dir
    } -result [list $status 1]
}

test wiring-missing {a missing extracted netlist stops the tool} -body {
    set result [saaexpsizer wiring pseudoexp -netlist [file join $cases no_such_netlist.spice]]
    list [dict get $result status] [string match "*does not exist*" [dict get $result stderr]]
} -result {1 1}

test wiring-garbled {an unreadable capacitor stops the tool} -body {
    set result [saaexpsizer wiring pseudoexp -netlist [file join $cases extracted_garbled.spice]]
    list [dict get $result status] [string match "*line 4: cannot read capacitor*" [dict get $result stderr]]
} -result {1 1}

test wiring-no-gate {a netlist without the floating gate stops the tool} -body {
    set result [saaexpsizer wiring pseudoexp -netlist [file join $cases extracted_nofg.spice]]
    list [dict get $result status] [string match "*no capacitor on net FG*" [dict get $result stderr]]
} -result {1 1}

cleanupTests
