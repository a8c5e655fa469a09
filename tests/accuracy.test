source [file join [file dirname [file normalize [info script]]] support.tcl]

# the transfer bench at TT and 1.5 V on the schematic, once as sign-off runs
# it and once with the trapezoidal method at reltol 1e-6 and a ten times
# smaller maximum step; the gear run must not hide an integration error
set limits {exp_err_db 0.01 squarer_err_pct 0.1}

# a copy of the sign-off configuration under another name, with the spice
# options and the transfer deck replaced
proc accuracy_config {dir name options deck} {
    set text [read_text [file join $::root signoff dblinear.toml]]
    set count [regsub -line {^options = ".*"$} $text "options = \"$options\"" text]
    incr count [regsub -line {^deck = "benches/transfer.sp"$} $text "deck = \"$deck\"" text]
    if {$count != 2} {
        error "signoff/dblinear.toml has no spice options line or no transfer deck line"
    }
    set path [file join $dir $name.toml]
    write_text $path "name = \"$name\"\n$text"
    return $path
}

# the figures of the transfer run, in the order printed
proc transfer_figures {name} {
    set log [file join $::root build signoff $name.sim.transfer spec transfer tt_vdd_1.5 post.log]
    if {![file isfile $log]} {
        error "the run $name printed no figures ($log is missing)"
    }
    set figures {}
    foreach line [split [read_text $log] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - figure value]} {
            if {![string is double -strict $value]} {
                error "$name: cannot read '$line'"
            }
            lappend figures $figure $value
        }
    }
    return $figures
}

proc transfer_run {config name} {
    file delete -force [file join $::root build signoff $name.sim.transfer]
    set result [run -directory $::root -limit 900 signoff sim [file join build accuracy [file tail $config]] \
        transfer --corner tt --schematic --at vdd=1.5]
    # sim exits 1 when a row misses, so the figures themselves decide
    if {[dict get $result status] ni {0 1}} {
        error "signoff sim $name: [dict get $result stdout][dict get $result stderr]"
    }
    return [transfer_figures $name]
}

test accuracy-transfer-trap {no transfer figure moves past 0.01 dB or 0.1 % with trapezoidal integration and a finer step} -setup {
    set dir [file join $root build accuracy]
    file delete -force $dir
    file mkdir $dir
} -body {
    set options [regexp -inline -line {^options = "(.*)"$} [read_text [file join $root signoff dblinear.toml]]]
    if {![regexp {method=gear} [lindex $options 1]] || ![regexp {reltol=1e-5} [lindex $options 1]]} {
        error "the sign-off options are not the accurate ones: $options"
    }

    # the deck with its maximum step cut ten times
    set deck [read_text [file join $root benches transfer.sp]]
    if {[regsub -line {^tran 1n \$&c_tstop 0 5n$} $deck {tran 0.1n $\&c_tstop 0 0.5n} deck] != 1} {
        error "benches/transfer.sp has no line 'tran 1n \$&c_tstop 0 5n'"
    }
    write_text [file join $dir transfer.sp] $deck

    set gear [transfer_run [accuracy_config $dir accuracy-gear [lindex $options 1] benches/transfer.sp] accuracy-gear]
    set trap [transfer_run [accuracy_config $dir accuracy-trap \
        "method=trap reltol=1e-6 abstol=1e-14 chgtol=1e-18" build/accuracy/transfer.sp] accuracy-trap]

    if {[llength $gear] != 24 || [llength $trap] != 24} {
        error "expected 12 figures from each run, got [expr {[llength $gear] / 2}] and [expr {[llength $trap] / 2}]"
    }
    set moved {}
    foreach {figure value} $gear {other fine} $trap {
        if {$figure ne $other} {
            error "the runs printed figures in another order: $figure and $other"
        }
        if {abs($fine - $value) > [dict get $limits $figure]} {
            lappend moved "$figure $value -> $fine"
        }
    }
    set moved
} -result {}

cleanupTests
