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
        set keys [expr {$nodes == 4 ? {ad as l pd ps w} : {l w}}]
        if {[lsort [dict keys $parameters]] ne $keys} {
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

# a copy of the design file with keys of some devices changed, given as
# {role {key value ...} ...}
proc design_case {path changes} {
    set lines {}
    foreach line [split [read_text [file join $::root design pseudoexp.tcl]] \n] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words kind role model
        if {$kind eq "device" && [dict exists $changes $role]} {
            set line "device $role $model [dict merge [lrange $words 3 end] [dict get $changes $role]]"
        }
        lappend lines $line
    }
    write_text $path [join $lines \n]
}

# junction parameters of named units against {unit {key value ...} ...}
proc junction_problems {path expected} {
    set found {}
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {![dict exists $expected $name]} continue
        set parameters {}
        foreach word [lsearch -all -inline $words *=*] {
            lassign [split $word =] key value
            dict set parameters $key $value
        }
        dict set found $name $parameters
    }
    set problems {}
    dict for {name values} $expected {
        if {![dict exists $found $name]} {
            lappend problems "$name: not in the netlist"
            continue
        }
        dict for {key value} $values {
            set parameters [dict get $found $name]
            if {![dict exists $parameters $key]} {
                lappend problems "$name: no $key"
            } elseif {abs([dict get $parameters $key] - $value) > 1e-9} {
                lappend problems "$name: $key=[dict get $parameters $key], by hand $value"
            }
        }
    }
    return $problems
}

# netlist of a design case in a scratch folder
proc case_netlist {dir changes} {
    set case [file join $dir case.tcl]
    set output [file join $dir case.spice]
    design_case $case $changes
    set result [saaexpsizer -design $case netlist pseudoexp -o $output]
    if {[dict get $result status] != 0} {
        error "netlist of the case failed: [dict get $result stderr]"
    }
    return $output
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

# by hand: the kit cell has 0.29 um of diffusion beside the gate, so a
# junction at the end of a unit is W x 0.29 um2 with a perimeter of
# 2 (W + 0.29) um, and two abutted units of a chain get half each of the
# node they share
test netlist-junctions {drain and source junctions of a lone unit, a PMOS unit, an MBC string and the LD chain, counted by hand} -setup {
    set dir [scratch]
} -body {
    set output [case_netlist $dir {
        MA  {w 0.9 l 3.6}
        MPB {w 5 l 4}
        MBC {w 0.9 l 3.6 units 8}
        LD  {w 0.42 l 8 units 10}
    }]

    # LD units of 8 um go two to a chain, 16.87 um wide; three would
    # exceed the 20 um of a chain, so LD_S1_2 joins two chains on metal
    junction_problems $output {
        XMA_1  {ad 0.261 pd 2.38 as 0.261 ps 2.38}
        XMPB_1 {ad 1.45 pd 10.58 as 1.45 ps 10.58}
        XMBC_1 {ad 0.261 pd 2.38 as 0.1305 ps 1.19}
        XMBC_2 {ad 0.1305 pd 1.19 as 0.261 ps 2.38}
        XLD_1  {ad 0.1218 pd 1.42 as 0.0609 ps 0.71}
        XLD_2  {ad 0.0609 pd 0.71 as 0.1218 ps 1.42}
        XLD_3  {ad 0.1218 pd 1.42 as 0.0609 ps 0.71}
    }
} -cleanup {
    discard $dir
} -result {}

# two units of L in one chain take 2 L + 3 x 0.29 um, so 9.56 um is the
# longest L on the 10 nm grid whose strings of two fit in the 20 um of a chain
test netlist-junctions-chain-full {an MBC string of the longest L that fits a chain shares its inner node} -setup {
    set dir [scratch]
} -body {
    set output [case_netlist $dir {MBC {w 0.9 l 9.56 units 8}}]
    junction_problems $output {
        XMBC_1 {ad 0.261 pd 2.38 as 0.1305 ps 1.19}
        XMBC_2 {ad 0.1305 pd 1.19 as 0.261 ps 2.38}
    }
} -cleanup {
    discard $dir
} -result {}

test netlist-junctions-chain-split {an MBC string one grid step too long for a chain is drawn as two units with no shared node} -setup {
    set dir [scratch]
} -body {
    set output [case_netlist $dir {MBC {w 0.9 l 9.57 units 8}}]
    junction_problems $output {
        XMBC_1 {ad 0.261 pd 2.38 as 0.261 ps 2.38}
        XMBC_2 {ad 0.261 pd 2.38 as 0.261 ps 2.38}
    }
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
