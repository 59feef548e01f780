# Layout rule script on generated layouts: figures, verdict and exit status

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout layout_rules.py]
set cases [file join $root build test layout_rules]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]

test layout_rules-0.1 {PYTHON_EXE names an executable} -body {
    expr {$python ne "" && [file executable $python]}
} -result 1

# case layouts
file delete -force $cases
file mkdir $cases
test layout_rules-0.2 {case layouts written} -body {
    exec $python [file join $root tests cases layout_rules_cases.py] $cases
    llength [glob -nocomplain -directory $cases *.gds]
} -result 32

# Returns {status stdout stderr} of one run of the script.
proc run {args} {
    set errors [file join $::cases stderr.txt]
    set status 0
    if {[catch {exec $::python $::script {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set stream [open $errors]
    set message [string trim [read $stream]]
    close $stream
    list $status $output $message
}

# Returns the exit status, the verdict and the named figures ("-" where absent).
proc measure {case args} {
    lassign [run [file join $::cases $case.gds]] status output
    set lines [split [string trim $output] \n]
    set verdict -
    regexp {^layout rules: (PASS|FAIL)$} [lindex $lines end] -> verdict
    set figures [dict create]
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set result [list $status $verdict]
    foreach name $args {
        if {[dict exists $figures $name]} {
            lappend result [dict get $figures $name]
        } else {
            lappend result -
        }
    }
    return $result
}

# Returns the exit status, whether stdout is empty and whether a message was given.
proc refused {args} {
    lassign [run {*}$args] status output message
    list $status [expr {$output eq ""}] [expr {$message ne ""}]
}

# LU.b
test layout_rules-1.1 {N+ 19.5 um from the tie} -body {
    measure lub_19p5 lub_worst_distance_um lub_violations
} -result {0 PASS 19.500 0}
test layout_rules-1.2 {N+ exactly 20 um from the tie} -body {
    measure lub_20p0 lub_worst_distance_um lub_violations
} -result {0 PASS 20.000 0}
test layout_rules-1.3 {N+ 20.5 um from the tie} -body {
    measure lub_20p5 lub_worst_distance_um lub_violations
} -result {1 FAIL 20.500 1}
test layout_rules-1.4 {N+ inside an n-well needs no tie} -body {
    measure lub_nwell lub_nplus_areas lub_ties lub_violations lub_worst_distance_um
} -result {0 PASS 0 0 0 -}
test layout_rules-1.5 {N+ at the centre of a tie ring} -body {
    measure lub_ring lub_worst_distance_um lub_violations
} -result {0 PASS 19.500 0}
test layout_rules-1.6 {ties in a child cell placed twice} -body {
    measure lub_child lub_nplus_areas lub_ties lub_worst_distance_um lub_violations
} -result {0 PASS 2 2 19.500 0}
test layout_rules-1.7 {21 and 23 um, worse area on the right} -body {
    measure lub_order_a lub_worst_distance_um lub_violations
} -result {1 FAIL 23.000 2}
test layout_rules-1.8 {21 and 23 um, worse area on the left} -body {
    measure lub_order_b lub_worst_distance_um lub_violations
} -result {1 FAIL 23.000 2}

# spacing limits
test layout_rules-2.1 {Metal1 0.21 um beside a 0.5 um line} -body {
    measure m1_0p21 m1_wide_space_min_um m1_wide_space_violations
} -result {1 FAIL 0.210 1}
test layout_rules-2.2 {Metal1 0.22 um beside a 0.5 um line} -body {
    measure m1_0p22 m1_wide_space_min_um m1_wide_space_violations
} -result {0 PASS 0.220 0}
test layout_rules-2.3 {Metal3 0.23 um beside a 0.5 um line} -body {
    measure m3_0p23 m3_wide_space_min_um m3_wide_space_violations
} -result {1 FAIL 0.230 1}
test layout_rules-2.4 {Metal3 0.24 um beside a 0.5 um line} -body {
    measure m3_0p24 m3_wide_space_min_um m3_wide_space_violations
} -result {0 PASS 0.240 0}
test layout_rules-2.5 {Metal2 0.59 um beside a 10.5 um line} -body {
    measure m2_ten_0p59 m2_wide10_space_min_um m2_wide10_space_violations m2_wide_space_violations
} -result {1 FAIL 0.590 1 0}
test layout_rules-2.6 {Metal2 0.60 um beside a 10.5 um line} -body {
    measure m2_ten_0p60 m2_wide10_space_min_um m2_wide10_space_violations m2_wide_space_violations
} -result {0 PASS 0.600 0 0}
test layout_rules-2.7 {TopMetal2 4.99 um beside a 5.5 um line} -body {
    measure tm2_4p99 tm2_wide_space_min_um tm2_wide_space_violations
} -result {1 FAIL 4.990 1}
test layout_rules-2.8 {TopMetal2 5.00 um beside a 5.5 um line} -body {
    measure tm2_5p00 tm2_wide_space_min_um tm2_wide_space_violations
} -result {0 PASS 5.000 0}

# The kit's own M1.e misses this one: with shielding on, each line's own edge
# hides the other line.
test layout_rules-2.9 {two 0.5 um Metal1 lines 0.21 um apart} -body {
    measure m1_pair_0p21 m1_wide_space_min_um m1_wide_space_violations
} -result {1 FAIL 0.210 1}

# width and run thresholds
test layout_rules-3.1 {a 0.30 um line is not wide} -body {
    measure m1_width_0p30 m1_wide_space_min_um m1_wide_space_violations
} -result {0 PASS - 0}
test layout_rules-3.2 {a 0.31 um line is wide} -body {
    measure m1_width_0p31 m1_wide_space_min_um m1_wide_space_violations
} -result {1 FAIL 0.210 1}
test layout_rules-3.3 {run of 0.99 um} -body {
    measure m1_run_0p99 m1_wide_space_min_um m1_wide_space_violations
} -result {0 PASS - 0}
test layout_rules-3.4 {run of exactly 1 um} -body {
    measure m1_run_1p00 m1_wide_space_min_um m1_wide_space_violations
} -result {0 PASS - 0}
test layout_rules-3.5 {run of 1.01 um} -body {
    measure m1_run_1p01 m1_wide_space_min_um m1_wide_space_violations
} -result {1 FAIL 0.210 1}

# a line wide along part of its length
test layout_rules-4.1 {neighbour 0.21 um beside the narrow part} -body {
    measure partly_narrow m1_wide_space_min_um m1_wide_space_violations
} -result {0 PASS - 0}
test layout_rules-4.2 {neighbour 0.21 um beside the wide part} -body {
    measure partly_wide m1_wide_space_min_um m1_wide_space_violations
} -result {1 FAIL 0.210 1}
test layout_rules-4.3 {long neighbour with 0.9 um beside the wide part} -body {
    measure partly_below_0p9 m1_wide_space_min_um m1_wide_space_violations
} -result {0 PASS - 0}
test layout_rules-4.4 {long neighbour with 1.1 um beside the wide part} -body {
    measure partly_below_1p1 m1_wide_space_min_um m1_wide_space_violations
} -result {1 FAIL 0.210 1}

# least space of two violations
test layout_rules-5.1 {0.19 um first, then 0.21 um} -body {
    measure m1_order_a m1_wide_space_min_um m1_wide_space_violations
} -result {1 FAIL 0.190 2}
test layout_rules-5.2 {0.21 um first, then 0.19 um} -body {
    measure m1_order_b m1_wide_space_min_um m1_wide_space_violations
} -result {1 FAIL 0.190 2}

# output form
test layout_rules-6.1 {every line a figure, then the verdict} -body {
    lassign [run [file join $cases m1_0p21.gds]] status output
    set lines [split [string trim $output] \n]
    set names {}
    foreach line [lrange $lines 0 end-1] {
        if {![regexp {^(\w+) = -?[0-9]+(\.[0-9]+)?$} $line -> name]} {
            return "bad line: $line"
        }
        lappend names $name
    }
    list [llength $names] [lindex $lines end]
} -result {15 {layout rules: FAIL}}

# layouts that cannot be checked
test layout_rules-7.1 {missing file} -body {
    refused [file join $cases absent.gds]
} -result {2 1 1}
test layout_rules-7.2 {garbage file} -body {
    refused [file join $cases garbage.gds]
} -result {2 1 1}
test layout_rules-7.3 {empty file} -body {
    refused [file join $cases empty.gds]
} -result {2 1 1}
test layout_rules-7.4 {library without a cell} -body {
    refused [file join $cases no_cell.gds]
} -result {2 1 1}
test layout_rules-7.5 {no shape on a layer the rules read} -body {
    refused [file join $cases text_only.gds]
} -result {2 1 1}
test layout_rules-7.6 {top cell that is not there} -body {
    refused [file join $cases lub_19p5.gds] --top absent
} -result {2 1 1}
test layout_rules-7.7 {top cell named} -body {
    lindex [run [file join $cases lub_child.gds] --top top] 0
} -result 0

# through make
proc make_rules {gds} {
    set here [pwd]
    cd $::root
    set status [catch {exec make -s layout-rules LAYOUTS=$gds 2>/dev/null} output]
    cd $here
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [lindex [split [string trim $output] \n] end]
}
test layout_rules-8.1 {make layout-rules on a passing layout} -body {
    make_rules [file join $cases lub_19p5.gds]
} -result {0 {layout rules: PASS}}
test layout_rules-8.2 {make layout-rules on a failing layout} -body {
    make_rules [file join $cases lub_20p5.gds]
} -result {1 {layout rules: FAIL}}
test layout_rules-8.3 {make layout-rules without its GDS} -body {
    lindex [make_rules [file join $cases absent.gds]] 0
} -result 1

file delete -force $cases
cleanupTests
