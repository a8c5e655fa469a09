#!/usr/bin/env tclsh
# operating limits of pseudoexp on the extracted netlist, run outside CI:
#   tclsh benches/limits.tcl window ?-j N? ?-corner LIST? ?-vdd V? ?-window LIST? ?-gmin LIST? ?-o FILE?
#   tclsh benches/limits.tcl arrival ?-j N? ?-corner LIST? ?-vdd LIST? ?-o FILE?
# window runs benches/window.sp at x = xmin, 0 and xmax and at each gmin;
# -window gives the window in ms of each corner, in the order of -corner. arrival runs
# benches/arrival.sp on a grid of I_O delays after EN and bisects the first
# step at which the exponential leaves its row; the squarer is not judged.
# Each writes a table for the datasheet under doc/datasheet/.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib util.tcl]
source [file join $root lib measure.tcl]
cd $root

proc stop {message} {
    puts stderr "limits: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh benches/limits.tcl window|arrival ?-j N? ?-corner LIST? ?-vdd LIST? ?-window LIST? ?-gmin LIST? ?-o FILE?"
    exit 2
}

# dblinear.toml with the benches of the limits beside its own
proc write_config {path} {
    set config [util::read_file signoff/dblinear.toml]
    append config {
[[bench]]
name = "window"
deck = "benches/window.sp"
post = "tclsh benches/post.tcl window"
minutes = 120

[[bench]]
name = "arrival"
deck = "benches/arrival.sp"
post = "tclsh benches/post.tcl transfer"
}
    util::write_file $path "name = \"limits\"\n$config"
}

proc sim_command {config bench out jobs corners at} {
    set command [list signoff sim $config $bench -j $jobs --out $out --corner [join $corners ,]]
    foreach item $at {
        lappend command --at $item
    }
    return $command
}

proc sim {config bench out jobs corners at} {
    set command [sim_command $config $bench $out $jobs $corners $at]
    puts "limits: [join $command]"
    set log $out.log
    file mkdir [file dirname $out]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        stop "signoff sim failed, see $log: $message"
    }
}

# a SPICE number with its scale suffix
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?} $text - mantissa suffix]} {
        stop "'$text' is not a SPICE number"
    }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scale [string tolower $suffix]]
    }
    return [expr {$mantissa * $factor}]
}

# figures of a run folder's post.log, a dict name -> list of values
proc figures {dir} {
    set path [file join $dir post.log]
    if {![file isfile $path]} {
        stop "no post.log in $dir (see its run.log)"
    }
    set result [dict create]
    foreach line [split [util::read_file $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict lappend result $name [measure::number $value "$path, $name"]
        }
    }
    return $result
}

# run folders of a bench, each with the corner it ran at and the text of
# its deck
proc runs {out bench corners} {
    set result {}
    foreach dir [lsort [glob -nocomplain -type d [file join $out spec $bench *]]] {
        set name [file tail $dir]
        set found ""
        foreach corner $corners {
            if {[string match ${corner}_* $name] && [string length $corner] > [string length $found]} {
                set found $corner
            }
        }
        if {$found eq ""} {
            stop "run folder $dir is of no corner asked for"
        }
        lappend result $dir $found
    }
    if {![llength $result]} {
        stop "signoff sim left no run folder under [file join $out spec $bench]"
    }
    return $result
}

# the last value of .param NAME in a run's deck, which is the one in force
proc deck_param {dir name} {
    set value ""
    foreach {- found} [regexp -all -inline -line "^\\.param $name=(\\S+)" [util::read_file [file join $dir run.sp]]] {
        set value $found
    }
    if {$value eq ""} {
        stop "the deck in $dir sets no $name"
    }
    return $value
}

proc provenance {command} {
    set design [exec git log -1 --format=%h -- design/pseudoexp.tcl]
    set netlist [lindex [exec sha256sum build/limits/netlist.spice] 0]
    return [list \
        "# command: $command" \
        "# commit: $design, the last to change design/pseudoexp.tcl" \
        "# date: [string trim [clock format [clock seconds] -format {%e %B %Y} -gmt 1]]" \
        "# netlist: extracted, sha256 [string range $netlist 0 15]"]
}

proc keep_netlist {out} {
    set netlist [file join $out netlists pseudoexp.spice]
    if {[file isfile $netlist]} {
        file copy -force $netlist build/limits/netlist.spice
    }
}

if {[llength $argv] < 1} usage
set argv [lassign $argv what]
if {$what ni {window arrival}} usage
set options [dict create -j 2 -corner tt,ss_cold,ff_hot -vdd [expr {$what eq "window" ? "1.35" : "1.35,1.5"}] \
    -window 10000,10000,20 -gmin 1e-12,1e-18 -o doc/datasheet/$what.tsv]
while {[llength $argv]} {
    set argv [lassign $argv key]
    if {![dict exists $options $key] || ![llength $argv]} usage
    set argv [lassign $argv value]
    dict set options $key $value
}
set jobs [dict get $options -j]
set corners [split [dict get $options -corner] ,]
set supplies [split [dict get $options -vdd] ,]
set config build/limits/limits.toml
write_config $config
set shown [expr {$what eq "window" ? $options : [dict remove $options -window -gmin]}]
set command "tclsh benches/limits.tcl $what [join [dict values [dict map {key value} $shown {list $key $value}]]]"

if {$what eq "window"} {
    set windows [split [dict get $options -window] ,]
    if {[llength $windows] != [llength $corners]} {
        stop "-window needs one length in ms for each corner"
    }
    set lines [list [join {corner vdd x gmin window_ms step_us settled_ua drift_pct rate_pct_per_ms leave_1pct_ms leave_db_ms leave_band_ms refresh_pct} \t]]
    # one signoff sim for each corner and x, jobs of them at once
    set calls {}
    set checks {}
    foreach corner $corners window $windows {
        # the largest step grows with the window, from 1 us to 500 us; at 5 ms
        # ngspice stopped on a too small step at the EN edge
        set step [expr {min(500.0, max(1.0, $window * 1e3 / 20000.0))}]
        # the step is checked against one ten times finer at x = +0.5 and the least gmin
        set least [lindex [lsort -real [split [dict get $options -gmin] ,]] 0]
        set out build/limits/window_${corner}_${least}_check
        lappend checks [list $corner 0.5 $window [expr {$step / 10.0}] $out] [sim_command $config window $out 1 [list $corner] \
            [list vdd=[join $supplies ,] x=0.5 gmin=$least twindow=[format %g [expr {$window * 1e-3}]] \
                tstepmax=[format %g [expr {$step * 1e-7}]]]]
        foreach gmin [split [dict get $options -gmin] ,] {
            foreach x {-0.5 0 0.5} {
                set out build/limits/window_${corner}_${gmin}_$x
                lappend calls [list $corner $x $window $step $out] [sim_command $config window $out 1 [list $corner] \
                    [list vdd=[join $supplies ,] x=$x gmin=$gmin twindow=[format %g [expr {$window * 1e-3}]] \
                        tstepmax=[format %g [expr {$step * 1e-6}]]]]
            }
        }
    }
    set start [clock seconds]
    set results [util::pool [concat $calls $checks] $jobs [list apply {{start key status output} {
        puts [format "limits: window at %s, x = %s done after %.1f min%s" [lindex $key 0] [lindex $key 1] \
            [expr {([clock seconds] - $start) / 60.0}] [expr {$status eq "" ? "" : ", failed"}]]
    }} $start]]
    foreach {key -} $calls {
        lassign $key corner x window step out
        lassign [dict get $results $key] status output
        if {$status ne ""} {
            stop "signoff sim failed at $corner, x = $x in $out: [string range $output end-2000 end]"
        }
        keep_netlist $out
        foreach {dir -} [runs $out window [list $corner]] {
            set values [figures $dir]
            set row [list $corner [format %g [spice_number [deck_param $dir vdd]]] \
                [format %g [spice_number [deck_param $dir x]]] [format %g [spice_number [deck_param $dir gmin]]] \
                $window [format %g $step]]
            foreach name {settled_ua drift_pct rate_pct_per_ms} {
                lappend row [format %.5g [lindex [dict get $values $name] 0]]
            }
            # an extrapolated time is marked with a tilde
            foreach name {leave_1pct leave_db leave_band} {
                if {[dict exists $values ${name}_ms]} {
                    lappend row [format %.4g [dict get $values ${name}_ms]]
                } elseif {[dict exists $values ${name}_ms_extrapolated]} {
                    lappend row ~[format %.4g [dict get $values ${name}_ms_extrapolated]]
                } else {
                    lappend row none
                }
            }
            lappend row [format %.4g [lindex [dict get $values refresh_pct] 0]]
            lappend lines [join $row \t]
        }
    }
    set notes {}
    foreach {key -} $checks {
        lassign $key corner x window step out
        lassign [dict get $results $key] status output
        if {$status ne ""} {
            stop "signoff sim failed in the step check at $corner in $out: [string range $output end-2000 end]"
        }
        set fine [lindex [dict get [figures [lindex [runs $out window [list $corner]] 0]] drift_pct] 0]
        set coarse ""
        foreach line $lines {
            set fields [split $line \t]
            if {[lindex $fields 0] eq $corner && [lindex $fields 2] == 0.5 && [lindex $fields 3] == $least} {
                set coarse [lindex $fields 7]
            }
        }
        lappend notes [format "# step check %s: x = +0.5, gmin %s S, change at the end of the window %+.4f %% at the step of the table, %+.4f %% at %g us" \
            $corner $least $coarse $fine $step]
    }
    set lines [concat [provenance $command] $notes $lines]
    util::write_file [dict get $options -o] "[join $lines \n]\n"
    puts [join $lines \n]
    exit 0
}

# arrival: worst exponential error of each corner and supply at each delay
proc worst_errors {out corners} {
    set result [dict create]
    foreach {dir corner} [runs $out arrival $corners] {
        set errors [dict get [figures $dir] exp_err_db]
        set worst 0.0
        foreach value $errors {
            if {abs($value) > abs($worst)} {
                set worst $value
            }
        }
        set vdd [format %g [spice_number [deck_param $dir vdd]]]
        set delay [format %.4g [expr {1e9 * [spice_number [deck_param $dir tio]]}]]
        dict set result [list $corner $vdd $delay] $worst
    }
    return $result
}

set limit 0.75
set grid {100 200 400 600 800 1000}
set round 0
set out build/limits/arrival_[incr round]
set at [list vdd=[join $supplies ,] tio=[join [lmap delay $grid {format %g [expr {$delay * 1e-9}]}] ,]]
sim $config arrival $out $jobs $corners $at
keep_netlist $out
set errors [worst_errors $out $corners]

# the bracket of each case: the last delay of the grid that holds the row and the next
set brackets [dict create]
foreach corner $corners {
    foreach vdd $supplies {
        set vdd [format %g $vdd]
        set low ""
        set high ""
        foreach delay $grid {
            set key [list $corner $vdd $delay]
            if {![dict exists $errors $key]} {
                stop "no arrival run at $corner, $vdd V and $delay ns"
            }
            if {abs([dict get $errors $key]) <= $limit} {
                set low $delay
            } else {
                set high $delay
                break
            }
        }
        if {$low eq ""} {
            stop "the exponential leaves its row at $corner and $vdd V even with I_O [lindex $grid 0] ns after EN"
        }
        dict set brackets [list $corner $vdd] [list $low $high]
    }
}

# bisection to 25 ns, each case a signoff sim of its own, jobs of them at once
for {set step 0} {$step < 5} {incr step} {
    set calls {}
    set middles [dict create]
    dict for {case bracket} $brackets {
        lassign $bracket low high
        if {$high eq "" || $high - $low <= 25} continue
        set middle [expr {($low + $high) / 2}]
        dict set middles $case $middle
        lassign $case corner vdd
        set out build/limits/arrival_[incr round]
        lappend calls [list $case $out] [sim_command $config arrival $out 1 [list $corner] \
            [list vdd=$vdd tio=[format %g [expr {$middle * 1e-9}]]]]
    }
    if {![llength $calls]} break
    puts "limits: bisection step [expr {$step + 1}], [expr {[llength $calls] / 2}] runs"
    dict for {key result} [util::pool $calls $jobs] {
        lassign $key case out
        lassign $result status output
        if {$status ne ""} {
            stop "signoff sim failed for $case in $out: [string range $output end-2000 end]"
        }
        lassign $case corner vdd
        set errors [dict merge $errors [worst_errors $out [list $corner]]]
        set middle [dict get $middles $case]
        lassign [dict get $brackets $case] low high
        if {abs([dict get $errors [list $corner $vdd [format %.4g $middle]]]) <= $limit} {
            dict set brackets $case [list $middle $high]
        } else {
            dict set brackets $case [list $low $middle]
        }
    }
}

set lines [provenance $command]
lappend lines [join {corner vdd latest_ns error_db first_out_ns error_out_db error_100ns_db} \t]
dict for {case bracket} $brackets {
    lassign $case corner vdd
    lassign $bracket low high
    set row [list $corner $vdd $low [format %+.3f [dict get $errors [list $corner $vdd [format %.4g $low]]]]]
    if {$high eq ""} {
        lappend row none none
    } else {
        lappend row $high [format %+.3f [dict get $errors [list $corner $vdd [format %.4g $high]]]]
    }
    lappend row [format %+.3f [dict get $errors [list $corner $vdd 100]]]
    lappend lines [join $row \t]
}
util::write_file [dict get $options -o] "[join $lines \n]\n"
puts [join $lines \n]
