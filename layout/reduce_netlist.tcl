#!/usr/bin/env tclsh
# Extracted netlist for the filter's benches: tclsh layout/reduce_netlist.tcl IN OUT

namespace eval reduce {
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable summed {w ad as pd ps}
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}

    # Wiring capacitors under 0.1 fF hold about 0.5 % of the op-amp's wiring capacitance, yet
    # they made the AC and transient runs of the whole filter five times slower.
    variable cap_floor 0.1e-15
}

proc reduce::fail {message} {
    puts stderr "reduce_netlist: $message"
    exit 2
}

proc reduce::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> value suffix]} {
        fail "cannot read the number '$text'"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    expr {double($value)}
}

# Joins continuation lines, so that every card is one line.
proc reduce::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Returns {drain gate source bulk model params} of a transistor card, or {} for any other card.
proc reduce::transistor {card} {
    variable models
    set words [regexp -all -inline {\S+} $card]
    if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6} { return {} }
    set model [lindex $words 5]
    if {$model ni $models} { return {} }
    set params [dict create ng 1]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} { fail "cannot read '$word' in: $card" }
        dict set params [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} { fail "no $key in: $card" }
    }
    list {*}[lrange $words 1 4] $model $params
}

# True for a resistor whose two ends are one net: a dummy at the end of a resistor row.
proc reduce::shorted_resistor {card} {
    set words [regexp -all -inline {\S+} $card]
    expr {[string match -nocase x* [lindex $words 0]] && [llength $words] >= 5 &&
        [string tolower [lindex $words 4]] eq "rppd" && [lindex $words 1] eq [lindex $words 2]}
}

# Returns the value of a plain capacitor card, or {} for any other card.
proc reduce::capacitor {card} {
    set words [regexp -all -inline {\S+} $card]
    if {![string match -nocase c* [lindex $words 0]] || [llength $words] != 4} { return {} }
    number [lindex $words 3]
}

proc reduce::run {input output} {
    variable summed
    variable cap_floor
    if {![file readable $input]} { fail "cannot read $input" }
    set file [open $input]
    set text [read $file]
    close $file
    if {![regexp -line -nocase {^\.subckt\s} $text]} { fail "$input holds no subcircuit" }

    # Fingers are parallel when gate, bulk, model, length, finger width and every other parameter
    # agree, and their drain and source are the same two nets in either order.
    set groups [dict create]
    set order {}
    set kept {}
    set fingers 0
    set wiring 0.0
    set dropped 0.0
    set dropped_count 0
    set dummies 0
    foreach card [cards $text] {
        if {[shorted_resistor $card]} {
            incr dummies
            continue
        }
        set value [capacitor $card]
        if {$value ne ""} {
            set wiring [expr {$wiring + $value}]
            if {$value < $cap_floor} {
                set dropped [expr {$dropped + $value}]
                incr dropped_count
                continue
            }
        }
        set device [transistor $card]
        if {$device eq ""} {
            lappend kept [list line $card]
            continue
        }
        incr fingers
        lassign $device drain gate source bulk model params
        set count [number [dict get $params ng]]
        set width [expr {[number [dict get $params w]] / $count}]
        set other [dict remove $params {*}$summed ng]
        set key [list $gate $bulk [lsort [list $drain $source]] $model [format %.4e $width] [lsort -stride 2 $other]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create drain $drain source $source gate $gate bulk $bulk \
                model $model other $other ng 0 w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend kept [list device $key]
        }
        set group [dict get $groups $key]

        # a finger drawn the other way round brings its drain to our source
        set flipped [expr {$drain ne [dict get $group drain]}]
        dict set group ng [expr {[dict get $group ng] + int(round($count))}]
        dict set group w [expr {[dict get $group w] + [number [dict get $params w]]}]
        foreach {ours theirs} {ad ad as as pd pd ps ps} {
            if {$flipped} { set theirs [string map {d s s d} $theirs] }
            if {[dict exists $params $theirs]} {
                dict set group $ours [expr {[dict get $group $ours] + [number [dict get $params $theirs]]}]
            }
        }
        dict set groups $key $group
    }

    # same order as Magic's, one card for each group
    set lines {}
    set index 0
    foreach item $kept {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        set group [dict get $groups $value]
        set card [format "XM%d %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [incr index] [dict get $group drain] [dict get $group gate] [dict get $group source] \
            [dict get $group bulk] [dict get $group model] [dict get $group w] \
            [dict get [dict get $group other] l] [dict get $group ng] \
            [dict get $group ad] [dict get $group as] [dict get $group pd] [dict get $group ps]]
        dict for {key text} [dict remove [dict get $group other] l] {
            append card " $key=$text"
        }
        lappend lines $card
    }
    if {$fingers == 0} { fail "$input holds no transistor" }

    set file [open $output w]
    set summary [format "%d fingers in %d transistors, %d shorted dummy resistors and %d wiring capacitors under %.2g fF dropped (%.2f of %.1f fF)" \
        $fingers $index $dummies $dropped_count [expr {$cap_floor * 1e15}] [expr {$dropped * 1e15}] [expr {$wiring * 1e15}]]
    puts $file "* generated by layout/reduce_netlist.tcl from $input: $summary"
    puts $file [join $lines \n]
    close $file
    puts "reduce_netlist: $summary"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { reduce::fail "usage: tclsh layout/reduce_netlist.tcl IN OUT" }
    reduce::run {*}$argv
}
