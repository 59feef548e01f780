#!/usr/bin/env tclsh
# Gathers the trim_range runs of the four corners into one table:
# tclsh doc/records/trim_range_table.tcl RUN OUTPUT, where RUN is the folder given to signoff sim --out

set corners {tt ss_cold ss_hot ff_cold}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/records/trim_range_table.tcl RUN OUTPUT"
    exit 2
}
set runs [file join [lindex $argv 0] spec trim_range]
set output [open [lindex $argv 1] w]
puts $output "# trim over the bank through the model, written by doc/records/trim_range_table.tcl (make record-trim-range)"
puts $output "corner,code,f3db_model_mhz,f3db_predicted_mhz,prediction_error_pct,count_27c"
foreach corner $corners {
    set path [file join $runs $corner trim_range.csv]
    if {![file readable $path]} {
        puts stderr "trim_range_table: no run at $corner ($path)"
        exit 1
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[llength $lines] != 33} {
        puts stderr "trim_range_table: $path has [llength $lines] lines, not 33"
        exit 1
    }
    foreach line [lrange $lines 1 end] { puts $output "$corner,$line" }
}
close $output
