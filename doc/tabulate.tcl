#!/usr/bin/env tclsh
# markdown tables of the figures in a signoff values.csv, in the order the
# benches printed them: tclsh doc/tabulate.tcl VALUES.CSV ?ROW ...?

package require csv

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh doc/tabulate.tcl VALUES.CSV ?ROW ...?"
    exit 2
}
set rows [lassign $argv path]
if {![file isfile $path]} {
    puts stderr "tabulate: no file $path"
    exit 1
}
set handle [open $path r]
set lines [split [string trimright [read $handle] \n] \n]
close $handle

if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    puts stderr "tabulate: $path does not start with the header of a values.csv"
    exit 1
}
set values {}
set units {}
set order {}
foreach line [lrange $lines 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        puts stderr "tabulate: cannot read '$line'"
        exit 1
    }
    lassign $fields row where value unit
    if {![string is double -strict $value]} {
        puts stderr "tabulate: '$value' in '$line' is not a number"
        exit 1
    }
    if {[llength $rows] && $row ni $rows} continue
    if {$row ni $order} { lappend order $row }
    dict lappend values $row $where $value
    dict set units $row $unit
}

proc cell {value} {
    format %.4g $value
}

foreach row $order {
    set places {}
    foreach {where value} [dict get $values $row] {
        dict lappend places $where $value
    }
    set width 0
    dict for {where list} $places {
        set width [expr {max($width, [llength $list])}]
    }
    puts "$row ([dict get $units $row])\n"
    set header "| where |"
    set rule "|---|"
    for {set k 1} {$k <= $width} {incr k} {
        append header " $k |"
        append rule "---|"
    }
    puts $header
    puts $rule
    dict for {where list} $places {
        set line "| $where |"
        foreach value $list { append line " [cell $value] |" }
        puts $line
    }
    puts ""
}
