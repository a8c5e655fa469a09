source [file join [file dirname [file normalize [info script]]] support.tcl]

# the sources of the project, with their modes, but no build folder; files
# not yet added to git are taken as well, because the tool may source them
proc copy_sources {dir} {
    foreach path [split [exec git -C $::root ls-files --cached --others --exclude-standard] \n] {
        set source [file join $::root $path]
        if {![file exists $source]} {
            continue
        }
        file mkdir [file join $dir [file dirname $path]]
        file copy $source [file join $dir $path]
    }
}

# the layout script as make writes it, by the copy's own tool
proc copy_script {dir} {
    set result [run -directory $dir [file join $dir bin saaexpsizer] layout pseudoexp \
        -o build/layout/pseudoexp.tcl -gds build/gds/pseudoexp.gds -lef build/views/pseudoexp.lef]
    if {[dict get $result status] != 0} {
        error "layout script not written: [dict get $result stderr]"
    }
    return [file join $dir build layout pseudoexp.tcl]
}

# magic from the root of dir, as make runs it
proc copy_magic {dir} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic has no startup file"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rcfile]} {
        error "no Magic startup file at $rcfile"
    }
    return [run -directory $dir -limit 120 \
        magic -dnull -noconsole -rcfile $rcfile build/layout/pseudoexp.tcl]
}

test layout-copy-stale {a copied tree with its old script writes its own GDS} -setup {
    set original [scratch]
    set copy [scratch]
} -body {
    copy_sources $original
    copy_script $original
    set result [copy_magic $original]
    set gds [file join $original build gds pseudoexp.gds]
    if {![file isfile $gds] || [file size $gds] == 0} {
        error "no GDS written\n[dict get $result stdout][dict get $result stderr]"
    }
    set data [read_bytes $gds]

    # the original GDS is dated an hour back, because a rewrite within the
    # same second would otherwise leave its mtime as it was
    set mtime [expr {[clock seconds] - 3600}]
    file mtime $gds $mtime

    # copy the whole tree, then run the copied script in the copy
    exec cp -a $original/. $copy
    file delete [file join $copy build gds pseudoexp.gds]
    copy_magic $copy

    set absolute [regexp -all -inline -line {^\s*(?:gds|lef) write /.*$} \
        [read_text [file join $copy build layout pseudoexp.tcl]]]
    set own [file join $copy build gds pseudoexp.gds]
    list [expr {[read_bytes $gds] eq $data}] [expr {[file mtime $gds] == $mtime}] \
        [expr {[file isfile $own] && [file size $own] > 0}] $absolute
} -cleanup {
    discard $original
    discard $copy
} -result {1 1 1 {}}

test layout-copy-relative {the script names its GDS and LEF under build/} -setup {
    set dir [scratch]
} -body {
    copy_sources $dir
    set text [read_text [copy_script $dir]]
    regexp -all -inline -line {^\s*(?:gds|lef) write .*$} $text
} -cleanup {
    discard $dir
} -result {{gds write build/gds/pseudoexp.gds} {lef write build/views/pseudoexp.lef}}

cleanupTests
