package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts synth.tcl]

set elements [synth::ladder_elements]
set scales [synth::equal_swing_scales $elements]
set equations [synth::state_equations $elements $scales]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Element values of the prototype (w3 = 1, R = 1), the 3.95 MHz zero in the L4 branch
test synth-elements {the synthesis gives the first ordering of the prototype} -body {
    set expected {C1 0.5232 C2 0.0672 L2 1.4573 C3 1.8088 C4 0.1999 L4 1.2822 C5 0.4076 Rt 1.0}
    set wrong {}
    foreach {name value} $expected {
        if {![near [dict get $elements $name] $value 5e-4]} { lappend wrong $name [dict get $elements $name] }
    }
    set wrong
} -result {}

test synth-zeros {transmission zeros at 3.95 and 6.39 MHz} -body {
    lmap zero [dict get $elements zeros] { format %.2f [expr {$zero * 2.0}] }
} -result {3.95 6.39}

test synth-null {the response has a null at each transmission zero} -body {
    lmap zero [dict get $elements zeros] { expr {[synth::gain_db $equations $zero] < -100.0} }
} -result {1 1}

test synth-f3db {the ideal leapfrog has its -3 dB point at 2.000 MHz within 0.2 %} -body {
    lassign [synth::response_figures $equations 1.88] w3 attenuation passband
    list [near $w3 1.0 0.002] [expr {abs($passband) < 0.01}]
} -result {1 1}

test synth-stopband {at least 48 dB from 3.76 MHz} -body {
    lassign [synth::response_figures $equations [expr {3.76 / 2.0}]] w3 attenuation
    expr {$attenuation >= 48.0 - 1e-3}
} -result 1

# A factor of two in one scale must show: the scaled circuit keeps its response
test synth-scaling {node scaling changes no transfer function} -body {
    set plain [synth::state_equations $elements {1.0 1.0 1.0 1.0 1.0}]
    set worst 0.0
    foreach w {0.1 0.7 1.0 1.5 2.5} {
        set scaled [expr {[synth::gain_db $equations $w] - [synth::gain_db $plain $w] - 20.0 * log10(2.0)}]
        set worst [expr {max($worst, abs($scaled))}]
    }
    expr {$worst < 1e-6}
} -result 1

test synth-swing {every integrator output peaks at the output level} -body {
    set peaks {0 0 0 0 0}
    foreach w [synth::log_grid 0.01 40.0 2000] {
        set outputs [synth::solve $equations $w]
        for {set i 0} {$i < 5} {incr i} {
            lset peaks $i [expr {max([lindex $peaks $i], [synth::cabs [lindex $outputs $i]])}]
        }
    }
    lmap peak $peaks { near $peak 1.0 0.002 }
} -result {1 1 1 1 1}

test synth-loop {the test loop runs at 1.133 f3dB, so K is 0.883} -body {
    dict with elements {}
    format %.3f [expr {sqrt($L4 * ($C4 + $C5))}]
} -result 0.883

# The networks and banks are typed out by their generator from the synthesis, and the
# test switches get R43 and the termination from the ladder top
test synth-netlist {the committed networks and banks are what the generator writes} -body {
    set folder [makeDirectory generated]
    exec [info nameofexecutable] [file join $root circuits network_sizes.tcl] $folder
    lmap name {network.spice capbank.spice} {
        set file [open [file join $folder $name]]
        set written [read $file]
        close $file
        set file [open [file join $root circuits $name]]
        set committed [read $file]
        close $file
        expr {$written eq $committed}
    }
} -result {1 1}

test synth-testsw {the test switches' own R43 and R55 are the synthesised values} -body {
    set file [open [file join $root circuits testsw.spice]]
    set text [read $file]
    close $file
    regexp {(?n)^\.subckt testsw .* r4=([0-9.]+)k rt=([0-9.]+)k} $text -> r4 rt
    set values [synth::components $elements $scales]
    list [near [expr {$r4 * 1e3}] [dict get $values r43] 1e-3] [near [expr {$rt * 1e3}] [dict get $values r55] 1e-3]
} -result {1 1}

test synth-sizes {the generator's rounded values stay within 1e-3 of the synthesis} -body {
    source [file join $root circuits network_sizes.tcl]
    set values [synth::components $elements $scales]
    set wrong {}
    dict for {name value} [sizes::components] {
        set exact [dict get $values [expr {[string match r* $name] ? $name : "cnom_$name"}]]
        if {![near $value $exact 1e-3]} { lappend wrong $name }
    }
    set wrong
} -result {}

cleanupTests
