package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# tests that fail on the present tool, with the reason; they are reported
# and counted as failed but leave the exit status alone
set known_misses {
    predict-square-law {the kit's nfet_01v8_lvt curve at an inversion coefficient of 20 to 35 leaves square law: at x = +0.5 the prediction gives I_OUT = 5.745 uA against 5.620 uA by hand, 2.2 % apart}
    predict-branch-MBC {the schematic reads the branch 6.2 % below the prediction at every x (tt, 1.5 V, after the specified wake-up, cell of the compact floor with NMOS units of 0.9 um by 3.6 um). The prediction takes each MBC string of two units as one device of twice the length; on the previous cell, with units of 1 um by 5 um, an ngspice operating point showed the string carrying 4.5 % less than that device, because the upper unit sits above VSS and the tables hold no body effect. That account has not been redone for the present units. The bank that MBC sets then runs low against the I_O and I_IN of the bench}
    predict-branch-MPB {6.2 % below at every x: the bank follows MBC, as for predict-branch-MBC}
    predict-branch-MPS {6.1 % below at every x, as for predict-branch-MBC}
    predict-branch-MPR {6.1 % below at every x, as for predict-branch-MBC}
    predict-branch-SWG {6.1 % below at every x: SWG carries MPR's current after the release, as for predict-branch-MBC}
    predict-branch-MH {6.4 %, 6.1 % and 5.3 % below at x = -0.5, 0 and +0.5: the header carries the bank, as for predict-branch-MBC}
    predict-branch-MA {11.5 % and 5.7 % below at x = -0.5 and 0, as for predict-branch-MBC; the larger miss at x = -0.5 has not been split between the bank and the prediction's own error where MA runs near an inversion coefficient of 2}
    predict-branch-MF {8.3 % and 6.1 % below at x = -0.5 and 0, as for predict-branch-MA}
    predict-branch-MAC {11.5 % and 5.7 % below at x = -0.5 and 0, as for predict-branch-MA}
    predict-branch-MAX {11.6 % and 5.7 % below at x = -0.5 and 0, as for predict-branch-MA}
    predict-branch-MP1 {11.5 % and 5.7 % below at x = -0.5 and 0, as for predict-branch-MA}
    predict-branch-MPA {11.5 % and 5.7 % below at x = -0.5 and 0, as for predict-branch-MA}
}

# each file runs in its own tclsh, so that a crash or a hang counts against it
set limit 240
set passed 0
set failed 0
set skipped 0
set failures {}
set passes {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {
        exec timeout -k 5 $limit [info nameofexecutable] $file -verbose bpse << "" 2>@1
    } output options]
    puts $output

    set total [regexp -line -inline \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {$status || ![llength $total]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] in {124 137}} {
            lappend failures $name "timed out after $limit s"
        } else {
            lappend failures $name "did not finish"
        }
        incr failed
    }
    if {[llength $total]} {
        lassign $total - - file_passed file_skipped file_failed
        incr passed $file_passed
        incr skipped $file_skipped
        incr failed $file_failed
    }
    foreach {- test} [regexp -all -line -inline {^==== (\S+) FAILED$} $output] {
        lappend failures $test failed
    }
    foreach {- test} [regexp -all -line -inline {^\+\+\+\+ (\S+) PASSED$} $output] {
        lappend passes $test
    }
}

set unexpected 0
foreach {test reason} $failures {
    if {[dict exists $known_misses $test]} {
        puts "known miss: $test: [dict get $known_misses $test]"
    } else {
        puts "unexpected failure: $test: $reason"
        incr unexpected
    }
}
dict for {test reason} $known_misses {
    if {$test in $passes} {
        puts "known miss passes now: $test"
    } elseif {![dict exists $failures $test]} {
        puts "known miss not run: $test"
    }
}

set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$unexpected > 0}]
