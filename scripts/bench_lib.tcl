# Running ngspice and reading figures for the project's command benches.

namespace eval bench {}

proc bench::fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set; run this bench through signoff" }
    return $::env($name)
}

# Runs one deck in the run folder and returns its log; any ngspice error fails the bench.
proc bench::simulate {folder name text} {
    set deck [file join $folder $name.sp]
    set file [open $deck w]
    puts $file $text
    close $file
    # ngspice's notes on stderr would split the figures on stdout, so they go to a file of their own
    set log [file join $folder $name.log]
    set notes [file join $folder $name.notes]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp < /dev/null > $log 2> $notes} message]
    cd $here
    set output ""
    foreach path [list $log $notes] {
        set file [open $path]
        append output [read $file] \n
        close $file
    }
    set bad [regexp -all -inline -line {^.*(?:[Ee]rror|Timestep too small|simulation\(s\) aborted|mismatched XSPICE|Unable to open).*$} $output]
    if {$status || [llength $bad] > 0} {
        fail "ngspice failed on $name.sp: [lindex [concat $bad [list $message]] 0] (see $log)"
    }
    return $output
}

# Reads 'name = number' from a log; a missing or unparsed figure fails the bench.
proc bench::figure {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        fail "the log has no figure '$name'"
    }
    return $value
}
