# The real-number model's -3 dB measurement and the model bench's own arithmetic

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set model [file join $root model]
source [file join $root scripts model_bench.tcl]

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmp model_test.[pid]]
file mkdir $work

# Every Icarus run starts at once in the background, since each takes up to a minute.
set runs [dict create]

proc start {name sources args} {
    global work runs
    set folder [file join $work $name]
    file mkdir $folder
    set status [catch {exec iverilog -g2012 -I $folder {*}$args -o [file join $folder run.vvp] {*}$sources 2>@1} message]
    if {$status} {
        dict set runs $name [list compile $message]
        return
    }
    set channel [open "|vvp -n [file join $folder run.vvp] +code=14 2>@1"]
    dict set runs $name [list running $channel]
}

# Waits for a run and returns {exit-status output}.
proc finish {name} {
    global runs
    lassign [dict get $runs $name] state value
    if {$state eq "compile"} { return [list compile $value] }
    if {$state eq "done"} { return $value }
    set output [read $value]
    set status [catch {close $value}]
    set result [list $status $output]
    dict set runs $name [list done $result]
    return $result
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value]} { return "" }
    return $value
}

proc parameters_file {name text} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    set file [open [file join $folder ladder_parameters.svh] w]
    puts $file $text
    close $file
}

set design_file [open [file join $cases ladder_parameters.svh]]
set design [read $design_file]
close $design_file

set meter [file join $model f3db_meter.sv]
set ladder_sources [list [file join $model ladder_model.sv] $meter [file join $model f3db_top.sv]]

# known sections
start first_order [list [file join $cases first_order_section.sv] $meter [file join $cases section_top.sv]] \
    -DSECTION=first_order_section -DLOW_HZ=0.5e6 -DHIGH_HZ=8e6
start second_order [list [file join $cases second_order_section.sv] $meter [file join $cases section_top.sv]] \
    -DSECTION=second_order_section -DLOW_HZ=0.5e6 -DHIGH_HZ=8e6
start no_crossing [list [file join $cases first_order_section.sv] $meter [file join $cases section_top.sv]] \
    -DSECTION=first_order_section -DLOW_HZ=3e6 -DHIGH_HZ=8e6

# the ladder as designed, with INT3's capacitor doubled, and with one parameter left out
parameters_file nominal $design
start nominal $ladder_sources
parameters_file doubled [string map {.CINT3(8.2594e-12) .CINT3(16.5188e-12)} $design]
start doubled $ladder_sources
parameters_file missing [string map {".CINT3(8.2594e-12), " ""} $design]
start missing $ladder_sources

# the ladder with a patched copy of the model
set patched [file join $work patched]
file mkdir $patched
file copy -force [file join $model ladder_model.sv] [file join $patched ladder_model.sv]
set patch_status [catch {exec patch -s -d $patched -p2 < [file join $cases model_swapped_sign.patch] 2>@1} patch_message]
parameters_file swapped $design
start swapped [list [file join $patched ladder_model.sv] $meter [file join $model f3db_top.sv]]

# The gain is taken against 100 kHz, where this section is already 0.011 dB down, so its
# -3.0103 dB point lies at fc sqrt(1 + 2 (100 kHz / fc)^2), 1.99447 MHz.
test model-1.1 {first-order section: 20k and 4 pF give 1.99447 MHz} -body {
    lassign [finish first_order] status output
    set value [figure $output f3db_hz]
    set corner [expr {1.0 / (2 * acos(-1) * 20e3 * 4e-12)}]
    set expected [expr {$corner * sqrt(1 + 2 * pow(1e5 / $corner, 2))}]
    expr {$status == 0 && $value ne "" && abs($value / $expected - 1) < 1e-4}
} -result 1

test model-1.2 {second-order Butterworth section: -3 dB at its 2 MHz corner} -body {
    lassign [finish second_order] status output
    set value [figure $output f3db_hz]
    expr {$status == 0 && $value ne "" && abs($value / 2e6 - 1) < 1e-4}
} -result 1

test model-1.3 {a bracket without the crossing fails and prints no figure} -body {
    lassign [finish no_crossing] status output
    list [expr {$status != 0}] [figure $output f3db_hz] [string match "*no -3 dB crossing*" $output]
} -result {1 {} 1}

test model-2.1 {the ladder as designed lies within 0.5 % of 2 MHz} -body {
    lassign [finish nominal] status output
    set value [figure $output model_f3db_mhz]
    expr {$status == 0 && $value ne "" && abs($value / 2.0 - 1) < 0.005}
} -result 1

test model-2.2 {INT3's capacitor doubled is caught against the design} -body {
    set nominal [figure [lindex [finish nominal] 1] model_f3db_mhz]
    lassign [finish doubled] status output
    set value [figure $output model_f3db_mhz]
    expr {$status != 0 || $value eq "" || [model::error_pct $value $nominal] > 3}
} -result 1

test model-2.3 {a swapped sign of the V1 coupling into INT2 is caught} -body {
    if {$patch_status} { error "the test bug did not apply: $patch_message" }
    set nominal [figure [lindex [finish nominal] 1] model_f3db_mhz]
    lassign [finish swapped] status output
    set value [figure $output model_f3db_mhz]
    expr {$status != 0 || $value eq "" || [model::error_pct $value $nominal] > 3}
} -result 1

test model-2.4 {a missing parameter stops the model} -body {
    lassign [finish missing] status output
    list [expr {$status != 0}] [string match "*integrating capacitor is missing*" $output]
} -result {1 1}

test model-3.1 {error against the transistors, model above and below} -body {
    list [format %.3f [model::error_pct 2.06 2.0]] [format %.3f [model::error_pct 1.94 2.0]]
} -result {3.000 3.000}

test model-3.2 {no transistor figure is an error} -body {
    model::error_pct 2.0 0
} -returnCodes error -result {no transistor -3 dB frequency}

test model-3.3 {block-run figures become model parameters} -body {
    set log {}
    foreach {name file instance} $model::resistors { append log "resistor_$name = 1000\n" }
    foreach {name nominal} $model::banks { append log "bank_$name = 1e-12\n" }
    append log "opamp_dc_gain_db = 70\nopamp_ugf_hz = 1.4e8\nopamp_input_f = 4.8e-13\n"
    set parameters [model::parameters $log]
    list [dict get $parameters RNEG] [format %.3g [dict get $parameters CSUM]] [dict exists $parameters RSEG]
} -result {8000 5e-13 0}

test model-3.4 {a missing or garbled block-run figure is an error} -body {
    set log {}
    foreach {name file instance} $model::resistors { append log "resistor_$name = 1000\n" }
    foreach {name nominal} $model::banks { append log "bank_$name = 1e-12\n" }
    append log "opamp_dc_gain_db = 70\nopamp_ugf_hz = 1.4e8\nopamp_input_f = 4.8e-13\n"
    list [catch {model::parameters [string map {"= 70" "= seventy"} $log]} message] $message \
        [catch {model::parameters [string map {"opamp_ugf_hz = 1.4e8" ""} $log]} message] $message
} -result {1 {the log has no figure 'opamp_dc_gain_db'} 1 {the log has no figure 'opamp_ugf_hz'}}

foreach name [dict keys $runs] { finish $name }
file delete -force $work
cleanupTests
