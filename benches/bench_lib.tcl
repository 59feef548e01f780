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

# Reads 'name = number' from a log; a missing or unparsed figure is an error.
proc bench::value {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "the log has no figure '$name'"
    }
    return $value
}

# The same, failing the bench.
proc bench::figure {output name} {
    if {[catch {value $output $name} result]} { fail $result }
    return $result
}

# vvp exits 0 after $error and after running out of events, so a log must also hold no
# FATAL or ERROR line and must end with the testbench's own $finish.
proc bench::check_icarus_log {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set bad [regexp -all -inline -line {^(?:FATAL|ERROR|Error|VVP error).*$} $text]
    if {[llength $bad] > 0} {
        error "[lindex $bad 0] (see $path)"
    }
    if {![regexp -line {\$finish called} $text]} {
        error "the simulation stopped before its end (see $path)"
    }
}

# Compiles sources with iverilog in folder; returns the image. A failure is an error.
# options go to iverilog as they are (-P top.NAME=VALUE sets a parameter of the top).
proc bench::icarus_compile {folder name sources {includes {}} {options {}}} {
    file mkdir $folder
    set image [file join $folder $name.vvp]
    set compile_log [file join $folder $name.compile.log]
    set flags [lmap include $includes { string cat -I $include }]
    if {[catch {exec iverilog -g2012 {*}$flags {*}$options -o $image {*}$sources >& $compile_log} message]} {
        error "iverilog failed on $name: $message (see $compile_log)"
    }
    return $image
}

# Runs an image with vvp into folder/log.log; returns the log's path. A failure is an error.
proc bench::icarus_run {folder log image {plusargs {}}} {
    set log [file join $folder $log.log]
    if {[catch {exec vvp -n $image {*}$plusargs >& $log} message]} {
        error "vvp failed on [file tail $image]: $message (see $log)"
    }
    check_icarus_log $log
    return $log
}

proc bench::icarus {folder name sources {includes {}} {plusargs {}} {options {}}} {
    icarus_run $folder $name [icarus_compile $folder $name $sources $includes $options] $plusargs
}

proc bench::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A plain deck of benches/ as a command bench runs it: its circuit (the lines between the title
# and .control) and its control block (.control to .endc). The kit's models, the project's cells
# and the parameters that signoff's header sets come from that header and the netlist, as they do
# for a deck that signoff runs itself, so the deck's .lib lines, its includes of circuits/ and its
# own values of those parameters are left out; any other include is named by its full path.
proc bench::deck_parts {path header} {
    set defined {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.param\s+(\w+)\s*=} [read_file $header]] {
        lappend defined [string tolower $name]
    }
    set text [read_file $path]
    set start [string first "\n.control\n" $text]
    set end [string first "\n.endc\n" $text]
    if {$start < 0 || $end < $start} { fail "$path has no .control block" }
    set folder [file dirname [file normalize $path]]
    set circuit {}
    foreach line [lrange [split [string range $text 0 $start] \n] 1 end] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} { continue }
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> file]} {
            if {[file tail [file dirname $file]] eq "circuits"} { continue }
            lappend circuit ".include [file join $folder $file]"
            continue
        }
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            set names [lmap {- name} [regexp -all -inline {(\w+)\s*=} $line] { string tolower $name }]
            set own [lmap name $names { if {$name in $defined} continue; set name }]
            if {[llength $own] == 0} { continue }
            if {[llength $own] < [llength $names]} {
                fail "$path sets [join $names {, }] on one line, some of them signoff's; give those a line of their own"
            }
        }
        lappend circuit $line
    }
    list [join $circuit \n] [string range $text [expr {$start + 1}] [expr {$end + 5}]]
}

# The first lines of a command bench's deck: a title, signoff's header and its netlist.
proc bench::deck_top {title header netlist} {
    return "$title
.include $header
.include $netlist"
}
