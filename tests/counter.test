# Counter run by ngspice through d_cosim with a square wave of known frequency on comp

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root tests cases counter_cosim.sp]
set vvp [file join $root build rtl counter.vvp]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp counter_test.[pid]]
file mkdir $work

# Runs the deck with comp at the given frequency and returns its figures as a dict.
# ngspice exits 0 when d_cosim finds no .vvp, so its log is searched for errors too.
proc run_deck {name frequency} {
    global deck vvp work
    if {![file exists $vvp]} {
        error "$vvp is missing (run make rtl)"
    }
    set folder [file join $work $name]
    file mkdir $folder
    file copy -force $vvp [file join $folder counter.vvp]

    set fd [open $deck]
    set text [read $fd]
    close $fd
    if {[regsub -line {^\.param fcomp = .*$} $text ".param fcomp = $frequency" text] != 1} {
        error "no fcomp line in $deck"
    }
    set fd [open [file join $folder counter_cosim.sp] w]
    puts -nonewline $fd $text
    close $fd

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b counter_cosim.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed: $log"
    }
    foreach pattern {{Error} {Unable to open} {mismatched XSPICE}} {
        if {[string match -nocase "*$pattern*" $log]} {
            error "ngspice reported '$pattern':\n$log"
        }
    }

    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key {count ready ready_mid ready_time_us unknown_outputs} {
        if {![dict exists $figures $key]} {
            error "no $key in the ngspice log:\n$log"
        }
    }
    return $figures
}

# Both edges count, so a window of 100 us sees 2 x 100 us x frequency edges.
proc check_count {figures expected} {
    set problems {}
    set count [dict get $figures count]
    if {abs($count - $expected) > 1} {
        lappend problems "count $count, expected $expected +-1"
    }
    if {[dict get $figures ready] != 1} {
        lappend problems "ready low at the end"
    }
    if {[dict get $figures ready_mid] != 0} {
        lappend problems "ready high in the middle of the window"
    }
    if {[dict get $figures unknown_outputs] != 0} {
        lappend problems "[dict get $figures unknown_outputs] outputs unknown"
    }
    return $problems
}

test counter-1.1 {2.5 MHz gives 500, both edges counted} -body {
    check_count [run_deck f2500k 2.5meg] 500
} -result {}

test counter-1.2 {2.8 MHz, the bcs loop, gives 560} -body {
    check_count [run_deck f2800k 2.8meg] 560
} -result {}

test counter-1.3 {1.875 MHz, the wcs loop, gives 375} -body {
    check_count [run_deck f1875k 1.875meg] 375
} -result {}

# start is seen at the clock edge of 2.1 us, so 1000 cycles end at 102.1 us
# plus the bridge delays.
test counter-1.4 {window is exactly 1000 clock cycles} -body {
    set time [dict get [run_deck window 2.27meg] ready_time_us]
    expr {$time > 102.05 && $time < 102.15}
} -result 1

file delete -force $work
cleanupTests
