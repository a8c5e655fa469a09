# the datasheet of pseudoexp, written after a whole sign-off run from its
# report.json and spec/values.csv, with figures drawn by gnuplot

namespace eval datasheet {
    variable cell pseudoexp

    variable pins {
        VDD  {supply {1.35 V to 1.5 V}}
        VSS  {ground {substrate and every NMOS source}}
        EN   {{logic input} {high enables the cell, low powers it down}}
        RST  {{logic input} {high resets the floating gate, low releases it}}
        IREF {{current input} {I_O = 10 uA pushed into the pin and sunk by diode MB (node B)}}
        IIN  {{current input} {I_IN from -I_O/2 to +I_O/2 into the pin (x = I_IN / I_O)}}
        IEXP {{current output, sink} {I_EXP = I_O (1 + x + x^2/2), the approximation of I_O exp(x)}}
        IOUT {{current output, sink} {I_OUT = (I_O/4)(1 + x)^2, the squarer}}
    }

    # where each printed value of a row stands, in the order the bench prints
    variable supply_points {{during the reset} {x = -0.5} {x = 0} {x = +0.5}}
    variable wake_points {{x = -0.5} {x = 0} {x = +0.5} {x = 0, I_O 100 ns after EN}
        {x = 0, I_O at its latest arrival}}
    variable observables {I_VDD I_EXP I_OUT V_A V_IREF V_FG V_PB V_D1}

    variable corners {tt ss_cold ff_hot}
    variable supplies {1.35 1.5}
    variable colours {tt #1f5fa8 ss_cold #2e8b3a ff_hot #c0392b}

    # the squarer with I_O late, which the arrival search does not judge:
    # one run of the arrival bench on the extraction of the datasheet's run
    variable late_squarer {delay_ns 600 corner ff_hot
        figures {+10.11 % at 1.35 V and +10.79 % at 1.5 V}
        command {signoff sim build/limits/limits.toml arrival -j 2 --corner ff_hot,tt,ss_cold --at vdd=1.35,1.5 --at tio=6e-07}
        commit 95206ef date {25 December 2026}}
}

proc datasheet::fail {message} {
    return -code error -errorcode DATASHEET $message
}

proc datasheet::read_text {path what} {
    if {![file isfile $path]} {
        fail "no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc datasheet::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        fail "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# csv

proc datasheet::csv_split {line what} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set k 0} {$k < $length} {incr k} {
        set char [string index $line $k]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$k + 1}]] eq "\""} {
                    append field \"
                    incr k
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            if {$field ne ""} {
                fail "$what: a quote inside a field"
            }
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        fail "$what: a quote is not closed"
    }
    lappend fields $field
    return $fields
}

# the values of a run as a list of {row where value unit}, in the order
# that the benches printed them
proc datasheet::read_values {path} {
    set lines [split [string trimright [read_text $path "values file"] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not begin with the header of a values.csv"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_split $line "$path line $number"]
        if {[llength $fields] != 5} {
            fail "$path line $number: [llength $fields] fields where a values.csv has 5"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {
            fail "$path line $number: no row or no place"
        }
        lappend records [list $row $where [number $value "$path line $number"] $unit]
    }
    if {![llength $records]} {
        fail "$path holds no value"
    }
    return $records
}

# toml, as far as the limits file uses it: tables of arrays, and keys with
# strings, numbers, booleans, arrays and inline tables

proc datasheet::toml_value {text what} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text - inner]} {
        return [subst -nocommands -novariables $inner]
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string index $text 0] eq "\["} {
        if {[string index $text end] ne "\]"} {
            fail "$what: an array is not closed"
        }
        set items {}
        foreach item [toml_items [string range $text 1 end-1] $what] {
            lappend items [toml_value $item $what]
        }
        return $items
    }
    if {[string index $text 0] eq "\{"} {
        if {[string index $text end] ne "\}"} {
            fail "$what: an inline table is not closed"
        }
        set table [dict create]
        foreach item [toml_items [string range $text 1 end-1] $what] {
            if {![regexp {^\s*([\w.]+)\s*=\s*(.*)$} $item - key value]} {
                fail "$what: '$item' is not a key and a value"
            }
            dict set table $key [toml_value $value $what]
        }
        return $table
    }
    return [number $text $what]
}

# items of an array or inline table, split at the commas of its own level
proc datasheet::toml_items {text what} {
    set items {}
    set item ""
    set depth 0
    set quoted 0
    foreach char [split $text ""] {
        if {$quoted} {
            append item $char
            if {$char eq "\""} { set quoted 0 }
            continue
        }
        switch -- $char {
            "\"" { set quoted 1 }
            "\[" - "\{" { incr depth }
            "\]" - "\}" { incr depth -1 }
            "," {
                if {$depth == 0} {
                    lappend items $item
                    set item ""
                    continue
                }
            }
        }
        append item $char
    }
    if {[string trim $item] ne ""} {
        lappend items $item
    }
    return $items
}

# a dict: table name -> list of dicts, one for each [[name]]
proc datasheet::read_toml {path} {
    set tables [dict create]
    set current ""
    set number 0
    foreach line [split [read_text $path "limits file"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line - name]} {
            dict lappend tables $name [dict create]
            set current $name
            continue
        }
        if {![regexp {^([\w.]+)\s*=\s*(.+)$} $line - key value]} {
            fail "$path line $number: '$line' is not a key and a value"
        }
        set value [toml_value $value "$path line $number"]
        if {$current eq ""} {
            dict set tables "" $key $value
            continue
        }
        set entries [dict get $tables $current]
        set last [lindex $entries end]
        dict set last $key $value
        lset entries end $last
        dict set tables $current $entries
    }
    return $tables
}

# json, for report.json: objects become dicts, arrays lists

proc datasheet::json {text} {
    set position 0
    set value [json_value $text position]
    json_space $text position
    if {$position != [string length $text]} {
        fail "report.json: text after the value at character $position"
    }
    return $value
}

proc datasheet::json_space {text positionName} {
    upvar $positionName position
    while {[string is space -strict [string index $text $position]]} {
        incr position
    }
}

proc datasheet::json_value {text positionName} {
    upvar $positionName position
    json_space $text position
    set char [string index $text $position]
    switch -- $char {
        "\{" {
            incr position
            set result [dict create]
            json_space $text position
            if {[string index $text $position] eq "\}"} {
                incr position
                return $result
            }
            while 1 {
                json_space $text position
                if {[string index $text $position] ne "\""} {
                    fail "report.json: a key does not begin at character $position"
                }
                set key [json_value $text position]
                json_space $text position
                if {[string index $text $position] ne ":"} {
                    fail "report.json: no colon at character $position"
                }
                incr position
                dict set result $key [json_value $text position]
                json_space $text position
                set next [string index $text $position]
                incr position
                if {$next eq "\}"} { return $result }
                if {$next ne ","} {
                    fail "report.json: '$next' where a comma or brace belongs at character [expr {$position - 1}]"
                }
            }
        }
        "\[" {
            incr position
            set result {}
            json_space $text position
            if {[string index $text $position] eq "\]"} {
                incr position
                return $result
            }
            while 1 {
                lappend result [json_value $text position]
                json_space $text position
                set next [string index $text $position]
                incr position
                if {$next eq "\]"} { return $result }
                if {$next ne ","} {
                    fail "report.json: '$next' where a comma or bracket belongs at character [expr {$position - 1}]"
                }
            }
        }
        "\"" {
            if {![regexp -start $position {\A"((?:[^"\\]|\\.)*)"} $text match inner]} {
                fail "report.json: a string is not closed at character $position"
            }
            incr position [string length $match]
            return [subst -nocommands -novariables $inner]
        }
        default {
            if {[regexp -start $position {\A(?:true|false|null)} $text word]} {
                incr position [string length $word]
                return [dict get {true 1 false 0 null {}} $word]
            }
            if {[regexp -start $position {\A-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?} $text word]} {
                incr position [string length $word]
                return $word
            }
            fail "report.json: no value at character $position"
        }
    }
}

# limits and margins

proc datasheet::limit_text {spec} {
    set unit [dict get $spec unit]
    set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$low ne "" && $high ne ""} {
        return "[plain $low] $unit to [plain $high] $unit"
    }
    if {$high ne ""} {
        return "at most [plain $high] $unit"
    }
    return "at least [plain $low] $unit"
}

proc datasheet::plain {value} {
    return [format %g $value]
}

# distance of a value inside the limits of its row, negative outside
proc datasheet::margin {spec value} {
    set margin Inf
    if {[dict exists $spec min]} {
        set margin [expr {min($margin, $value - [dict get $spec min])}]
    }
    if {[dict exists $spec max]} {
        set margin [expr {min($margin, [dict get $spec max] - $value)}]
    }
    if {$margin == Inf} {
        fail "row [dict get $spec name] has no limit"
    }
    return $margin
}

# index of the value with the least margin; the first of equal ones
proc datasheet::worst {spec values} {
    if {![llength $values]} {
        fail "row [dict get $spec name]: no value to pick from"
    }
    set index 0
    set least [margin $spec [lindex $values 0]]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set margin [margin $spec [lindex $values $k]]
        if {$margin < $least} {
            set least $margin
            set index $k
        }
    }
    return $index
}

# the point of a value, from its place in the values of its row and place
proc datasheet::point {row index count xmin xmax} {
    variable supply_points
    variable wake_points
    variable observables
    switch -- $row {
        exponential {
            if {$count > 1} {
                return [signed_x [expr {$xmin + $index * ($xmax - $xmin) / ($count - 1.0)}]]
            }
        }
        squarer {
            return [signed_x $xmax]
        }
        settling - droop {
            if {$index < [llength $wake_points]} {
                return [lindex $wake_points $index]
            }
        }
        supply_enabled {
            if {$index < [llength $supply_points]} {
                return [lindex $supply_points $index]
            }
        }
        prediction {
            set per [llength $observables]
            if {$count == 3 * $per} {
                set x [lindex [list $xmin 0 $xmax] [expr {$index / $per}]]
                return "[lindex $observables [expr {$index % $per}]] at [signed_x $x]"
            }
        }
        gain_mismatch {
            if {$count == 2} {
                return [lindex {{low end} {high end}} $index]
            }
        }
    }
    if {$count == 1} {
        return ""
    }
    return "value [expr {$index + 1}] of $count"
}

proc datasheet::signed_x {x} {
    if {abs($x) < 1e-12} {
        return "x = 0"
    }
    return [format "x = %+g" $x]
}

# 'ss_cold vdd=1.5' as 'ss_cold, 1.5 V'
proc datasheet::place {where} {
    if {[regexp {^(\S+) vdd=(\S+)$} $where - corner vdd]} {
        return "$corner, $vdd V"
    }
    return $where
}

# every row of the cell in the specification, with its worst value; a row
# that the run does not hold is an error
proc datasheet::spec_rows {limits records} {
    variable cell
    set corner [lindex [dict get $limits corner] 0]
    set parameters [dict get $corner params]
    set xmin [dict get $parameters xmin]
    set xmax [dict get $parameters xmax]
    set rows {}
    foreach spec [dict get $limits spec] {
        set name [dict get $spec name]
        set figure [dict get $spec figure]
        if {!([dict exists $spec cell] && [dict get $spec cell] eq $cell) && $figure ne "$cell.area_um2"} {
            continue
        }
        set values {}
        set places {}
        foreach record $records {
            lassign $record row where value unit
            if {$row ne $name} continue
            if {[dict exists $spec unit] && $unit ne [dict get $spec unit]} {
                fail "row $name: the run gives $unit where the specification has [dict get $spec unit]"
            }
            lappend values $value
            lappend places $where
        }
        if {![llength $values]} {
            fail "the specification has the row $name and the run holds no value of it"
        }
        set index [worst $spec $values]
        set where [lindex $places $index]
        set same [lsearch -all -exact $places $where]
        set point [point $name [lsearch -exact $same $index] [llength $same] $xmin $xmax]
        set text [place $where]
        if {[regexp {^(\S+), 3sigma of (\d+) samples$} $where - corner samples] && $point in {{low end} {high end}}} {
            set text "$corner, mean [expr {$point eq {low end} ? {less} : {plus}}] 3 sigma of $samples samples"
        } elseif {$point ne ""} {
            append text ", $point"
        }
        set value [lindex $values $index]
        lappend rows [dict create name $name about [dict get $spec about] limit [limit_text $spec] \
            value $value unit [dict get $spec unit] where $text margin [margin $spec $value] \
            stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}] count [llength $values]]
    }
    return $rows
}

proc datasheet::figure {value} {
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    return $text
}

# markdown reports

# the text of a section, from its heading to the next heading of its level
# or above
proc datasheet::section {path heading} {
    set lines [split [read_text $path report] \n]
    set start -1
    set level 0
    for {set k 0} {$k < [llength $lines]} {incr k} {
        if {[regexp {^(#+) (.*)$} [lindex $lines $k] - hashes title] && $title eq $heading} {
            set start $k
            set level [string length $hashes]
            break
        }
    }
    if {$start < 0} {
        fail "$path has no section '$heading'"
    }
    set body {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^(#+) } $line - hashes] && [string length $hashes] <= $level} break
        lappend body $line
    }
    return $body
}

# the first table of a section as a list of rows, each a list of cells,
# the heading first
proc datasheet::first_table {lines what} {
    set rows {}
    foreach line $lines {
        if {[string match |* $line]} {
            set cells [lmap cell [split [string range [string trim $line] 1 end-1] |] {string trim $cell}]
            if {[regexp {^[-: ]+$} [join $cells ""]]} continue
            lappend rows $cells
        } elseif {[llength $rows]} {
            break
        }
    }
    if {[llength $rows] < 2} {
        fail "$what holds no table"
    }
    return $rows
}

proc datasheet::markdown_table {rows} {
    set lines [list "| [join [lindex $rows 0] { | }] |" "|[string repeat ---| [llength [lindex $rows 0]]]"]
    foreach row [lrange $rows 1 end] {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# the columns of a table whose headings are named, in that order
proc datasheet::columns {rows names what} {
    set indices {}
    foreach name $names {
        set index [lsearch -exact [lindex $rows 0] $name]
        if {$index < 0} {
            fail "$what has no column '$name'"
        }
        lappend indices $index
    }
    return [lmap row $rows {lmap index $indices {lindex $row $index}}]
}

# tables of the operating-limit benches: the comment lines and the rows as
# dicts by column
proc datasheet::read_limits_table {path} {
    set notes [dict create]
    set header {}
    set rows {}
    foreach line [split [string trimright [read_text $path "operating-limit table"] \n] \n] {
        if {[regexp {^# (\w[\w ]*?): (.*)$} $line - key value]} {
            dict set notes $key $value
            continue
        }
        if {[regexp {^# (.*)$} $line - value]} {
            dict lappend notes text $value
            continue
        }
        set fields [split $line \t]
        if {![llength $header]} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path: '$line' has [llength $fields] fields where the header names [llength $header]"
        }
        set row [dict create]
        foreach name $header field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        fail "$path holds no result"
    }
    foreach key {command commit date netlist} {
        if {![dict exists $notes $key]} {
            fail "$path does not name its $key"
        }
    }
    return [dict create notes $notes rows $rows]
}

proc datasheet::sha256 {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    return [lindex [exec sha256sum $path] 0]
}

# gnuplot

proc datasheet::gnuplot {script output} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (Debian's gnuplot-nox)"
    }
    set dir [file dirname $output]
    file mkdir $dir
    set temporary $output.part
    set path $temporary.gp
    set handle [open $path w]
    puts $handle "set terminal svg size 640,420 dynamic font 'sans,11' background rgb 'white' noenhanced"
    puts $handle "set output '$temporary'"
    puts $handle $script
    puts $handle "unset output"
    close $handle
    if {[catch {exec gnuplot $path 2>@1} message]} {
        file delete -force $temporary $path
        fail "gnuplot could not draw [file tail $output]: $message"
    }
    file delete $path
    file rename -force $temporary $output
}

proc datasheet::write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc datasheet::quoted {path} {
    return "'[string map {' ''} $path]'"
}

proc datasheet::version {} {
    if {[auto_execok gnuplot] eq "" || [catch {exec gnuplot --version} text]} {
        return ""
    }
    return [string trim $text]
}

# inputs of the datasheet

# the run's records of one row, grouped by place in the order of the run
proc datasheet::by_place {records name} {
    set groups [dict create]
    foreach record $records {
        lassign $record row where value
        if {$row eq $name} {
            dict lappend groups $where $value
        }
    }
    return $groups
}

# 'tt vdd=1.35' as its run folder name and its parts
proc datasheet::run_of {where} {
    if {![regexp {^(\S+) vdd=(\S+)$} $where - corner vdd]} {
        fail "'$where' is not a corner and supply"
    }
    return [list $corner $vdd ${corner}_vdd_$vdd]
}

# readings of a wrdata file at times, each the mean of the window before it
proc datasheet::readings {path column times} {
    set data [measure::read_data $path]
    set t [measure::column $data time]
    set values [measure::column $data $column]
    return [lmap time $times {measure::reading $t $values $time}]
}

# samples of a wrdata file up to a time, in microseconds and microamperes;
# a sample within 0.05 uA of the last one kept and less than 100 ns after it
# is left out, which keeps the figure small and still draws every edge
proc datasheet::trace {path column until {scale 1e6}} {
    set data [measure::read_data $path]
    set rows {}
    set kept_t -Inf
    set kept_value Inf
    foreach t [measure::column $data time] value [measure::column $data $column] {
        if {$t > $until} break
        set value [expr {$scale * $value}]
        if {abs($value - $kept_value) < 0.05 && $t - $kept_t < 100e-9} continue
        lappend rows [list [format %.6g [expr {1e6 * $t}]] [format %.5g $value]]
        set kept_t $t
        set kept_value $value
    }
    return $rows
}

# gain errors of every sample of a Monte Carlo run
proc datasheet::samples {dir} {
    set values {}
    set folders [glob -nocomplain -type d [file join $dir spec mismatch *_sample_*]]
    if {![llength $folders]} {
        fail "no Monte Carlo sample under [file join $dir spec mismatch]"
    }
    set corners [lsort -unique [lmap folder $folders {regsub {_sample_\d+$} [file tail $folder] ""}]]
    if {[llength $corners] != 1} {
        fail "the Monte Carlo run at $dir holds samples of [llength $corners] corners, not one"
    }
    foreach folder [lsort -dictionary $folders] {
        set text [read_text [file join $folder post.log] "post.log of a sample"]
        if {![regexp -line {^gain_err_db = (\S+)$} $text - value]} {
            fail "[file join $folder post.log] holds no gain_err_db"
        }
        lappend values [number $value "[file join $folder post.log]"]
    }
    return [list [lindex $corners 0] $values]
}

proc datasheet::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

proc datasheet::commit_of {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        fail "the run's tree $root names no commit, so give it with -commit"
    }
    return $commit
}

proc datasheet::day {path} {
    return [clock format [file mtime $path] -format "%e %B %Y" -gmt 1]
}

# figures

proc datasheet::style {where} {
    variable colours
    lassign [run_of $where] corner vdd
    set colour "#555555"
    if {[dict exists $colours $corner]} {
        set colour [dict get $colours $corner]
    }
    set dash [expr {$vdd < 1.4 ? 1 : 2}]
    return "lc rgb '$colour' dt $dash"
}

# I_EXP against I_O exp(x) and its error in dB, from the exponential row
proc datasheet::plot_exponential {records iref xmin xmax scratch outdir} {
    set groups [by_place $records exponential]
    set exp_lines {}
    set err_lines {}
    set index 0
    dict for {where errors} $groups {
        set count [llength $errors]
        set rows {}
        set k 0
        foreach error $errors {
            set x [expr {$xmin + $k * ($xmax - $xmin) / ($count - 1.0)}]
            lappend rows [list $x [expr {1e6 * $iref * exp($x) * 10 ** ($error / 20.0)}] $error]
            incr k
        }
        set data [file join $scratch exp$index.dat]
        write_data $data $rows
        set title [place $where]
        lappend exp_lines "[quoted $data] using 1:2 with linespoints [style $where] pt 7 ps 0.5 title '$title'"
        lappend err_lines "[quoted $data] using 1:3 with linespoints [style $where] pt 7 ps 0.5 title '$title'"
        incr index
    }
    set ideal [expr {1e6 * $iref}]
    gnuplot "set xlabel 'x = I_IN / I_O'
set ylabel 'I_EXP (uA)'
set key top left
set grid
set xrange \[$xmin:$xmax\]
plot $ideal * exp(x) with lines lc rgb 'black' lw 2 title 'I_O exp(x)', [join $exp_lines {, }]" \
        [file join $outdir exponential.svg]
    gnuplot "set xlabel 'x = I_IN / I_O'
set ylabel '20 log10(I_EXP / I_O exp(x)) (dB)'
set key bottom left
set grid
set xrange \[$xmin:$xmax\]
set yrange \[-1:1\]
plot 0.75 with lines lc rgb 'black' dt 3 title 'limits', -0.75 with lines lc rgb 'black' dt 3 notitle, [join $err_lines {, }]" \
        [file join $outdir exp_error.svg]
}

# I_OUT over x from each transfer run, read as the post reads it
proc datasheet::plot_squarer {records run iref scratch outdir} {
    set lines {}
    set low_end {}
    set index 0
    dict for {where -} [by_place $records squarer] {
        lassign [run_of $where] corner vdd folder
        set dir [file join $run spec transfer $folder]
        set schedule [measure::read_schedule [file join $dir transfer.sched] {iref xmin xmax tx0 tpoint}]
        dict with schedule {}
        set times {}
        set xs {}
        for {set k 0} {$k <= 10} {incr k} {
            lappend xs [expr {$xmin + $k * ($xmax - $xmin) / 10.0}]
            lappend times [expr {$tx0 + ($k + 1) * $tpoint}]
        }
        set rows {}
        set currents [readings [file join $dir transfer.dat] iout $times]
        foreach x $xs current $currents {
            lappend rows [list $x [expr {1e6 * $current}]]
        }

        # the reading at xmax is the squarer row's own figure
        set error [measure::squarer_error_pct [lindex $currents end] $iref [lindex $xs end]]
        set recorded [lindex [dict get [by_place $records squarer] $where] 0]
        if {abs($error - $recorded) > 1e-3} {
            fail "the transfer data of $where give a squarer error of [format %.4f $error] % at x = [lindex $xs end], and values.csv [format %.4f $recorded] %"
        }
        lappend low_end [measure::squarer_error_pct [lindex $currents 0] $iref [lindex $xs 0]]
        set data [file join $scratch squarer$index.dat]
        write_data $data $rows
        lappend lines "[quoted $data] using 1:2 with linespoints [style $where] pt 7 ps 0.5 title '[place $where]'"
        incr index
    }
    set quarter [expr {0.25e6 * $iref}]
    set xfirst $xmin
    gnuplot "set xlabel 'x = I_IN / I_O'
set ylabel 'I_OUT (uA)'
set key top left
set grid
plot \[$xmin:$xmax\] $quarter * (1 + x)**2 with lines lc rgb 'black' lw 2 title '(I_O/4)(1 + x)^2', [join $lines {, }]" \
        [file join $outdir squarer.svg]
    return [list $xfirst [tcl::mathfunc::min {*}$low_end] [tcl::mathfunc::max {*}$low_end]]
}

proc datasheet::plot_histogram {values spec scratch outdir} {
    lassign [statistics $values] mean sigma
    set width 0.05
    set counts [dict create]
    foreach value $values {
        set bin [expr {int(floor($value / $width))}]
        dict incr counts $bin
    }
    set rows {}
    foreach bin [lsort -integer [dict keys $counts]] {
        lappend rows [list [expr {($bin + 0.5) * $width}] [dict get $counts $bin]]
    }
    set data [file join $scratch mc.dat]
    write_data $data $rows
    set low [expr {$mean - 3 * $sigma}]
    set high [expr {$mean + 3 * $sigma}]
    set limit [dict get $spec max]
    set top [expr {int(1.15 * max(1, [tcl::mathfunc::max {*}[dict values $counts]])) + 1}]
    gnuplot "set xlabel 'gain error 20 log10(I_EXP / I_O) at x = 0 (dB)'
set ylabel 'samples in [format %g $width] dB'
set key top left
set grid ytics
set style fill solid 0.6 border lc rgb '#1f5fa8'
set boxwidth $width
set xrange \[[expr {-$limit - 0.1}]:[expr {$limit + 0.1}]\]
set yrange \[0:$top\]
set arrow from $low, graph 0 to $low, graph 1 nohead lc rgb '#1f5fa8' dt 2
set arrow from $high, graph 0 to $high, graph 1 nohead lc rgb '#1f5fa8' dt 2
set arrow from -$limit, graph 0 to -$limit, graph 1 nohead lc rgb 'black' lw 2
set arrow from $limit, graph 0 to $limit, graph 1 nohead lc rgb 'black' lw 2
plot [quoted $data] using 1:2 with boxes lc rgb '#1f5fa8' title '[llength $values] samples, mean [format %+.3f $mean] dB, sigma [format %.3f $sigma] dB', \
  NaN with lines lc rgb '#1f5fa8' dt 2 title 'mean less and plus 3 sigma', \
  NaN with lines lc rgb 'black' lw 2 title 'limits'" \
        [file join $outdir mc_histogram.svg]
    return [list $mean $sigma]
}

# I_EXP of the wake bench at x = 0 and the supply bench's current into VDD,
# both from power-down through the reset and the release
proc datasheet::plot_wakeup {run vdd until scratch outdir} {
    variable corners
    set upper {}
    set lower {}
    set index 0
    foreach corner $corners {
        set folder ${corner}_vdd_$vdd
        set where "$corner vdd=$vdd"
        set wake [file join $scratch wake$index.dat]
        write_data $wake [trace [file join $run spec wake $folder wake2.dat] iexp $until]
        set supply [file join $scratch supply$index.dat]
        write_data $supply [trace [file join $run spec supply $folder supply.dat] idd $until]
        lappend upper "[quoted $wake] using 1:2 with lines [style $where] lw 1.5 title '[place $where]'"
        lappend lower "[quoted $supply] using 1:2 with lines [style $where] lw 1.5 notitle"
        incr index
    }
    set schedule [measure::read_schedule [file join $run spec supply tt_vdd_$vdd supply.sched] {ten trel tpoint}]
    set ten [expr {1e6 * [dict get $schedule ten]}]
    set trel [expr {1e6 * [dict get $schedule trel]}]
    set limit [expr {1e6 * $until}]
    gnuplot "set multiplot layout 2,1
set xrange \[0:$limit\]
set grid
set arrow 1 from $ten, graph 0 to $ten, graph 1 nohead lc rgb 'gray40' dt 2
set arrow 2 from $trel, graph 0 to $trel, graph 1 nohead lc rgb 'gray40' dt 2
set label 1 'EN' at $ten, graph 0.92 offset 0.5,0
set label 2 'RST falls' at $trel, graph 0.92 offset 0.5,0
set ylabel 'I_EXP at x = 0 (uA)'
set key bottom right
set format x ''
plot [join $upper {, }]
set xlabel 'time (us)'
set format x '%g'
set ylabel 'current into VDD (uA)'
plot [join $lower {, }]
unset multiplot" [file join $outdir wakeup.svg]
}

# the whole datasheet; options is a dict of -run -mc -limits -commit -o and
# root, the project's folder
proc datasheet::write {options} {
    variable cell
    variable pins
    variable supplies
    set root [dict get $options root]
    set run [file normalize [dict get $options -run]]
    set mc [file normalize [dict get $options -mc]]
    set limitsdir [file normalize [dict get $options -limits]]
    set output [file normalize [dict get $options -o]]
    set outdir [file join [file dirname $output] datasheet]

    foreach tool {gnuplot sha256sum} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not installed[expr {$tool eq "gnuplot" ? " (Debian's gnuplot-nox)" : ""}]"
        }
    }

    # the run and the specification, read whole before anything is drawn
    set records [read_values [file join $run spec values.csv]]
    set reportpath [file join $run report.json]
    set report [json [read_text $reportpath "report of the run"]]
    foreach key {verdict version checks inputs} {
        if {![dict exists $report $key]} {
            fail "$reportpath has no $key"
        }
    }
    set limits [read_toml [file join $root signoff dblinear.limits.toml]]
    set rows [spec_rows $limits $records]
    set corner_table [dict get $limits corner]
    set parameters [dict get [lindex $corner_table 0] params]
    set iref [dict get $parameters iref]
    set xmin [dict get $parameters xmin]
    set xmax [dict get $parameters xmax]

    # the run must be of the committed netlist, and every other figure of
    # the run's extraction
    set schematic [file join $root cells $cell.spice]
    set inputs [dict get $report inputs]
    if {![dict exists $inputs cells/$cell.spice]} {
        fail "$reportpath records no hash of cells/$cell.spice"
    }
    if {[dict get $inputs cells/$cell.spice] ne [sha256 $schematic]} {
        fail "the run at $run was made from another cells/$cell.spice than the committed one"
    }
    set extracted [sha256 [file join $run netlists $cell.spice]]
    if {[sha256 [file join $mc netlists $cell.spice]] ne $extracted} {
        fail "the Monte Carlo run at $mc simulated another extraction than the sign-off run"
    }
    set window [read_limits_table [file join $limitsdir window.tsv]]
    set arrival [read_limits_table [file join $limitsdir arrival.tsv]]
    foreach {name table} [list window.tsv $window arrival.tsv $arrival] {
        set hash [lindex [dict get $table notes netlist] end]
        if {![string match $hash* $extracted]} {
            fail "$name was measured on another extraction (sha256 $hash) than the sign-off run ([string range $extracted 0 15])"
        }
    }
    set latest [check_wake_arrival [file join $root benches wake.sp] $arrival]
    set commit [dict get $options -commit]
    set runroot [file dirname [file dirname [file dirname $run]]]
    if {$commit eq ""} {
        set commit [commit_of $runroot]
    }
    set runname [file join [file tail [file dirname [file dirname $run]]] [file tail [file dirname $run]] [file tail $run]]
    set runday [string trim [day $reportpath]]
    set mcday [string trim [day [file join $mc spec values.csv]]]
    set mcname [util::relative $mc $root]
    if {[string match ../* $mcname]} {
        set mcname $mc
    }

    set characterisation [file join $root doc characterisation.md]
    set sizing [file join $root doc sizing.md]
    set mc_runs [columns [first_table [section $characterisation "Monte Carlo of the sized cell"] \
        "section 'Monte Carlo of the sized cell' of $characterisation"] \
        {run samples {mean (dB)} {sigma (dB)} {band (dB)}} "the Monte Carlo table of $characterisation"]
    set crossings [first_table [section $sizing Crossings] "section 'Crossings' of $sizing"]
    set ports [subckt_ports $schematic]
    foreach port $ports {
        if {![dict exists $pins $port]} {
            fail "the datasheet knows no pin $port"
        }
    }
    set area [dict get $report figures spec.area]
    set size ""
    foreach item [dict get $report checks lef items] {
        if {[dict get $item name] eq "$cell/size"} {
            set size [dict get $item text]
        }
    }
    lassign [samples $mc] mc_corner samples
    set typical [lsearch -inline -index 1 -exact [lmap corner $corner_table {list $corner [dict get $corner name]}] $mc_corner]
    if {$typical eq ""} {
        fail "the Monte Carlo run at $mc is of corner $mc_corner, which the specification does not have"
    }
    set typical [lindex $typical 0]
    set mismatch_spec [lindex [lsearch -inline -index 1 -exact [lmap spec [dict get $limits spec] {list $spec [dict get $spec name]}] gain_mismatch] 0]

    # figures
    set scratch [file join $root build datasheet]
    file delete -force $scratch
    file mkdir $scratch
    plot_exponential $records $iref $xmin $xmax $scratch $outdir
    set squarer_low [plot_squarer $records $run $iref $scratch $outdir]
    lassign [plot_histogram $samples $mismatch_spec $scratch $outdir] mean sigma
    set supply_schedule [measure::read_schedule [file join $run spec supply tt_vdd_[lindex $supplies 0] supply.sched] {ten trel tpoint}]
    set until [expr {[dict get $supply_schedule trel] + 3 * [dict get $supply_schedule tpoint]}]
    plot_wakeup $run [lindex $supplies 0] $until $scratch $outdir

    set text [document [dict create rows $rows ports $ports corner_table $corner_table iref $iref xmin $xmin xmax $xmax \
        area $area size $size commit $commit runname $runname runday $runday verdict [dict get $report verdict] \
        version [dict get $report version] squarer_low $squarer_low mean $mean sigma $sigma count [llength $samples] typical $typical mcname $mcname mcday $mcday \
        mc_runs $mc_runs crossings $crossings window $window arrival $arrival latest $latest extracted $extracted \
        pending [pending [file join $root signoff pending]] mismatch_limit [dict get $mismatch_spec max] gnuplot [version] limits $limits]]
    file mkdir [file dirname $output]
    set handle [open $output.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $output.part $output
    return $output
}

proc datasheet::subckt_ports {path} {
    set text [read_text $path netlist]
    if {![regexp -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $text - name ports]} {
        fail "$path holds no .subckt line"
    }
    return [regexp -all -inline {\S+} $ports]
}

# text of the datasheet

proc datasheet::duration {ms {window ""}} {
    set approximate [string match ~* $ms]
    set ms [string trimleft $ms ~]
    if {$ms eq "none"} {
        return "none in sight"
    }
    set ms [number $ms "a window length"]
    if {$approximate && $window ne "" && $ms > 3 * $window} {
        return "over [time_text $window] (a line gives [time_text $ms])"
    }
    if {$approximate} {
        return "about [time_text $ms] (extrapolated)"
    }
    return [time_text $ms]
}

proc datasheet::time_text {ms} {
    if {$ms >= 1000} {
        return "[format %.3g [expr {$ms / 1000.0}]] s"
    }
    return "[format %.3g $ms] ms"
}

# the row with the least of a column of times, some of which carry a tilde
# for an extrapolation; empty when none has a time
proc datasheet::least_row {rows column} {
    set best ""
    foreach row $rows {
        set time [dict get $row $column]
        if {$time eq "none"} continue
        if {$best eq "" || [string trimleft $time ~] < [string trimleft [dict get $best $column] ~]} {
            set best $row
        }
    }
    return $best
}

proc datasheet::least_duration {rows column} {
    set row [least_row $rows $column]
    if {$row eq ""} {
        return "none in sight"
    }
    return [duration [dict get $row $column] [dict get $row window_ms]]
}

proc datasheet::and_list {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc datasheet::window_rows {window gmin corner} {
    set rows {}
    foreach row [dict get $window rows] {
        if {[dict get $row corner] eq $corner && [dict get $row gmin] == $gmin} {
            lappend rows $row
        }
    }
    return $rows
}

# the least over every corner and supply of the latest arrivals of I_O,
# each judged on the exponential row alone
proc datasheet::latest_arrival {arrival} {
    set latest ""
    foreach row [dict get $arrival rows] {
        set value [number [dict get $row latest_ns] "latest arrival"]
        if {$latest eq "" || $value < $latest} {
            set latest $value
        }
    }
    return $latest
}

proc datasheet::document {facts} {
    variable cell
    variable pins
    dict with facts {}
    set lines {}

    lappend lines "# $cell datasheet" ""
    lappend lines "$cell is a current-mode pseudo-exponential cell on SKY130. From a reference current I_O and an input current I_IN = x I_O it sinks I_EXP = I_O (1 + x + x^2/2), which follows I_O exp(x) within 0.75 dB for x from [format %+g $xmin] to [format %+g $xmax], and the squarer current I_OUT = (I_O/4)(1 + x)^2. Two matched NMOS devices and a floating gate coupled to their gates by MIM capacitors form the square law, so the cell holds its value on the floating gate's charge. A wake-up raises EN with RST high and I_O present, and RST falls 1 us later, which stores the gate. The output is then valid for the active window given under Operating limits, and a 1 us RST pulse renews it."
    lappend lines ""
    lappend lines "Every figure is of the extracted netlist (parasitic capacitances) of commit $commit, from the sign-off run `signoff run signoff/dblinear.toml` in `$runname` of $runday (signoff $version, verdict $verdict), unless its section names another run. The section Sources lists the run of each figure. `saaexpsizer datasheet $cell` wrote this datasheet and its figures (`make datasheet`)."
    lappend lines ""

    # pins
    lappend lines "## Pins" "" "| pin | order in the subcircuit | kind | function |" "|---|---|---|---|"
    set index 1
    foreach port $ports {
        lassign [dict get $pins $port] kind function
        lappend lines "| $port | $index | $kind | $function |"
        incr index
    }
    lappend lines ""

    # operating conditions
    set vdds {}
    set temps {}
    foreach corner $corner_table {
        lappend vdds [dict get $corner vdd]
        lappend temps [dict get $corner temp]
    }
    foreach spec [dict get $limits spec] {
        if {[dict exists $spec at] && [dict exists [dict get $spec at] vdd]} {
            lappend vdds {*}[dict get $spec at vdd]
        }
    }
    set vdds [lsort -real -unique $vdds]
    set temps [lsort -real -unique $temps]
    lappend lines "## Operating conditions" ""
    lappend lines "The rows of the specification hold under these conditions, at every corner below." ""
    lappend lines "| condition | value |" "|---|---|"
    lappend lines "| supply VDD | [plain [lindex $vdds 0]] V to [plain [lindex $vdds end]] V |"
    lappend lines "| temperature | [plain [lindex $temps 0]] C to [plain [lindex $temps end]] C |"
    lappend lines "| reference current I_O into IREF | [format %g [expr {1e6 * $iref}]] uA |"
    lappend lines "| x = I_IN / I_O | [format %+g $xmin] to [format %+g $xmax] |"
    lappend lines "| load of IEXP | a pfet_01v8_lvt diode of two units of W = 5 um and L = 1 um to its own VDD, the OTA's tail diode |"
    lappend lines "| voltage at IOUT | that of MA's drain (net D1) |"
    lappend lines "| wake-up | EN rises with RST high, RST falls at least 1 us later |"
    lappend lines "| arrival of I_O | present when EN rises |"
    lappend lines "| active window | at most the window of the corner under Operating limits, then a 1 us RST pulse |"
    lappend lines ""
    lappend lines "| corner | process | VDD of the corner (V) | temperature (C) | resistors and capacitors |" "|---|---|---|---|---|"
    foreach corner $corner_table {
        set rc nominal
        if {[dict exists $corner res]} {
            set rc "[dict get $corner res] R, [dict get $corner cap] C"
        }
        lappend lines "| [dict get $corner name] | [dict get $corner process] | [plain [dict get $corner vdd]] | [plain [dict get $corner temp]] | $rc |"
    }
    lappend lines "" "Each row that depends on the supply is measured at [join [lmap vdd $vdds {plain $vdd}] { V and }] V at every corner."
    lappend lines ""

    # specification
    lappend lines "## Specification" ""
    lappend lines "The worst value of each row is the one closest to its limit over every corner, supply and point of the run, and the margin is its distance inside the limit (negative outside)." ""
    lappend lines "| row | measures | limit | worst | where | margin | status |" "|---|---|---|---|---|---|---|"
    set missed {}
    foreach row $rows {
        set margin [dict get $row margin]
        set unit [dict get $row unit]
        set status [expr {$margin >= 0 ? "met" : "missed"}]
        if {$margin < 0} {
            lappend missed [dict get $row name]
        }
        if {[dict get $row stretch]} {
            append status " (stretch)"
        }
        lappend lines "| [dict get $row name] | [dict get $row about] | [dict get $row limit] | [figure [dict get $row value]] $unit | [dict get $row where] | [figure $margin] $unit | $status |"
    }
    lappend lines ""
    lappend lines "The supply_powerdown row counts the current into VDD alone. In power-down IEXP and IOUT still sink the leakage of their NMOS copies from their loads, which the row does not count." ""
    foreach name $missed {
        if {[dict exists $pending $name]} {
            lappend lines "The $name row misses in this run. It stands among the open items of sign-off: [dict get $pending $name]." ""
        } else {
            lappend lines "The $name row misses in this run, and no open item of sign-off names it." ""
        }
    }

    # transfer
    lappend lines "## Transfer" ""
    lappend lines "I_EXP against I_O exp(x) at each corner and supply (solid lines at the lower supply, dashed at the higher), after one wake-up at x = 0 with x then stepped by 0.1 and held 1 us a point (transfer bench):" ""
    lappend lines "!\[I_EXP against I_O exp(x)\](datasheet/exponential.svg)" ""
    lappend lines "The error of the exponential in dB, with the row's limits:" ""
    lappend lines "!\[exponential error in dB\](datasheet/exp_error.svg)" ""
    lassign $squarer_low xfirst lowest highest
    lappend lines "The squarer output I_OUT against (I_O/4)(1 + x)^2, read in the same run. The squarer row is specified at x = [format %+g $xmax] only. At x = [format %+g $xfirst] I_OUT stands [format %+.1f $lowest] % to [format %+.1f $highest] % off the square law over the corners and supplies:" ""
    lappend lines "!\[squarer\](datasheet/squarer.svg)" ""

    # wake-up
    lappend lines "## Wake-up" ""
    lappend lines "I_EXP at x = 0 (wake bench) and the current into VDD (supply bench, x = 0 through the reset, then -0.5, 0 and +0.5 for 1 us each) from power-down at 1.35 V. The supply current peaks while the bank gate is pulled down early in the reset, and I_EXP settles within the settling row after RST falls." ""
    lappend lines "!\[wake-up\](datasheet/wakeup.svg)" ""

    # mismatch
    lappend lines "## Mismatch" ""
    lappend lines [format "The gain error at x = 0 over %d Monte Carlo samples at [dict get $typical name] and [plain [dict get $typical vdd]] V has a mean of %+.3f dB and a sigma of %.3f dB, so the band of mean less and plus 3 sigma is %+.3f dB to %+.3f dB against the row's %g dB. The samples are those of `signoff sim signoff/dblinear.toml mismatch --corner [dict get $typical name] --samples %d`, run in `%s` on %s on the same extraction as the sign-off run." \
        $count $mean $sigma [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}] $mismatch_limit $count $mcname $mcday]
    lappend lines "" "!\[Monte Carlo histogram\](datasheet/mc_histogram.svg)" ""
    lappend lines "The longer runs and other draws of the report \"Characterisation of pseudoexp\" (section Monte Carlo of the sized cell):" ""
    lappend lines {*}[markdown_table $mc_runs] ""

    # crossings
    lappend lines "## Crossings" ""
    lappend lines "The benches at the six crossings of process and temperature, on the extracted netlist, from the report \"Sizing of pseudoexp\" (section Crossings):" ""
    lappend lines {*}[markdown_table $crossings] ""

    # operating limits
    lappend lines {*}[limits_text $window $arrival $latest]

    # area
    lappend lines "## Area" ""
    lappend lines "| figure | value |" "|---|---|"
    lappend lines "| bounding box of the layout | [format %.1f $area] um2 |"
    if {$size ne ""} {
        lappend lines "| LEF macro | $size |"
    }
    lappend lines ""

    # sources
    lappend lines "## Sources" ""
    lappend lines "| figures | run | commit | date |" "|---|---|---|---|"
    lappend lines "| pins, specification, transfer, wake-up, area | `signoff run signoff/dblinear.toml`, `$runname` | $commit | $runday |"
    lappend lines "| Monte Carlo histogram | `signoff sim signoff/dblinear.toml mismatch --corner [dict get $typical name] --samples $count`, `$mcname`, extracted netlist sha256 [string range $extracted 0 15] | $commit (same extraction) | $mcday |"
    foreach {name table} [list "active window" $window "arrival of I_O" $arrival] {
        set notes [dict get $table notes]
        lappend lines "| $name | `[dict get $notes command]`, extracted netlist sha256 [lindex [dict get $notes netlist] end] | [lindex [split [dict get $notes commit] ,] 0] (design file) | [dict get $notes date] |"
    }
    lappend lines "| Monte Carlo runs, crossings | reports \"Characterisation of pseudoexp\" and \"Sizing of pseudoexp\" | as they state | as they state |"
    if {$gnuplot ne ""} {
        lappend lines "" "Figures drawn with $gnuplot."
    }
    return "[join $lines \n]\n"
}

proc datasheet::limits_text {window arrival latest} {
    variable corners
    variable late_squarer
    set physical 1e-18
    set default 1e-12
    set lines [list "## Operating limits" ""]
    lappend lines "These limits are not rows of the specification, so a user can break them while every row is met. Each was measured on the extracted netlist with a committed bench, outside CI, at 1.35 V for the window and at both supplies for the arrival of I_O." ""
    lappend lines "| limit | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"

    # windows at device leakage, the least over x
    foreach {label column} {
        "longest active window, I_EXP within 1 % of its value 2 us after release" leave_1pct_ms
        "longest active window, I_EXP within 0.75 dB of that value" leave_db_ms
        "longest active window, exponential inside its 0.75 dB row" leave_band_ms
    } {
        set cells {}
        foreach corner $corners {
            set rows [window_rows $window $physical $corner]
            if {![llength $rows]} {
                fail "window.tsv holds no run at $corner and gmin $physical S"
            }
            lappend cells [least_duration $rows $column]
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
    set cells {}
    foreach corner $corners {
        set worst 0.0
        foreach row [concat [window_rows $window $physical $corner] [window_rows $window $default $corner]] {
            set value [number [dict get $row refresh_pct] "refresh"]
            if {abs($value) > abs($worst)} { set worst $value }
        }
        lappend cells [format "%+.4f %%" $worst]
    }
    lappend lines "| I_EXP after a 1 us RST pulse at the end of the window, against its first settled value | [join $cells { | }] |"
    foreach vdd [lsort -unique [lmap row [dict get $arrival rows] {dict get $row vdd}]] {
        set cells {}
        foreach corner $corners {
            set found "not measured"
            foreach row [dict get $arrival rows] {
                if {[dict get $row corner] eq $corner && [dict get $row vdd] eq $vdd} {
                    set found "[dict get $row latest_ns] ns"
                }
            }
            lappend cells $found
        }
        lappend lines "| latest arrival of I_O after EN rises, judged on the exponential alone, $vdd V | [join $cells { | }] |"
    }
    lappend lines ""
    lappend lines "The latest arrival of I_O is judged on the exponential row alone, and the least over every corner and supply is [format %g $latest] ns after EN rises. It does not hold the squarer row: with I_O [dict get $late_squarer delay_ns] ns after EN the squarer reads [dict get $late_squarer figures] at [dict get $late_squarer corner], past its row (`[dict get $late_squarer command]`, with the arrival bench beside the sign-off configuration as `benches/limits.tcl` writes it, on commit [dict get $late_squarer commit], [dict get $late_squarer date]), so the rows of the specification hold with I_O present when EN rises (Operating conditions), as in the sign-off transfer bench. The wake bench holds a wake-up with I_O arriving [format %g $latest] ns after EN at every corner and supply of sign-off, judged in CI by its settling and droop alone. A 1 us RST pulse renews the stored gate, so a longer active window is served by a refresh within the window of the corner. The time for which RST must stay high after VDD enters its range, and the voltage windows at IEXP and IOUT over which the rows hold, are not measured yet." ""

    # the window in detail
    set notes [dict get $window notes]
    lappend lines "### Active window" ""
    lappend lines "`benches/window.sp` wakes the cell at 1.35 V as the wake bench does, with x applied from EN, holds the window with RST low and then raises RST for 1 us. I_EXP is read as the mean of the 100 ns before each time, against its value 2 us after release. The transient keeps Gear integration and the tolerances of sign-off, with the largest step of the table, which Gear's error control keeps short at the edges. A run at a ten times finer step checks it at each corner. A time marked as extrapolated lies past the simulated window and carries on the drift of the window's last half as a line. Such a line says little far past the window, so a time over three windows is given only as lying past the window, with the line's figure in parentheses. Made by `[dict get $notes command]` ([dict get $notes date])." ""
    set checks [lsort [lmap key [dict keys $notes] {expr {[string match "step check *" $key] ? $key : [continue]}}]]
    if {![llength $checks]} {
        fail "window.tsv holds no check of the step"
    }
    foreach key $checks {
        lappend lines "- [string range $key 11 end]: [dict get $notes $key]"
    }
    lappend lines ""
    set with_default {}
    set with_physical {}
    foreach corner $corners {
        lappend with_default [least_duration [window_rows $window $default $corner] leave_1pct_ms]
        lappend with_physical [least_duration [window_rows $window $physical $corner] leave_1pct_ms]
    }
    lappend lines "ngspice shunts every junction with gmin, 1e-12 S by default. With the default, I_EXP leaves 1 % after [and_list $with_default] at [and_list $corners], and with gmin = $physical S after [and_list $with_physical]. Where the two differ, the shunt and not the leakage of SR1's junctions sets the drift of the floating gate, so the limits above are the runs at $physical S." ""
    lappend lines "| corner | x | gmin (S) | window simulated | largest step (us) | I_EXP settled (uA) | change at the end of the window (%) | to 1 % | to 0.75 dB | out of the row | after the RST pulse (%) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach gmin [list $physical $default] {
        foreach corner $corners {
            foreach row [window_rows $window $gmin $corner] {
                dict with row {
                    lappend lines "| $corner | [expr {$x == 0 ? "0" : [format %+g $x]}] | [format %g $gmin] | [time_text $window_ms] | [format %g $step_us] | [format %.4f $settled_ua] | [format %+.3f $drift_pct] | [duration $leave_1pct_ms $window_ms] | [duration $leave_db_ms $window_ms] | [duration $leave_band_ms $window_ms] | [format %+.4f $refresh_pct] |"
                }
            }
        }
    }
    lappend lines ""

    # the arrival in detail
    set notes [dict get $arrival notes]
    lappend lines "### Arrival of I_O" ""
    lappend lines "`benches/arrival.sp` is the transfer bench with I_O rising a delay after EN as an ideal current step with a 1 ns edge, and the figure is the worst exponential error over its 11 points. The squarer is not judged. A grid of delays finds the first that leaves the row, and a bisection between it and the last delay inside narrows the limit to 25 ns. Made by `[dict get $notes command]` ([dict get $notes date])." ""
    lappend lines "| corner | VDD (V) | latest arrival (ns) | worst error there (dB) | first arrival outside (ns) | worst error there (dB) | worst error with I_O 100 ns after EN (dB) |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach row [dict get $arrival rows] {
        dict with row {
            lappend lines "| $corner | $vdd | $latest_ns | $error_db | $first_out_ns | $error_out_db | $error_100ns_db |"
        }
    }
    lappend lines ""
    return $lines
}

# the wake bench's late case must hold I_O at the latest arrival that the
# operating limits give, so that the arrival the datasheet names is the one
# that CI runs; returns that arrival in ns
proc datasheet::check_wake_arrival {path arrival} {
    set latest [latest_arrival $arrival]
    set held [wake_arrival $path]
    if {abs($held - $latest) > 0.5} {
        fail "the wake bench holds I_O at [format %g $held] ns after EN, and arrival.tsv gives [format %g $latest] ns"
    }
    return $latest
}

# the delay of I_O after EN in the wake bench's case at the latest arrival, in ns
proc datasheet::wake_arrival {path} {
    if {![regexp -line {^\.param .*\mtlatest=(\S+)} [read_text $path "wake bench"] - value]} {
        fail "$path sets no tlatest"
    }
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(n|u)?$} $value - mantissa suffix]} {
        fail "$path: tlatest '$value' is not a time in s, ns or us"
    }
    set scale [dict get {"" 1e9 n 1 u 1e3} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# open items of sign-off on the rows of the specification, row -> reason
proc datasheet::pending {path} {
    set items [dict create]
    foreach line [split [read_text $path "list of open items"] \n] {
        if {[regexp {^\S+:spec:(\w+)\s+(.*)$} $line - row reason]} {
            dict set items $row [string trim $reason]
        }
    }
    return $items
}
