# writes tests/cases/tables/nfet_01v8_lvt/tt.tsv, a small sample of the
# table that `saaexpsizer tables` makes, for the lookup tests; the units of
# L 4 and 8 um keep their V_SB axis
# usage: tclsh tests/cases/make_table_case.tcl ?TABLES?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set tables [expr {$argc ? [lindex $argv 0] : [file join $root build tables]}]

set keep_w {1}
set keep_l {4 5 6 8}
set keep_vds {0.3 0.45 0.6 0.9}
set vgs_low 0.3
set vgs_high 0.7

set handle [open [file join $tables nfet_01v8_lvt tt.tsv] r]
set lines [split [string trimright [read $handle] \n] \n]
close $handle

set out [list "# sample of the nfet_01v8_lvt table at tt, cut by tests/cases/make_table_case.tcl: W $keep_w um, L $keep_l um, V_DS $keep_vds V, V_GS $vgs_low to $vgs_high V, every V_SB"]
foreach line $lines {
    if {[regexp {^# unit w (\S+) l (\S+) } $line - w l]} {
        if {$w in $keep_w && $l in $keep_l} {
            lappend out $line
        }
        continue
    }
    if {[string match #* $line] || [string match w\t* $line]} {
        lappend out $line
        continue
    }
    lassign [split $line \t] w l vsb vds vgs
    if {$w in $keep_w && $l in $keep_l && $vds in $keep_vds
            && $vgs >= $vgs_low - 1e-9 && $vgs <= $vgs_high + 1e-9} {
        lappend out $line
    }
}
set target [file join $here tables nfet_01v8_lvt tt.tsv]
file mkdir [file dirname $target]
set handle [open $target w]
puts $handle [join $out \n]
close $handle
puts "wrote $target"
