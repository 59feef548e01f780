#!/usr/bin/env tclsh
# Writes the datasheet's table of every row at every corner from the last sign-off run:
# tclsh doc/datasheet_table.tcl DATASHEET RUN
# RUN names the run in the table's caption. The table replaces the lines between the two markers.

namespace eval sheet {
    variable begin "<!-- table written by doc/datasheet_table.tcl -->"
    variable end "<!-- end of table -->"

    # what each bench simulates
    variable sources {
        trim "transistors, every leaf block extracted"
        noise "transistors, every leaf block extracted, .noise"
        psrr "transistors, every leaf block extracted, 10 mismatch samples"
        power "transistors, every leaf block extracted"
        stability "transistors, every leaf block extracted"
        release "transistors, every leaf block extracted"
        capbank_ac "trim banks extracted"
        network "networks extracted"
        opamp_ol10 "op-amp extracted, bias schematic"
        comparator_tran "comparator extracted"
        bias_alone "bias extracted, op-amps and comparator schematics"
        testsw_ron "test switches extracted, vcm 0.45 V"
        testsw_loop "transistors, every leaf block extracted"
        model "model against transistors"
        model_opamp "op-amp extracted in the INT5 load, the model's block deck"
        counter "RTL on the model"
        counter_flow "routed counter, stock flow"
        opamp_ol "op-amp extracted"
        mode_ratio "transistors, every leaf block extracted"
        thd_10m "transistors, every leaf block extracted"
        mode_switch "transistors, every leaf block extracted"
        psrr_10m "transistors, every leaf block extracted, 10 mismatch samples"
    }

    # the 10 MHz mode's rows get a table of their own
    variable begin_10m "<!-- 10 MHz table written by doc/datasheet_table.tcl -->"
    variable end_10m "<!-- end of 10 MHz table -->"
}

# rows of the 10 MHz mode: named for it, or read from its own decks
proc sheet::is_10m {row} {
    set name [dict get $row name]
    expr {[string match *_10m $name] || [string match mode_* $name]}
}

# [[spec]] tables of a TOML file: name, figure, min, max, unit, stretch, in file order.
# Only the flat keys that the project's files use are read; any other line inside a row is skipped.
proc sheet::rows {path} {
    if {![file readable $path]} { error "datasheet_table: no file $path" }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set rows {}
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[\[*\]\]} $line] || [string match {\[*\]} $line]} {
            if {$current ne ""} { lappend rows $current }
            set current [expr {$line eq {[[spec]]} ? [dict create stretch false] : ""}]
            continue
        }
        if {$current eq "" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} { continue }
        if {$key in {name figure unit}} {
            if {![regexp {^"(.*)"$} $value -> value]} { error "datasheet_table: $path: $key is not a string: $line" }
            dict set current $key $value
        } elseif {$key in {min max}} {
            if {![string is double -strict $value]} { error "datasheet_table: $path: $key is not a number: $line" }
            dict set current $key $value
        } elseif {$key eq "stretch"} {
            dict set current stretch $value
        }
    }
    if {$current ne ""} { lappend rows $current }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} { error "datasheet_table: $path: a row has no $key" }
        }
    }
    return $rows
}

# values.csv of a run: row -> list of {where value}
proc sheet::values {path} {
    if {![file readable $path]} { error "datasheet_table: no file $path" }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "datasheet_table: $path has an unknown header" }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "datasheet_table: $path: unreadable line '$line'"
        }
        dict lappend result [lindex $fields 0] [list [lindex $fields 1] [lindex $fields 2]]
    }
    return $result
}

# Margin of a value against the row's bars; the smaller one where both are set.
proc sheet::margin {row value} {
    set margins {}
    if {[dict exists $row min]} { lappend margins [expr {$value - [dict get $row min]}] }
    if {[dict exists $row max]} { lappend margins [expr {[dict get $row max] - $value}] }
    if {[llength $margins] == 0} { error "datasheet_table: row [dict get $row name] has no bar" }
    return [tcl::mathfunc::min {*}$margins]
}

proc sheet::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts ">= [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "<= [dict get $row max]" }
    join $parts ", "
}

# One line per row and place; for mismatch samples the worst sample of each corner.
proc sheet::table {rows values run} {
    variable sources
    set lines [list "Rows of the sign-off run $run, worst sample of each corner where a row has samples." "" \
        "| Row | Corner | Value | Unit | Limit | Margin | Source |" "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $sources $bench]} { error "datasheet_table: no source named for bench $bench" }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set limit [limit_text $row]
        if {[dict get $row stretch]} { append limit " (stretch)" }
        if {![dict exists $values $name]} {
            lappend lines "| $name | | not measured | $unit | $limit | | [dict get $sources $bench] |"
            continue
        }
        # worst sample at each place
        set worst [dict create]
        foreach pair [dict get $values $name] {
            lassign $pair where value
            regsub { sample \d+$} $where {} place
            set margin [margin $row $value]
            if {![dict exists $worst $place] || $margin < [lindex [dict get $worst $place] 1]} {
                dict set worst $place [list $value $margin]
            }
        }
        dict for {place pair} $worst {
            lassign $pair value margin
            lappend lines [format "| %s | %s | %.4g | %s | %s | %.3g | %s |" $name $place $value $unit $limit $margin \
                [dict get $sources $bench]]
        }
    }
    return $lines
}

proc sheet::replace {path lines {begin ""} {end ""}} {
    if {$begin eq ""} { set begin $sheet::begin }
    if {$end eq ""} { set end $sheet::end }
    set file [open $path]
    set text [read $file]
    close $file
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} { error "datasheet_table: $path has no table markers" }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $lines \n]\n[string range $text $last end]"
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh doc/datasheet_table.tcl DATASHEET RUN"
        exit 2
    }
    lassign $argv datasheet run
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {
        set rows [concat [sheet::rows [file join $root signoff ladder.limits.toml]] \
            [sheet::rows [file join $root signoff ladder.toml]] [sheet::rows [file join $root signoff opamp.toml]] \
            [sheet::rows [file join $root signoff capbank.toml]] [sheet::rows [file join $root signoff network.toml]] \
            [sheet::rows [file join $root signoff bias.toml]] [sheet::rows [file join $root signoff comparator.toml]] \
            [sheet::rows [file join $root signoff testsw.toml]]]
        set values [dict merge [sheet::values [file join $root build signoff ladder spec values.csv]] \
            [sheet::values [file join $root build signoff opamp spec values.csv]] \
            [sheet::values [file join $root build signoff capbank spec values.csv]] \
            [sheet::values [file join $root build signoff network spec values.csv]] \
            [sheet::values [file join $root build signoff bias spec values.csv]] \
            [sheet::values [file join $root build signoff comparator spec values.csv]] \
            [sheet::values [file join $root build signoff testsw spec values.csv]]]
        set rows_2m [lmap row $rows { expr {[sheet::is_10m $row] ? [continue] : $row} }]
        set rows_10m [lmap row $rows { expr {[sheet::is_10m $row] ? $row : [continue]} }]
        sheet::replace $datasheet [sheet::table $rows_2m $values $run]
        sheet::replace $datasheet [sheet::table $rows_10m $values $run] $sheet::begin_10m $sheet::end_10m
    } message]} {
        puts stderr $message
        exit 1
    }
}
