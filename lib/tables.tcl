# gm/ID and V_T tables: generation from ngspice sweeps and lookup

namespace eval tables {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable columns {w l vds vgs id_w gm_id gds_id vt vdsat cgg_w cgs_w cgd_w ic}
    variable logarithmic {id_w gds_id ic}
    variable params {id gm gds vth vdsat cgg cgs cgd}
    variable plan {}
    variable store
    array set store {}
    variable loaded {}
}

proc tables::fail {message} {
    return -code error -errorcode SAAEXPSIZER $message
}

# the plan is data, so it is read in an interpreter that can only set variables
proc tables::plan {} {
    variable plan
    variable root
    if {[dict size $plan]} {
        return $plan
    }
    set path [file join $root sim plan.tcl]
    set reader [interp create -safe]
    set status [catch {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        $reader eval $text
        foreach name {corners devices} {
            dict set plan $name [$reader eval [list set $name]]
        }
    } message]
    interp delete $reader
    if {$status} {
        set plan {}
        fail "table plan $path: $message"
    }
    return $plan
}

proc tables::devices {} {
    return [dict keys [dict get [plan] devices]]
}

proc tables::corners {} {
    return [dict keys [dict get [plan] corners]]
}

proc tables::device_plan {device} {
    set devices [dict get [plan] devices]
    if {![dict exists $devices $device]} {
        fail "unknown device '$device' (tables are made for [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $device]
}

proc tables::corner_plan {corner} {
    set corners [dict get [plan] corners]
    if {![dict exists $corners $corner]} {
        fail "unknown corner '$corner' (tables are made at [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $corner]
}

proc tables::key {value} {
    return [format %g $value]
}

# every unit that a sweep holds, as W and L in um
proc tables::units {device} {
    set spec [device_plan $device]
    set units {}
    foreach w [dict get $spec widths] {
        foreach l [dict get $spec lengths] {
            lappend units [list [key $w] [key $l]]
        }
    }
    return $units
}

proc tables::library {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

proc tables::thermal_voltage {corner} {
    lassign [corner_plan $corner] process temp
    return [expr {8.617333262e-5 * ($temp + 273.15)}]
}

proc tables::sign {device} {
    return [expr {[dict get [device_plan $device] polarity] eq "p" ? -1 : 1}]
}

proc tables::instance_vector {device index param} {
    return "@m.x$index.msky130_fd_pr__$device\[$param\]"
}

# the generated part of a sweep deck: library, units and the saved vectors
proc tables::deck {device corner library sweep} {
    variable params
    set spec [device_plan $device]
    lassign [corner_plan $corner] process temp
    set sign [sign $device]
    lassign [dict get $spec vgs] vgs_start vgs_stop vgs_step

    set lines [list "* $device at $corner, written by saaexpsizer tables from sim/plan.tcl"]
    lappend lines ".lib $library $process" ".temp $temp"
    lappend lines "vdrain d 0 0" "vgate g 0 0"
    set saves {}
    set index 0
    foreach unit [units $device] {
        incr index
        lassign $unit w l
        lappend lines "x$index d g 0 0 sky130_fd_pr__$device w=$w l=$l"
        foreach param $params {
            lappend saves [instance_vector $device $index $param]
        }
    }
    foreach vector $saves {
        lappend lines ".save $vector"
    }
    set vds_list [lmap value [dict get $spec vds] {expr {$sign * $value}}]
    lappend lines ".control" "set vdslist = ( $vds_list )"
    lappend lines "set vgssweep = \"[expr {$sign * $vgs_start}] [expr {$sign * $vgs_stop}] [expr {$sign * $vgs_step}]\""
    lappend lines ".endc" ".include $sweep" ".end"
    return "[join $lines \n]\n"
}

# one wrdata file: the header names the vectors, the rest are numbers
proc tables::read_sweep {path} {
    if {![file readable $path]} {
        fail "sweep output $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "v-sweep"} {
        fail "$path: no header line of vector names"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            fail "$path line $number: [llength $line] values under [llength $names] names"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                fail "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {![llength $rows]} {
        fail "$path: no data"
    }
    return [list $names $rows]
}

# slope factor from the largest gm/ID, then the specific current where the
# EKV form 2 / (1 + sqrt(1 + 4 IC)) of gm n U_T / I_D falls to IC = 1
proc tables::specific_current {vgs id gm ut} {
    set best 0
    set peak 0
    for {set i 0} {$i < [llength $id]} {incr i} {
        set current [lindex $id $i]
        if {$current <= 0} continue
        set ratio [expr {[lindex $gm $i] / $current}]
        if {$ratio > $best} {
            set best $ratio
            set peak $i
        }
    }
    if {$best <= 0} {
        fail "no positive gm/ID in the sweep"
    }
    set n [expr {1.0 / ($best * $ut)}]
    set target [expr {2.0 / (1.0 + sqrt(5.0))}]
    set previous {}
    for {set i $peak} {$i < [llength $id]} {incr i} {
        set current [lindex $id $i]
        set level [expr {[lindex $gm $i] * $n * $ut / $current}]
        if {$level <= $target && $previous ne ""} {
            lassign $previous level_before current_before
            set fraction [expr {($level_before - $target) / ($level_before - $level)}]
            set ispec [expr {exp(log($current_before) + $fraction * (log($current) - log($current_before)))}]
            return [list $n $ispec]
        }
        set previous [list $level $current]
    }
    fail "the sweep never reaches moderate inversion (gm n U_T / I_D stays above $target)"
}

# turn the wrdata files of one run into the table file
proc tables::convert {device corner rundir path} {
    variable columns
    set spec [device_plan $device]
    set sign [sign $device]
    set ut [thermal_voltage $corner]
    lassign [corner_plan $corner] process temp
    set units [units $device]
    set vds_list [dict get $spec vds]

    # per unit and V_DS: the sweep columns
    set sweeps [dict create]
    foreach vds $vds_list {
        set file [file join $rundir "sweep_[expr {$sign * $vds}].dat"]
        lassign [read_sweep $file] names rows
        set index 0
        foreach unit $units {
            incr index
            foreach param {id gm gds vth vdsat cgg cgs cgd} {
                set position [lsearch -exact $names [instance_vector $device $index $param]]
                if {$position < 0} {
                    fail "$file: no vector [instance_vector $device $index $param]"
                }
                dict set sweeps $unit $vds $param [lmap row $rows {lindex $row $position}]
            }
            dict set sweeps $unit $vds vgs [lmap row $rows {expr {$sign * [lindex $row 0]}}]
        }
    }

    # specific current of each unit from its sweep nearest 0.9 V
    set reference [lindex $vds_list 0]
    foreach vds $vds_list {
        if {abs($vds - 0.9) < abs($reference - 0.9)} {
            set reference $vds
        }
    }
    set header [list \
        "# gm/ID table of $device at $corner ($process, $temp C), written by saaexpsizer tables from sim/plan.tcl and sim/sweep.ctl" \
        "# magnitudes: V_GS, V_DS, I_D, V_T and V_DSAT count positive for both polarities" \
        "# V_T is the model's threshold at the bias point; ic = I_D / I_spec, with n and I_spec of each unit below at V_DS = $reference V"]
    set specific [dict create]
    foreach unit $units {
        lassign $unit w l
        set sweep [dict get $sweeps $unit $reference]
        set id [lmap value [dict get $sweep id] {expr {abs($value)}}]
        set gm [lmap value [dict get $sweep gm] {expr {abs($value)}}]
        if {[catch {specific_current [dict get $sweep vgs] $id $gm $ut} result]} {
            fail "$device at $corner, W = $w um, L = $l um: $result"
        }
        lassign $result n ispec
        dict set specific $unit $ispec
        lappend header [format "# unit w %s l %s n %.4f ispec %.6g" $w $l $n $ispec]
    }
    lappend header [join $columns \t]

    # ngspice reports I_D, gm and V_T of a PMOS as positive numbers, and
    # the transcapacitances cgs and cgd negative for both polarities
    set body {}
    foreach unit $units {
        lassign $unit w l
        set ispec [dict get $specific $unit]
        foreach vds $vds_list {
            set sweep [dict get $sweeps $unit $vds]
            foreach vgs [dict get $sweep vgs] id [dict get $sweep id] gm [dict get $sweep gm] \
                    gds [dict get $sweep gds] vth [dict get $sweep vth] vdsat [dict get $sweep vdsat] \
                    cgg [dict get $sweep cgg] cgs [dict get $sweep cgs] cgd [dict get $sweep cgd] {
                set id [expr {abs($id)}]
                if {$id <= 0} {
                    set id 1e-30
                }
                lappend body [format "%s\t%s\t%s\t%s\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g" \
                    $w $l [key $vds] [key [expr {round($vgs * 1e6) / 1e6}]] \
                    [expr {$id / $w}] [expr {abs($gm) / $id}] [expr {abs($gds) / $id}] \
                    $vth [expr {abs($vdsat)}] \
                    [expr {$cgg / $w}] [expr {-$cgs / $w}] [expr {-$cgd / $w}] \
                    [expr {$id / $ispec}]]
            }
        }
    }
    set temporary $path.part
    file mkdir [file dirname $path]
    set handle [open $temporary w]
    puts $handle [join $header \n]
    puts $handle [join $body \n]
    close $handle
    file rename -force $temporary $path
}

# one ngspice process for each device and corner, at most `jobs` at a time
proc tables::generate {devices corners jobs outdir} {
    variable root
    variable running
    variable finished
    foreach device $devices {
        device_plan $device
    }
    foreach corner $corners {
        corner_plan $corner
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "jobs must be a whole number of at least 1, got '$jobs'"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    # the continuous models of the combined library are the ones that
    # sign-off simulates with, so the tables take them too
    set library [library]
    if {![file readable $library]} {
        fail "no model library at $library"
    }
    if {[catch {exec sh -c {command -v ngspice}}]} {
        fail "ngspice is not on PATH"
    }
    set sweep [file join $root sim sweep.ctl]

    set queue {}
    foreach device $devices {
        foreach corner $corners {
            set rundir [file join $outdir run $device $corner]
            file delete -force $rundir
            file mkdir $rundir
            set handle [open [file join $rundir deck.sp] w]
            puts -nonewline $handle [deck $device $corner $library $sweep]
            close $handle
            lappend queue [list $device $corner $rundir]
        }
    }

    set start [clock milliseconds]
    set converter [list [info nameofexecutable] [file join $root lib tables.tcl]]
    set script {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1 || { echo "ngspice failed, see $1/ngspice.log"; exit 1; }; shift; exec "$@"}
    set commands {}
    foreach job $queue {
        lassign $job device corner rundir
        set path [file join $outdir $device $corner.tsv]
        lappend commands [list $device $corner] \
            [list sh -c $script sh $rundir {*}$converter convert $device $corner $rundir $path]
    }
    set results [util::pool $commands $jobs [list apply {{outdir key status output} {
        if {$status eq ""} {
            puts "wrote [file join $outdir [lindex $key 0] [lindex $key 1].tsv]"
        }
    }} $outdir]]
    set failures {}
    dict for {key result} $results {
        lassign $result status output
        if {$status ne ""} {
            lappend failures "[lindex $key 0] at [lindex $key 1]: [string trim $output]"
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {[llength $failures]} {
        fail "[llength $failures] of [llength $queue] table runs failed:\n  [join $failures "\n  "]"
    }
    return $seconds
}


# reading a table

proc tables::path {device corner dir} {
    device_plan $device
    corner_plan $corner
    return [file join $dir $device $corner.tsv]
}

proc tables::default_dir {} {
    variable root
    if {[info exists ::env(SAAEXPSIZER_TABLES)]} {
        return $::env(SAAEXPSIZER_TABLES)
    }
    return [file join $root build tables]
}

proc tables::load {device corner {dir ""}} {
    variable columns
    variable store
    variable loaded
    if {$dir eq ""} {
        set dir [default_dir]
    }
    set path [path $device $corner $dir]
    set name "$device,$corner"
    if {[dict exists $loaded $name] && [dict get $loaded $name path] eq $path} {
        return $name
    }
    if {![file readable $path]} {
        fail "no table $path; `saaexpsizer tables` (or `make tables`) makes it"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    array unset store "$name,*"
    set data [dict create]
    set units [dict create]
    set grid [dict create]
    set header_seen 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            if {[regexp {^# unit w (\S+) l (\S+) n (\S+) ispec (\S+)$} $line - w l n ispec]} {
                dict set units [list $w $l] [list $n $ispec]
            }
            continue
        }
        set fields [split $line \t]
        if {!$header_seen} {
            if {$fields ne $columns} {
                fail "$path line $number: the column line is not '[join $columns { }]'"
            }
            set header_seen 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            fail "$path line $number: garbled line, [llength $fields] fields for [llength $columns] columns"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                fail "$path line $number: garbled line, '$value' is not a number"
            }
        }
        lassign $fields w l vds vgs
        set slot "$w,$l,$vds"
        if {![dict exists $grid $slot]} {
            dict set grid $slot [list]
        }
        dict lappend grid $slot $vgs
        foreach column [lrange $columns 4 end] value [lrange $fields 4 end] {
            lappend store($name,$slot,$column) $value
        }
    }
    if {!$header_seen || ![dict size $grid]} {
        fail "$path: no table rows"
    }

    # the grid must be complete and regular, or interpolation is wrong
    set widths {}
    set lengths [dict create]
    set vds_values [dict create]
    dict for {slot vgs} $grid {
        lassign [split $slot ,] w l vds
        if {$w ni $widths} { lappend widths $w }
        if {![dict exists $lengths $w] || $l ni [dict get $lengths $w]} { dict lappend lengths $w $l }
        if {![dict exists $vds_values "$w,$l"] || $vds ni [dict get $vds_values "$w,$l"]} { dict lappend vds_values "$w,$l" $vds }
    }
    set first_vgs [dict get $grid [lindex [dict keys $grid] 0]]
    set first_vds [dict get $vds_values [lindex [dict keys $vds_values] 0]]
    dict for {slot vgs} $grid {
        if {$vgs ne $first_vgs} {
            fail "$path: the V_GS sweep at W,L,V_DS = $slot differs from the first one"
        }
    }
    dict for {unit vds} $vds_values {
        if {$vds ne $first_vds} {
            fail "$path: the V_DS list of W,L = $unit differs from the first one"
        }
    }
    set step [expr {([lindex $first_vgs end] - [lindex $first_vgs 0]) / ([llength $first_vgs] - 1)}]
    for {set i 1} {$i < [llength $first_vgs]} {incr i} {
        if {abs([lindex $first_vgs $i] - [lindex $first_vgs 0] - $i * $step) > 1e-6} {
            fail "$path: the V_GS grid is not evenly spaced"
        }
    }
    dict set loaded $name [dict create path $path widths [lsort -real $widths] \
        lengths [dict map {w ls} $lengths {lsort -real $ls}] vds [lsort -real $first_vds] \
        vgs $first_vgs vgs_step $step units $units]
    return $name
}

proc tables::describe {device corner {dir ""}} {
    variable loaded
    set name [load $device $corner $dir]
    return [dict get $loaded $name]
}

# monotone cubic (Fritsch and Carlson) through the points around x
proc tables::pchip {xs ys x} {
    set count [llength $xs]
    set upper 1
    while {$upper < $count - 1 && [lindex $xs $upper] < $x} {
        incr upper
    }
    set lower [expr {$upper - 1}]
    set x0 [lindex $xs $lower]
    set x1 [lindex $xs $upper]
    set y0 [lindex $ys $lower]
    set y1 [lindex $ys $upper]
    set h [expr {$x1 - $x0}]
    set secant [expr {($y1 - $y0) / $h}]
    set slopes {}
    foreach point [list $lower $upper] {
        set left [expr {$point - 1}]
        set right [expr {$point + 1}]
        if {$left < 0 || $right >= $count} {
            lappend slopes $secant
            continue
        }
        set h_left [expr {[lindex $xs $point] - [lindex $xs $left]}]
        set h_right [expr {[lindex $xs $right] - [lindex $xs $point]}]
        set d_left [expr {([lindex $ys $point] - [lindex $ys $left]) / $h_left}]
        set d_right [expr {([lindex $ys $right] - [lindex $ys $point]) / $h_right}]
        if {$d_left * $d_right <= 0} {
            lappend slopes 0.0
        } else {
            set w1 [expr {2 * $h_right + $h_left}]
            set w2 [expr {$h_right + 2 * $h_left}]
            lappend slopes [expr {($w1 + $w2) / ($w1 / $d_left + $w2 / $d_right)}]
        }
    }
    lassign $slopes m0 m1
    set t [expr {($x - $x0) / $h}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {(2 * $t3 - 3 * $t2 + 1) * $y0 + ($t3 - 2 * $t2 + $t) * $h * $m0 \
        + (-2 * $t3 + 3 * $t2) * $y1 + ($t3 - $t2) * $h * $m1}]
}

proc tables::transform {column values} {
    variable logarithmic
    if {$column in $logarithmic} {
        return [lmap value $values {expr {log(max($value, 1e-30))}}]
    }
    return $values
}

proc tables::untransform {column value} {
    variable logarithmic
    if {$column in $logarithmic} {
        return [expr {exp($value)}]
    }
    return $value
}

# the points of a sorted grid around x: up to two on each side
proc tables::window {grid x} {
    set count [llength $grid]
    set upper 1
    while {$upper < $count - 1 && [lindex $grid $upper] < $x} {
        incr upper
    }
    set first [expr {max(0, $upper - 2)}]
    set last [expr {min($count - 1, $upper + 1)}]
    return [lrange $grid $first $last]
}

proc tables::check_range {what value grid unit device} {
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        fail "$what = $value $unit lies outside the $device table ($low to $high $unit); the table is never extrapolated"
    }
}

proc tables::check_point {device corner w l vds vgs table} {
    set widths [dict get $table widths]
    if {[lsearch -exact $widths [key $w]] < 0} {
        fail "W = $w um is not a unit width of the $device tables ([join $widths {, }] um); a table is never scaled to another W"
    }
    set w [key $w]
    set lengths [dict get [dict get $table lengths] $w]
    check_range L $l $lengths um $device
    check_range V_DS $vds [dict get $table vds] V $device
    if {$vgs ne ""} {
        set vgs_grid [dict get $table vgs]
        check_range V_GS $vgs [list [lindex $vgs_grid 0] [lindex $vgs_grid end]] V $device
    }
}

# interpolated columns at one point; L is taken linearly in log L, the
# currents and conductance ratios in log scale
proc tables::at {device corner w l vds vgs {dir ""}} {
    variable columns
    set table [describe $device $corner $dir]
    check_point $device $corner $w $l $vds $vgs $table
    set w [key $w]
    set lengths [dict get [dict get $table lengths] $w]
    set result [dict create]
    foreach column [lrange $columns 4 end] {
        dict set result $column [at_column $device $corner $table $w $lengths $l $vds $vgs $column]
    }
    return $result
}

# I_D/W alone, for solvers that call it many times
proc tables::current {device corner w l vds vgs {dir ""}} {
    set table [describe $device $corner $dir]
    check_point $device $corner $w $l $vds $vgs $table
    set w [key $w]
    return [at_column $device $corner $table $w [dict get [dict get $table lengths] $w] $l $vds $vgs id_w]
}

proc tables::at_column {device corner table w lengths l vds vgs column} {
    variable store
    set name "$device,$corner"
    set vgs_grid [dict get $table vgs]
    set vgs_first [lindex $vgs_grid 0]
    set step [dict get $table vgs_step]
    set count [llength $vgs_grid]
    set position [expr {int(floor(($vgs - $vgs_first) / $step))}]
    set first [expr {max(0, min($count - 4, $position - 1))}]
    set vgs_window [lrange $vgs_grid $first [expr {$first + 3}]]

    # bracketing lengths
    set exact [lsearch -exact $lengths [key $l]]
    if {$exact >= 0} {
        set l_points [list [key $l]]
    } else {
        set upper 1
        while {[lindex $lengths $upper] < $l} { incr upper }
        set l_points [lrange $lengths [expr {$upper - 1}] $upper]
    }

    set along_l {}
    foreach length $l_points {
        set vds_window [window [dict get $table vds] $vds]
        set along_vds {}
        foreach drain $vds_window {
            set values [lrange $store($name,$w,$length,$drain,$column) $first [expr {$first + 3}]]
            lappend along_vds [pchip $vgs_window [transform $column $values] $vgs]
        }
        if {[llength $vds_window] == 1} {
            lappend along_l [lindex $along_vds 0]
        } else {
            lappend along_l [pchip $vds_window $along_vds $vds]
        }
    }
    if {[llength $l_points] == 1} {
        return [untransform $column [lindex $along_l 0]]
    }
    lassign $l_points l0 l1
    lassign $along_l y0 y1
    set fraction [expr {(log($l) - log($l0)) / (log($l1) - log($l0))}]
    return [untransform $column [expr {$y0 + $fraction * ($y1 - $y0)}]]
}

# V_GS at which the unit carries id_w (A/um) at the given V_DS and L
proc tables::vgs_for {device corner w l vds id_w {dir ""}} {
    set table [describe $device $corner $dir]
    check_point $device $corner $w $l $vds "" $table
    if {![string is double -strict $id_w] || $id_w <= 0} {
        fail "I_D/W must be a positive number, got '$id_w'"
    }
    set vgs_grid [dict get $table vgs]
    set low [lindex $vgs_grid 0]
    set high [lindex $vgs_grid end]
    set current_low [dict get [at $device $corner $w $l $vds $low $dir] id_w]
    set current_high [dict get [at $device $corner $w $l $vds $high $dir] id_w]
    if {$id_w < $current_low || $id_w > $current_high} {
        fail [format "I_D/W = %.4g A/um at V_DS = %s V, L = %s um lies outside the %s table at %s (%.4g to %.4g A/um); the table is never extrapolated" \
            $id_w $vds $l $device $corner $current_low $current_high]
    }
    set target [expr {log($id_w)}]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set middle [expr {($low + $high) / 2.0}]
        set current [dict get [at $device $corner $w $l $vds $middle $dir] id_w]
        if {log($current) < $target} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high - $low < 1e-7} break
    }
    return [expr {($low + $high) / 2.0}]
}

proc tables::gmid_for {device corner w l vds id_w {dir ""}} {
    set vgs [vgs_for $device $corner $w $l $vds $id_w $dir]
    return [dict get [at $device $corner $w $l $vds $vgs $dir] gm_id]
}

# slope factor and specific current of a unit on a table's L grid
proc tables::specific {device corner w l {dir ""}} {
    set table [describe $device $corner $dir]
    set unit [list [key $w] [key $l]]
    if {![dict exists $table units $unit]} {
        fail "no unit W = $w um, L = $l um in the $device table at $corner"
    }
    return [dict get $table units $unit]
}

# a table run converts its own sweeps, so that conversion runs in parallel
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] ne "convert" || [llength $argv] != 5} {
        puts stderr "usage: tables.tcl convert DEVICE CORNER RUNDIR TABLE"
        exit 2
    }
    lassign $argv - device corner rundir path
    if {[catch {tables::convert $device $corner $rundir $path} message]} {
        puts stderr $message
        exit 1
    }
    file delete {*}[glob -nocomplain -directory $rundir sweep_*.dat]
}
