#!/usr/bin/env tclsh
# Trim code from the tester's count: tclsh scripts/trim.tcl COUNT TARGET [MODE]
# MODE 2m (the default) trims for the 2 MHz mode, 10m picks the code for the 10 MHz mode.

namespace eval trim {
    # f3dB over the loop frequency. The prototype gives sqrt(L4 C5*) = 0.883, and the typical
    # transistor run on the drawn networks with the widened branch switches (count 444, 1.9795 MHz
    # measured at code 14) moves it to 0.8917.
    variable k 0.8917
    variable window 200e-6
    variable code_measured 14
    variable code_max 31
    variable count_max 1023
    variable tolerance 0.045

    # bank law, the same as circuits/capbank.spice
    variable bank_fixed 0.725806
    variable bank_step [expr {1 / 56.0}]

    # What the op-amps and the ladder add to the bank that does not scale with the code, in the
    # bank's unit: f3dB ~ 1 / (bank(code) + bank_extra). Fitted at tt on the transistors over all
    # 32 codes (make record-trim-law, doc/records/trim_law.csv) on the drawn networks with the
    # widened branch switches, where the bank law alone was up to 0.53 % off. It is negative:
    # f3dB moves with the code a little more than the bank's capacitance does, because the
    # op-amps' excess phase peaks the band edge more as C shrinks.
    variable bank_extra -0.014133

    # The 2 MHz f3dB moves a little more than the count does across process and passives,
    # f3dB ~ count^(1 + b), so the prediction carries the factor (count / count_ref)^b. Its cause
    # is the op-amps' excess phase, whose share of the band edge grows with the ladder's speed
    # 1/RC against a wt that iref, not the ladder, sets in this mode; the loop of two integrators
    # feels less of it than the fifth-order filter. count_ref is the tt count at which k was set,
    # so tt does not move. b = 0.033 was weighed on the model over the bank and on the transistors
    # at the sign-off corners (run records, "Trim over the bank through the model"), before the
    # crossings were run, and it is not refitted at tt, where the count has one value. The
    # 10 MHz prediction keeps the law without it, since there wt follows the ladder's RC.
    variable count_ref 444
    variable count_exponent 0.033

    # 10 MHz f3dB over 2 MHz f3dB at the same code and count
    variable modes {2m 10m}
    # fitted at tt on the drawn networks: the 10 MHz f3dB measured at code 14 (9.8981 MHz) over
    # the law's prediction there (the 2 MHz prediction, since the count term is 1 at tt). The
    # count term above stays out of this mode: on the 10 MHz network it would have moved the
    # CI run's prediction errors at ss_cold and ff_cold from -0.83 and +1.14 % to -1.44 and +1.82 %.
    variable k10 5.000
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

# f3dB at a code from the count at code 14, by the loop's constant k and the bank's law alone
proc trim::predict_law {count code} {
    variable k
    variable window
    variable code_measured
    variable bank_extra
    set f3db_measured [expr {$k * $count / $window}]
    expr {$f3db_measured * ([bank $code_measured] + $bank_extra) / ([bank $code] + $bank_extra)}
}

# 2 MHz f3dB at a code from the count at code 14
proc trim::predict {count code} {
    variable count_ref
    variable count_exponent
    expr {[predict_law $count $code] * pow(double($count) / $count_ref, $count_exponent)}
}

# f3dB in a mode at a code from the count at code 14
proc trim::predict_mode {count code mode} {
    variable k10
    switch -- $mode {
        2m { predict $count $code }
        10m { expr {[predict_law $count $code] * $k10} }
        default { error "no mode '$mode'" }
    }
}

# Returns the code for COUNT, TARGET and MODE (2m where it is left out), or exits 2 with a message.
proc trim::main {argv} {
    # argument checks
    if {[llength $argv] != 2 && [llength $argv] != 3} {
        trim::fail "usage: tclsh scripts/trim.tcl COUNT TARGET \[MODE\], MODE one of $trim::modes (2m if left out)"
    }
    lassign $argv count_text target mode
    if {[llength $argv] == 2} { set mode 2m }
    if {$mode ni $trim::modes} {
        trim::fail "MODE must be one of $trim::modes, got '$mode'"
    }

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
        if {abs([trim::predict_mode $count $code $mode] - $target) < abs([trim::predict_mode $count $best $mode] - $target)} {
            set best $code
        }
    }
    set predicted [expr {[trim::predict_mode $count $best $mode]}]
    set error [expr {$predicted / $target - 1.0}]
    set label [expr {$mode eq "2m" ? "" : "$mode mode "}]
    puts stderr [format "trim: count %d, %sf3dB at code %d %.4g Hz, code %d predicts %.4g Hz (%+.2f%%)" \
        $count $label $trim::code_measured [trim::predict_mode $count $trim::code_measured $mode] $best $predicted [expr {100 * $error}]]

    # The f3dB limit is 8 % and the prediction may be 3 % off, so a part predicted
    # further than 4.5 % from TARGET is refused rather than trimmed. The 10 MHz mode holds its
    # own fitted prediction (K10) to the same 4.5 %.
    if {abs($error) > $trim::tolerance} {
        trim::fail [format "code %d leaves the prediction %+.2f%% from TARGET, beyond %.1f%%" \
            $best [expr {100 * $error}] [expr {100 * $trim::tolerance}]]
    }
    return $best
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [trim::main $argv]
}
