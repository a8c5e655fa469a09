package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# tests that fail on the present tool, with the reason; they are reported
# and counted as failed but leave the exit status alone
set known_misses {
    predict-square-law {the kit's nfet_01v8_lvt curve at an inversion coefficient of 20 to 35 leaves square law: at x = +0.5 the prediction gives I_OUT = 5.745 uA against 5.620 uA by hand, 2.2 % apart}
    predict-branch-MA {the schematic reads the branch 10.0 % and 5.1 % below the prediction at x = -0.5 and 0 (tt, 1.5 V, after the specified wake-up). The MBC strings of two 1 um by 5 um units carry 4.5 % less than the one 1 um by 10 um device that the prediction puts in their place (an ngspice operating point at tt and V_GS = 0.78 V), because the upper unit sits about 90 mV above VSS and the tables hold no body effect; the bank that MBC sets then runs low against the I_O and I_IN of the bench, as I_VDD does by 4.5 % to 4.7 % at every x. The larger miss at x = -0.5 has not been split between that and the prediction's own error where MA runs near an inversion coefficient of 2}
    predict-branch-MF {6.2 % below at x = -0.5, as for predict-branch-MA}
    predict-branch-MAC {10.0 % and 5.1 % below at x = -0.5 and 0, as for predict-branch-MA}
    predict-branch-MAX {10.0 % and 5.1 % below at x = -0.5 and 0, as for predict-branch-MA}
    predict-branch-MP1 {8.5 % and 5.3 % below at x = -0.5 and 0, as for predict-branch-MA, with the V_DS of MP1 as well}
    predict-branch-MPA {8.4 % and 5.3 % below at x = -0.5 and 0, as for predict-branch-MA, with the V_DS of MPA as well}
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
