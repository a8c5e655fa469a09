namespace eval util {}

# write through a temporary file, so that a failed run leaves the old output
proc util::write_file {path text} {
    if {[file isdirectory $path]} {
        error "$path is a folder, not a file"
    }
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

proc util::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

# path as seen from base, both made absolute first
proc util::relative {path base} {
    set to [file split [file normalize $path]]
    set from [file split [file normalize $base]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to]
            && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    lappend parts {*}[lrange $to $common end]
    if {![llength $parts]} { return . }
    return [file join {*}$parts]
}

proc util::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# run commands with at most `jobs` at once; `commands` is a list of key and
# command pairs, and the result a dict key -> {status output}, where the
# status is empty for a command that exited 0; `report`, when given, is
# called with the key, status and output of each command as it ends
namespace eval util {
    variable running 0
    variable done {}
    variable buffer
    array set buffer {}
}

proc util::pool {commands jobs {report ""}} {
    variable running
    variable done
    variable buffer
    set running 0
    set done {}
    set results [dict create]
    set queue $commands
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue key command]
            set pipe [open |[concat $command [list 2>@1]] r]
            fconfigure $pipe -blocking 0
            set buffer($pipe) ""
            fileevent $pipe readable [list util::reap $pipe $key]
            incr running
        }
        vwait util::done
        foreach {key status output} $done {
            dict set results $key [list $status $output]
            if {$report ne ""} {
                {*}$report $key $status $output
            }
        }
        set done {}
    }
    return $results
}

proc util::reap {pipe key} {
    variable running
    variable done
    variable buffer
    append buffer($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status ""
    if {[catch {close $pipe}]} {
        set status failed
    }
    incr running -1
    lappend done $key $status $buffer($pipe)
    unset buffer($pipe)
}

