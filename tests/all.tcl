#!/usr/bin/env tclsh
# Runs each tests/*.test file (or those named) in a tclsh of its own and adds up their counts.

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv { file join $here [file tail $name] }]
}

set passed 0
set failed 0
foreach file $files {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        # a file that crashed before its summary counts as one failure
        puts "[file tail $file]: no summary line"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped"
    }
    incr passed $pass
    incr failed $fail
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
