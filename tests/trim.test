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
# and f(n) = 0.898 COUNT / 200 us x c(14) / c(n). The counts are those of the typical
# transistor run (444) and the same count scaled by the plan's bcs and wcs ratios.
#   444: f(14) = 1.99356 MHz, f(13) = 2.02707, so code 14
#   549: f(14) = 2.46501 MHz, f(28) = 2.40537 / 1.201613 = 2.00179, f(29) = 2.40537 / 1.217742 = 1.97527, so code 28
#   367: f(14) = 1.64783 MHz, f(3) = 1.60796 / 0.798387 = 2.01401, f(4) = 1.60796 / 0.814516 = 1.97413, so code 3

test trim-1.1 {tt count} -body { trim 444 2e6 } -result {0 14}
test trim-1.2 {bcs count} -body { trim 549 2e6 } -result {0 28}
test trim-1.3 {wcs count} -body { trim 367 2e6 } -result {0 3}
test trim-1.4 {TARGET in plain notation} -body { trim 444 2000000 } -result {0 14}

# leading zeros are decimal, never octal (0489 is no octal number)
test trim-2.1 {0277 as 277} -body {
    expr {[trim 0277 2e6] eq [trim 277 2e6]}
} -result 1
test trim-2.2 {0444 as 444} -body { trim 0444 2e6 } -result {0 14}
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
#   code 31: f = 0.898 x 0.975806 / 1.25 x COUNT / 200 us = 0.701019 COUNT / 200 us
#     596 gives 2.08904 MHz (+4.45 %), 597 gives 2.09254 MHz (+4.63 %)
#   code 0: f = 0.898 x 0.975806 / 0.75 x COUNT / 200 us = 1.168366 COUNT / 200 us
#     327 gives 1.91028 MHz (-4.49 %), 326 gives 1.90444 MHz (-4.78 %)
test trim-4.1 {code 31, just inside} -body { trim 596 2e6 } -result {0 31}
test trim-4.2 {code 31, just outside} -body { trim 597 2e6 } -result {2 {}}
test trim-4.3 {code 31, far outside} -body { trim 625 2e6 } -result {2 {}}
test trim-4.4 {code 0, just inside} -body { trim 327 2e6 } -result {0 0}
test trim-4.5 {code 0, just outside} -body { trim 326 2e6 } -result {2 {}}

test trim-5.1 {through make from the project root} -body {
    set here [pwd]
    cd $::root
    set status [catch {exec make -s trim COUNT=444 TARGET=2e6 2>/dev/null} output]
    cd $here
    list $status $output
} -result {0 14}

cleanupTests
