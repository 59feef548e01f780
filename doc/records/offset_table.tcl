#!/usr/bin/env tclsh
# Output offset and common mode from the mismatch samples of the offset bench, into doc/records:
# tclsh doc/records/offset_table.tcl MODE RUN OUTPUT, where RUN is the folder given to signoff sim --out.
# OUTPUT keeps its rows of the other modes; the rows of MODE are replaced.

namespace eval offset {
    variable modes {2m 10m}
    variable columns {mode corner samples offset_mean_mv offset_sigma_mv offset_worst_mv cm_mean_v cm_sigma_v vcm_mean_v}
}

proc offset::fail {message} {
    puts stderr "offset_table: $message"
    exit 1
}

proc offset::read_text {path} {
    if {![file readable $path]} { fail "no file $path" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# 'name = number' from a log, exactly once
proc offset::figure {text name path} {
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        fail "$path has no single figure '$name'"
    }
    lindex $found 1
}

proc offset::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# sample standard deviation, as signoff's sigma
proc offset::sigma {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# The samples' folders of one corner: spec/offset/<corner>[_<conditions>]_sample_<seed>
proc offset::samples {run corner} {
    set folders [glob -nocomplain -types d -directory [file join $run spec offset] "${corner}_*sample_*"]
    if {[llength $folders] < 2} { fail "fewer than two mismatch samples at $corner under $run" }
    lsort -dictionary $folders
}

proc offset::row {mode run corner} {
    set offsets {}
    set cms {}
    set vcms {}
    foreach folder [samples $run $corner] {
        set path [file join $folder run.log]
        set text [read_text $path]
        if {[string match -nocase "*transient op*" $text]} {
            fail "$path: the operating point converged only through the transient fallback"
        }
        lappend offsets [figure $text offset_mv $path]
        lappend cms [figure $text cm_v $path]
        lappend vcms [figure $text vcm_v $path]
    }
    if {[llength [lsort -unique $offsets]] == 1} { fail "every sample at $corner gave the same offset, so mismatch did not act" }
    set worst [tcl::mathfunc::max {*}[lmap value $offsets { expr {abs($value)} }]]
    list $mode $corner [llength $offsets] [format %.4f [mean $offsets]] [format %.4f [sigma $offsets]] \
        [format %.4f $worst] [format %.5f [mean $cms]] [format %.5f [sigma $cms]] [format %.5f [mean $vcms]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || [lindex $argv 0] ni $offset::modes} {
        puts stderr "usage: tclsh doc/records/offset_table.tcl MODE RUN OUTPUT, MODE one of $offset::modes"
        exit 2
    }
    lassign $argv mode run output
    set rows [list [offset::row $mode $run tt]]

    # the rows of the other modes stay
    if {[file readable $output]} {
        foreach line [split [string trim [offset::read_text $output]] \n] {
            if {[string match "#*" $line] || [string match "mode,*" $line] || $line eq ""} { continue }
            if {[lindex [split $line ,] 0] ne $mode} { lappend rows [split $line ,] }
        }
    }
    set rows [lsort -index 0 -command {apply {{a b} {
        expr {[lsearch $offset::modes $a] - [lsearch $offset::modes $b]}
    }}} $rows]

    set file [open $output w]
    puts $file "# output offset (voutp - voutn) and common mode in filter mode, code 14, inputs at vcm, fixed-seed mismatch samples;"
    puts $file "# schematic with the extracted op-amp. Written by doc/records/offset_table.tcl (make record-offset MODE=...)"
    puts $file [join $offset::columns ,]
    foreach row $rows { puts $file [join $row ,] }
    close $file
    foreach name $offset::columns value [lindex [lsearch -inline -index 0 -all $rows $mode] 0] {
        puts "$name = $value"
    }
}
