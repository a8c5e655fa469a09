#!/usr/bin/env tclsh
# markdown table of the prediction against a run of the predict bench:
# tclsh doc/prediction_table.tcl PREDICTION.TSV VALUES.CSV
# the simulated figure is the prediction times 1 + current_err_pct / 100

package require csv

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/prediction_table.tcl PREDICTION.TSV VALUES.CSV"
    exit 2
}
lassign $argv prediction_path values_path
foreach path $argv {
    if {![file isfile $path]} {
        puts stderr "prediction_table: no file $path"
        exit 1
    }
}

proc read_lines {path} {
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return $lines
}

# the bench prints these in this order at x = -0.5, 0 and +0.5
set observables {i_vdd i_iexp i_iout v_a v_iref v_fg v_pb v_d1}
set scale {i_vdd 1e6 i_iexp 1e6 i_iout 1e6 v_a 1 v_iref 1 v_fg 1 v_pb 1 v_d1 1}
set labels {i_vdd "I_VDD (uA)" i_iexp "I_EXP (uA)" i_iout "I_OUT (uA)" v_a "V_A (V)" v_iref "V_IREF (V)" v_fg "V_FG (V)" v_pb "V_PB (V)" v_d1 "V_D1 (V)"}
set points {-0.5 0 0.5}

set predicted [dict create]
set header {}
foreach line [read_lines $prediction_path] {
    if {[string match #* $line]} continue
    set fields [split $line \t]
    if {![llength $header]} {
        set header $fields
        continue
    }
    if {[llength $fields] != [llength $header]} {
        puts stderr "prediction_table: cannot read '$line'"
        exit 1
    }
    foreach name $header value $fields { dict set record $name $value }
    dict set predicted "[dict get $record corner] vdd=[dict get $record vdd]" [dict get $record x] $record
}

set errors [dict create]
set lines [read_lines $values_path]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    puts stderr "prediction_table: $values_path does not start with the header of a values.csv"
    exit 1
}
foreach line [lrange $lines 1 end] {
    lassign [csv::split $line] row where value
    if {$row ne "prediction"} continue
    if {![string is double -strict $value]} {
        puts stderr "prediction_table: '$value' is not a number"
        exit 1
    }
    dict lappend errors $where $value
}

dict for {where values} $errors {
    if {[llength $values] != 24} {
        puts stderr "prediction_table: $where has [llength $values] figures, not 24"
        exit 1
    }
    if {![dict exists $predicted $where]} {
        puts stderr "prediction_table: no prediction for $where"
        exit 1
    }
    puts "\n#### $where\n"
    puts "| | [join [lmap x $points {format "x = %+.1f predicted | simulated | error (%%)" $x}] { | }] |"
    puts "|---[string repeat |---:|---:|---: [llength $points]]|"
    foreach name $observables index [lsearch -all $observables *] {
        set cells [list [dict get $labels $name]]
        foreach x $points block {0 8 16} {
            set value [dict get $predicted $where [format %g $x] $name]
            set error [lindex $values [expr {$block + $index}]]
            set factor [dict get $scale $name]
            lappend cells [format %.4g [expr {$value * $factor}]] \
                [format %.4g [expr {$value * $factor * (1 + $error / 100.0)}]] [format %+.2f $error]
        }
        puts "| [join $cells { | }] |"
    }
}
