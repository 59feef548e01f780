# Waveform figures for the trim bench: start-up time of the test loop and THD of the filter.

namespace eval waveform {}

# Reads the first two columns of an ngspice wrdata file (time, value).
proc waveform::read {path} {
    if {![file readable $path]} { error "waveform: no file $path" }
    set file [open $path]
    set times {}
    set values {}
    set line_number 0
    while {[gets $file line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2 || ![string is double -strict [lindex $fields 0]] || ![string is double -strict [lindex $fields 1]]} {
            close $file
            error "waveform: line $line_number of $path is not 'time value': $line"
        }
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }
    close $file
    if {[llength $times] < 16} { error "waveform: $path holds [llength $times] points, too few" }
    return [list $times $values]
}

# Peak-to-peak value in each window of the given length from start to stop.
proc waveform::window_swings {times values start stop window} {
    set swings {}
    set edge $start
    set high -Inf
    set low Inf
    foreach time $times value $values {
        if {$time < $start} { continue }
        if {$time > $stop} { break }
        while {$time >= $edge + $window} {
            if {$high > $low} { lappend swings [list [expr {$edge + $window}] [expr {$high - $low}]] }
            set edge [expr {$edge + $window}]
            set high -Inf
            set low Inf
        }
        set high [expr {max($high, $value)}]
        set low [expr {min($low, $value)}]
    }
    return $swings
}

# Time from start until the swing of every later window stays within tolerance (a fraction)
# of the final swing, which is the mean of the last quarter of the windows.
proc waveform::settling_time {times values start stop window tolerance} {
    set swings [window_swings $times $values $start $stop $window]
    set count [llength $swings]
    if {$count < 8} { error "waveform: only $count windows between $start and $stop" }
    set tail [lrange $swings [expr {$count - $count / 4}] end]
    set final [expr {[tcl::mathop::+ {*}[lmap pair $tail { lindex $pair 1 }]] / [llength $tail]}]
    if {$final <= 0} { error "waveform: no swing at the end of the window" }
    set settled $start
    foreach pair $swings {
        lassign $pair end swing
        if {abs($swing - $final) > $tolerance * $final} { set settled $end }
    }
    if {$settled >= [lindex $swings end 0]} { error "waveform: the swing never settles" }
    list [expr {$settled - $start}] $final
}

# Amplitude of harmonic n of f0 over whole periods from start, by trapezoidal correlation.
proc waveform::harmonic {times values f0 n start periods} {
    set stop [expr {$start + $periods / $f0}]
    set omega [expr {2.0 * acos(-1) * $f0 * $n}]
    set in_phase 0.0
    set quadrature 0.0
    set last_time ""
    # the margin keeps a sample that rounding puts a hair past either end
    set margin [expr {1e-6 / $f0}]
    foreach time $times value $values {
        if {$time < $start - $margin || $time > $stop + $margin} { continue }
        set c [expr {$value * cos($omega * $time)}]
        set s [expr {$value * sin($omega * $time)}]
        if {$last_time ne ""} {
            set step [expr {$time - $last_time}]
            set in_phase [expr {$in_phase + 0.5 * $step * ($c + $last_c)}]
            set quadrature [expr {$quadrature + 0.5 * $step * ($s + $last_s)}]
        }
        set last_time $time
        set last_c $c
        set last_s $s
    }
    if {$last_time eq "" || $last_time < $stop - 0.01 / $f0} { error "waveform: the record ends before $stop" }
    expr {2.0 / ($stop - $start) * hypot($in_phase, $quadrature)}
}

# THD in dB from harmonics 2 to last.
proc waveform::thd_db {times values f0 start periods {last 7}} {
    set fundamental [harmonic $times $values $f0 1 $start $periods]
    if {$fundamental <= 0} { error "waveform: no fundamental" }
    set power 0.0
    for {set n 2} {$n <= $last} {incr n} {
        set power [expr {$power + pow([harmonic $times $values $f0 $n $start $periods], 2)}]
    }
    expr {10.0 * log10(max($power, 1e-30) / ($fundamental * $fundamental))}
}
