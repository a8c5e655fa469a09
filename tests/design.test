source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $root tests cases]
set previous "previous output, to be kept\n"

# case file and the words stderr must contain
set rejected {
    missing        {no such file}
    garbled_brace  {missing close-brace}
    garbled_words  {invalid command name "route"}
    kit_nokit      {kit 'nokit'}
    w_under        {SI1N: w = 0.415 um is under}
    l_under        {MPB: l = 0.345 um is under}
    l_over         {KPB: l = 100.005 um is over}
    l_off_grid     {MA: l = 1.002 um is off the 10 nm grid}
    w_half_grid    {MA: w = 1.005 um is off the 10 nm grid}
    l_half_grid    {MA: l = 1.005 um is off the 10 nm grid}
    units_zero     {MA: units must be a whole number}
    units_fraction {MA: units must be a whole number}
    cap_w_under    {C1: w = 1.995 um is outside}
    cap_w_over     {C1: w = 30.005 um is outside}
    cap_off_grid   {C1: l = 20.002 um is off the 10 nm grid}
    cap_half_grid  {C1: l = 20.005 um is off the 10 nm grid}
    role_missing   {no device MH}
    role_unknown   {device MZ is not in the cell}
    role_twice     {device MB is given twice}
    param_missing  {no param cp_gate_ff}
    model_unknown  {unknown model 'nfet_nomodel'}
    coupling_twice {coupling to D1 is given twice}
    coupling_fg    {coupling to FG: the wiring to A and IREF is c1_wiring_ff and c2_wiring_ff}
    coupling_negative {coupling to EN: -0.01 fF is negative}
    coupling_over  {more than cp_wiring_ff}
}

# case file and the netlist line it must produce
set accepted {
    w_min     {^XSI1N_1 .* w=0\.42 }
    w_grid    {^XMA_1 .* w=1\.01 }
    l_min     {^XMPB_1 .* l=0\.35$}
    l_max     {^XKPB_1 .* l=100$}
    l_grid    {^XMA_1 .* l=1\.01$}
    units_one {^XMA_1 }
    cap_w_min {^XC1_1 .* w=2 }
    cap_w_max {^XC1_1 .* w=30 }
    coupling_full {^XMA_1 }
}

proc command_line {command dir} {
    set line [list $command pseudoexp -o [file join $dir out]]
    if {$command eq "layout"} {
        lappend line -gds [file join $dir out.gds] -lef [file join $dir out.lef]
    }
    return $line
}

test design-cases-current {the case files are what make_cases.tcl writes from the design file} -setup {
    set dir [scratch]
} -body {
    set result [run [info nameofexecutable] [file join $cases make_cases.tcl] $dir]
    set stale {}
    foreach path [lsort [glob -directory $dir *.tcl]] {
        set name [file tail $path]
        set committed [file join $cases $name]
        if {![file exists $committed] || [read_bytes $committed] ne [read_bytes $path]} {
            lappend stale $name
        }
    }
    list [dict get $result status] $stale
} -cleanup {
    discard $dir
} -result {0 {}}

foreach {name message} $rejected {
    foreach command {netlist layout} {
        test design-$name-$command "$command stops on the $name case and keeps its old output" -setup {
            set dir [scratch]
            write_text [file join $dir out] $previous
        } -body {
            set design [file join $cases $name.tcl]
            if {$name eq "missing"} {
                set design [file join $dir missing.tcl]
            } elseif {![file isfile $design]} {
                error "no case file $design"
            }
            set result [saaexpsizer -design $design {*}[command_line $command $dir]]
            set stderr [dict get $result stderr]
            list [dict get $result status] \
                [string match "saaexpsizer: *" $stderr] \
                [expr {[string first $message $stderr] >= 0 ? "names the problem" : $stderr}] \
                [expr {[read_bytes [file join $dir out]] eq $previous}] \
                [lsort [glob -nocomplain -tails -directory $dir *]]
        } -cleanup {
            discard $dir
        } -result {1 1 {names the problem} 1 out}
    }
}

foreach {name pattern} $accepted {
    test design-$name-netlist "netlist takes the $name case" -setup {
        set dir [scratch]
    } -body {
        set result [saaexpsizer -design [file join $cases $name.tcl] {*}[command_line netlist $dir]]
        set lines [split [read_text [file join $dir out]] \n]
        list [dict get $result status] [dict get $result stderr] \
            [expr {[llength [lsearch -all -regexp $lines $pattern]] > 0}]
    } -cleanup {
        discard $dir
    } -result {0 {} 1}

    test design-$name-layout "layout takes the $name case" -setup {
        set dir [scratch]
    } -body {
        set result [saaexpsizer -design [file join $cases $name.tcl] {*}[command_line layout $dir]]
        set output [file join $dir out]
        list [dict get $result status] [dict get $result stderr] \
            [expr {[file exists $output] && [file size $output] > 0}]
    } -cleanup {
        discard $dir
    } -result {0 {} 1}
}

test design-units-one-count {units 1 gives a single MA instance} -setup {
    set dir [scratch]
} -body {
    saaexpsizer -design [file join $cases units_one.tcl] {*}[command_line netlist $dir]
    llength [lsearch -all -regexp [split [read_text [file join $dir out]] \n] {^XMA_[0-9]+ }]
} -cleanup {
    discard $dir
} -result 1

cleanupTests
