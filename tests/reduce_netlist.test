# Finger merging and wiring-capacitor floor of the extracted op-amp netlist

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout reduce_netlist.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build test reduce_netlist]
file mkdir $scratch

# Returns {status cards}, where cards are the output's lines without the comment.
proc merge {input} {
    set output [file join $::scratch out.spice]
    file delete $output
    set status [catch {exec [info nameofexecutable] $::script $input $output 2>@1} message]
    if {$status} { return [list 2 {}] }
    set file [open $output]
    set lines [lrange [split [string trim [read $file]] \n] 1 end]
    close $file
    list 0 $lines
}

proc card {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return {}
}

proc param {card key} {
    foreach word $card {
        if {[regexp "^$key=(.+)\$" $word -> value]} { return $value }
    }
    return {}
}

# Three 10 um fingers of a-g-s merge into one device of 30 um and ng 3. X1 is drawn with
# a as its source, so its ad (5p) goes to our as and its as (7p) to our ad:
# ad = 2 + 7 + 1 = 10p, as = 3 + 5 + 1 = 9p, pd = 10 + 30 + 4 = 44u, ps = 12 + 20 + 4 = 36u.
test merge-1.1 {parallel fingers in either orientation} -body {
    lassign [merge [file join $cases fingers.spice]] status lines
    set first [card $lines XM1]
    list $status [lrange $first 1 5] [param $first w] [param $first ng] [param $first ad] \
        [param $first as] [param $first pd] [param $first ps] [param $first l]
} -result {0 {a g s vss sg13_lv_nmos} 3e-05 3 1e-11 9e-12 4.4e-05 3.6e-05 0.5u}

# Another finger width or another length is another device.
test merge-1.2 {other width and length kept apart} -body {
    lassign [merge [file join $cases fingers.spice]] status lines
    list [param [card $lines XM2] w] [param [card $lines XM3] l] [llength [lsearch -all -regexp $lines {^XM}]]
} -result {5e-06 0.4u 4}

test merge-1.3 {other cards pass unchanged} -body {
    lassign [merge [file join $cases fingers.spice]] status lines
    list [lsearch -inline $lines {C0 *}] [lindex $lines 1] [lindex $lines end]
} -result {{C0 a vss 1.5f} {.subckt pair a b g vss} {.ends pair}}

# 0.099f goes, 0.1f and 1e-16 stay (the floor is 0.1 fF), and a cmim is no wiring capacitor.
test merge-1.4 {wiring capacitors under 0.1 fF dropped} -body {
    lassign [merge [file join $cases fingers.spice]] status lines
    lmap name {C1 C2 C3 X6} { expr {[card $lines $name] ne ""} }
} -result {0 1 1 1}

test merge-1.5 {the header counts what was dropped} -body {
    set output [file join $::scratch out.spice]
    exec [info nameofexecutable] $::script [file join $::cases fingers.spice] $output
    set file [open $output]
    gets $file line
    close $file
    regexp {6 fingers in 4 transistors, 0 shorted dummy resistors and 1 wiring capacitors under 0.1 fF dropped \(0.10 of 1.8 fF\)} $line
} -result 1

# A resistor with both ends on one net is a row's dummy; a resistor between two nets stays.
test merge-1.6 {shorted dummy resistors dropped} -body {
    set file [open [file join $scratch dummies.spice] w]
    puts $file ".subckt row a b vss\nX0 a b vss rppd l=20u w=1u b=0\nX1 vss vss vss rppd l=20u w=1u b=0\nX2 b b vss rppd l=5u w=1u b=0\nX3 a g b vss sg13_lv_nmos w=1u l=0.13u\n.ends row"
    close $file
    lassign [merge [file join $scratch dummies.spice]] status lines
    list $status [expr {[card $lines X0] ne ""}] [card $lines X1] [card $lines X2]
} -result {0 1 {} {}}

test merge-2.1 {missing input fails} -body {
    lindex [merge [file join $scratch none.spice]] 0
} -result 2

test merge-2.2 {garbled parameter fails} -body {
    set file [open [file join $scratch bad.spice] w]
    puts $file ".subckt bad a g vss\nX0 a g a vss sg13_lv_nmos w=1x0u l=0.5u\n.ends bad"
    close $file
    lindex [merge [file join $scratch bad.spice]] 0
} -result 2

test merge-2.3 {a netlist with no transistor fails} -body {
    set file [open [file join $scratch empty.spice] w]
    puts $file ".subckt empty a vss\nC0 a vss 1f\n.ends empty"
    close $file
    lindex [merge [file join $scratch empty.spice]] 0
} -result 2

test merge-2.4 {a length missing fails} -body {
    set file [open [file join $scratch nolength.spice] w]
    puts $file ".subckt nolength a g vss\nX0 a g a vss sg13_lv_nmos w=1u\n.ends nolength"
    close $file
    lindex [merge [file join $scratch nolength.spice]] 0
} -result 2

file delete -force $scratch
cleanupTests
