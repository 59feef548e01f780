# Figure reading of the counter's command bench, on short logs

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches counter_bench.tcl]

proc case {name} {
    global root
    file join $root tests cases counter_bench_$name.log
}

# figures

test counter_bench-figure-zero {a clean log reads 0} -body {
    counter_bench::read_log [case passing] failures
} -result 0

test counter_bench-figure-count {failed checks are counted} -body {
    counter_bench::read_log [case failing] failures
} -result 2

test counter_bench-figure-missing {a log cut short has no figure} -body {
    counter_bench::read_log [case cut] failures
} -returnCodes error -match glob -result {*no figure 'failures'}

test counter_bench-figure-garbled {a figure that is no whole number fails} -body {
    counter_bench::read_log [case garbled] failures
} -returnCodes error -match glob -result {cannot read 'failures = x'}

test counter_bench-figure-repeated {a figure printed twice fails} -body {
    counter_bench::read_log [case repeated] failures
} -returnCodes error -match glob -result {*2 lines for 'failures'}

test counter_bench-figure-other {another figure of the same log is read} -body {
    counter_bench::read_log [case passing] checks
} -result 4

test counter_bench-figure-absent {a missing log fails} -body {
    counter_bench::read_log [case absent] failures
} -returnCodes error -match glob -result {*is missing}

# simulation logs

test counter_bench-log-clean {a finished log passes} -body {
    bench::check_icarus_log [case failing]
} -result {}

test counter_bench-log-fatal {a FATAL line fails} -body {
    bench::check_icarus_log [case fatal]
} -returnCodes error -match glob -result {FATAL: *trim or test is unknown*}

test counter_bench-log-unfinished {a log without the final finish fails} -body {
    bench::check_icarus_log [case cut]
} -returnCodes error -match glob -result {*stopped before its end*}

# environment

test counter_bench-run-no-folder {the bench refuses to run outside signoff} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    counter_bench::run
} -cleanup {
    array set env $saved
} -returnCodes error -match glob -result {SIGNOFF_DIR is not set*}

cleanupTests
