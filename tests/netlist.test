source [file join [file dirname [file normalize [info script]]] support.tcl]

set netlist [file join $root cells pseudoexp.spice]
set design [file join $root design pseudoexp.tcl]

# design file reader of its own, independent of lib/design.tcl
proc read_design {path} {
    set roles {}
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            device {
                lassign $words - role model
                dict set roles $role [dict merge [lrange $words 3 end] \
                    [list model sky130_fd_pr__$model nodes 4]]
            }
            capacitor {
                lassign $words - role
                dict set roles $role [dict merge [lrange $words 2 end] \
                    [list model sky130_fd_pr__cap_mim_m3_1 nodes 2]]
            }
        }
    }
    return $roles
}

# differences between a netlist and the design file it came from
proc netlist_problems {design_path netlist_path} {
    set roles [read_design $design_path]
    set problems {}
    set found {}
    foreach line [spice_lines $netlist_path] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} $line]} continue
        set first [string tolower [lindex $words 0]]
        if {$first in {.subckt .ends}} continue
        if {![regexp {^X(.+)_([0-9]+)$} [lindex $words 0] - role unit]} {
            lappend problems "not a device unit: $line"
            continue
        }
        if {![dict exists $roles $role]} {
            lappend problems "role $role is not in the design: $line"
            continue
        }
        set expect [dict get $roles $role]
        set nodes [dict get $expect nodes]
        set parameters {}
        foreach word [lrange $words [expr {$nodes + 2}] end] {
            lassign [split $word =] key value
            dict set parameters [string tolower $key] $value
        }
        if {[lindex $words $nodes+1] ne [dict get $expect model]} {
            lappend problems "$role unit $unit: model [lindex $words $nodes+1], design [dict get $expect model]"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                lappend problems "$role unit $unit: no $key"
            } elseif {[dict get $parameters $key] != [dict get $expect $key]} {
                lappend problems "$role unit $unit: $key=[dict get $parameters $key], design [dict get $expect $key]"
            }
        }
        if {[lsort [dict keys $parameters]] ne {l w}} {
            lappend problems "$role unit $unit: parameters [dict keys $parameters]"
        }
        dict lappend found $role $unit
    }
    dict for {role expect} $roles {
        set units {}
        if {[dict exists $found $role]} {
            set units [lsort -integer [dict get $found $role]]
        }
        set wanted {}
        for {set unit 1} {$unit <= [dict get $expect units]} {incr unit} {
            lappend wanted $unit
        }
        if {$units ne $wanted} {
            lappend problems "$role: units {$units}, design [dict get $expect units]"
        }
    }
    return $problems
}

# X lines with m=, and X lines that instance one of the given subcircuits with m=
proc multiplier_lines {files subckts} {
    set lines {}
    foreach path $files {
        if {[string first \0 [read_bytes $path]] >= 0} continue
        foreach line [spice_lines $path] {
            if {![string match -nocase x* $line]} continue
            set words [regexp -all -inline {\S+} $line]
            if {![llength [lsearch -all -regexp $words {^[mM]=}]]} continue
            set names [lsearch -all -inline -not -glob $words *=*]
            set instanced [string tolower [lindex $names end]]
            lappend lines [list $path [lindex $words 0] [expr {$instanced in $subckts}]]
        }
    }
    return $lines
}

proc files_below {dir} {
    set files {}
    foreach path [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $path]} {
            lappend files {*}[files_below $path]
        } elseif {[file isfile $path]} {
            lappend files $path
        }
    }
    return $files
}

proc project_subckts {} {
    set names {}
    foreach path [glob -nocomplain -directory [file join $::root cells] *.spice] {
        foreach line [spice_lines $path] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line - name]} {
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

proc deck_files {} {
    set files [files_below [file join $::root cells]]
    if {[file isdirectory [file join $::root benches]]} {
        lappend files {*}[files_below [file join $::root benches]]
    }
    return $files
}

test netlist-ngspice {the committed netlist loads in ngspice and solves the operating point in reset} -setup {
    set dir [scratch]
} -body {
    file copy $netlist [file join $dir pseudoexp.spice]
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "no sky130A model library at $models"
    }

    # RST high keeps the floating gate tied to node A, its only DC path
    write_text [file join $dir bench.spice] [join [list \
        "* pseudoexp operating point in reset" \
        ".lib $models tt" \
        ".include pseudoexp.spice" \
        "VDD VDD 0 1.8" \
        "VSS VSS 0 0" \
        "VEN EN 0 1.8" \
        "VRST RST 0 1.8" \
        "IREF VDD IREF 10u" \
        "VIIN IIN 0 0.9" \
        "VIEXP IEXP 0 0.9" \
        "VIOUT IOUT 0 0.9" \
        "XDUT VDD VSS EN RST IREF IIN IEXP IOUT pseudoexp" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print v(xdut.a) v(iref) i(viout)" \
        ".endc" \
        ".end"] \n]\n

    set env(OMP_NUM_THREADS) 1
    set result [run -directory $dir -limit 120 ngspice -b bench.spice]
    set log "[dict get $result stdout][dict get $result stderr]"
    set problems {}
    if {[dict get $result status] != 0} {
        lappend problems "ngspice exit status [dict get $result status]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {error} $line]} {
            lappend problems $line
        }
    }
    if {![regexp -line {^v\(xdut\.a\) = (\S+)} $log - voltage] || ![string is double -strict $voltage]} {
        lappend problems "no operating point printed"
    }
    set problems
} -cleanup {
    discard $dir
} -result {}

test netlist-ports {the subcircuit has the eight ports in order} -body {
    set subckts [lsearch -all -inline -regexp [spice_lines $netlist] {(?i)^\s*\.(subckt|ends)}]
    list [llength $subckts] [lindex $subckts 0] [lindex $subckts 1]
} -result [list 2 ".subckt pseudoexp $ports" ".ends pseudoexp"]

test netlist-devices {the committed netlist holds exactly the devices of the design file} -body {
    netlist_problems $design $netlist
} -result {}

test netlist-devices-follow {a netlist of another design file follows its counts and sizes} -setup {
    set dir [scratch]
} -body {
    set problems {}
    foreach name {units_one cap_w_max l_max} {
        set case [file join $root tests cases $name.tcl]
        set output [file join $dir $name.spice]
        set result [saaexpsizer -design $case netlist pseudoexp -o $output]
        if {[dict get $result status] != 0} {
            lappend problems "$name: [dict get $result stderr]"
            continue
        }
        foreach problem [netlist_problems $case $output] {
            lappend problems "$name: $problem"
        }
    }
    set problems
} -cleanup {
    discard $dir
} -result {}

test netlist-own-multiplier {no subcircuit of cells/ is instanced with m= in cells/ or benches/} -body {
    set subckts [project_subckts]
    if {"pseudoexp" ni $subckts} {
        error "no .subckt pseudoexp in cells/"
    }
    set lines {}
    foreach line [multiplier_lines [deck_files] $subckts] {
        lassign $line path name own
        if {$own} {
            lappend lines "[file tail $path] $name"
        }
    }
    set lines
} -result {}

test netlist-any-multiplier {no X line in cells/ or benches/ carries m=} -body {
    set lines {}
    foreach line [multiplier_lines [deck_files] [project_subckts]] {
        lassign $line path name
        lappend lines "[file tail $path] $name"
    }
    set lines
} -result {}

test netlist-current {the committed netlist equals a fresh one} -setup {
    set dir [scratch]
} -body {
    set output [file join $dir pseudoexp.spice]
    set result [saaexpsizer netlist pseudoexp -o $output]
    list [dict get $result status] [expr {[read_bytes $output] eq [read_bytes $netlist]}]
} -cleanup {
    discard $dir
} -result {0 1}

test netlist-no-leftover {a netlist run leaves only its output in the folder} -setup {
    set dir [scratch]
} -body {
    set result [saaexpsizer netlist pseudoexp -o [file join $dir out.spice]]
    list [dict get $result status] [lsort [glob -nocomplain -tails -directory $dir *]]
} -cleanup {
    discard $dir
} -result {0 out.spice}

cleanupTests
