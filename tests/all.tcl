package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# tests that fail on the present tool, with the reason; they are reported
# and counted as failed but leave the exit status alone
set known_misses {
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
