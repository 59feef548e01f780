# Trim script run as its own process: printed code and exit status

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts trim.tcl]

# Returns {status stdout}. stderr is dropped, and exec's note about a failed
# child is taken off stdout.
proc trim {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>/dev/null} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

# Hand arithmetic for the expected codes, with c(n) = 0.75 + n/62, c(14) = 0.975806
# and f(n) = 0.883 COUNT / 200 us x c(14) / c(n):
#   453: f(14) = 399.999 / 200 us = 2.000 MHz, so code 14
#   560: f(14) = 2.4724 MHz, f(28) = 2.4126 / 1.201613 = 2.0078, f(29) = 2.4126 / 1.217742 = 1.9812, so code 28
#   375: f(14) = 1.655625 MHz, f(3) = 1.61557 / 0.798387 = 2.0235, f(4) = 1.61557 / 0.814516 = 1.9835, so code 4

test trim-1.1 {tt count} -body { trim 453 2e6 } -result {0 14}
test trim-1.2 {bcs count} -body { trim 560 2e6 } -result {0 28}
test trim-1.3 {wcs count} -body { trim 375 2e6 } -result {0 4}
test trim-1.4 {TARGET in plain notation} -body { trim 453 2000000 } -result {0 14}

# leading zeros are decimal, never octal (0489 is no octal number)
test trim-2.1 {0277 as 277} -body {
    expr {[trim 0277 2e6] eq [trim 277 2e6]}
} -result 1
test trim-2.2 {0453 as 453} -body { trim 0453 2e6 } -result {0 14}
test trim-2.3 {0489 as 489} -body {
    expr {[trim 0489 2e6] eq [trim 489 2e6]}
} -result 1

# input rules
set number 0
foreach bad {0 -5 3.5 {} abc} {
    test trim-3.[incr number] "COUNT '$bad' refused" -body { trim $bad 2e6 } -result {2 {}}
}
foreach bad {0 -5 {} abc} {
    test trim-3.[incr number] "TARGET '$bad' refused" -body { trim 453 $bad } -result {2 {}}
}
test trim-3.[incr number] {no arguments} -body { trim } -result {2 {}}
test trim-3.[incr number] {TARGET missing} -body { trim 453 } -result {2 {}}
test trim-3.[incr number] {three arguments} -body { trim 453 2e6 1 } -result {2 {}}

# Limits of +-4.5 % at the bank ends:
#   code 31: f = 0.883 x 0.975806 / 1.25 x COUNT / 200 us = 0.689310 COUNT / 200 us
#     606 gives 2.0886 MHz (+4.43 %), 607 gives 2.0921 MHz (+4.60 %)
#   code 0: f = 0.883 x 0.975806 / 0.75 x COUNT / 200 us = 1.148849 COUNT / 200 us
#     333 gives 1.9128 MHz (-4.36 %), 332 gives 1.9071 MHz (-4.65 %)
test trim-4.1 {code 31, just inside} -body { trim 606 2e6 } -result {0 31}
test trim-4.2 {code 31, just outside} -body { trim 607 2e6 } -result {2 {}}
test trim-4.3 {code 31, far outside} -body { trim 625 2e6 } -result {2 {}}
test trim-4.4 {code 0, just inside} -body { trim 333 2e6 } -result {0 0}
test trim-4.5 {code 0, just outside} -body { trim 332 2e6 } -result {2 {}}

test trim-5.1 {through make from the project root} -body {
    set here [pwd]
    cd $::root
    set status [catch {exec make -s trim COUNT=453 TARGET=2e6 2>/dev/null} output]
    cd $here
    list $status $output
} -result {0 14}

cleanupTests
