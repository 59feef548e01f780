# The real-number model's -3 dB measurement and the model bench's own arithmetic

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set model [file join $root model]
source [file join $root benches model_bench.tcl]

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

# the same in the 10 MHz mode, and with one branch left out
parameters_file wide $design
start wide $ladder_sources -Pf3db_top.BW10=1
parameters_file wide_missing [string map {".RB23(6147.0), " ""} $design]
start wide_missing $ladder_sources -Pf3db_top.BW10=1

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

test model-2.5 {the ladder as designed in the 10 MHz mode lies within 1 % of 10 MHz} -body {
    lassign [finish wide] status output
    set value [figure $output model_f3db_mhz]
    expr {$status == 0 && $value ne "" && abs($value / 10.0 - 1) < 0.01}
} -result 1

test model-2.6 {a missing branch stops the model once bw10 is high} -body {
    lassign [finish wide_missing] status output
    list [expr {$status != 0}] [string match "*bw10 is high and a 10 MHz branch is missing*" $output]
} -result {1 1}

test model-3.1 {error against the transistors, model above and below} -body {
    list [format %.3f [model::error_pct 2.06 2.0]] [format %.3f [model::error_pct 1.94 2.0]]
} -result {3.000 3.000}

test model-3.2 {no transistor figure is an error} -body {
    model::error_pct 2.0 0
} -returnCodes error -result {no transistor -3 dB frequency}

# Block-run logs with every figure the parameters need: resistors of 1k, banks of 1 pF with
# 10 fF more on their switch side, branches of 5k with 100 fF on and 30 fF off, segments of
# 20 and 400 ohm, 0.5 pF into the op-amps, 0.3 pF from each test switch, 5 fF from each resistor.
# The op-amp's open-circuit run follows the fit's own form exactly.
proc opamp_log {gain ugf zero pole2 rout rout_dc corner} {
    set pi [expr {acos(-1)}]
    set log "opamp_input_f = 6e-13\n"
    foreach {point frequency} $model::fit_hz {
        set w [expr {2 * $pi * $frequency}]
        # A0 (1 + j w/wz) / ((1 + j w/wp1) (1 + j w/wp2)), with wp1 = wu / A0
        set wp1 [expr {2 * $pi * $ugf / $gain}]
        lassign [list 1.0 [expr {$frequency / $zero}]] nr ni
        lassign [list 1.0 [expr {$w / $wp1}]] ar ai
        lassign [list 1.0 [expr {$frequency / $pole2}]] br bi
        set dr [expr {$ar * $br - $ai * $bi}]
        set di [expr {$ar * $bi + $ai * $br}]
        set d2 [expr {$dr * $dr + $di * $di}]
        append log "voc_re_$point = [expr {$gain * ($nr * $dr + $ni * $di) / $d2}]\n"
        append log "voc_im_$point = [expr {$gain * ($ni * $dr - $nr * $di) / $d2}]\n"
        # Ro + Rx / (1 + j f/fx)
        set rx [expr {$rout_dc - $rout}]
        set u [expr {$frequency / $corner}]
        append log "zout_re_$point = [expr {$rout + $rx / (1 + $u * $u)}]\n"
        append log "zout_im_$point = [expr {-$rx * $u / (1 + $u * $u)}]\n"
    }
    return $log
}

proc block_logs {} {
    set blocks {}
    foreach {name file instance} $model::resistors { append blocks "resistor_$name = 1000\n" }
    foreach {name nominal} $model::banks { append blocks "bank_$name = 1e-12\n" }
    append blocks "opamp_dc_gain_db = 70\nopamp_ugf_hz = 1.4e8\nopamp_input_f = 4.8e-13\n"
    set nodes {}
    foreach {name file instance} $model::resistors { append nodes "resistor_${name}_f = 5e-15\n" }
    foreach {name block branch} $model::branches {
        append nodes "branch_${name}_10m_ohm = 5000\nbranch_${name}_10m_f = 1e-13\n"
        append nodes "branch_${name}_2m_ohm = 1e10\nbranch_${name}_2m_f = 3e-14\n"
    }
    foreach index $model::segments {
        foreach {mode ohm} {2m 20 10m 400} {
            append nodes "segment_SEG${index}_${mode}_ohm = $ohm\nsegment_SEG${index}_${mode}_f = 4e-14\n"
            append nodes "segment_SEG${index}_${mode}_k_f = 2e-14\n"
        }
    }
    foreach {name nominal} $model::banks { append nodes "bank_${name}_f = 1.01e-12\n" }
    append nodes "testsw_s4_f = 3e-13\ntestsw_s5_f = 3e-13\n"
    dict create blocks $blocks nodes $nodes opamp_10m [opamp_log 1000 1.2e8 1.2e8 2.2e8 160 2400 1.5e5]
}

test model-3.3 {block-run figures become model parameters} -body {
    set parameters [model::parameters [block_logs]]
    list [dict get $parameters RNEG] [dict exists $parameters RSEG] [dict get $parameters RSOURCE] \
        [dict get $parameters RSEG1] [dict get $parameters RSEG1_10M] [dict get $parameters RB11] \
        [dict get $parameters OPAMP_UGF_HZ]
} -result {8000 0 200 20 400 5000 1.4e8}

# INT1: 480 fF op-amp, 20 fF wiring, 40 fF segment, three resistors at 5 fF, three branches
# (30 or 100 fF), Ca13's 10 fF; INT4 also the test switches' 300 fF. Behind each bank its own
# 10 fF and the segment's 20 fF.
test model-3.4 {summing nodes add up in each mode} -body {
    set parameters [model::parameters [block_logs]]
    lmap name {CSUM1 CSUM1_10M CSUM4 CSUM4_10M CK1 CK1_10M} {
        format %.1f [expr {[dict get $parameters $name] * 1e15}]
    }
} -result {655.0 985.0 905.0 1165.0 30.0 30.0}

# With the networks' run the banks take its values (1.03 pF here), and the summing nodes still take
# only what each bank cell adds beside its coupling (1.01 - 1.00 pF), as in model-3.4.
test model-3.6 {banks from the networks' run, switch sides from the cells alone} -body {
    set logs [block_logs]
    set networks {}
    foreach {name cell} $model::banks { append networks "c${cell}p = 1.03e-12\n" }
    dict set logs networks $networks
    set parameters [model::parameters $logs]
    lmap name {CINT1 CA13 CSUM1 CK1} { format %.1f [expr {[dict get $parameters $name] * 1e15}] }
} -result {1030.0 1030.0 655.0 30.0}

test model-3.5 {the 10 MHz op-amp's fit returns the op-amp it was made from} -body {
    set fit [model::opamp_fit [opamp_log 1000 1.2e8 1.2e8 2.2e8 160 2400 1.5e5]]
    set expected {GAIN_DB 60 UGF_HZ 1.2e8 ZERO_HZ 1.2e8 POLE2_HZ 2.2e8 ROUT 160 ROUT_DC 2400 ROUT_HZ 1.5e5}
    set worst 0.0
    foreach {name value} $expected {
        set worst [expr {max($worst, abs([dict get $fit $name] / $value - 1))}]
    }
    expr {$worst < 0.005}
} -result 1

test model-3.6 {an output resistance that does not fall is refused} -body {
    model::opamp_fit [opamp_log 1000 1.2e8 1.2e8 2.2e8 160 100 1.5e5]
} -returnCodes error -result {the op-amp's output resistance does not fall from DC to mid band}

test model-3.7 {a missing or garbled block-run figure is an error} -body {
    set logs [block_logs]
    set garbled [dict replace $logs blocks [string map {"= 70" "= seventy"} [dict get $logs blocks]]]
    set missing [dict replace $logs nodes [string map {"testsw_s5_f = 3e-13" ""} [dict get $logs nodes]]]
    list [catch {model::parameters $garbled} message] $message \
        [catch {model::parameters $missing} message] $message
} -result {1 {the log has no figure 'opamp_dc_gain_db'} 1 {the log has no figure 'testsw_s5_f'}}

foreach name [dict keys $runs] { finish $name }
file delete -force $work
test model-5.1 {wiring of the labelled nets is read from the extracted networks} -body {
    set wiring [model::wiring [file join $root tests cases extracted_networks.spice]]
    list [format %.3g [dict get $wiring gp1]] [format %.3g [dict get $wiring gn1]] \
        [format %.3g [dict get $wiring k1p]] [format %.3g [dict get $wiring k1n]] \
        [dict get $wiring gp2] [format %.3g [model::side_mean $wiring gp1 gn1]]
} -result {1.25e-14 1e-14 3e-15 1e-15 0.0 1.13e-14}

test model-5.2 {a netlist without one of the networks stops the bench} -body {
    set path [file join [makeDirectory wiring] missing.spice]
    set file [open $path w]
    puts $file ".subckt net1 gp1 gn1 vss\n.ends"
    close $file
    list [catch {model::wiring $path} message] $message
} -result {1 {the netlist holds no net2}}

cleanupTests
