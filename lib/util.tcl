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

proc util::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
