# The trim law's fit and the offset record's collector, on made-up figures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc records trim_law_fit.tcl]
source [file join $root doc records offset_table.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp record_scripts_test.[pid]]
file mkdir $work

# f3dB at every code from a law with a known fixed term
proc made_up {extra} {
    set f3db [dict create]
    foreach code $law::codes { dict set f3db $code [law::scaled 2.0 $code $extra] }
    return $f3db
}

test law-1.1 {the fit finds a negative term} -body {
    format %.9f [law::fit [made_up -0.017848]]
} -result -0.017848000
test law-1.2 {the fit finds a positive term} -body {
    format %.9f [law::fit [made_up 0.05]]
} -result 0.050000000
test law-1.3 {the bank law alone fits with 0} -body {
    expr {abs([law::fit [made_up 0.0]]) < 1e-12}
} -result 1
test law-1.4 {a response that does not move with the code is refused} -body {
    set flat [dict create]
    foreach code $law::codes { dict set flat $code 2.0 }
    law::fit $flat
} -returnCodes error -match glob -result {*does not move with the code*}
test law-1.5 {the script's prediction follows the law with its own term} -body {
    expr {abs([trim::predict 444 31] / [trim::predict 444 14] - [law::scaled 1.0 31 $trim::bank_extra]) < 1e-12}
} -result 1

test offset-1.1 {mean and sample sigma} -body {
    list [offset::mean {1 2 3 4}] [format %.6f [offset::sigma {1 2 3 4}]]
} -result {2.5 1.290994}

# a run folder of three samples, as signoff sim --samples leaves it
proc made_up_run {name offsets {note ""}} {
    set run [file join $::work $name]
    set seed 0
    foreach value $offsets {
        set folder [file join $run spec offset tt_sample_[incr seed]]
        file mkdir $folder
        set file [open [file join $folder run.log] w]
        puts $file "$note\noffset_mv = $value\ncm_v = 0.40\nvcm_v = 0.401"
        close $file
    }
    return $run
}

# {exit-status output}
proc collect {mode run output} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root doc records offset_table.tcl] $mode $run $output 2>@1} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    list $status $message
}

test offset-2.1 {the rows of a mode replace their own and keep the others} -body {
    set output [file join $work offset.csv]
    collect 2m [made_up_run first {1.0 -2.0 4.0}] $output
    collect 10m [made_up_run second {3.0 3.0 6.0}] $output
    collect 2m [made_up_run third {2.0 -2.0 6.0}] $output
    set file [open $output]
    set lines [split [string trim [read $file]] \n]
    close $file
    lrange $lines 2 end
} -result [list mode,corner,samples,offset_mean_mv,offset_sigma_mv,offset_worst_mv,cm_mean_v,cm_sigma_v,vcm_mean_v \
    2m,tt,3,2.0000,4.0000,6.0000,0.40000,0.00000,0.40100 \
    10m,tt,3,4.0000,1.7321,6.0000,0.40000,0.00000,0.40100]

test offset-2.2 {a transient operating point is refused} -body {
    collect 2m [made_up_run transient {1.0 2.0 3.0} "Note: Transient op started"] [file join $work refused.csv]
} -match glob -result {1 *transient fallback*}

test offset-2.3 {samples that all agree are refused} -body {
    collect 2m [made_up_run alike {1.0 1.0 1.0}] [file join $work alike.csv]
} -match glob -result {1 *mismatch did not act*}

test offset-2.4 {another mode is refused} -body {
    collect 5m [made_up_run other {1.0 2.0}] [file join $work other.csv]
} -match glob -result {2 *usage*}

file delete -force $work
cleanupTests
