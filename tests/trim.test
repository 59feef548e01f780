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

# Hand arithmetic for the expected codes, with c(n) = 0.725806 + n/56, c(14) = 0.975806
# and f(n) = 0.898 COUNT / 200 us x c(14) / c(n). The counts are those of the typical
# transistor run (444) and the same count scaled by the plan's bcs and wcs ratios.
#   444: f(14) = 1.99356 MHz, f(13) = 1.94533 / 0.957949 = 2.03072, so code 14
#   549: f(14) = 2.46501 MHz, f(26) = 2.40537 / 1.190092 = 2.02117, f(27) = 2.40537 / 1.207949 = 1.99129, so code 27
#   367: f(14) = 1.64783 MHz, f(4) = 1.60796 / 0.797235 = 2.01692, f(5) = 1.60796 / 0.815092 = 1.97273, so code 4

test trim-1.1 {tt count} -body { trim 444 2e6 } -result {0 14}
test trim-1.2 {bcs count} -body { trim 549 2e6 } -result {0 27}
test trim-1.3 {wcs count} -body { trim 367 2e6 } -result {0 4}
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
#   code 31: f = 0.898 x 0.975806 / 1.279377 x COUNT / 200 us = 0.684919 COUNT / 200 us
#     610 gives 2.08900 MHz (+4.45 %), 611 gives 2.09243 MHz (+4.62 %)
#   code 0: f = 0.898 x 0.975806 / 0.725806 x COUNT / 200 us = 1.207311 COUNT / 200 us
#     317 gives 1.91359 MHz (-4.32 %), 316 gives 1.90755 MHz (-4.62 %)
test trim-4.1 {code 31, just inside} -body { trim 610 2e6 } -result {0 31}
test trim-4.2 {code 31, just outside} -body { trim 611 2e6 } -result {2 {}}
test trim-4.3 {code 31, far outside} -body { trim 640 2e6 } -result {2 {}}
test trim-4.4 {code 0, just inside} -body { trim 317 2e6 } -result {0 0}
test trim-4.5 {code 0, just outside} -body { trim 316 2e6 } -result {2 {}}

# The counter holds 1023 at most, so a larger count is no reading of it. At TARGET
# 3.5 MHz, code 31 predicts 0.684919 x 1023 / 200 us = 3.50336 MHz (+0.10 %) and
# would take 1024 (+0.20 %) if the full scale were not checked first.
test trim-6.1 {full scale accepted} -body { trim 1023 3.5e6 } -result {0 31}
test trim-6.2 {above full scale refused} -body { trim 1024 3.5e6 } -result {2 {}}
test trim-6.3 {far above full scale refused} -body { trim 5000 3.5e6 } -result {2 {}}
test trim-6.4 {the refusal names the full scale} -body {
    catch {exec [info nameofexecutable] $::script 1024 3.5e6} message
    string match {*above the counter's full scale of 1023*} $message
} -result 1

test trim-5.1 {through make from the project root} -body {
    set here [pwd]
    cd $::root
    set status [catch {exec make -s trim COUNT=444 TARGET=2e6 2>/dev/null} output]
    cd $here
    list $status $output
} -result {0 14}

cleanupTests
