# Connections of the ladder top that no row sees on its own

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches spice_source.tcl]

# nodes of an instance line, before its subcircuit name
proc nodes {source instance} {
    set line [dict get $source instances $instance]
    lrange [regexp -all -inline {\S+} $line] 1 end-1
}

proc port_map {path name source instance} {
    set ports [lrange [regexp -all -inline {\S+} [lindex [regexp -inline -line "^\\.subckt $name .*$" [read_text $path]] 0]] 2 end]
    set result [dict create]
    foreach port $ports node [nodes $source $instance] { dict set result $port $node }
    return $result
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

set ladder [spice_source::subckt [file join $root circuits ladder.spice] ladder]
set net5 [spice_source::subckt [file join $root circuits network.spice] net5]

test ladder-1.1 {the V3 feedforward bank into INT5 reaches the test switches through f5, not the summing node} -body {
    set outer [port_map [file join $root circuits network.spice] net5 $ladder xnet5]
    set switches [port_map [file join $root circuits testsw.spice] testsw $ladder xtest]
    list [lindex [nodes $net5 xa53p] 1] [lindex [nodes $net5 xa53n] 1] \
        [expr {[dict get $outer f5p] eq [dict get $switches f5p]}] \
        [expr {[dict get $outer f5n] eq [dict get $switches f5n]}] \
        [expr {[dict get $outer f5p] ni [list [dict get $outer gp5] [dict get $outer gn5]]}]
} -result {f5p f5n 1 1 1}

test ladder-1.2 {the test switches open INT4's V3 input and INT5's termination on INT4's and INT5's summing nodes} -body {
    set switches [port_map [file join $root circuits testsw.spice] testsw $ladder xtest]
    lmap port {x3p x3n s4p s4n s5p s5n x5p x5n} { dict get $switches $port }
} -result {y3p y3n gn4 gp4 gp5 gn5 voutp voutn}

# The planted faults patch files that a regenerated netlist rewrites, so each must still apply.
test ladder-2.1 {every planted fault applies to the current sources} -body {
    lmap patch [lsort [glob -directory [file join $root tests faults] *.patch]] {
        set status [catch {exec patch -p1 --dry-run -s -d $root < $patch} message]
        if {$status} { list [file tail $patch] $message } else { continue }
    }
} -result {}

cleanupTests
