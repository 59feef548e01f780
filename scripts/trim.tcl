#!/usr/bin/env tclsh
# Trim code from the tester's count: tclsh scripts/trim.tcl COUNT TARGET

namespace eval trim {
    # f3dB over the loop frequency. The prototype gives sqrt(L4 C5*) = 0.883, and the typical
    # transistor run (count 444, 2.028 MHz measured at code 13) moves it to 0.898.
    variable k 0.898
    variable window 200e-6
    variable code_measured 14
    variable code_max 31
    variable count_max 1023
    variable tolerance 0.045

    # bank law, the same as circuits/capbank.spice
    variable bank_fixed 0.725806
    variable bank_step [expr {1 / 56.0}]
}

proc trim::fail {message} {
    puts stderr "trim: $message"
    exit 2
}

# relative capacitance of the bank
proc trim::bank {code} {
    variable bank_fixed
    variable bank_step
    expr {$bank_fixed + $code * $bank_step}
}

proc trim::predict {count code} {
    variable k
    variable window
    variable code_measured
    set f3db_measured [expr {$k * $count / $window}]
    expr {$f3db_measured * [bank $code_measured] / [bank $code]}
}

# Returns the code for COUNT and TARGET, or exits 2 with a message.
proc trim::main {argv} {
    # argument checks
    if {[llength $argv] != 2} {
        trim::fail "usage: tclsh scripts/trim.tcl COUNT TARGET"
    }
    lassign $argv count_text target

    # scan %d keeps a leading zero decimal, where expr would read octal
    if {![regexp {^[0-9]+$} $count_text]} {
        trim::fail "COUNT must be a whole number, got '$count_text'"
    }
    scan $count_text %d count
    if {$count <= 0} {
        trim::fail "COUNT must be above 0, got '$count_text'"
    }
    if {$count > $trim::count_max} {
        trim::fail "COUNT $count is above the counter's full scale of $trim::count_max"
    }
    if {![string is double -strict $target]} {
        trim::fail "TARGET must be a number in Hz, got '$target'"
    }
    if {!($target > 0) || $target == Inf} {
        trim::fail "TARGET must be above 0 and finite, got '$target'"
    }

    # nearest code
    set best 0
    for {set code 1} {$code <= $trim::code_max} {incr code} {
        if {abs([trim::predict $count $code] - $target) < abs([trim::predict $count $best] - $target)} {
            set best $code
        }
    }
    set predicted [expr {[trim::predict $count $best]}]
    set error [expr {$predicted / $target - 1.0}]
    puts stderr [format "trim: count %d, f3dB at code %d %.4g Hz, code %d predicts %.4g Hz (%+.2f%%)" \
        $count $trim::code_measured [trim::predict $count $trim::code_measured] $best $predicted [expr {100 * $error}]]

    # The f3dB limit is 8 % and the prediction may be 3 % off, so a part predicted
    # further than 4.5 % from TARGET is refused rather than trimmed.
    if {abs($error) > $trim::tolerance} {
        trim::fail [format "code %d leaves the prediction %+.2f%% from TARGET, beyond %.1f%%" \
            $best [expr {100 * $error}] [expr {100 * $trim::tolerance}]]
    }
    return $best
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [trim::main $argv]
}
