# Trim script run as its own process: printed code and exit status

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts trim.tcl]

# Returns {status stdout}. stderr is kept in ::stderr_text, and exec's note about a failed
# child is taken off stdout.
set stderr_file [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trim_test.[pid].err]
proc trim {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2> $::stderr_file} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set file [open $::stderr_file]
    set ::stderr_text [read $file]
    close $file
    list $status $output
}

# A refusal: {2 {} 1} when the script exits 2, prints no code and says why on stderr.
proc refused {args} {
    lassign [trim {*}$args] status output
    list $status $output [regexp {(?n)^trim: \S.*$} $::stderr_text]
}

# Hand arithmetic for the expected codes, with the bank law and its fixed term fitted at tt on the
# drawn networks (make record-trim-law): c(n) = 0.725806 + n/56 - 0.014133 = 0.711673 + n/56,
# c(14) = 0.961673, and the law f(n) = 0.8917 COUNT / 200 us x c(14) / c(n). The 2 MHz prediction
# is the law times the count term (COUNT / 444)^0.033. The counts are those of the typical
# transistor run (444) and the same count scaled by the plan's bcs and wcs ratios.
#   444: term 1, f(14) = 1.90370 / 0.961673 = 1.97957 MHz (-1.02 %), f(13) = 1.90370 / 0.943816
#        = 2.01703 (+0.85 %), so code 13
#   549: term 1.007030, law f(26) = 2.35390 / 1.175959 = 2.00169 and f(27) = 2.35390 / 1.193816
#        = 1.97175, so f(26) = 2.01576 (+0.79 %) and f(27) = 1.98561 (-0.72 %), code 27
#   367: term 0.993734, law f(4) = 1.57356 / 0.783102 = 2.00939 and f(5) = 1.57356 / 0.800959
#        = 1.96459, so f(4) = 1.99680 (-0.16 %) and f(5) = 1.95228 (-2.39 %), code 4
# (Under the law alone 549 gave code 26.)

test trim-1.1 {tt count} -body { trim 444 2e6 } -result {0 13}
test trim-1.2 {bcs count} -body { trim 549 2e6 } -result {0 27}
test trim-1.3 {wcs count} -body { trim 367 2e6 } -result {0 4}
test trim-1.4 {TARGET in plain notation} -body { trim 444 2000000 } -result {0 13}
test trim-1.5 {MODE 2m is the default} -body { trim 444 2e6 2m } -result {0 13}
test trim-1.6 {MODE 2m at the bcs count} -body { trim 549 2e6 2m } -result {0 27}

# leading zeros are decimal, never octal (0489 is no octal number)
test trim-2.1 {0277 as 277} -body {
    expr {[trim 0277 2e6] eq [trim 277 2e6]}
} -result 1
test trim-2.2 {0444 as 444} -body { trim 0444 2e6 } -result {0 13}
test trim-2.3 {0489 as 489} -body {
    expr {[trim 0489 2e6] eq [trim 489 2e6]}
} -result 1

# input rules, each refused with exit 2 and a message
set number 0
foreach bad {0 -5 3.5 {} abc} {
    test trim-3.[incr number] "COUNT '$bad' refused" -body { refused $bad 2e6 } -result {2 {} 1}
}
foreach bad {0 -5 {} abc Inf} {
    test trim-3.[incr number] "TARGET '$bad' refused" -body { refused 453 $bad } -result {2 {} 1}
}
test trim-3.[incr number] {no arguments} -body { refused } -result {2 {} 1}
test trim-3.[incr number] {TARGET missing} -body { refused 453 } -result {2 {} 1}
test trim-3.[incr number] {four arguments} -body { refused 453 2e6 2m 1 } -result {2 {} 1}

# Limits of +-4.5 % at the bank ends:
#   code 31: law f = 0.8917 x 0.961673 / 1.265244 x COUNT / 200 us = 0.677753 COUNT / 200 us
#     610 gives 2.06715 MHz x 1.010537 = 2.08893 (+4.45 %), 611 gives 2.07054 x 1.010592 = 2.09247 (+4.62 %)
#   code 0: law f = 0.8917 x 0.961673 / 0.711673 x COUNT / 200 us = 1.204941 COUNT / 200 us
#     321 gives 1.93393 MHz x 0.989352 = 1.91334 (-4.33 %), 320 gives 1.92791 x 0.989251 = 1.90718 (-4.64 %)
test trim-4.1 {code 31, just inside} -body { trim 610 2e6 } -result {0 31}
test trim-4.2 {code 31, just outside} -body { refused 611 2e6 } -result {2 {} 1}
test trim-4.3 {code 31, far outside} -body { refused 640 2e6 } -result {2 {} 1}
test trim-4.4 {code 0, just inside} -body { trim 321 2e6 } -result {0 0}
test trim-4.5 {code 0, just outside} -body { refused 320 2e6 } -result {2 {} 1}
test trim-4.6 {the refusal names the bound} -body {
    refused 611 2e6
    string match {*beyond 4.5%*} $::stderr_text
} -result 1

# The counter holds 1023 at most, so a larger count is no reading of it. At TARGET
# 3.5 MHz, code 31 predicts 0.677753 x 1023 / 200 us x 1.027927 = 3.56352 MHz (+1.81 %) and
# would take 1024 (+1.92 %) if the full scale were not checked first.
test trim-6.1 {full scale accepted} -body { trim 1023 3.5e6 } -result {0 31}
test trim-6.2 {above full scale refused} -body { refused 1024 3.5e6 } -result {2 {} 1}
test trim-6.3 {far above full scale refused} -body { refused 5000 3.5e6 } -result {2 {} 1}
test trim-6.4 {the refusal names the full scale} -body {
    refused 1024 3.5e6
    string match {*above the counter's full scale of 1023*} $::stderr_text
} -result 1

# The 10 MHz mode: the code whose law f(n), without the count term, times K10 = 5.000 lies
# nearest TARGET.
#   444: f(13) = 10.0851 MHz (+0.85 %), f(14) = 9.8979 (-1.02 %), so code 13
#   549: f(26) = 10.0084 MHz (+0.08 %), f(27) = 9.8587 (-1.41 %), so code 26
#   367: f(4) = 10.0469 MHz (+0.47 %), f(5) = 9.8230 (-1.77 %), so code 4
#   444 at 9.8 MHz: f(15) = 9.7174 MHz (-0.84 %), f(14) = 9.8979 (+1.00 %), so code 15
test trim-7.1 {10m, tt count} -body { trim 444 1e7 10m } -result {0 13}
test trim-7.2 {10m, bcs count} -body { trim 549 1e7 10m } -result {0 26}
test trim-7.10 {10m, a TARGET off the fitted ratio} -body { trim 444 9.8e6 10m } -result {0 15}
test trim-7.3 {10m, wcs count} -body { trim 367 1e7 10m } -result {0 4}
test trim-7.4 {10m names its mode} -body {
    trim 444 1e7 10m
    string match {*10m mode*} $::stderr_text
} -result 1
# the same bounds: code 31 gives 10.4374 MHz at 616 (+4.37 %) and 10.4543 at 617 (+4.54 %),
# code 0 gives 9.5793 MHz at 318 (-4.21 %) and 9.5492 at 317 (-4.51 %)
test trim-7.5 {10m, code 31 just inside} -body { trim 616 1e7 10m } -result {0 31}
test trim-7.6 {10m, code 31 just outside} -body { refused 617 1e7 10m } -result {2 {} 1}
test trim-7.7 {10m, code 0 just inside} -body { trim 318 1e7 10m } -result {0 0}
test trim-7.8 {10m, code 0 just outside} -body { refused 317 1e7 10m } -result {2 {} 1}
test trim-7.9 {10m, a 2 MHz TARGET is far outside} -body { refused 444 2e6 10m } -result {2 {} 1}

# every input refused in the 2 MHz mode is refused in the 10 MHz mode
set number 0
foreach bad {0 -5 3.5 {} abc 1024} {
    test trim-8.[incr number] "10m, COUNT '$bad' refused" -body { refused $bad 1e7 10m } -result {2 {} 1}
}
foreach bad {0 -5 {} abc Inf} {
    test trim-8.[incr number] "10m, TARGET '$bad' refused" -body { refused 453 $bad 10m } -result {2 {} 1}
}

# any other MODE
set number 0
foreach bad {{} 2M 10M 2 10 5m 20m 2MHz abc} {
    test trim-9.[incr number] "MODE '$bad' refused" -body { refused 444 2e6 $bad } -result {2 {} 1}
}
test trim-9.[incr number] {the refusal names the modes} -body {
    refused 444 2e6 5m
    string match {*MODE must be one of 2m 10m*} $::stderr_text
} -result 1

# through make from the project root, as the tester and the trim bench run it
proc make_trim {args} {
    set here [pwd]
    cd $::root
    set status [catch {exec make -s trim {*}$args 2>/dev/null} output options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

test trim-5.1 {through make from the project root} -body {
    make_trim COUNT=444 TARGET=2e6
} -result {0 13}
test trim-5.2 {make, MODE=2m as the default} -body {
    make_trim COUNT=549 TARGET=2e6 MODE=2m
} -result {0 27}
test trim-5.3 {make, MODE=10m} -body {
    make_trim COUNT=444 TARGET=9.8e6 MODE=10m
} -result {0 15}
# make reports the script's exit 2 as its own exit 2
test trim-5.4 {make, another MODE refused} -body {
    make_trim COUNT=444 TARGET=2e6 MODE=5m
} -result {2 {}}

file delete -force $stderr_file
cleanupTests
