# writes the design files of tests/cases/ (every *.tcl beside this script),
# each a copy of design/pseudoexp.tcl with one change
# usage: tclsh tests/cases/make_cases.tcl ?DIR?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set target [expr {$argc ? [lindex $argv 0] : $here}]

set handle [open [file join $root design pseudoexp.tcl] r]
set design [read $handle]
close $handle

# changes by role rather than by whole line, so that resizing the design
# leaves the cases valid; a limit case names the model it relies on
set cases {
    garbled_brace  {set MA nfet_01v8_lvt units "\{4"}
    garbled_words  {add "route the floating gate by hand"}
    kit_nokit      {kit nokit}
    w_under        {set SI1N nfet_01v8_lvt w 0.415}
    w_min          {set SI1N nfet_01v8_lvt w 0.42}
    w_half_grid    {set MA nfet_01v8_lvt w 1.005}
    w_grid         {set MA nfet_01v8_lvt w 1.01}
    l_under        {set MPB pfet_01v8_lvt l 0.345}
    l_min          {set MPB pfet_01v8_lvt l 0.35}
    l_over         {set KPB nfet_01v8_lvt l 100.005}
    l_max          {set KPB nfet_01v8_lvt l 100}
    l_off_grid     {set MA nfet_01v8_lvt l 1.002}
    l_half_grid    {set MA nfet_01v8_lvt l 1.005}
    l_grid         {set MA nfet_01v8_lvt l 1.01}
    units_zero     {set MA nfet_01v8_lvt units 0}
    units_fraction {set MA nfet_01v8_lvt units 1.5}
    units_one      {set MA nfet_01v8_lvt units 1}
    cap_w_under    {set C1 capacitor w 1.995}
    cap_w_min      {set C1 capacitor w 2}
    cap_w_over     {set C1 capacitor w 30.005}
    cap_w_max      {set C1 capacitor w 30}
    cap_off_grid   {set C1 capacitor l 20.002}
    cap_half_grid  {set C1 capacitor l 20.005}
    role_missing   {drop device MH}
    role_unknown   {add "device MZ nfet_01v8 w 0.42 l 0.15 units 1"}
    role_twice     {twice device MB}
    param_missing  {drop param cp_gate_ff}
    model_unknown  {model MAC nfet_nomodel}
    coupling_twice {twice coupling D1}
    coupling_fg    {add "coupling FG 0.1"}
    coupling_negative {add "coupling EN -0.01"}
    coupling_over  {fill 0.01}
    coupling_full  {fill 0}
}

proc find_line {lines command name} {
    set found {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $command && [lindex $words 1] eq $name} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "'$command $name' is not in design/pseudoexp.tcl exactly once"
    }
    return [lindex $found 0]
}

proc change {lines action args} {
    switch -- $action {
        set {
            lassign $args role model key value
            set command [expr {$model eq "capacitor" ? "capacitor" : "device"}]
            set index [find_line $lines $command $role]
            set words [regexp -all -inline {\S+} [lindex $lines $index]]
            if {$command eq "device" && [lindex $words 2] ne $model} {
                error "$role is [lindex $words 2], not $model"
            }
            set position [lsearch -exact $words $key]
            if {$position < 2} {
                error "$role has no $key"
            }
            return [lreplace $lines $index $index [join [lreplace $words $position+1 $position+1 $value]]]
        }
        model {
            lassign $args role model
            set index [find_line $lines device $role]
            set words [regexp -all -inline {\S+} [lindex $lines $index]]
            return [lreplace $lines $index $index [join [lreplace $words 2 2 $model]]]
        }
        kit {
            set index [lsearch -regexp $lines {^kit\s}]
            return [lreplace $lines $index $index "kit [lindex $args 0]"]
        }
        drop {
            set index [find_line $lines {*}$args]
            return [lreplace $lines $index $index]
        }
        twice {
            set index [find_line $lines {*}$args]
            return [linsert $lines $index [lindex $lines $index]]
        }
        add {
            return [linsert $lines end-1 [lindex $args 0]]
        }
        fill {
            # EN takes the rest of cp_wiring_ff, and the extra fF beyond it
            set rest 0.0
            foreach line $lines {
                set words [regexp -all -inline {\S+} $line]
                if {[lrange $words 0 1] eq {param cp_wiring_ff}} {
                    set rest [expr {$rest + [lindex $words 2]}]
                } elseif {[lindex $words 0] eq "coupling"} {
                    set rest [expr {$rest - [lindex $words 2]}]
                }
            }
            return [linsert $lines end-1 [format "coupling EN %.4f" [expr {$rest + [lindex $args 0]}]]]
        }
    }
    error "unknown change $action"
}

file mkdir $target
foreach {name edit} $cases {
    set lines [change [split $design \n] {*}$edit]
    set handle [open [file join $target $name.tcl] w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}
