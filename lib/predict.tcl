# prediction of the cell: its DC equations solved on the table curves

namespace eval predict {
    # corners of the specification: table corner and capacitor corner
    variable corners {
        tt      {tables tt      caps nom}
        ss_cold {tables ss_cold caps high}
        ff_hot  {tables ff_hot  caps low}
    }

    # the crossings of the specification's ranges, at 1.35 V
    variable crossings {
        sf_cold      {tables sf_cold caps nom}
        sf_hot       {tables sf_hot  caps nom}
        fs_cold      {tables fs_cold caps nom}
        fs_hot       {tables fs_hot  caps nom}
        ff_hot_highc {tables ff_hot  caps high}
        ss_cold_lowc {tables ss_cold caps low}
    }
    variable supplies {1.35 1.5}
    variable points {-0.5 0 0.5}

    # Newton's own bound, in iterations, and its tolerances
    variable iteration_limit 80
    variable voltage_tolerance 1e-9
    variable step_limit 0.1

    # the bench around the cell: IEXP into two pfet_01v8_lvt diodes of
    # 5 um by 1 um on a supply of their own, IOUT held at D1
    variable load {pfet_01v8_lvt 5 1 2}

    # logic levels in each state, 1 for VDD and 0 for VSS
    variable logic {
        reset  {EN 1 ENB 0 RST 1 RSTB 0 RSTI 1 RDL1 0 RDL2 1 RSTDB 0 RSTD 1 KICK 0 KNM 1}
        active {EN 1 ENB 0 RST 0 RSTB 1 RSTI 0 RDL1 1 RDL2 0 RSTDB 1 RSTD 0 KICK 0 KNM 1}
    }

    # nets held at another net's voltage with no current through them: LV,
    # held at VH by the REP units once the PB pull-down has ended. A device
    # with its drain or source on such a net is left out: REP has no V_DS,
    # and the leakage of LD and PDLV (off, 80 um and 0.5 um long) out of LV
    # is not carried into VH
    variable ties {LV VH}

    # paths of the headroom table and the devices on them that must stay
    # in saturation
    variable paths {
        {VDD, MH, MPS, node A, MF} {MPS MF}
        {VDD, MH, MPB, MBC} {MBC}
        {VDD, MH, MP1, MA} {MA}
        {VDD, MH, MPR, SWG} {MPR}
        {VDD, MH, MPA, node A} {MPA}
        {IEXP, MAX and MBH} {MAX MBH}
        {IOUT, MAC} {MAC}
    }

    # pins and labelled nets that the prediction gives
    variable observables {i_vdd i_iexp i_iout v_a v_iref v_fg v_pb v_d1}
}

proc predict::fail {message} {
    return -code error -errorcode SAAEXPSIZER $message
}

# MIM capacitance per unit from the continuous model of the kit:
# C = C_A (W + dW) (L + dW), with C_A and dW of the capacitor corner at
# corner_factor = 1, as sign-off includes them
proc predict::mim {caps w l} {
    set file [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$caps.spice]
    if {![file readable $file]} {
        fail "no capacitor parameters at $file"
    }
    set text [util::read_file $file]
    foreach key {ca dw} {
        if {![regexp -line "^\\.param sw_cap_mim_$key = \\{(\\S+?)\\+corner_factor\\*(\\S+?)\\}" $text - base step]} {
            fail "$file: no sw_cap_mim_$key"
        }
        set $key [expr {$base + $step}]
    }
    return [expr {$ca * ($w + $dw * 1e6) * ($l + $dw * 1e6)}]
}

# every role as one device: model, W, effective L, parallel count and pins;
# a string of series units counts as one device of the string's length
proc predict::devices {design} {
    set result {}
    foreach {role drain gate source} $pseudoexp::roles {
        set dev [dict get $design devices $role]
        set depth [expr {[dict exists $pseudoexp::series $role] ? [dict get $pseudoexp::series $role] : 1}]
        lappend result [dict create role $role model [dict get $dev model] \
            w [dict get $dev w] l [expr {[dict get $dev l] * $depth}] \
            count [expr {[dict get $dev units] / $depth}] \
            d $drain g $gate s $source]
    }
    lassign $predict::load model w l count
    lappend result [dict create role LOAD model $model w $w l $l count $count d IEXP g IEXP s VLOAD]
    return $result
}

proc predict::polarity {model} {
    return [expr {[string index $model 0] eq "p" ? -1 : 1}]
}

# current from drain to source of one device at its terminal voltages
proc predict::device_current {device corner vd vg vs} {
    dict with device {}
    set sign [polarity $model]
    # the terminal that acts as source is the lower one of an NMOS
    set forward [expr {$sign * ($vd - $vs) >= 0}]
    if {$forward} {
        set vgs [expr {$sign * ($vg - $vs)}]
        set vds [expr {$sign * ($vd - $vs)}]
    } else {
        set vgs [expr {$sign * ($vg - $vd)}]
        set vds [expr {$sign * ($vs - $vd)}]
    }
    if {$vds == 0} {
        return 0.0
    }
    set grid [dict get [tables::describe $model $corner] vds]
    set lowest [lindex $grid 0]
    set scale 1.0
    # below the first V_DS of the table the channel is taken as linear
    if {$vds < $lowest} {
        set scale [expr {$vds / $lowest}]
        set vds $lowest
    }
    if {[catch {tables::current $model $corner $w $l $vds $vgs} id_w]} {
        fail "$role: $id_w"
    }
    set magnitude [expr {$count * $w * $id_w * $scale}]
    return [expr {($forward ? 1 : -1) * $sign * $magnitude}]
}

proc predict::voltage {node voltages} {
    if {$node eq "IOUT"} {
        return [dict get $voltages D1]
    }
    if {[dict exists $voltages $node]} {
        return [dict get $voltages $node]
    }
    fail "node $node has no voltage"
}

# currents of every device and the sum leaving each node
proc predict::currents {devices corner voltages} {
    variable ties
    set branch [dict create]
    set leaving [dict create]
    foreach device $devices {
        set d [dict get $device d]
        set g [dict get $device g]
        set s [dict get $device s]
        if {[dict exists $ties $d] || [dict exists $ties $s]} {
            dict set branch [dict get $device role] 0.0
            continue
        }
        set current [device_current $device $corner \
            [voltage $d $voltages] [voltage $g $voltages] [voltage $s $voltages]]
        dict set branch [dict get $device role] $current
        foreach node [list $d $s] {
            if {![dict exists $leaving $node]} {
                dict set leaving $node 0.0
            }
        }
        dict set leaving $d [expr {[dict get $leaving $d] + $current}]
        dict set leaving $s [expr {[dict get $leaving $s] - $current}]
    }
    return [list $branch $leaving]
}

# Gaussian elimination with partial pivoting
proc predict::linear_solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            fail "the node equations are singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            if {$factor == 0} continue
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# each tied net takes the voltage of the net that it is held at
proc predict::tie {voltages ties} {
    foreach {net to} $ties {
        dict set voltages $net [dict get $voltages $to]
    }
    return $voltages
}

# Newton on the node equations; `bind` sets the dependent nodes (the
# floating gate, or FG tied to A in reset) from the unknowns
proc predict::solve {devices corner known unknowns guess inject bind} {
    variable ties
    variable iteration_limit
    variable voltage_tolerance
    variable step_limit
    set residual {{devices corner known unknowns values inject bind ties} {
        set voltages $known
        foreach node $unknowns value $values {
            dict set voltages $node $value
        }
        set voltages [{*}$bind [predict::tie $voltages $ties]]
        lassign [predict::currents $devices $corner $voltages] branch leaving
        set result {}
        foreach node $unknowns {
            set into [expr {[dict exists $inject $node] ? [dict get $inject $node] : 0.0}]
            lappend result [expr {$into - [dict get $leaving $node]}]
        }
        return $result
    }}
    set values $guess
    set supply [dict get $known VDD]
    for {set iteration 1} {$iteration <= $iteration_limit} {incr iteration} {
        set f [apply $residual $devices $corner $known $unknowns $values $inject $bind $ties]
        set jacobian {}
        set columns {}
        foreach node $unknowns index [lsearch -all $unknowns *] {
            set shifted $values
            lset shifted $index [expr {[lindex $values $index] + 1e-6}]
            set g [apply $residual $devices $corner $known $unknowns $shifted $inject $bind $ties]
            lappend columns [lmap a $g b $f {expr {($a - $b) / 1e-6}}]
        }
        for {set row 0} {$row < [llength $unknowns]} {incr row} {
            lappend jacobian [lmap column $columns {lindex $column $row}]
        }
        set step [linear_solve $jacobian [lmap value $f {expr {-$value}}]]
        set largest 0.0
        foreach value $step {
            set largest [expr {max($largest, abs($value))}]
        }
        set damping [expr {$largest > $step_limit ? $step_limit / $largest : 1.0}]
        set values [lmap value $values change $step {
            expr {min($supply, max(0.0, $value + $damping * $change))}
        }]
        if {$largest < $voltage_tolerance} {
            set voltages $known
            foreach node $unknowns value $values {
                dict set voltages $node $value
            }
            return [list [{*}$bind [tie $voltages $ties]] $iteration]
        }
    }
    fail "no convergence within $iteration_limit Newton iterations"
}

proc predict::logic_levels {state vdd} {
    variable logic
    set result [dict create VDD $vdd VSS 0.0 VLOAD $vdd]
    dict for {node level} [dict get $logic $state] {
        dict set result $node [expr {$level * $vdd}]
    }
    # inner nodes of series strings sit with their rail
    foreach {role depth} $pseudoexp::series {
        for {set string 1} {$string <= 64} {incr string} {
            for {set level 1} {$level < $depth} {incr level} {
                dict set result ${role}_S${string}_$level 0.0
            }
        }
    }
    return $result
}

proc predict::setting {corner} {
    variable corners
    variable crossings
    set all [dict merge $corners $crossings]
    if {![dict exists $all $corner]} {
        fail "unknown corner '$corner' (the prediction knows [join [dict keys $all] {, }])"
    }
    return [dict get $all $corner]
}

proc predict::device_of {devices role} {
    foreach item $devices {
        if {[dict get $item role] eq $role} {
            return $item
        }
    }
    fail "no device $role"
}

# V_DS and V_DSAT of one device in one state, both in magnitude
proc predict::saturation {device corner voltages} {
    dict with device {}
    set sign [polarity $model]
    set vgs [expr {$sign * ([voltage $g $voltages] - [voltage $s $voltages])}]
    set vds [expr {$sign * ([voltage $d $voltages] - [voltage $s $voltages])}]
    set values [tables::at $model $corner $w $l [expr {max($vds, 0.01)}] $vgs]
    return [list $vds [dict get $values vdsat]]
}

proc predict::check_headroom {devices corner voltages where} {
    variable paths
    foreach {path roles} $paths {
        foreach role $roles {
            if {[catch {saturation [device_of $devices $role] $corner $voltages} result]} {
                fail "$where: path $path lacks headroom ($role: $result)"
            }
            lassign $result vds vdsat
            if {$vds < $vdsat} {
                fail [format "%s: path %s lacks headroom (%s has V_DS %.3f V against V_DSAT %.3f V)" \
                    $where $path $role $vds $vdsat]
            }
        }
    }
}

# one corner and supply: the reset, then the active state at each x
proc predict::corner {design corner vdd points} {
    set spec [setting $corner]
    set table_corner [dict get $spec tables]
    set devices [devices $design]
    set iref [dict get $design params iref]
    foreach model [lsort -unique [lmap device $devices {dict get $device model}]] {
        tables::load $model $table_corner
    }

    # capacitors of the floating gate
    set capacitance [dict create]
    foreach role {C1 C2} {
        set cap [dict get $design capacitors $role]
        dict set capacitance $role [expr {[dict get $cap units] * [mim [dict get $spec caps] [dict get $cap w] [dict get $cap l]]}]
    }
    # the wiring of the floating gate: towards A it adds to C1, towards B to
    # C2, the rest to C_P; none of it follows the MIM corner
    set wiring [expr {[dict get $design params cp_wiring_ff] * 1e-15}]
    dict set capacitance C1 [expr {[dict get $capacitance C1] + [dict get $design params c1_wiring_ff] * 1e-15}]
    dict set capacitance C2 [expr {[dict get $capacitance C2] + [dict get $design params c2_wiring_ff] * 1e-15}]
    set mf [dict get $design devices MF]

    # reset: MF diode-connected at A through SR1, x = 0 at IIN
    set where "$corner, $vdd V, reset"
    set known [logic_levels reset $vdd]
    set unknowns {VH PB IREF A D1 RD IIN IEXP}
    set guess [list [expr {$vdd - 0.02}] [expr {$vdd - 0.8}] 0.85 0.85 [expr {$vdd - 0.7}] 0.85 0.85 [expr {$vdd - 0.7}]]
    set inject [dict create IREF $iref IIN 0.0]
    if {[catch {solve $devices $table_corner $known $unknowns $guess $inject {apply {{v} {dict set v FG [dict get $v A]}}}} result]} {
        fail "$where: $result"
    }
    lassign $result reset iterations
    check_headroom $devices $table_corner $reset $where
    set va0 [dict get $reset A]
    set vb0 [dict get $reset IREF]
    set gate_reset [tables::at [dict get $mf model] $table_corner [dict get $mf w] [dict get $mf l] $va0 $va0]
    set units_w [expr {[dict get $mf units] * [dict get $mf w]}]

    set rows {}
    set guess_active [list [dict get $reset VH] [dict get $reset PB] $vb0 $va0 [dict get $reset D1] 0.02 $va0 [dict get $reset IEXP]]
    foreach x $points {
        set where "$corner, $vdd V, x = $x"
        set known [logic_levels active $vdd]
        set inject [dict create IREF $iref IIN [expr {$x * $iref}]]
        # C_P from cgg of MF, averaged between reset and the active point
        set gate_active $gate_reset
        for {set pass 0} {$pass < 3} {incr pass} {
            set cgg [expr {$units_w * ([dict get $gate_reset cgg_w] + [dict get $gate_active cgg_w]) / 2}]
            set cgd [expr {$units_w * ([dict get $gate_reset cgd_w] + [dict get $gate_active cgd_w]) / 2}]
            set total [expr {[dict get $capacitance C1] + [dict get $capacitance C2] + $cgg + $wiring}]
            set k1 [expr {([dict get $capacitance C1] + $cgd) / $total}]
            set k2 [expr {[dict get $capacitance C2] / $total}]
            set bind [list apply {{va0 vb0 k1 k2 v} {
                dict set v FG [expr {$va0 + $k1 * ([dict get $v A] - $va0) + $k2 * ([dict get $v IREF] - $vb0)}]
            }} $va0 $vb0 $k1 $k2]
            if {[catch {solve $devices $table_corner $known $unknowns $guess_active $inject $bind} result]} {
                fail "$where: $result"
            }
            lassign $result active iterations
            set gate_active [tables::at [dict get $mf model] $table_corner [dict get $mf w] [dict get $mf l] \
                [dict get $active A] [dict get $active FG]]
        }
        check_headroom $devices $table_corner $active $where
        lassign [currents $devices $table_corner $active] branch leaving
        set supply_current [dict get $leaving VDD]
        set row [dict create corner $corner vdd $vdd x $x \
            i_vdd $supply_current \
            i_iexp [expr {-[dict get $branch LOAD]}] \
            i_iout [dict get $branch MAC] \
            v_a [dict get $active A] v_iref [dict get $active IREF] v_fg [dict get $active FG] \
            v_pb [dict get $active PB] v_d1 [dict get $active D1] \
            k1 $k1 va0 $va0 branch $branch v_iexp [dict get $active IEXP] voltages $active reset $reset]
        lappend rows $row
    }
    return $rows
}

proc predict::run {design corners supplies} {
    variable points
    set rows {}
    foreach corner $corners {
        foreach vdd $supplies {
            lappend rows {*}[corner $design $corner $vdd $points]
        }
    }
    return $rows
}

proc predict::write {rows path command} {
    variable observables
    set lines [list "# prediction of pseudoexp, written by $command from the tables and the design file" \
        "# currents in A into the pins (i_vdd from the supply, i_iexp and i_iout sunk), voltages in V" \
        [join [concat corner vdd x $observables k1 va0] \t]]
    foreach row $rows {
        set fields [list [dict get $row corner] [dict get $row vdd] [dict get $row x]]
        foreach name [concat $observables k1 va0] {
            lappend fields [format %.6g [dict get $row $name]]
        }
        lappend lines [join $fields \t]
    }
    set branches [list "# branch currents of pseudoexp, drain to source in A, written by $command" \
        [join {corner vdd x role current} \t]]
    foreach row $rows {
        dict for {role current} [dict get $row branch] {
            lappend branches [join [list [dict get $row corner] [dict get $row vdd] [dict get $row x] $role [format %.6g $current]] \t]
        }
    }
    file mkdir [file dirname $path]
    set stem [file rootname $path]
    foreach {file text} [list $path.part [join $lines \n] $stem-branches.tsv.part [join $branches \n]] {
        util::write_file $file "$text\n"
    }
    file rename -force $path.part $path
    file rename -force $stem-branches.tsv.part $stem-branches.tsv
}

proc predict::print {rows} {
    puts [format "%-8s %5s %5s %9s %9s %9s %7s %7s %7s %7s %7s" \
        corner vdd x "I_VDD uA" "I_EXP uA" "I_OUT uA" V_A V_IREF V_FG V_PB V_D1]
    foreach row $rows {
        dict with row {
            puts [format "%-8s %5s %5s %9.3f %9.3f %9.3f %7.4f %7.4f %7.4f %7.4f %7.4f" \
                $corner $vdd $x [expr {$i_vdd * 1e6}] [expr {$i_iexp * 1e6}] [expr {$i_iout * 1e6}] \
                $v_a $v_iref $v_fg $v_pb $v_d1]
        }
    }
}
