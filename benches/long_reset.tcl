#!/usr/bin/env tclsh
# the transfer bench with RST held 2 us after EN instead of 1 us, at every
# corner of the specification on the extracted netlist, run outside CI to
# tell an unfinished reset from the rest of the error:
#   tclsh benches/long_reset.tcl ?signoff sim options?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib util.tcl]
cd $root
set dir build/long_reset
file mkdir $dir

set deck [util::read_file benches/transfer.sp]
if {[regsub -line {^\.param ten=200n tedge=1n trel=\{ten\+1u\} } $deck {.param ten=200n tedge=1n trel={ten+2u} } deck] != 1} {
    puts stderr "long_reset: benches/transfer.sp has no line '.param ten=200n tedge=1n trel={ten+1u} ...'"
    exit 1
}
util::write_file $dir/transfer.sp $deck

set config [util::read_file signoff/dblinear.toml]
if {[regsub -line {^deck = "benches/transfer.sp"$} $config "deck = \"$dir/transfer.sp\"" config] != 1} {
    puts stderr "long_reset: signoff/dblinear.toml has no transfer deck line"
    exit 1
}
util::write_file $dir/long_reset.toml "name = \"long_reset\"\n$config"

# sim exits 1 when a row misses, which is a result here
if {[catch {exec signoff sim $dir/long_reset.toml transfer {*}$argv >@ stdout 2>@ stderr} message options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        exit [lindex $code 2]
    }
    puts stderr "long_reset: $message"
    exit 1
}
