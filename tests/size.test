source [file join [file dirname [file normalize [info script]]] support.tcl]
foreach part {util design pseudoexp netlist tables predict measure size} {
    source [file join $root lib $part.tcl]
}

set cases [file join $root tests cases]

# the pick among scored candidates {name tier area shortfall}, both orders:
# tier 2 meets every check, tier 1 all but the wake-up, tier 0 misses more
foreach {name scored expected} {
    smaller-area   {{a 2 900 -1} {b 2 700 -0.5}} b
    meets-first    {{a 0 500 0.2} {b 2 1700 -0.1}} b
    least-short    {{a 0 500 0.9} {b 0 900 0.3}} b
    equal-area     {{a 2 1000 -0.1} {b 2 1005 -0.4}} b
    wake-before    {{a 0 500 0.01} {b 1 1700 2.0}} b
    wake-after     {{a 1 500 0.5} {b 2 1700 -0.1}} b
    wake-least     {{a 1 500 3.0} {b 1 900 0.4}} b
} {
    test size-pick-$name "the pick ($name) is the same in both orders" -body {
        list [lindex [size::pick $scored] 0] [lindex [size::pick [lreverse $scored]] 0]
    } -result [list $expected $expected]
}

# the case of the wake-up check farthest from its final value, both orders,
# and a check that gave nothing or a garbled figure
test size-wake-worst {the farthest wake-up case wins in both orders} -body {
    set wake {tt 1.5 -0.040 sf_hot 1.35 +0.090 ff_hot 1.35 -0.120}
    set reversed {ff_hot 1.35 -0.120 sf_hot 1.35 +0.090 tt 1.5 -0.040}
    list [size::wake_worst $wake] [size::wake_worst $reversed]
} -result {{-0.120 ff_hot 1.35} {-0.120 ff_hot 1.35}}

test size-wake-empty {a wake-up check without cases stops} -body {
    size::wake_worst {}
} -returnCodes error -match glob -result {the wake-up check gave no cases*}

test size-wake-garbled {a wake-up figure that is not a number stops} -body {
    size::wake_worst {tt 1.5 nan? ss_cold 1.35 0.01}
} -returnCodes error -result {the wake-up check at tt, 1.5 V gave 'nan?', not a voltage}

# the transient checks against their limits: just inside and just past the
# wake-up's 0.1 mV and the mismatch limit, each in parts of its limit
foreach {name total wake expected} {
    both-inside     0.549 0.099  {0 0}
    wake-past       0.549 -0.101 {0 1}
    mismatch-past   0.551 0.099  {1 0}
} {
    test size-check-$name "the transient checks ($name)" -body {
        set checks [dict create total $total limit 0.55 wake_worst [list $wake tt 1.5]]
        lmap part [size::check_shortfall $checks] {expr {$part > 0}}
    } -result $expected
}

test size-check-parts {each excess is in parts of its own limit} -body {
    lmap part [size::check_shortfall [dict create total 0.66 limit 0.55 wake_worst {0.15 tt 1.5}]] {format %.3f $part}
} -result {0.200 0.500}

# MBH is tuned from half to one and a half times the NMOS unit's length
test size-mbh-lengths {the MBH lengths follow the NMOS unit} -body {
    lmap l {8 4 0.2} {lmap v [size::mbh_lengths $l] {format %.2f $v}}
} -result {{4.00 12.00 0.05} {2.00 6.00 0.05} {0.15 0.30 0.05}}

test size-mbh-garbled {an NMOS unit length that is not a number stops} -body {
    size::mbh_lengths 4um
} -returnCodes error -result {the NMOS unit length '4um' is not a length}

# the smallest unit areas by hand: NMOS groups MB (weight 0.4 %/mV, 4 units)
# and MF (0.5, 16), PMOS group MPS (0.6, 8), nothing else; with A_VT of
# 5.456 and 10.89 mV um, S_n = 29.77 (0.16/4 + 0.25/16) = 1.6561,
# S_p = 118.59 x 0.36 / 8 = 5.3366, N_n = 20, N_p = 8, budget 1 %:
# a_n = sqrt(S_n / N_n) (sqrt(S_n N_n) + sqrt(S_p N_p)) = 0.28776 x
# (5.7552 + 6.5340) = 3.5365 um2 and a_p = 0.81675 x 12.2892 = 10.037 um2
test size-unit-areas {the smallest unit areas against the hand values} -body {
    set design [dict create devices [dict create \
        MB {model nfet_01v8_lvt w 1 l 8 units 4} \
        MF {model nfet_01v8_lvt w 1 l 8 units 16} \
        MPS {model pfet_01v8_lvt w 7 l 5 units 8}]]
    lassign [size::unit_areas $design {MB 0.4 MF 0.5 MPS 0.6} 1.0] a_n a_p
    list [expr {abs($a_n - 3.5365) < 0.01}] [expr {abs($a_p - 10.037) < 0.03}]
} -result {1 1}

test size-point-garbled {a garbled design point stops with its name} -body {
    size::read_point [file join $cases point_garbled.point]
} -returnCodes error -match glob -result {design point */point_garbled.point: *}

test size-point-incomplete {a design point without a margin stops} -body {
    size::read_point [file join $cases point_no_margin.point]
} -returnCodes error -match glob -result {design point */point_no_margin.point: no margin exponential}

test size-command-garbled {the command keeps its old outputs on a garbled design point} -setup {
    set dir [scratch]
} -body {
    lassign [size_command 220 $dir -point [file join $cases point_garbled.point]] status stderr design report
    list $status [string match "saaexpsizer: design point *" $stderr] $design $report
} -cleanup {
    discard $dir
} -result {1 1 1 1}

test size-missing-table {a missing table stops the sizing and keeps the old outputs} -setup {
    set dir [scratch]
    file mkdir [file join $dir empty]
    set ::env(SAAEXPSIZER_TABLES) [file join $dir empty]
} -body {
    lassign [size_command 220 $dir -point [file join $cases point_margin.point]] status stderr design report
    list $status [string match "*no table *" $stderr] $design $report
} -cleanup {
    unset -nocomplain ::env(SAAEXPSIZER_TABLES)
    discard $dir
} -result {1 1 1 1}

test size-no-headroom {a supply that leaves no headroom stops with the path} -setup {
    set dir [scratch]
} -body {
    lassign [size_command 220 $dir -point [file join $cases point_low_supply.point]] status stderr design report
    list $status [regexp {path VDD, MH, [A-Za-z0-9 ,]+ lacks headroom \([A-Z0-9]+ has V_DS} $stderr] $design $report
} -cleanup {
    discard $dir
} -result {1 1 1 1}

cleanupTests
