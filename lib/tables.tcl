# gm/ID and V_T tables: generation from ngspice sweeps, the compact store and lookup

namespace eval tables {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable columns {w l vsb vds vgs id_w gm_id gds_id vt vdsat cgg_w cgs_w cgd_w ic}
    variable quantities {id_w gm_id gds_id vt vdsat cgg_w cgs_w cgd_w ic}
    variable logarithmic {id_w gds_id ic}
    variable params {id gm gds vth vdsat cgg cgs cgd}
    variable plan {}
    variable blocks
    array set blocks {}
    variable contexts
    array set contexts {}
    variable loaded {}
    variable magic "saaexpsizer table store 1"
    # the store holds single precision, which keeps the six digits of the text
    variable store_tolerance 3e-7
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

# bulk biases of one unit in magnitude, zero first
proc tables::planes {device unit} {
    set spec [device_plan $device]
    if {![dict exists $spec body]} {
        return {0}
    }
    set body [lmap entry [dict get $spec body] {lmap value $entry {key $value}}]
    if {$unit ni $body} {
        return {0}
    }
    return [lmap value [dict get $spec vsb] {key $value}]
}

proc tables::body_units {device} {
    set result {}
    foreach unit [units $device] {
        if {[llength [planes $device $unit]] > 1} {
            lappend result $unit
        }
    }
    return $result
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

# the voltages of a sweep as the deck writes them, so that the file names
# of ngspice's output are known
proc tables::drain_tokens {device} {
    set sign [sign $device]
    return [lmap value [dict get [device_plan $device] vds] {expr {$sign * $value}}]
}

proc tables::bulk_tokens {device planes} {
    set sign [sign $device]
    return [lmap value $planes {expr {$value == 0 ? 0 : -$sign * $value}}]
}

# the generated part of a sweep deck: library, units and the saved vectors;
# the bulk of every unit sits on vbulk, below the source of an NMOS
proc tables::deck {device corner library sweep units planes} {
    variable params
    set spec [device_plan $device]
    lassign [corner_plan $corner] process temp
    set sign [sign $device]
    lassign [dict get $spec vgs] vgs_start vgs_stop vgs_step

    set lines [list "* $device at $corner, written by saaexpsizer tables from sim/plan.tcl"]
    lappend lines ".lib $library $process" ".temp $temp"
    lappend lines "vdrain d 0 0" "vgate g 0 0" "vbulk b 0 0"
    set saves {}
    set index 0
    foreach unit $units {
        incr index
        lassign $unit w l
        lappend lines "x$index d g 0 b sky130_fd_pr__$device w=$w l=$l"
        foreach param $params {
            lappend saves [instance_vector $device $index $param]
        }
    }
    foreach vector $saves {
        lappend lines ".save $vector"
    }
    lappend lines ".control" "set vsblist = ( [bulk_tokens $device $planes] )"
    lappend lines "set vdslist = ( [drain_tokens $device] )"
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
    # the search starts at the least current, because below it the drain
    # leakage of a deeply off gate rises again with a slope of its own
    set start 0
    for {set i 1} {$i < [llength $id]} {incr i} {
        set current [lindex $id $i]
        if {$current > 0 && ([lindex $id $start] <= 0 || $current < [lindex $id $start])} {
            set start $i
        }
    }
    set best 0
    set peak 0
    for {set i $start} {$i < [llength $id]} {incr i} {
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

# the columns of every unit of a run folder, each sweep file read once
proc tables::read_run_sweeps {device rundir units planes sweeps} {
    variable params
    set sign [sign $device]
    foreach plane $planes token [bulk_tokens $device $planes] {
        foreach vds [dict get [device_plan $device] vds] drain [drain_tokens $device] {
            set file [file join $rundir "sweep_${token}_$drain.dat"]
            lassign [read_sweep $file] names rows
            set vgs [lmap row $rows {expr {$sign * [lindex $row 0]}}]
            set index 0
            foreach unit $units {
                incr index
                foreach param $params {
                    set position [lsearch -exact $names [instance_vector $device $index $param]]
                    if {$position < 0} {
                        fail "$file: no vector [instance_vector $device $index $param]"
                    }
                    dict set sweeps $unit $plane $vds $param [lmap row $rows {lindex $row $position}]
                }
                dict set sweeps $unit $plane $vds vgs $vgs
            }
        }
    }
    return $sweeps
}

# turn the wrdata files of one run into the table file and its store
proc tables::convert {device corner rundir path} {
    variable columns
    set spec [device_plan $device]
    set ut [thermal_voltage $corner]
    lassign [corner_plan $corner] process temp
    set units [units $device]
    set vds_list [dict get $spec vds]

    # every unit at zero bulk bias from the main run, the body units at the
    # other biases from the run in body/
    set sweeps [read_run_sweeps $device $rundir $units {0} [dict create]]
    set body_units [body_units $device]
    if {[llength $body_units]} {
        set sweeps [read_run_sweeps $device [file join $rundir body] $body_units \
            [lrange [planes $device [lindex $body_units 0]] 1 end] $sweeps]
    }

    # specific current of each unit from its sweep nearest 0.9 V, zero bias
    set reference [lindex $vds_list 0]
    foreach vds $vds_list {
        if {abs($vds - 0.9) < abs($reference - 0.9)} {
            set reference $vds
        }
    }
    set header [list \
        "# gm/ID table of $device at $corner ($process, $temp C), written by saaexpsizer tables from sim/plan.tcl and sim/sweep.ctl" \
        "# magnitudes: V_GS, V_DS, V_SB (V_BS of a PMOS), I_D, V_T and V_DSAT count positive for both polarities" \
        "# V_T is the model's threshold at the bias point; ic = I_D / I_spec, with n and I_spec of each unit below at V_DS = $reference V and V_SB = 0"]
    set specific [dict create]
    foreach unit $units {
        lassign $unit w l
        set sweep [dict get $sweeps $unit 0 $reference]
        set id [lmap value [dict get $sweep id] {expr {abs($value)}}]
        set gm [lmap value [dict get $sweep gm] {expr {abs($value)}}]
        if {[catch {specific_current [dict get $sweep vgs] $id $gm $ut} result]} {
            fail "$device at $corner, W = $w um, L = $l um: $result"
        }
        lassign $result n ispec
        dict set specific $unit $ispec
        lappend header [format "# unit w %s l %s n %.4f ispec %.6g vsb %s" $w $l $n $ispec \
            [join [planes $device $unit] ,]]
    }
    lappend header [join $columns \t]

    # ngspice reports I_D, gm and V_T of a PMOS as positive numbers, and
    # the transcapacitances cgs and cgd negative for both polarities
    set body {}
    foreach unit $units {
        lassign $unit w l
        set ispec [dict get $specific $unit]
        foreach plane [planes $device $unit] {
            foreach vds $vds_list {
                set sweep [dict get $sweeps $unit $plane $vds]
                foreach vgs [dict get $sweep vgs] id [dict get $sweep id] gm [dict get $sweep gm] \
                        gds [dict get $sweep gds] vth [dict get $sweep vth] vdsat [dict get $sweep vdsat] \
                        cgg [dict get $sweep cgg] cgs [dict get $sweep cgs] cgd [dict get $sweep cgd] {
                    set id [expr {abs($id)}]
                    if {$id <= 0} {
                        set id 1e-30
                    }
                    lappend body [format "%s\t%s\t%s\t%s\t%s\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g" \
                        $w $l $plane [key $vds] [key [expr {round($vgs * 1e6) / 1e6}]] \
                        [expr {$id / $w}] [expr {abs($gm) / $id}] [expr {abs($gds) / $id}] \
                        $vth [expr {abs($vdsat)}] \
                        [expr {$cgg / $w}] [expr {-$cgs / $w}] [expr {-$cgd / $w}] \
                        [expr {$id / $ispec}]]
                }
            }
        }
    }
    set sweeps {}
    set temporary $path.part
    file mkdir [file dirname $path]
    set handle [open $temporary w]
    puts $handle [join $header \n]
    puts $handle [join $body \n]
    close $handle
    set body {}
    file rename -force $temporary $path
    write_store $path [store_path $path] $device $corner
}

# one ngspice process for each device and corner, at most `jobs` at a time;
# a device with body units runs a second deck of those units alone
proc tables::generate {devices corners jobs outdir} {
    variable root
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
            util::write_file [file join $rundir deck.sp] [deck $device $corner $library $sweep [units $device] {0}]
            set body_units [body_units $device]
            if {[llength $body_units]} {
                file mkdir [file join $rundir body]
                set planes [lrange [planes $device [lindex $body_units 0]] 1 end]
                util::write_file [file join $rundir body deck.sp] [deck $device $corner $library $sweep $body_units $planes]
            }
            lappend queue [list $device $corner $rundir]
        }
    }

    set start [clock milliseconds]
    set converter [list [info nameofexecutable] [file join $root lib tables.tcl]]
    set script {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1 || { echo "ngspice failed, see $1/ngspice.log"; exit 1; }
        if [ -f body/deck.sp ]; then (cd body && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1) || { echo "ngspice failed, see $1/body/ngspice.log"; exit 1; }; fi
        shift; exec "$@"}
    set commands {}
    foreach job $queue {
        lassign $job device corner rundir
        set path [file join $outdir $device $corner.tsv]
        lappend commands [list $device $corner] \
            [list sh -c $script sh $rundir {*}$converter convert $device $corner $rundir $path]
    }
    set results [util::pool $commands $jobs [list apply {{outdir key status output} {
        if {$status eq ""} {
            puts "wrote [file join $outdir [lindex $key 0] [lindex $key 1]].tsv and its store"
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

proc tables::store_path {path} {
    return "[file rootname $path].store"
}

proc tables::default_dir {} {
    variable root
    if {[info exists ::env(SAAEXPSIZER_TABLES)]} {
        return $::env(SAAEXPSIZER_TABLES)
    }
    return [file join $root build tables]
}

# the text table in full: its units, and every sweep of V_GS as one list
# for each column, keyed by W, L, V_SB and V_DS
proc tables::read_text {path} {
    variable columns
    if {![file readable $path]} {
        fail "no table $path; `saaexpsizer tables` (or `make tables`) makes it"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set units [dict create]
    set header_seen 0
    set number 0
    set values [lrange $columns 5 end]
    set slots {}
    foreach line [split $text \n] {
        incr number
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            if {[string match "# unit *" $line]} {
                if {![regexp {^# unit w (\S+) l (\S+) n (\S+) ispec (\S+) vsb (\S+)$} $line - w l n ispec axis]} {
                    fail "$path line $number: garbled unit line"
                }
                dict set units [list $w $l] [list $n $ispec [split $axis ,]]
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
        set slot [lrange $fields 0 3]
        if {![info exists data($slot,vgs)]} {
            lappend slots $slot
        }
        lappend data($slot,vgs) [lindex $fields 4]
        foreach column $values value [lrange $fields 5 end] {
            lappend data($slot,$column) $value
        }
    }
    if {!$header_seen || ![llength $slots]} {
        fail "$path: no table rows"
    }
    set sweeps [dict create]
    foreach slot $slots {
        set sweep [dict create vgs $data($slot,vgs)]
        foreach column $values {
            dict set sweep $column $data($slot,$column)
        }
        dict set sweeps $slot $sweep
    }
    unset data

    # the grid must be complete and regular, or interpolation is wrong
    set first_vgs [dict get [lindex [dict values $sweeps] 0] vgs]
    set vds_of [dict create]
    set planes_of [dict create]
    dict for {slot sweep} $sweeps {
        lassign $slot w l vsb vds
        if {[dict get $sweep vgs] ne $first_vgs} {
            fail "$path: the V_GS sweep at W, L, V_SB, V_DS = [join $slot {, }] differs from the first one"
        }
        if {![dict exists $units [list $w $l]]} {
            fail "$path: rows of W = $w um, L = $l um have no unit line"
        }
        set unit [list $w $l]
        if {![dict exists $planes_of $unit] || [lindex [dict get $planes_of $unit] end] ne $vsb} {
            dict lappend planes_of $unit $vsb
        }
        if {![dict exists $vds_of $unit,$vsb] || $vds ni [dict get $vds_of $unit,$vsb]} {
            dict lappend vds_of $unit,$vsb $vds
        }
    }
    set first_vds [lindex [dict values $vds_of] 0]
    dict for {key list} $vds_of {
        if {$list ne $first_vds} {
            fail "$path: the V_DS list at W, L, V_SB = [join [concat {*}[split $key ,]] {, }] differs from the first one"
        }
    }
    dict for {unit entry} $units {
        set axis [lindex $entry 2]
        if {![dict exists $planes_of $unit] || [dict get $planes_of $unit] ne $axis} {
            fail "$path: the rows of W = [lindex $unit 0] um, L = [lindex $unit 1] um do not hold V_SB = [join $axis {, }] V as its unit line says"
        }
        if {[lindex $axis 0] != 0} {
            fail "$path: the V_SB axis of W = [lindex $unit 0] um, L = [lindex $unit 1] um does not start at 0"
        }
    }
    set step [expr {([lindex $first_vgs end] - [lindex $first_vgs 0]) / ([llength $first_vgs] - 1)}]
    for {set i 1} {$i < [llength $first_vgs]} {incr i} {
        if {abs([lindex $first_vgs $i] - [lindex $first_vgs 0] - $i * $step) > 1e-6} {
            fail "$path: the V_GS grid is not evenly spaced"
        }
    }
    return [dict create units $units sweeps $sweeps vgs $first_vgs vds $first_vds]
}

proc tables::checksum {path} {
    set handle [open $path rb]
    set crc 0
    while {![eof $handle]} {
        set chunk [read $handle 4194304]
        if {[string length $chunk]} {
            set crc [zlib crc32 $chunk $crc]
        }
    }
    close $handle
    return $crc
}

# the store: a header of text lines up to `data`, then each unit as one
# block of single-precision numbers, V_SB outermost, then V_DS, the
# column and V_GS
proc tables::write_store {path store device corner} {
    variable magic
    variable quantities
    set table [read_text $path]
    set header [list $magic "device $device" "corner $corner" \
        "text [file tail $path] size [file size $path] crc [checksum $path]" \
        "columns $quantities" "vgs [dict get $table vgs]" "vds [dict get $table vds]"]
    set data {}
    set offset 0
    dict for {unit entry} [dict get $table units] {
        lassign $unit w l
        lassign $entry n ispec axis
        set block {}
        foreach vsb $axis {
            foreach vds [dict get $table vds] {
                set sweep [dict get $table sweeps [list $w $l $vsb $vds]]
                foreach column $quantities {
                    append block [binary format r* [dict get $sweep $column]]
                }
            }
        }
        lappend header "unit $w $l n $n ispec $ispec vsb [join $axis ,] offset $offset bytes [string length $block] crc [zlib crc32 $block]"
        lappend data $block
        incr offset [string length $block]
    }
    lappend header data
    set temporary $store.part
    set handle [open $temporary wb]
    puts -nonewline $handle "[join $header \n]\n"
    foreach block $data {
        puts -nonewline $handle $block
    }
    close $handle
    file rename -force $temporary $store
    verify_store $path $store $device $corner $table
}

# every number of the store read back through the loader against the text
proc tables::verify_store {path store device corner {table ""}} {
    variable quantities
    variable store_tolerance
    variable loaded
    if {$table eq ""} {
        set table [read_text $path]
    }
    set name [open_store $device $corner $store $path]
    set info [dict get $loaded $name]
    if {[dict get $info vgs] != [dict get $table vgs] || [dict get $info vds] != [dict get $table vds]} {
        fail "$store: its V_GS or V_DS grid differs from $path"
    }
    if {[lsort [dict keys [dict get $info axes]]] ne [lsort [dict keys [dict get $table units]]]} {
        fail "$store: its units differ from those of $path"
    }
    dict for {unit entry} [dict get $table units] {
        lassign $unit w l
        lassign $entry n ispec axis
        if {[dict get $info axes $unit] ne $axis} {
            fail "$store: the V_SB axis of W = $w um, L = $l um differs from $path"
        }
        if {[dict get $info units $unit] ne [list $n $ispec]} {
            fail "$store: n or I_spec of W = $w um, L = $l um differs from $path"
        }
        set block [block $name $unit]
        binary scan $block r* numbers
        set position 0
        foreach vsb $axis {
            foreach vds [dict get $table vds] {
                set sweep [dict get $table sweeps [list $w $l $vsb $vds]]
                foreach column $quantities {
                    foreach expected [dict get $sweep $column] {
                        set value [lindex $numbers $position]
                        incr position
                        if {abs($value - $expected) > $store_tolerance * abs($expected) + 1e-36} {
                            fail "$store differs from $path: $column at W = $w um, L = $l um, V_SB = $vsb V, V_DS = $vds V reads $value against $expected"
                        }
                    }
                }
            }
        }
        if {$position != [llength $numbers]} {
            fail "$store: the block of W = $w um, L = $l um holds [llength $numbers] numbers, the text $position"
        }
    }
    forget $name
}

proc tables::forget {name} {
    variable blocks
    variable contexts
    variable loaded
    array unset blocks "$name,*"
    array unset contexts "$name,*"
    dict unset loaded $name
}

# the header of a store, after its text has been checked to be the one it
# was written from; the blocks are read as lookups need them
proc tables::open_store {device corner store text} {
    variable magic
    variable loaded
    variable quantities
    set name "$device,$corner"
    if {[dict exists $loaded $name]} {
        forget $name
    }
    if {![file readable $text]} {
        fail "no table $text; `saaexpsizer tables` (or `make tables`) makes it"
    }
    if {![file readable $store]} {
        fail "no store $store beside its table; `saaexpsizer tables` (or `make tables`) writes it"
    }
    set handle [open $store rb]
    set lines {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {$line eq "data"} break
        lappend lines $line
        if {$number > 100000} break
    }
    set start [tell $handle]
    set size [file size $store]
    close $handle
    if {$line ne "data"} {
        fail "$store: no data line, the store is truncated or garbled"
    }
    if {[lindex $lines 0] ne $magic} {
        fail "$store: not a table store of this version (first line '[lindex $lines 0]')"
    }
    set info [dict create store $store text $text start $start units {} axes {} offsets {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [split $line " "]
        switch -- [lindex $words 0] {
            device - corner {
                if {[llength $words] != 2} { fail "$store line $number: garbled" }
                dict set info [lindex $words 0] [lindex $words 1]
            }
            text {
                if {![regexp {^text (\S+) size (\d+) crc (\d+)$} $line - file bytes crc]} {
                    fail "$store line $number: garbled"
                }
                dict set info text_size $bytes
                dict set info text_crc $crc
            }
            columns {
                if {[lrange $words 1 end] ne $quantities} {
                    fail "$store line $number: the columns are not '$quantities'"
                }
            }
            vgs - vds {
                set list [lrange $words 1 end]
                if {![llength $list]} { fail "$store line $number: garbled" }
                foreach value $list {
                    if {![string is double -strict $value]} { fail "$store line $number: '$value' is not a number" }
                }
                dict set info [lindex $words 0] $list
            }
            unit {
                if {![regexp {^unit (\S+) (\S+) n (\S+) ispec (\S+) vsb (\S+) offset (\d+) bytes (\d+) crc (\d+)$} \
                        $line - w l n ispec axis offset bytes crc]} {
                    fail "$store line $number: garbled unit line"
                }
                dict set info units [list $w $l] [list $n $ispec]
                dict set info axes [list $w $l] [split $axis ,]
                dict set info offsets [list $w $l] [list $offset $bytes $crc]
                if {$start + $offset + $bytes > $size} {
                    fail "$store: the block of W = $w um, L = $l um runs past the end, the store is truncated"
                }
            }
            default {
                fail "$store line $number: garbled"
            }
        }
    }
    foreach key {device corner text_size vgs vds} {
        if {![dict exists $info $key]} {
            fail "$store: no [lindex [split $key _] 0] line"
        }
    }
    if {[dict get $info device] ne $device || [dict get $info corner] ne $corner} {
        fail "$store holds [dict get $info device] at [dict get $info corner], not $device at $corner"
    }
    if {![dict size [dict get $info units]]} {
        fail "$store: no units"
    }
    if {[file size $text] != [dict get $info text_size] || [checksum $text] != [dict get $info text_crc]} {
        fail "$store was not written from $text as it stands; `saaexpsizer tables` writes both again"
    }

    # the grid of widths and lengths, and the V_GS step
    set widths {}
    set lengths [dict create]
    foreach unit [dict keys [dict get $info units]] {
        lassign $unit w l
        if {$w ni $widths} { lappend widths $w }
        dict lappend lengths $w $l
    }
    set vgs [dict get $info vgs]
    set step [expr {([lindex $vgs end] - [lindex $vgs 0]) / ([llength $vgs] - 1)}]
    dict set info widths [lsort -real $widths]
    dict set info lengths [dict map {w ls} $lengths {lsort -real $ls}]
    dict set info vds [lsort -real [dict get $info vds]]
    dict set info vgs_step $step
    dict set loaded $name $info
    return $name
}

# one unit's numbers, read from the store on first use
proc tables::block {name unit} {
    variable blocks
    variable loaded
    if {[info exists blocks($name,$unit)]} {
        return $blocks($name,$unit)
    }
    set info [dict get $loaded $name]
    if {![dict exists $info offsets $unit]} {
        fail "no unit W = [lindex $unit 0] um, L = [lindex $unit 1] um in [dict get $info store]"
    }
    lassign [dict get $info offsets $unit] offset bytes crc
    set handle [open [dict get $info store] rb]
    seek $handle [expr {[dict get $info start] + $offset}]
    set block [read $handle $bytes]
    close $handle
    if {[string length $block] != $bytes || [zlib crc32 $block] != $crc} {
        fail "[dict get $info store]: the block of W = [lindex $unit 0] um, L = [lindex $unit 1] um is damaged"
    }
    set blocks($name,$unit) $block
    return $block
}

proc tables::load {device corner {dir ""}} {
    variable loaded
    if {$dir eq ""} {
        set dir [default_dir]
    }
    set path [path $device $corner $dir]
    set name "$device,$corner"
    if {[dict exists $loaded $name] && [dict get $loaded $name text] eq $path} {
        return $name
    }
    return [open_store $device $corner [store_path $path] $path]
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

proc tables::check_range {what value grid unit device {where ""}} {
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        fail "$what = $value $unit lies outside the $device table$where ($low to $high $unit); the table is never extrapolated"
    }
}

# the lengths that a lookup at L reads: L itself, or the two around it
proc tables::bracket {lengths l} {
    set exact [lsearch -exact $lengths [key $l]]
    if {$exact >= 0} {
        return [list [key $l]]
    }
    set upper 1
    while {$upper < [llength $lengths] - 1 && [lindex $lengths $upper] < $l} { incr upper }
    return [lrange $lengths [expr {$upper - 1}] $upper]
}

# interpolated columns at one point; L is taken linearly in log L, the
# currents and conductance ratios in log scale
proc tables::at {device corner w l vds vgs {dir ""} {vsb 0}} {
    variable quantities
    set context [context $device $corner $w $l $dir]
    check_bias $context $vds $vgs $vsb
    set result [dict create]
    foreach column $quantities {
        dict set result $column [interpolate $context $vds $vgs $vsb $column]
    }
    return $result
}

proc tables::body_at {device corner w l vds vgs vsb {dir ""}} {
    return [at $device $corner $w $l $vds $vgs $dir $vsb]
}

# I_D/W alone, for solvers that call it many times
proc tables::current {device corner w l vds vgs {dir ""} {vsb 0}} {
    set context [context $device $corner $w $l $dir]
    check_bias $context $vds $vgs $vsb
    return [interpolate $context $vds $vgs $vsb id_w]
}

proc tables::body_current {device corner w l vds vgs vsb {dir ""}} {
    return [current $device $corner $w $l $vds $vgs $dir $vsb]
}

# what a lookup of one unit needs that does not depend on the bias: the
# grids, the lengths around L with their blocks and V_SB axes, and the
# weight of the longer one
proc tables::context {device corner w l dir} {
    variable contexts
    variable loaded
    set key "$device,$corner,$w,$l,$dir"
    if {[info exists contexts($key)]} {
        return $contexts($key)
    }
    set name [load $device $corner $dir]
    set table [dict get $loaded $name]
    set widths [dict get $table widths]
    if {[lsearch -exact $widths [key $w]] < 0} {
        fail "W = $w um is not a unit width of the $device tables ([join $widths {, }] um); a table is never scaled to another W"
    }
    set lengths [dict get $table lengths [key $w]]
    check_range L $l $lengths um $device
    set l_points [bracket $lengths $l]
    set fraction 0.0
    if {[llength $l_points] == 2} {
        lassign $l_points l0 l1
        set fraction [expr {(log($l) - log($l0)) / (log($l1) - log($l0))}]
    }
    set units {}
    set vsb_high Inf
    foreach length $l_points {
        set unit [list [key $w] $length]
        set axis [dict get $table axes $unit]
        lappend units [list [block $name $unit] $axis $length]
        set vsb_high [expr {min($vsb_high, [lindex $axis end])}]
    }
    set vgs [dict get $table vgs]
    set context [dict create device $device w [key $w] units $units fraction $fraction \
        vgs_first [lindex $vgs 0] vgs_last [lindex $vgs end] vgs_step [dict get $table vgs_step] \
        vgs_count [llength $vgs] vds [dict get $table vds] vsb_high $vsb_high \
        label [expr {[sign $device] < 0 ? "V_BS" : "V_SB"}]]
    set contexts($key) $context
    return $context
}

proc tables::check_bias {context vds vgs vsb} {
    set device [dict get $context device]
    check_range V_DS $vds [dict get $context vds] V $device
    if {$vgs ne ""} {
        check_range V_GS $vgs [list [dict get $context vgs_first] [dict get $context vgs_last]] V $device
    }
    if {$vsb < -1e-9 || $vsb > [dict get $context vsb_high] + 1e-9} {
        foreach unit [dict get $context units] {
            lassign $unit block axis length
            check_range [dict get $context label] $vsb $axis V $device \
                " at W = [dict get $context w] um, L = $length um"
        }
    }
}

# the grid points that an interpolation at x reads: x itself when it lies
# on the grid, else up to two on each side
proc tables::points {grid x} {
    set exact [lsearch -exact -real $grid $x]
    if {$exact >= 0} {
        return [list $exact]
    }
    set count [llength $grid]
    set lower [lsearch -sorted -real -bisect $grid $x]
    set upper [expr {max(1, min($count - 1, $lower + 1))}]
    set first [expr {max(0, $upper - 2)}]
    set last [expr {min($count - 1, $upper + 1)}]
    set result {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend result $i
    }
    return $result
}

# monotone cubic on four evenly spaced points, at t between the middle two
proc tables::pchip_even {y0 y1 y2 y3 t} {
    set d0 [expr {$y1 - $y0}]
    set d1 [expr {$y2 - $y1}]
    set d2 [expr {$y3 - $y2}]
    set m1 [expr {$d0 * $d1 <= 0 ? 0.0 : 2.0 * $d0 * $d1 / ($d0 + $d1)}]
    set m2 [expr {$d1 * $d2 <= 0 ? 0.0 : 2.0 * $d1 * $d2 / ($d1 + $d2)}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {(2 * $t3 - 3 * $t2 + 1) * $y1 + ($t3 - 2 * $t2 + $t) * $m1 \
        + (-2 * $t3 + 3 * $t2) * $y2 + ($t3 - $t2) * $m2}]
}

proc tables::interpolate {context vds_value vgs vsb column} {
    variable quantities
    variable logarithmic
    dict with context {}
    set position [expr {int(floor(($vgs - $vgs_first) / $vgs_step))}]
    set logarithm [expr {$column in $logarithmic}]
    set column_index [lsearch -exact $quantities $column]
    set columns [llength $quantities]
    set drains [llength $vds]
    set vds_points [points $vds $vds_value]
    set vds_knots [lmap i $vds_points {lindex $vds $i}]

    # the V_GS window is the two grid points around V_GS and one beyond
    # each; at an end of the sweep the missing point repeats its neighbour
    set first [expr {$position - 1}]
    set pad_low [expr {$first < 0}]
    set pad_high [expr {$position + 2 > $vgs_count - 1}]
    if {$position > $vgs_count - 2} {
        set position [expr {$vgs_count - 2}]
        set first [expr {$position - 1}]
    }
    set t [expr {($vgs - $vgs_first - $position * $vgs_step) / $vgs_step}]
    set fetch_first [expr {max(0, $first)}]
    set fetch_count [expr {4 - $pad_low - $pad_high}]

    set along_l {}
    foreach unit $units {
        lassign $unit block axis
        set vsb_points [points $axis $vsb]
        set along_vsb {}
        foreach plane $vsb_points {
            set along_vds {}
            foreach drain $vds_points {
                set offset [expr {4 * ((($plane * $drains + $drain) * $columns + $column_index) * $vgs_count + $fetch_first)}]
                binary scan $block @${offset}r$fetch_count values
                if {$logarithm} {
                    set values [lmap value $values {expr {log(max($value, 1e-30))}}]
                }
                if {$pad_low} {
                    set values [linsert $values 0 [expr {2 * [lindex $values 0] - [lindex $values 1]}]]
                }
                if {$pad_high} {
                    lappend values [expr {2 * [lindex $values end] - [lindex $values end-1]}]
                }
                lappend along_vds [pchip_even {*}$values $t]
            }
            if {[llength $vds_points] == 1} {
                lappend along_vsb [lindex $along_vds 0]
            } else {
                lappend along_vsb [pchip $vds_knots $along_vds $vds_value]
            }
        }
        if {[llength $vsb_points] == 1} {
            lappend along_l [lindex $along_vsb 0]
        } else {
            lappend along_l [pchip [lmap i $vsb_points {lindex $axis $i}] $along_vsb $vsb]
        }
    }
    if {[llength $along_l] == 1} {
        set result [lindex $along_l 0]
    } else {
        lassign $along_l y0 y1
        set result [expr {$y0 + $fraction * ($y1 - $y0)}]
    }
    return [expr {$logarithm ? exp($result) : $result}]
}

# V_GS at which the unit carries id_w (A/um) at the given V_DS and L
proc tables::vgs_for {device corner w l vds id_w {dir ""}} {
    set table [describe $device $corner $dir]
    check_bias [context $device $corner $w $l $dir] $vds "" 0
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

# every store of a table folder against its text
proc tables::check {devices corners dir} {
    set checked {}
    foreach device $devices {
        foreach corner $corners {
            set path [path $device $corner $dir]
            verify_store $path [store_path $path] $device $corner
            lappend checked $path
        }
    }
    return $checked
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
    file delete {*}[glob -nocomplain -directory $rundir sweep_*.dat] \
        {*}[glob -nocomplain -directory [file join $rundir body] sweep_*.dat]
}
