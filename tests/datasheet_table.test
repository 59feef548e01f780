# The datasheet table's reading of limits and run values, its margins and its worst sample

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet_table.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp datasheet_test.[pid]]
file mkdir $work

proc write {name text} {
    global work
    set path [file join $work $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

set limits [write limits.toml {kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 40
unit = "dB"
samples = 10

[[spec]]
name = "f3db"
figure = "trim.f3db_mhz"
min = 1.84
max = 2.16
unit = "MHz"
}]

proc table_of {values} {
    global limits work
    sheet::table [sheet::rows $limits] [sheet::values [write values.csv $values]] test
}

test sheet-1.1 {rows read in order with their bars} -body {
    lmap row [sheet::rows $limits] { list [dict get $row name] [dict exists $row min] [dict exists $row max] }
} -result {{psrr 1 0} {f3db 1 1}}

test sheet-1.2 {margin is the nearer bar} -body {
    set f3db [lindex [sheet::rows $limits] 1]
    list [format %.2f [sheet::margin $f3db 2.10]] [format %.2f [sheet::margin $f3db 1.90]]
} -result {0.06 0.06}

test sheet-1.3 {worst sample of a corner, lower one first} -body {
    lsearch -inline [table_of "row,where,value,unit,netlist\npsrr,tt sample 1,45,dB,schematic\npsrr,tt sample 2,60,dB,schematic\n"] "| psrr*"
} -result {| psrr | tt | 45 | dB | >= 40 | 5 | transistors, every leaf block extracted, 10 mismatch samples |}

test sheet-1.4 {worst sample of a corner, lower one last} -body {
    lsearch -inline [table_of "row,where,value,unit,netlist\npsrr,tt sample 1,60,dB,schematic\npsrr,tt sample 2,45,dB,schematic\n"] "| psrr*"
} -result {| psrr | tt | 45 | dB | >= 40 | 5 | transistors, every leaf block extracted, 10 mismatch samples |}

test sheet-1.5 {a row without values is printed as not measured} -body {
    lsearch -inline [table_of "row,where,value,unit,netlist\npsrr,tt sample 1,60,dB,schematic\n"] "| f3db*"
} -result {| f3db | | not measured | MHz | >= 1.84, <= 2.16 | | transistors, every leaf block extracted |}

test sheet-2.1 {a garbled value fails} -body {
    sheet::values [write bad.csv "row,where,value,unit,netlist\nf3db,tt,two,MHz,schematic\n"]
} -returnCodes error -match glob -result {*unreadable line*}

test sheet-2.2 {a missing run fails} -body {
    sheet::values [file join $work none.csv]
} -returnCodes error -match glob -result {*no file*}

test sheet-2.3 {a datasheet without markers fails} -body {
    sheet::replace [write sheet.md "no table here\n"] {x}
} -returnCodes error -match glob -result {*no table markers*}

test sheet-5.1 {the 10 MHz mode's rows go to their own table} -body {
    lmap name {f3db f3db_10m mode_ratio mode_switch_rise release_high_10m psrr} {
        sheet::is_10m [dict create name $name]
    }
} -result {0 1 1 1 1 0}

file delete -force $work
cleanupTests
