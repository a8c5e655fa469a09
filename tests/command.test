source [file join [file dirname [file normalize [info script]]] support.tcl]

set previous "previous output, to be kept\n"

test command-unknown-cell-netlist {netlist of an unknown cell stops with a message} -setup {
    set dir [scratch]
    write_text [file join $dir out] $previous
} -body {
    set result [saaexpsizer netlist nocell -o [file join $dir out]]
    list [dict get $result status] [dict get $result stderr] \
        [expr {[read_bytes [file join $dir out]] eq $previous}]
} -cleanup {
    discard $dir
} -match glob -result {1 {saaexpsizer: unknown cell 'nocell'*} 1}

test command-unknown-cell-layout {layout of an unknown cell stops with a message} -setup {
    set dir [scratch]
    write_text [file join $dir out] $previous
} -body {
    set result [saaexpsizer layout nocell -o [file join $dir out]]
    list [dict get $result status] [dict get $result stderr] \
        [expr {[read_bytes [file join $dir out]] eq $previous}]
} -cleanup {
    discard $dir
} -match glob -result {1 {saaexpsizer: unknown cell 'nocell'*} 1}

# arguments that must bring the usage
set misuse {
    no-arguments   {}
    cell-only      {netlist}
    wrong-command  {route pseudoexp}
    netlist-gds    {netlist pseudoexp -gds out.gds}
    dangling       {layout pseudoexp -o}
    unknown-option {layout pseudoexp -def out.def}
}

foreach {name arguments} $misuse {
    test command-$name "saaexpsizer $arguments gives the usage" -body {
        set result [saaexpsizer {*}$arguments]
        list [expr {[dict get $result status] != 0}] [dict get $result stdout] \
            [string match "usage: saaexpsizer *" [dict get $result stderr]]
    } -result {1 {} 1}
}

test command-output-directory {an output path that is a folder stops the tool} -setup {
    set dir [scratch]
    file mkdir [file join $dir out]
} -body {
    set result [saaexpsizer netlist pseudoexp -o [file join $dir out]]
    list [dict get $result status] [glob -nocomplain -tails -directory [file join $dir out] *]
} -cleanup {
    discard $dir
} -result {1 {}}

test command-relative-output {a relative output path is taken from the working folder} -setup {
    set dir [scratch]
    set name saaexpsizer-relative-[pid].spice
} -body {
    set result [saaexpsizer -directory $dir netlist pseudoexp -o $name]
    list [dict get $result status] [file exists [file join $dir $name]]
} -cleanup {
    discard $dir

    # the tool writes relative outputs from the project root, so a stray
    # copy there is removed
    file delete [file join $root $name]
} -result {0 1}

cleanupTests
