#!/usr/bin/env tclsh
# Model bench: block runs at the corner give the real-number model its parameters, then the
# model's -3 dB frequency at code 14 is set against the transistors' at code 14.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench_lib.tcl]
source [file join $root scripts spice_source.tcl]

namespace eval model {
    variable code 14
    # the ladder's estimated summing-node wire load
    variable wire_sum 20e-15
    # limiter amplitude of the test loop, differential peak, from the test switches' design
    variable loop_amplitude 0.26
    variable vcm 0.45

    # model parameter, source file, instance (the p side of each pair)
    variable resistors {
        R1IN ladder xr1inp   R11 ladder xr11p   R12 ladder xr12p   R21 ladder xr21p
        R23 ladder xr23p     R32 ladder xr32p   R34 ladder xr34p   R45 ladder xr45p
        R54 ladder xr54p     R43 testsw xr4p    R55 testsw xrtp
        RLEAD1 ladder xl1p   RLEAD2 ladder xl2p RLEAD3 ladder xl3p RLEAD4 ladder xl4p
        RLEAD5 ladder xl5p   RSEG testsw xrnp1
    }
    # model parameter and the ladder's nominal capacitance that its bank is built for
    variable banks {
        CINT1 cnom_cint1 CINT2 cnom_cint2 CINT3 cnom_cint3 CINT4 cnom_cint4 CINT5 cnom_cint5
        CA13 cnom_ca13 CA31 cnom_ca31 CA35 cnom_ca35 CA53 cnom_ca53
    }
}

# Op-amp open loop into the INT5 load, every ladder resistor alone with 0.1 V across it, and
# every trim bank at the code with its plate b at vcm.
# A temperature, where given, overrides the corner's (the tester counts at 27 C).
proc model::block_deck {header netlist {temperature ""}} {
    variable resistors
    variable banks
    variable code
    variable vcm
    global root

    set ladder [spice_source::subckt [file join $root circuits ladder.spice] ladder]
    set testsw [spice_source::subckt [file join $root circuits testsw.spice] testsw]
    # the ladder hands its own r43 and r55 to the test switches
    set testsw_values [spice_source::instance_values [file join $root circuits ladder.spice] xtest]

    set lines {}
    lappend lines "* model bench: block runs at the corner" ".include $header" ".include $netlist"
    if {$temperature ne ""} { lappend lines ".temp $temperature" }
    lappend lines {*}[spice_source::parameter_lines $ladder {}]
    lappend lines {*}[spice_source::parameter_lines $testsw $testsw_values]
    lappend lines ".include $root/benches/opamp_load.spice"

    lappend lines "" "* resistors"
    foreach {name file instance} $resistors {
        set geometry [spice_source::instance_tail [set $file] $instance rppd]
        lappend lines "v$name a$name 0 dc 0.1" "x$name a$name 0 0 rppd $geometry"
    }

    lappend lines "" "* trim banks at code $code"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "ed$bit d$bit 0 vdd 0 [expr {($code >> $bit) & 1}]"
    }
    lappend lines "vplate plate 0 dc $vcm ac 1"
    foreach {name nominal} $banks {
        lappend lines "vb$name b$name 0 dc $vcm" \
            "x$name plate b$name d0 d1 d2 d3 d4 0 capbank cnom=\{$nominal\}"
    }

    lappend lines "" ".options method=gear reltol=1e-4" ".control" "set num_threads=1" "op"
    foreach {name file instance} $resistors {
        lappend lines "let ${name}_ohm = 0.1 / abs(i(v$name))" "echo \"resistor_$name = \$&${name}_ohm\""
    }
    lappend lines \
        "ac dec 40 10 3g" \
        "let ad_db = db(v(outp) - v(outn))" \
        "meas ac opamp_dc_gain_db find ad_db at=10" \
        "meas ac opamp_ugf_hz when ad_db=0" \
        "ac lin 1 2meg 2meg" \
        "let opamp_input_f = abs(imag(i(vsigp))) / (2 * pi * 2e6 * 0.5)" \
        "echo \"opamp_input_f = \$&opamp_input_f\""
    foreach {name nominal} $banks {
        lappend lines "let ${name}_f = abs(imag(i(vb$name))) / (2 * pi * 2e6)" "echo \"bank_$name = \$&${name}_f\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# the whole filter at code 14 and the corner, AC only
proc model::filter_deck {header netlist} {
    variable code
    global root
    return "* model bench: the filter at code $code
.include $header
.include $netlist
.include $root/circuits/ladder.spice
.options method=gear reltol=1e-4
.param code=$code ttest=1 vkick=0 ripple=0 tramp=1u tone=0
.include $root/benches/ip_frame.spice

.control
set num_threads=1
op
ac dec 200 10k 10meg
let response = db(v(voutp) - v(voutn))
meas ac gain_db find response at=100k
let relative = response - gain_db
meas ac f3db when relative=-3.0103 fall=1
let f3db_mhz = f3db / 1e6
echo \"transistor_f3db_mhz = \$&f3db_mhz\"
.endc
.end"
}

# Model parameters from the block runs' log; a missing or unparsed figure is an error.
proc model::parameters {output} {
    variable resistors
    variable banks
    variable wire_sum
    variable loop_amplitude
    set result [dict create]
    foreach {name file instance} $resistors {
        dict set result $name [bench::value $output resistor_$name]
    }
    dict set result RNEG [expr {8 * [dict get $result RSEG]}]
    dict unset result RSEG
    foreach {name nominal} $banks {
        dict set result $name [bench::value $output bank_$name]
    }
    dict set result OPAMP_GAIN_DB [bench::value $output opamp_dc_gain_db]
    dict set result OPAMP_UGF_HZ [bench::value $output opamp_ugf_hz]
    dict set result CSUM [expr {[bench::value $output opamp_input_f] + $wire_sum}]
    dict set result LOOP_AMPLITUDE $loop_amplitude
    return $result
}

proc model::write_parameters {path parameters} {
    set file [open $path w]
    puts $file "// written by scripts/model_bench.tcl from the block runs at the corner"
    puts $file "`define LADDER_PARAMETERS \\"
    set names [dict keys $parameters]
    foreach name $names {
        set tail [expr {$name eq [lindex $names end] ? "" : ", \\"}]
        puts $file [format "    .%s(%.9g)%s" $name [dict get $parameters $name] $tail]
    }
    close $file
}

# the model and a top of model/
proc model::sources {top} {
    global root
    lmap name [list ladder_model.sv f3db_meter.sv $top] { file join $root model $name }
}

proc model::error_pct {model transistor} {
    if {$transistor <= 0} { error "no transistor -3 dB frequency" }
    expr {abs($model - $transistor) / $transistor * 100.0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # run folder and inputs
    set folder [bench::setting SIGNOFF_DIR]
    set header [bench::setting SIGNOFF_HEADER]
    set netlist [bench::setting SIGNOFF_NETLIST]
    file mkdir $folder

    # block runs
    set blocks [bench::simulate $folder blocks [model::block_deck $header $netlist]]
    if {[catch {model::parameters $blocks} parameters]} { bench::fail $parameters }
    set opamp_gain_db [dict get $parameters OPAMP_GAIN_DB]
    set opamp_ugf_hz [dict get $parameters OPAMP_UGF_HZ]
    set opamp_input [expr {[dict get $parameters CSUM] - $model::wire_sum}]

    # the model
    model::write_parameters [file join $folder ladder_parameters.svh] $parameters

    if {[catch {bench::icarus $folder model [model::sources f3db_top.sv] [list $folder] \
            [list +code=$model::code]} model_log]} {
        bench::fail $model_log
    }
    set model_mhz [bench::figure [bench::read_file $model_log] model_f3db_mhz]

    # the transistors
    set filter [bench::simulate $folder filter [model::filter_deck $header $netlist]]
    if {[string match -nocase "*transient op*" $filter]} {
        bench::fail "the filter's operating point converged only through the transient fallback"
    }
    set transistor_mhz [bench::figure $filter transistor_f3db_mhz]

    set error_pct [model::error_pct $model_mhz $transistor_mhz]
    foreach {name value} [list f3db_error_pct $error_pct model_f3db_mhz $model_mhz \
            transistor_f3db_mhz $transistor_mhz opamp_ugf_mhz [expr {$opamp_ugf_hz / 1e6}] \
            opamp_dc_gain_db $opamp_gain_db opamp_input_ff [expr {$opamp_input * 1e15}]] {
        puts [format "%s = %.6g" $name $value]
    }
}
