source [file join [file dirname [file normalize [info script]]] support.tcl]
foreach part {util measure datasheet} {
    source [file join $root lib $part.tcl]
}

# tests/fixtures/datasheet holds parts of the whole sign-off run of commit
# d4f6906 (25 December 2026), of the 300-sample Monte Carlo run at tt on its
# extraction and of the committed operating-limit tables, copied and thinned
# by tests/fixtures/datasheet/copy.tcl
set fixture [file join $root tests fixtures datasheet]
set previous "previous datasheet, to be kept\n"

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a copy of the fixture whose run names the committed netlist, and an old
# datasheet in the place of the output
proc fixture_copy {} {
    set dir [scratch]
    foreach part {run mc limits} {
        file copy [file join $::fixture $part] [file join $dir $part]
    }
    set path [file join $dir run report.json]
    set hash [lindex [exec sha256sum [file join $::root cells pseudoexp.spice]] 0]
    write_text $path [regsub {("cells/pseudoexp.spice": ")[0-9a-f]+(")} [read_text $path] "\\1$hash\\2"]
    file mkdir [file join $dir doc]
    write_text [file join $dir doc datasheet.md] $::previous
    return $dir
}

proc datasheet_command {dir args} {
    saaexpsizer -limit 120 datasheet pseudoexp -run [file join $dir run] -mc [file join $dir mc] \
        -limits [file join $dir limits] -commit d4f6906 -o [file join $dir doc datasheet.md] {*}$args
}

proc kept {dir} {
    expr {[read_text [file join $dir doc datasheet.md]] eq $::previous}
}

proc edit_values {dir body} {
    set path [file join $dir run spec values.csv]
    set lines [split [string trimright [read_text $path] \n] \n]
    set lines [apply [list lines $body] $lines]
    write_text $path "[join $lines \n]\n"
}

# the worst value

set exponential {name exponential min -0.75 max 0.75 unit dB}
set supply {name supply_enabled max 60 unit uA}

test datasheet-worst-two-sided {the value nearest either limit is the worst, in both orders} -body {
    list [datasheet::worst $exponential {0.5 -0.7}] [datasheet::worst $exponential {-0.7 0.5}] \
        [datasheet::worst $exponential {-0.3 0.68}] [datasheet::worst $exponential {0.68 -0.3}]
} -result {1 0 1 0}

test datasheet-worst-upper {the largest value is the worst under a lone maximum, in both orders} -body {
    list [datasheet::worst $supply {52.5 58.45}] [datasheet::worst $supply {58.45 52.5}]
} -result {1 0}

test datasheet-worst-equal {of equal values the first is the worst} -body {
    datasheet::worst $supply {58.45 58.45 40}
} -result 0

test datasheet-margin-just-past {a value just past its limit has a negative margin} -body {
    list [expr {[datasheet::margin $exponential 0.7501] < 0}] [expr {[datasheet::margin $exponential 0.7499] > 0}] \
        [expr {[datasheet::margin $exponential -0.7501] < 0}] [expr {[datasheet::margin $supply 60.01] < 0}]
} -result {1 1 1 1}

test datasheet-margin-no-limit {a row without a limit fails} -body {
    datasheet::margin {name area unit um2} 3000
} -returnCodes error -result {row area has no limit}

test datasheet-csv-quoted {a quoted field keeps its comma} -body {
    datasheet::csv_split {gain_mismatch,"tt, 3sigma of 30 samples",-0.47,dB,layout} test
} -result {gain_mismatch {tt, 3sigma of 30 samples} -0.47 dB layout}

test datasheet-csv-open-quote {a quote that is not closed fails} -body {
    datasheet::csv_split {gain_mismatch,"tt, 3sigma,-0.47,dB,layout} test
} -returnCodes error -result {test: a quote is not closed}

test datasheet-json-garbled {a report with a missing comma fails} -body {
    datasheet::json {{"verdict": "OPEN" "version": "1.6c"}}
} -returnCodes error -match glob -result {report.json: *where a comma or brace belongs*}

test datasheet-json-read {objects, arrays, numbers and literals are read} -body {
    set value [datasheet::json {{"a": [1, -2.5e-3, "x \"y\""], "b": {"c": true, "d": null}}}]
    list [dict get $value a] [dict get $value b c] [dict get $value b d]
} -result {{1 -2.5e-3 {x "y"}} 1 {}}

# the command on the fixture

test datasheet-missing-values {a run without values.csv fails and keeps the old datasheet} -setup {
    set dir [fixture_copy]
    file delete [file join $dir run spec values.csv]
} -body {
    set result [datasheet_command $dir]
    list [dict get $result status] [string trim [dict get $result stderr]] [kept $dir]
} -cleanup {
    discard $dir
} -match glob -result {1 {saaexpsizer: no values file */values.csv*} 1}

test datasheet-garbled-number {a value that is not a number fails} -setup {
    set dir [fixture_copy]
    edit_values $dir {lreplace $lines 3 3 {squarer,ss_cold vdd=1.35,-1.07x755,%,layout}}
} -body {
    set result [datasheet_command $dir]
    list [dict get $result status] [string trim [dict get $result stderr]] [kept $dir]
} -cleanup {
    discard $dir
} -match glob -result {1 {saaexpsizer: *values.csv line 4: '-1.07x755' is not a number*} 1}

test datasheet-garbled-fields {a line with a field too many fails} -setup {
    set dir [fixture_copy]
    edit_values $dir {lreplace $lines 5 5 "[lindex $lines 5],extra"}
} -body {
    set result [datasheet_command $dir]
    list [dict get $result status] [string trim [dict get $result stderr]] [kept $dir]
} -cleanup {
    discard $dir
} -match glob -result {1 {saaexpsizer: *values.csv line 6: 6 fields where a values.csv has 5*} 1}

test datasheet-garbled-header {a file without the header of a values.csv fails} -setup {
    set dir [fixture_copy]
    edit_values $dir {lrange $lines 1 end}
} -body {
    set result [datasheet_command $dir]
    list [dict get $result status] [string trim [dict get $result stderr]] [kept $dir]
} -cleanup {
    discard $dir
} -match glob -result {1 {saaexpsizer: *does not begin with the header of a values.csv*} 1}

test datasheet-missing-row {a row of the specification that the run lacks fails} -setup {
    set dir [fixture_copy]
    edit_values $dir {lsearch -all -inline -not -glob $lines droop,*}
} -body {
    set result [datasheet_command $dir]
    list [dict get $result status] [string trim [dict get $result stderr]] [kept $dir]
} -cleanup {
    discard $dir
} -result {1 {saaexpsizer: the specification has the row droop and the run holds no value of it} 1}

test datasheet-other-unit {a row in another unit than the specification's fails} -setup {
    set dir [fixture_copy]
    edit_values $dir {lmap line $lines {string map {,nA, ,uA,} $line}}
} -body {
    set result [datasheet_command $dir]
    list [dict get $result status] [string trim [dict get $result stderr]] [kept $dir]
} -cleanup {
    discard $dir
} -result {1 {saaexpsizer: row supply_powerdown: the run gives uA where the specification has nA} 1}

test datasheet-other-extraction {a Monte Carlo run of another extraction fails} -setup {
    set dir [fixture_copy]
    set path [file join $dir mc netlists pseudoexp.spice]
    write_text $path "[read_text $path]* changed\n"
} -body {
    set result [datasheet_command $dir]
    list [dict get $result status] [string trim [dict get $result stderr]] [kept $dir]
} -cleanup {
    discard $dir
} -match glob -result {1 {saaexpsizer: the Monte Carlo run at * simulated another extraction than the sign-off run} 1}

test datasheet-missing-limits {a missing operating-limit table fails} -setup {
    set dir [fixture_copy]
    file delete [file join $dir limits arrival.tsv]
} -body {
    set result [datasheet_command $dir]
    list [dict get $result status] [string trim [dict get $result stderr]] [kept $dir]
} -cleanup {
    discard $dir
} -match glob -result {1 {saaexpsizer: no operating-limit table */arrival.tsv} 1}

test datasheet-garbled-limits {a window table line with a field too few fails} -setup {
    set dir [fixture_copy]
    set path [file join $dir limits window.tsv]
    set lines [split [string trimright [read_text $path] \n] \n]
    lset lines end [join [lrange [split [lindex $lines end] \t] 0 end-1] \t]
    write_text $path "[join $lines \n]\n"
} -body {
    set result [datasheet_command $dir]
    list [dict get $result status] [string trim [dict get $result stderr]] [kept $dir]
} -cleanup {
    discard $dir
} -match glob -result {1 {saaexpsizer: *window.tsv: * has 12 fields where the header names 13} 1}

test datasheet-limits-other-extraction {an arrival table of another extraction fails} -setup {
    set dir [fixture_copy]
    set path [file join $dir limits arrival.tsv]
    write_text $path [regsub {sha256 [0-9a-f]+} [read_text $path] {sha256 0123456789abcdef}]
} -body {
    set result [datasheet_command $dir]
    list [dict get $result status] [string trim [dict get $result stderr]] [kept $dir]
} -cleanup {
    discard $dir
} -match glob -result {1 {saaexpsizer: arrival.tsv was measured on another extraction (sha256 0123456789abcdef)*} 1}

test datasheet-missing-gnuplot {without gnuplot the datasheet fails} -setup {
    set dir [fixture_copy]
    set bin [file join $dir bin]
    file mkdir $bin
    foreach name {sha256sum timeout mktemp} {
        file link -symbolic [file join $bin $name] [lindex [auto_execok $name] 0]
    }
    set path $::env(PATH)
} -body {
    set ::env(PATH) $bin
    set result [run -limit 60 [info nameofexecutable] $tool datasheet pseudoexp -run [file join $dir run] \
        -mc [file join $dir mc] -limits [file join $dir limits] -commit d4f6906 -o [file join $dir doc datasheet.md]]
    set ::env(PATH) $path
    list [dict get $result status] [string trim [dict get $result stderr]] [kept $dir]
} -cleanup {
    set ::env(PATH) $path
    discard $dir
} -result {1 {saaexpsizer: gnuplot is not installed (Debian's gnuplot-nox)} 1}

# the exponential row of the fixture's values.csv peaks at 0.683367 dB, the
# first of its 11 values at ss_cold and 1.5 V, so x = -0.5, with 0.75 -
# 0.683367 = 0.066633 dB to its limit
test datasheet-exponential-row {the exponential row of the datasheet gives the csv's worst value, its place and margin} -setup {
    set dir [fixture_copy]
} -body {
    set result [datasheet_command $dir]
    set text [read_text [file join $dir doc datasheet.md]]
    set line [lsearch -inline [split $text \n] {| exponential |*}]
    set cells [lmap cell [split $line |] {string trim $cell}]
    list [dict get $result status] [lindex $cells 4] [lindex $cells 5] [lindex $cells 6] [lindex $cells 7]
} -cleanup {
    discard $dir
} -result {0 {0.6834 dB} {ss_cold, 1.5 V, x = -0.5} {0.06663 dB} met}

test datasheet-figures {every figure is an SVG written by gnuplot and named in the datasheet} -setup {
    set dir [fixture_copy]
} -body {
    set result [datasheet_command $dir]
    set text [read_text [file join $dir doc datasheet.md]]
    set problems {}
    foreach name {exponential exp_error squarer mc_histogram wakeup} {
        set path [file join $dir doc datasheet $name.svg]
        if {![file isfile $path] || ![string match "*<svg*Produced by GNUPLOT*" [read_text $path]]} {
            lappend problems "$name.svg"
        }
        if {[string first "(datasheet/$name.svg)" $text] < 0} {
            lappend problems "no link to $name.svg"
        }
    }
    list [dict get $result status] $problems
} -cleanup {
    discard $dir
} -result {0 {}}

# the fixture holds 20 samples; their mean and sigma by hand against the text
test datasheet-histogram-statistics {the Monte Carlo paragraph gives the samples' mean and sigma} -setup {
    set dir [fixture_copy]
} -body {
    set values {}
    foreach folder [glob -directory [file join $dir mc spec mismatch] *] {
        regexp {gain_err_db = (\S+)} [read_text [file join $folder post.log]] - value
        lappend values $value
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 20.0}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($sum / 19.0)}]
    datasheet_command $dir
    set text [read_text [file join $dir doc datasheet.md]]
    regexp {over 20 Monte Carlo samples .* has a mean of (\S+) dB and a sigma of (\S+) dB} $text - written_mean written_sigma
    list [near $written_mean $mean 0.0005] [near $written_sigma $sigma 0.0005]
} -cleanup {
    discard $dir
} -result {1 1}

# the latest arrival of I_O and the wake bench's late case

proc arrival_table {latest} {
    dict create notes {} rows [lmap value $latest {dict create corner tt vdd 1.5 latest_ns $value}]
}

test datasheet-latest-arrival-least {the least of the latest arrivals is taken, in both orders} -body {
    list [datasheet::latest_arrival [arrival_table {650 600}]] [datasheet::latest_arrival [arrival_table {600 650}]]
} -result {600.0 600.0}

test datasheet-latest-arrival-garbled {a latest arrival that is not a number fails} -body {
    datasheet::latest_arrival [arrival_table {650 6x0}]
} -returnCodes error -result {latest arrival: '6x0' is not a number}

# a wake bench that sets tlatest as given, in a scratch folder
proc wake_case {dir line} {
    set path [file join $dir wake.sp]
    write_text $path "pseudoexp wake case\n.param x=0 tiref=10n $line\n.end\n"
    return $path
}

test datasheet-wake-arrival-held {the wake bench's late case at the least latest arrival passes, in ns and in us} -setup {
    set dir [scratch]
} -body {
    list [datasheet::check_wake_arrival [wake_case $dir tlatest=600n] [arrival_table {650 600}]] \
        [datasheet::check_wake_arrival [wake_case $dir tlatest=0.6004u] [arrival_table {600 650}]]
} -cleanup {
    discard $dir
} -result {600.0 600.0}

test datasheet-wake-arrival-just-past {a wake bench 0.6 ns past the latest arrival fails} -setup {
    set dir [scratch]
} -body {
    datasheet::check_wake_arrival [wake_case $dir tlatest=600.6n] [arrival_table {650 600}]
} -cleanup {
    discard $dir
} -returnCodes error -result {the wake bench holds I_O at 600.6 ns after EN, and arrival.tsv gives 600 ns}

test datasheet-wake-arrival-other {a wake bench at the latest arrival of another case fails} -setup {
    set dir [scratch]
} -body {
    datasheet::check_wake_arrival [wake_case $dir tlatest=650n] [arrival_table {650 600}]
} -cleanup {
    discard $dir
} -returnCodes error -result {the wake bench holds I_O at 650 ns after EN, and arrival.tsv gives 600 ns}

test datasheet-wake-arrival-missing {a wake bench without tlatest fails} -setup {
    set dir [scratch]
} -body {
    datasheet::check_wake_arrival [wake_case $dir tx=600n] [arrival_table 600]
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {*wake.sp sets no tlatest}

test datasheet-wake-arrival-garbled {a tlatest that is not a time fails} -setup {
    set dir [scratch]
} -body {
    datasheet::check_wake_arrival [wake_case $dir tlatest=600x] [arrival_table 600]
} -cleanup {
    discard $dir
} -returnCodes error -match glob -result {*wake.sp: tlatest '600x' is not a time in s, ns or us}

# the operating conditions state I_O present when EN rises, and the arrival
# rows say that they judge the exponential alone; the fixture's least latest
# arrival is 600 ns, at ff_hot
test datasheet-arrival-text {the datasheet states I_O present when EN rises and the latest arrival as the exponential's} -setup {
    set dir [fixture_copy]
} -body {
    set result [datasheet_command $dir]
    set lines [split [read_text [file join $dir doc datasheet.md]] \n]
    list [dict get $result status] \
        [lsearch -inline $lines {| arrival of I_O |*}] \
        [llength [lsearch -all $lines {| latest arrival of I_O after EN rises, judged on the exponential alone, * V |*}]] \
        [llength [lsearch -all $lines {*least over every corner and supply is 600 ns after EN rises. It does not hold the squarer row*}]] \
        [llength [lsearch -all $lines {The supply_powerdown row counts the current into VDD alone. In power-down IEXP and IOUT still sink*}]]
} -cleanup {
    discard $dir
} -result {0 {| arrival of I_O | present when EN rises |} 2 1 1}

cleanupTests
