package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches waveform.tcl]

set pi [expr {acos(-1)}]

proc tone {amplitudes f0 stop step} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set time [expr {$i * $step}]
        set value 0.0
        set n 0
        foreach amplitude $amplitudes {
            incr n
            set value [expr {$value + $amplitude * sin(2.0 * $::pi * $f0 * $n * $time + 0.3 * $n)}]
        }
        lappend times $time
        lappend values $value
    }
    list $times $values
}

# envelope 1 -+ 0.5 exp(-t / tau) on a 2.27 MHz sine
proc loop_record {sign tau} {
    set times {}
    set values {}
    for {set i 0} {$i <= 40000} {incr i} {
        set time [expr {$i * 1e-9}]
        set envelope [expr {1.0 + $sign * 0.5 * exp(-$time / $tau)}]
        lappend times $time
        lappend values [expr {$envelope * sin(2.0 * $::pi * 2.27e6 * $time)}]
    }
    list $times $values
}

test thd-third {one percent of third harmonic is -40 dB} -body {
    lassign [tone {1.0 0.0 0.01} 500e3 10e-6 2.5e-9] times values
    format %.2f [waveform::thd_db $times $values 500e3 2e-6 4]
} -result -40.00

test thd-double {twice the harmonic reads 6 dB higher} -body {
    lassign [tone {1.0 0.0 0.02} 500e3 10e-6 2.5e-9] times values
    format %.2f [waveform::thd_db $times $values 500e3 2e-6 4]
} -result -33.98

test thd-sum {second and third add as powers} -body {
    lassign [tone {0.5 0.003 0.004} 500e3 10e-6 2.5e-9] times values
    format %.2f [waveform::thd_db $times $values 500e3 2e-6 4]
} -result -40.00

test thd-short {a record shorter than the periods asked for fails} -body {
    lassign [tone {1.0 0.0 0.01} 500e3 5e-6 2.5e-9] times values
    waveform::thd_db $times $values 500e3 2e-6 4
} -returnCodes error -match glob -result {*ends before*}

# 0.5 exp(-t / 2 us) falls below 5 % of the final swing at 2 us x ln 10 = 4.6 us
test settle-growing {a growing loop settles after about 4.6 us} -body {
    lassign [loop_record -1 2e-6] times values
    lassign [waveform::settling_time $times $values 0 40e-6 1e-6 0.05] settle final
    list [expr {$settle >= 4e-6 && $settle <= 6e-6}] [format %.2f $final]
} -result {1 2.00}

test settle-shrinking {a loop that starts large settles in the same time} -body {
    lassign [loop_record 1 2e-6] times values
    lassign [waveform::settling_time $times $values 0 40e-6 1e-6 0.05] settle final
    list [expr {$settle >= 4e-6 && $settle <= 6e-6}] [format %.2f $final]
} -result {1 2.00}

test settle-slower {a loop twice as slow takes twice as long} -body {
    lassign [loop_record -1 4e-6] times values
    lassign [waveform::settling_time $times $values 0 40e-6 1e-6 0.05] settle
    expr {$settle >= 8.5e-6 && $settle <= 10.5e-6}
} -result 1

test settle-never {a loop that keeps growing fails} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 40000} {incr i} {
        set time [expr {$i * 1e-9}]
        lappend times $time
        lappend values [expr {$time * 1e5 * sin(2.0 * $::pi * 2.27e6 * $time)}]
    }
    waveform::settling_time $times $values 0 40e-6 1e-6 0.05
} -returnCodes error -match glob -result {*never settles*}

test read-missing {a missing record fails} -body {
    waveform::read [file join [temporaryDirectory] no_such_record.txt]
} -returnCodes error -match glob -result {*no file*}

test read-garbled {a garbled line fails} -setup {
    set path [makeFile "0 1\n1e-9 2\nnan-ish x\n" garbled.txt]
} -body {
    waveform::read $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*not 'time value'*}

test read-columns {the first two columns are time and value} -setup {
    set text ""
    for {set i 0} {$i < 20} {incr i} { append text "[expr {$i * 1e-9}] [expr {$i * 0.5}]\n" }
    set path [makeFile $text record.txt]
} -body {
    lassign [waveform::read $path] times values
    list [llength $times] [lindex $values 3]
} -cleanup {
    removeFile record.txt
} -result {20 1.5}

cleanupTests
