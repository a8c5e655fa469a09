source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root lib util.tcl]
source [file join $root lib tables.tcl]

set built [file join $root build tables]
set sample_text [file join $root tests cases tables nfet_01v8_lvt tt.tsv]
set previous "previous table, to be kept\n"

# the committed sample, with a store written beside a copy of it
set sample [scratch]
file mkdir [file join $sample nfet_01v8_lvt]
file copy $sample_text [file join $sample nfet_01v8_lvt tt.tsv]
tables::write_store [file join $sample nfet_01v8_lvt tt.tsv] [file join $sample nfet_01v8_lvt tt.store] nfet_01v8_lvt tt

# a copy of the sample in a folder of its own, the text changed by `edit`
# (a command prefix that takes and returns the lines) before or after its
# store is written
proc sample_copy {when edit} {
    global sample_text
    set dir [scratch]
    file mkdir [file join $dir nfet_01v8_lvt]
    set path [file join $dir nfet_01v8_lvt tt.tsv]
    set lines [split [read_text $sample_text] \n]
    if {$when eq "before"} {
        set lines [{*}$edit $lines]
    }
    write_text $path [join $lines \n]
    if {$when ne "never"} {
        tables::write_store $path [tables::store_path $path] nfet_01v8_lvt tt
    }
    if {$when eq "after"} {
        write_text $path [join [{*}$edit $lines] \n]
    }
    return $dir
}

proc same {lines} {
    return $lines
}

# I_D/W of one row 0.1 % higher, the grid left alone
proc raise_row {index lines} {
    set fields [split [lindex $lines $index] \t]
    lset fields 5 [expr {[lindex $fields 5] * 1.001}]
    lset lines $index [join $fields \t]
    return $lines
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# lookup on the committed sample

test tables-grid-point {a grid point reads back its own row} -body {
    set values [tables::at nfet_01v8_lvt tt 1 8 0.45 0.5 $sample]
    list [near [dict get $values id_w] 9.47758e-08 1e-5] [near [dict get $values gm_id] 17.7072 1e-5]
} -result {1 1}

test tables-inverse {vgs_for and at agree, and gmid_for reads gm/ID there} -body {
    set vgs [tables::vgs_for nfet_01v8_lvt tt 1 7 0.5 1.0e-7 $sample]
    set values [tables::at nfet_01v8_lvt tt 1 7 0.5 $vgs $sample]
    list [near [dict get $values id_w] 1.0e-7 1e-5] \
        [near [tables::gmid_for nfet_01v8_lvt tt 1 7 0.5 1.0e-7 $sample] [dict get $values gm_id] 1e-9]
} -result {1 1}

test tables-monotone-between {an interpolated current lies between its grid neighbours} -body {
    set low [dict get [tables::at nfet_01v8_lvt tt 1 8 0.45 0.5 $sample] id_w]
    set mid [dict get [tables::at nfet_01v8_lvt tt 1 8 0.45 0.51 $sample] id_w]
    set high [dict get [tables::at nfet_01v8_lvt tt 1 8 0.45 0.52 $sample] id_w]
    expr {$low < $mid && $mid < $high}
} -result 1

# points just outside the grid, each axis
set outside {
    vgs-high  {1 8 0.45 0.7001}
    vgs-low   {1 8 0.45 0.2999}
    vds-high  {1 8 0.9001 0.5}
    vds-low   {1 8 0.2999 0.5}
    l-long    {1 8.001 0.45 0.5}
    l-short   {1 3.999 0.45 0.5}
}
foreach {name point} $outside {
    test tables-outside-$name "a point just outside the grid ($name) is refused" -body {
        tables::at nfet_01v8_lvt tt {*}$point $sample
    } -returnCodes error -match glob -result {*outside the nfet_01v8_lvt table*never extrapolated}
}

test tables-width-refused {a W that no table holds is refused, not scaled} -body {
    tables::at nfet_01v8_lvt tt 2 8 0.45 0.5 $sample
} -returnCodes error -match glob -result {W = 2 um is not a unit width of the nfet_01v8_lvt tables (1 um)*never scaled*}

test tables-current-above {a current above the sweep is refused} -body {
    tables::vgs_for nfet_01v8_lvt tt 1 8 0.45 1e-5 $sample
} -returnCodes error -match glob -result {I_D/W = 1e-05 A/um *outside the nfet_01v8_lvt table at tt*}

test tables-current-below {a current below the sweep is refused} -body {
    tables::vgs_for nfet_01v8_lvt tt 1 8 0.45 1e-12 $sample
} -returnCodes error -match glob -result {I_D/W = 1e-12 A/um *outside*}

test tables-current-garbled {a current that is no number is refused} -body {
    tables::vgs_for nfet_01v8_lvt tt 1 8 0.45 ten $sample
} -returnCodes error -result {I_D/W must be a positive number, got 'ten'}

test tables-missing {a missing table stops with its path} -setup {
    set dir [scratch]
} -body {
    tables::at nfet_01v8_lvt tt 1 8 0.45 0.5 $dir
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {no table */nfet_01v8_lvt/tt.tsv*}

test tables-store-missing {a table without its store stops with the store's path} -setup {
    set dir [sample_copy never same]
} -body {
    tables::at nfet_01v8_lvt tt 1 8 0.45 0.5 $dir
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {no store */nfet_01v8_lvt/tt.store beside its table*}

test tables-store-text-missing {a store without its text stops} -setup {
    set dir [sample_copy after same]
    file delete [file join $dir nfet_01v8_lvt tt.tsv]
} -body {
    tables::at nfet_01v8_lvt tt 1 8 0.45 0.5 $dir
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {no table */nfet_01v8_lvt/tt.tsv*}

test tables-garbled-number {a garbled number stops the store with its line} -setup {
    set dir [scratch]
} -body {
    sample_copy before {apply {{lines} {lset lines 20 [string map {e-0 x-0} [lindex $lines 20]]}}}
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {*/tt.tsv line 21: garbled line, '*x-0*' is not a number}

test tables-garbled-fields {a line with a field missing stops the store with its line} -body {
    sample_copy before {apply {{lines} {lset lines 30 [join [lrange [split [lindex $lines 30] \t] 0 end-1] \t]}}}
} -returnCodes error -match glob -result {*/tt.tsv line 31: garbled line, 13 fields for 14 columns}

test tables-row-missing {a table with one row short stops instead of misreading} -body {
    sample_copy before {apply {{lines} {lreplace $lines 40 40}}}
} -returnCodes error -match glob -result {*the V_GS sweep at W, L, V_SB, V_DS = * differs from the first one}

test tables-plane-missing {a body unit short of one V_SB plane stops} -body {
    sample_copy before {apply {{lines} {
        lsearch -all -inline -not -regexp $lines {^1\t4\t0\.4\t}
    }}}
} -returnCodes error -match glob -result {*the rows of W = 1 um, L = 4 um do not hold V_SB = 0, 0.1, 0.2, 0.4, 0.7, 1, 1.5 V as its unit line says}

test tables-store-stale {a text changed after its store was written stops every lookup} -setup {
    set dir [sample_copy after {raise_row 50}]
} -body {
    tables::at nfet_01v8_lvt tt 1 8 0.45 0.5 $dir
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {*/tt.store was not written from */tt.tsv as it stands*}

# a store whose numbers differ from its text while its header names the
# text as it stands: only the comparison of the numbers can find it
test tables-store-differs {a store that differs from its text fails the check} -setup {
    set dir [sample_copy before {raise_row 100}]
    set path [file join $dir nfet_01v8_lvt tt.tsv]
    set store [tables::store_path $path]
    set wrong [read_bytes $store]
    file copy -force $sample_text $path
    set good [file join $dir good.store]
    tables::write_store $path $good nfet_01v8_lvt tt
    regexp {text \S+ size \d+ crc \d+} [read_bytes $good] line
    regexp {text \S+ size \d+ crc \d+} $wrong old
    set handle [open $store wb]
    puts -nonewline $handle [string map [list $old $line] $wrong]
    close $handle
} -body {
    tables::check nfet_01v8_lvt tt $dir
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {*/tt.store differs from */tt.tsv: id_w at W = 1 um, L = *}

test tables-command-check {saaexpsizer tables -check fails on a stale store and passes on a fresh one} -setup {
    set stale [sample_copy after {raise_row 50}]
} -body {
    set bad [saaexpsizer tables -check -device nfet_01v8_lvt -corner tt -o $stale]
    set good [saaexpsizer tables -check -device nfet_01v8_lvt -corner tt -o $sample]
    list [dict get $bad status] [string match "saaexpsizer: */tt.store was not written from */tt.tsv as it stands*" [dict get $bad stderr]] \
        [dict get $good status] [string trim [dict get $good stdout]]
} -cleanup {
    discard $stale
} -result [list 1 1 0 "tables: every store agrees with its text (1 tables in $sample)"]

test tables-store-damaged {a store whose block is damaged stops the lookup that reads it} -setup {
    set dir [sample_copy after same]
    set store [file join $dir nfet_01v8_lvt tt.store]
    set bytes [read_bytes $store]
    set at [expr {[string length $bytes] - 100}]
    set handle [open $store wb]
    puts -nonewline $handle [string replace $bytes $at $at [expr {[string index $bytes $at] eq "A" ? "B" : "A"}]]
    close $handle
} -body {
    tables::at nfet_01v8_lvt tt 1 8 0.45 0.5 $dir
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {*/tt.store: the block of W = 1 um, L = 8 um is damaged}

test tables-store-truncated {a truncated store stops} -setup {
    set dir [sample_copy after same]
    set store [file join $dir nfet_01v8_lvt tt.store]
    set bytes [read_bytes $store]
    set handle [open $store wb]
    puts -nonewline $handle [string range $bytes 0 end-1000]
    close $handle
} -body {
    tables::at nfet_01v8_lvt tt 1 8 0.45 0.5 $dir
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {*/tt.store: the block of W = 1 um, L = * runs past the end, the store is truncated}

test tables-store-garbled {a store with a garbled header stops} -setup {
    set dir [sample_copy after same]
    set store [file join $dir nfet_01v8_lvt tt.store]
    set bytes [read_bytes $store]
    set handle [open $store wb]
    puts -nonewline $handle [string map {"\nvds " "\nvds x"} $bytes]
    close $handle
} -body {
    tables::at nfet_01v8_lvt tt 1 8 0.45 0.5 $dir
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {*/tt.store line *: 'x0.3' is not a number}

test tables-store-empty {an empty store stops} -setup {
    set dir [sample_copy after same]
    write_text [file join $dir nfet_01v8_lvt tt.store] ""
} -body {
    tables::at nfet_01v8_lvt tt 1 8 0.45 0.5 $dir
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {*/tt.store: no data line, the store is truncated or garbled}

test tables-store-check {the store of the sample passes the check against its text} -body {
    tables::check nfet_01v8_lvt tt $sample
} -result [list [file join $sample nfet_01v8_lvt tt.tsv]]

# body effect on the sample: W 1 um, L 4 and 8 um have V_SB from 0 to 1.5 V,
# L 5 and 6 um have none
test tables-body-inside {a point just inside the V_SB axis is read, and V_SB lowers the current} -body {
    set zero [tables::current nfet_01v8_lvt tt 1 4 0.45 0.5 $sample]
    set some [tables::body_current nfet_01v8_lvt tt 1 4 0.5 0.5 0.15 $sample]
    set more [tables::body_current nfet_01v8_lvt tt 1 4 0.5 0.5 0.25 $sample]
    set top [tables::body_current nfet_01v8_lvt tt 1 4 0.45 0.5 1.5 $sample]
    expr {$top < $more && $more < $some && $some < $zero}
} -result 1

test tables-body-grid {a point on a V_SB plane reads back its own row} -body {
    set lines [split [read_text $sample_text] \n]
    set row [lsearch -inline -regexp $lines {^1\t4\t0\.2\t0\.45\t0\.5\t}]
    near [tables::body_current nfet_01v8_lvt tt 1 4 0.45 0.5 0.2 $sample] [lindex [split $row \t] 5] 1e-6
} -result 1

test tables-body-past {a point just past the V_SB axis is refused} -body {
    tables::body_current nfet_01v8_lvt tt 1 4 0.45 0.5 1.5001 $sample
} -returnCodes error -result {V_SB = 1.5001 V lies outside the nfet_01v8_lvt table at W = 1 um, L = 4 um (0 to 1.5 V); the table is never extrapolated}

test tables-body-reverse {a forward-biased source is refused} -body {
    tables::body_current nfet_01v8_lvt tt 1 4 0.45 0.5 -0.0001 $sample
} -returnCodes error -match glob -result {V_SB = -0.0001 V lies outside the nfet_01v8_lvt table at W = 1 um, L = 4 um (0 to 1.5 V)*}

test tables-body-unit {a length between a body unit and one without the axis is refused} -body {
    tables::body_current nfet_01v8_lvt tt 1 4.5 0.45 0.5 0.1 $sample
} -returnCodes error -result {V_SB = 0.1 V lies outside the nfet_01v8_lvt table at W = 1 um, L = 5 um (0 to 0 V); the table is never extrapolated}

test tables-body-unit-below {a length between a unit without the axis and a body unit above it is refused} -body {
    tables::body_current nfet_01v8_lvt tt 1 7 0.45 0.5 0.1 $sample
} -returnCodes error -result {V_SB = 0.1 V lies outside the nfet_01v8_lvt table at W = 1 um, L = 6 um (0 to 0 V); the table is never extrapolated}

test tables-body-zero {a unit without the axis reads at V_SB = 0} -body {
    expr {[tables::body_current nfet_01v8_lvt tt 1 5.5 0.45 0.5 0 $sample] > 0}
} -result 1

test tables-device-nokit {the device nokit is refused} -body {
    tables::at nokit tt 1 8 0.45 0.5 $sample
} -returnCodes error -match glob -result {unknown device 'nokit' (tables are made for nfet_01v8_lvt, *)}

test tables-corner-unknown {a corner not on the list is refused} -body {
    tables::at nfet_01v8_lvt ff_cold 1 8 0.45 0.5 $sample
} -returnCodes error -match glob -result {unknown corner 'ff_cold' (tables are made at tt, ss_cold, ff_hot, *)}

# the slope factor takes the greatest gm/ID wherever it lies; the curve
# follows gm n U_T / I_D = 1 / (1 + q), q = (sqrt(1 + 4 IC) - 1) / 2 and
# V_GS = V_T + n U_T (2 q + ln q)
proc ekv_sweep {n ispec ut order} {
    set vgs {}
    set id {}
    set gm {}
    for {set i -40} {$i <= 20} {incr i} {
        set ic [expr {10.0 ** ($i / 10.0)}]
        set q [expr {(sqrt(1 + 4 * $ic) - 1) / 2}]
        set current [expr {$ispec * $ic}]
        lappend vgs [expr {0.4 + $n * $ut * (2 * $q + log($q))}]
        lappend id $current
        lappend gm [expr {$current / ($n * $ut * (1 + $q))}]
    }
    if {$order eq "dip"} {
        # a leakage floor lowers gm/ID at the first points only
        lset gm 0 [expr {[lindex $gm 0] * 0.5}]
        lset gm 1 [expr {[lindex $gm 1] * 0.8}]
    }
    return [list $vgs $id $gm]
}

foreach order {plain dip} {
    test tables-specific-$order "slope factor and specific current of an EKV curve ($order)" -body {
        lassign [ekv_sweep 1.3 1e-7 0.025852 $order] vgs id gm
        lassign [tables::specific_current $vgs $id $gm 0.025852] n ispec
        list [near $n 1.3 0.01] [near $ispec 1e-7 0.02]
    } -result {1 1}
}

# below the least current the drain leakage of a deeply off gate rises
# again, here with twice the weak-inversion slope, and must not set n
test tables-specific-leakage {the slope factor is read above the least current} -body {
    lassign [ekv_sweep 1.3 1e-7 0.025852 plain] vgs id gm
    set step [expr {[lindex $vgs 1] - [lindex $vgs 0]}]
    set low_vgs {}
    set low_id {}
    set low_gm {}
    for {set k 10} {$k >= 1} {incr k -1} {
        set current [expr {[lindex $id 0] * exp(2 * $k * $step / (1.3 * 0.025852))}]
        lappend low_vgs [expr {[lindex $vgs 0] - $k * $step}]
        lappend low_id $current
        lappend low_gm [expr {2 * $current / (1.3 * 0.025852)}]
    }
    lassign [tables::specific_current [concat $low_vgs $vgs] [concat $low_id $id] [concat $low_gm $gm] 0.025852] n ispec
    list [near $n 1.3 0.01] [near $ispec 1e-7 0.02]
} -result {1 1}

test tables-specific-flat {a sweep that never leaves weak inversion is refused} -body {
    set vgs {0 0.01 0.02}
    set id {1e-12 2e-12 4e-12}
    set gm [lmap current $id {expr {$current * 30}}]
    tables::specific_current $vgs $id $gm 0.025852
} -returnCodes error -match glob -result {the sweep never reaches moderate inversion*}

test tables-sweep-garbled {a garbled sweep output stops the conversion} -setup {
    set dir [scratch]
    write_text [file join $dir sweep.dat] " v-sweep a b\n0 1 2\n0.1 1 x\n"
} -body {
    tables::read_sweep [file join $dir sweep.dat]
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {*sweep.dat line 3: 'x' is not a number}

test tables-sweep-missing {a missing sweep output stops the conversion} -body {
    tables::read_sweep /nonexistent/sweep.dat
} -returnCodes error -result {sweep output /nonexistent/sweep.dat is missing}

# the command refuses bad input before it writes anything
foreach {name arguments message} {
    device {-device nokit} {unknown device 'nokit'*}
    corner {-corner tt,ff_cold} {unknown corner 'ff_cold'*}
    jobs   {-j none} {jobs must be a whole number*}
} {
    test tables-command-$name "saaexpsizer tables $arguments stops and keeps the old table" -setup {
        set dir [scratch]
        file mkdir [file join $dir nfet_01v8_lvt]
        write_text [file join $dir nfet_01v8_lvt tt.tsv] $previous
    } -body {
        set result [saaexpsizer tables {*}$arguments -o $dir]
        list [dict get $result status] [string match "saaexpsizer: $message" [dict get $result stderr]] \
            [expr {[read_text [file join $dir nfet_01v8_lvt tt.tsv]] eq $previous}] \
            [file exists [file join $dir run]]
    } -cleanup {
        discard $dir
    } -result {1 1 1 0}
}

test tables-command-dangling {an option without its value brings the usage} -body {
    set result [saaexpsizer tables -device]
    list [dict get $result status] [string match "usage: saaexpsizer *" [dict get $result stderr]]
} -result {2 1}

# the design's units must all be in the plan
test tables-design-units {every unit of the design has its W in a table and its L on the grid} -body {
    foreach part {design pseudoexp} {
        source [file join $root lib $part.tcl]
    }
    set design [design::read [file join $root design pseudoexp.tcl] [pseudoexp::role_names] [pseudoexp::capacitor_names]]
    set plan [dict get [tables::plan] devices]
    set missing {}
    dict for {role dev} [dict get $design devices] {
        # gate capacitors of the delays are never sized from a table
        set index [lsearch -exact $pseudoexp::roles $role]
        if {[lindex $pseudoexp::roles $index+1] eq "VSS" && [lindex $pseudoexp::roles $index+3] eq "VSS"} {
            continue
        }
        set model [dict get $dev model]
        set spec [dict get $plan $model]
        set w [tables::key [dict get $dev w]]
        set l [dict get $dev l]
        set lengths [dict get $spec lengths]
        if {$w ni [lmap x [dict get $spec widths] {tables::key $x}]
                || $l < [lindex $lengths 0] || $l > [lindex $lengths end]} {
            lappend missing $role
        }
    }
    set missing
} -result {}

# against the built tables and ngspice

test tables-built {every table of the plan is built} -body {
    set absent {}
    foreach device [tables::devices] {
        foreach corner [tables::corners] {
            if {![file readable [tables::path $device $corner $built]]} {
                lappend absent $device/$corner
            }
        }
    }
    set absent
} -result {}

# off the grid in V_GS, V_DS and L for each polarity, and in V_SB
test tables-direct {interpolated points, two with the bulk off the source, against direct ngspice runs, within 1 %} -setup {
    set dir [scratch]
    set library [tables::library]
    write_text [file join $dir direct.sp] [join [list \
        "* direct operating points of two units" \
        ".lib $library tt" ".temp 27" \
        "vdn dn 0 0.63" "vgn gn 0 0.537" \
        "xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=7" \
        "vdp dp 0 -0.5" "vgp gp 0 -0.62" \
        "xp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=9" \
        "vdbn dbn 0 0.55" "vgbn gbn 0 0.71" "vbn bn 0 -0.09" \
        "xbn dbn gbn 0 bn sky130_fd_pr__nfet_01v8_lvt w=0.9 l=3.6" \
        "vdbp dbp 0 -0.4" "vgbp gbp 0 -0.6" "vbp bp 0 0.3" \
        "xbp dbp gbp 0 bp sky130_fd_pr__pfet_01v8_lvt w=5 l=4" \
        ".control" "op" \
        "print @m.xn.msky130_fd_pr__nfet_01v8_lvt\[id\] @m.xn.msky130_fd_pr__nfet_01v8_lvt\[gm\]" \
        "print @m.xp.msky130_fd_pr__pfet_01v8_lvt\[id\] @m.xp.msky130_fd_pr__pfet_01v8_lvt\[gm\]" \
        "print @m.xbn.msky130_fd_pr__nfet_01v8_lvt\[id\] @m.xbp.msky130_fd_pr__pfet_01v8_lvt\[id\]" \
        ".endc" ".end"] \n]\n
} -body {
    set result [run -directory $dir -limit 120 ngspice -b direct.sp]
    set printed [dict create]
    foreach {- name value} [regexp -all -line -inline {^@m\.(\S+)\s*=\s*(\S+)$} [dict get $result stdout]] {
        dict set printed $name $value
    }
    set n_id [dict get $printed {xn.msky130_fd_pr__nfet_01v8_lvt[id]}]
    set n_gm [dict get $printed {xn.msky130_fd_pr__nfet_01v8_lvt[gm]}]
    set p_id [expr {abs([dict get $printed {xp.msky130_fd_pr__pfet_01v8_lvt[id]}])}]
    set p_gm [expr {abs([dict get $printed {xp.msky130_fd_pr__pfet_01v8_lvt[gm]}])}]
    set n [tables::at nfet_01v8_lvt tt 1 7 0.63 0.537 $built]
    set p [tables::at pfet_01v8_lvt tt 10 9 0.5 0.62 $built]
    set n_table_id [expr {[dict get $n id_w] * 1}]
    set p_table_id [expr {[dict get $p id_w] * 10}]
    set bn_id [dict get $printed {xbn.msky130_fd_pr__nfet_01v8_lvt[id]}]
    set bp_id [expr {abs([dict get $printed {xbp.msky130_fd_pr__pfet_01v8_lvt[id]}])}]
    set bn_table_id [expr {0.9 * [tables::body_current nfet_01v8_lvt tt 0.9 3.6 0.55 0.71 0.09 $built]}]
    set bp_table_id [expr {5 * [tables::body_current pfet_01v8_lvt tt 5 4 0.4 0.6 0.3 $built]}]
    list [near $n_table_id $n_id 0.01] [near [expr {$n_table_id * [dict get $n gm_id]}] $n_gm 0.01] \
        [near $p_table_id $p_id 0.01] [near [expr {$p_table_id * [dict get $p gm_id]}] $p_gm 0.01] \
        [near $bn_table_id $bn_id 0.01] [near $bp_table_id $bp_id 0.01]
} -cleanup {
    discard $dir
} -result {1 1 1 1 1 1}

# n by hand from the BSIM4 parameters of the continuous nfet_01v8_lvt
# model, bin L 4 to 8 um and W 1 to 3 um (binned in metres):
# n = 1 + NFACTOR C_dep / C_oxe + CIT / C_oxe, with
# NFACTOR = 1.16632 + 4.9579e-7 / W_eff and CIT = 2.63e-6 + 6.98676e-12 / W_eff,
# W_eff = W - 2 (26 nm + the corner's active CD). C_oxe = 3.9 eps0 / 4.148 nm
# = 8.325 mF/m2, and C_dep = eps_si / X_dep with NDEP = 1.7e17 cm^-3 and a
# surface potential of 0.82 V, so X_dep = 79.0 nm and C_dep = 1.311 mF/m2.
#   tt: W_eff 0.948 um, NFACTOR 1.6893, CIT 1.0e-5, n = 1.267
#   ff: W_eff 0.993 um, NFACTOR 1.6656, CIT 9.67e-6, n = 1.264
# 1/(n U_T) is 30.52 /V at tt and 27 C, and 23.07 /V at ff and 125 C
foreach {corner limit} {tt 30.52 ff_hot 23.07} {
    test tables-weak-$corner "gm/ID in deep weak inversion against 1/(n U_T) by hand at $corner" -body {
        set vt [dict get [tables::at nfet_01v8_lvt $corner 1 6 0.45 0.3 $built] vt]
        set values [tables::at nfet_01v8_lvt $corner 1 6 0.45 [expr {$vt - 0.2}] $built]
        near [dict get $values gm_id] $limit 0.10
    } -result 1
}

# V_T read off the table's own curve of W 1 um, L 6 um at tt and
# V_DS = 0.05 V: the steepest step of I_D is from V_GS 0.72 V (501.6 nA)
# to 0.74 V (543.5 nA), 2.092 uA/V at 0.73 V and 522.6 nA; the tangent meets
# zero at 0.4803 V, and less V_DS/2 that gives V_T = 0.455 V. The model's
# threshold lies below the extrapolated one, by about 15 mV here
test tables-vt-hand {V_T of the table against a hand reading of the same curve} -body {
    set low [dict get [tables::at nfet_01v8_lvt tt 1 6 0.05 0.72 $built] id_w]
    set high [dict get [tables::at nfet_01v8_lvt tt 1 6 0.05 0.74 $built] id_w]
    set slope [expr {($high - $low) / 0.02}]
    set extrapolated [expr {0.73 - ($low + $high) / 2 / $slope - 0.025}]
    set vt [dict get [tables::at nfet_01v8_lvt tt 1 6 0.05 0.73 $built] vt]
    list [expr {abs($extrapolated - 0.455) < 0.001}] [expr {abs($vt - 0.455) < 0.025}]
} -result {1 1}

test tables-pmos-magnitudes {the PMOS table counts V_T, I_D and gm/ID positive} -body {
    set values [tables::at pfet_01v8_lvt tt 10 10 0.45 0.7 $built]
    list [expr {[dict get $values vt] > 0.2 && [dict get $values vt] < 0.8}] \
        [expr {[dict get $values id_w] > 0}] [expr {[dict get $values gm_id] > 1}]
} -result {1 1 1}

test tables-nvt-range {nfet_03v3_nvt interpolates from L = 0.5 um to 0.9 um and refuses a longer L} -body {
    list [expr {[dict get [tables::at nfet_03v3_nvt tt 0.42 0.75 0.45 0.5 $built] id_w] > 0}] \
        [catch {tables::at nfet_03v3_nvt tt 0.42 0.901 0.45 0.5 $built} message] $message
} -result {1 1 {L = 0.901 um lies outside the nfet_03v3_nvt table (0.5 to 0.9 um); the table is never extrapolated}}

discard $sample
cleanupTests
