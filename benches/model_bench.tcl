#!/usr/bin/env tclsh
# Model bench: block runs at the corner give the real-number model its parameters, then the
# model's -3 dB frequency at code 14 is set against the transistors' at code 14, in both modes.
# With the argument opamp it runs the op-amp's block deck alone.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench_lib.tcl]
source [file join $root benches spice_source.tcl]
source [file join $root benches network_bench.tcl]

namespace eval model {
    variable code 14
    # the ladder's estimated wire loads on summing nodes and outputs
    variable wire_sum 20e-15
    variable wire_out 50e-15
    # the frame's ADC sampling capacitance on each output, and its source resistance per side
    variable adc_load 2e-12
    variable source 200
    # limiter amplitude of the test loop, differential peak, from the test switches' design
    variable loop_amplitude 0.26
    variable vcm 0.45

    # model parameter, block, instance (the p side of each pair)
    variable resistors {
        R1IN net1 xr1inp   R11 net1 xr11p     R12 net1 xr12p     R21 net2 xr21p
        R23 net2 xr23p     R32 net3 xr32p     R34 net3 xr34p     R45 net4 xr45p
        R54 net5 xr54p     R43 testsw xr4p    R55 testsw xrtp
        RLEAD1 net1 xlp    RLEAD2 net2 xlp    RLEAD3 net3 xlp    RLEAD4 net4 xlp
        RLEAD5 net5 xlp    RSEG testsw xrnp1
    }
    # model parameter and its bank cell
    variable banks {
        CINT1 c1 CINT2 c2 CINT3 c3 CINT4 c4 CINT5 c5 CA13 a13 CA31 a31 CA35 a35 CA53 a53
    }
    # 10 MHz branches: model parameter, network and branch (the p side of each pair)
    variable branches {
        RB1IN net1 b1inp RB11 net1 b11p RB12 net1 b12p RB21 net2 b21p RB23 net2 b23p
        RB32 net3 b32p RB34 net3 b34p RB43 net4 b43p RB45 net4 b45p RB54 net5 b54p RB55 net5 b55p
    }
    variable segments {1 2 3 4 5}
    # what hangs on each summing node besides its op-amp: ladder resistors, branches, the
    # feedforward banks' switch side and the test switches on INT4 and INT5; then the integrating
    # bank, whose switch side sits between the bank and the lead segment
    variable nodes {
        1 {R1IN R11 R12} {RB1IN RB11 RB12} {CA13} CINT1 {}
        2 {R21 R23} {RB21 RB23} {} CINT2 {}
        3 {R32 R34} {RB32 RB34} {CA31 CA35} CINT3 {}
        4 {R45} {RB43 RB45} {} CINT4 s4
        5 {R54} {RB54 RB55} {CA53} CINT5 s5
    }
    # the branch gates and the lead segments' shunt gates in each mode
    variable modes {
        2m {branch 0 shunt vdd}
        10m {branch vdd shunt 0}
    }
    # the frequency of the node admittances, and the 10 MHz op-amp's fit points: gain and output
    # resistance near DC, the output resistance's corner, unity gain, mid-band output
    # resistance, then zero and second pole
    variable node_hz 10e6
    variable fit_hz {dc 1e3 corner 1e6 gain 1e7 rout 2e7 zero 5e7}
}

# the networks' and test switches' device lines, from their circuit files
proc model::blocks {} {
    global root
    set result [dict create testsw [spice_source::subckt [file join $root circuits testsw.spice] testsw]]
    foreach index {1 2 3 4 5} {
        dict set result net$index [spice_source::subckt [file join $root circuits network.spice] net$index]
    }
    return $result
}

# Wiring capacitance of each network's summing and bank nodes in the netlist that signoff hands
# over: every plain capacitor on the node inside .subckt net<i>. A schematic network has none.
proc model::wiring {netlist} {
    set file [open $netlist]
    set text [read $file]
    close $file
    set result [dict create]
    foreach index {1 2 3 4 5} {
        if {![regexp -nocase -lineanchor "^\\.subckt\\s+net$index\\s.*?^\\.ends" $text body]} {
            error "the netlist holds no net$index"
        }
        set nodes [list gp$index gn$index k${index}p k${index}n]
        foreach node $nodes { dict set result $node 0.0 }
        foreach line [split $body \n] {
            set words [regexp -all -inline {\S+} $line]
            if {![string match -nocase c* [lindex $words 0]] || [llength $words] != 4} { continue }
            set value [spice_source::number [lindex $words 3]]
            foreach node [lrange $words 1 2] {
                set node [string tolower $node]
                if {$node in $nodes} { dict set result $node [expr {[dict get $result $node] + $value}] }
            }
        }
    }
    return $result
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

    set blocks [blocks]

    # The bank cells come after the netlist, which holds them only while the networks are schematics.
    set lines {}
    lappend lines "* model bench: block runs at the corner" ".include $header" ".include $netlist" \
        ".include $root/circuits/capbank.spice"
    if {$temperature ne ""} { lappend lines ".temp $temperature" }
    lappend lines {*}[spice_source::parameter_lines [dict get $blocks testsw] {}]
    lappend lines ".include $root/benches/opamp_load.spice"

    lappend lines "" "* resistors"
    foreach {name block instance} $resistors {
        set geometry [spice_source::instance_tail [dict get $blocks $block] $instance rppd]
        lappend lines "v$name a$name 0 dc 0.1" "x$name a$name 0 0 rppd $geometry"
    }

    lappend lines "" "* trim banks at code $code"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "ed$bit d$bit 0 vdd 0 [expr {($code >> $bit) & 1}]"
    }
    lappend lines "vplate plate 0 dc $vcm ac 1"
    foreach {name cell} $banks {
        lappend lines "vb$name b$name 0 dc $vcm" "x$name plate b$name d0 d1 d2 d3 d4 0 capbank_$cell"
    }

    lappend lines "" ".options method=gear reltol=1e-4" ".control" "set num_threads=1" "op"
    foreach {name block instance} $resistors {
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
    foreach {name cell} $banks {
        lappend lines "let ${name}_f = abs(imag(i(vb$name))) / (2 * pi * 2e6)" "echo \"bank_$name = \$&${name}_f\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Everything that hangs on a summing node, alone, with both ends at vcm from a bias block and
# the node's end driven: its admittance gives the small-signal resistance and the capacitance
# that the node carries. Branches and lead segments run in the state of each mode, and the
# test switches are driven differentially, as their shared gate sees no differential signal.
proc model::node_deck {header netlist {temperature ""}} {
    variable resistors
    variable branches
    variable segments
    variable banks
    variable modes
    variable code
    variable node_hz
    global root

    set blocks [blocks]

    set lines {}
    lappend lines "* model bench: summing-node elements at the corner" ".include $header" ".include $netlist" \
        ".include $root/circuits/capbank.spice"
    if {$temperature ne ""} { lappend lines ".temp $temperature" }
    lappend lines "vsup vdd 0 {vdd}" "iref vdd iref dc 20u" \
        "xbias iref vdd vdd vdd vdd vdd vdd vcm 0 vdd en10 en10b vdd 0 bias"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "ed$bit d$bit 0 vdd 0 [expr {($code >> $bit) & 1}]"
    }

    # an element between a quiet end a and a driven end s
    set driven {{node} {
        list "ea$node a$node 0 vcm 0 1" "es$node t$node 0 vcm 0 1" "vs$node s$node t$node dc 0 ac 1"
    }}

    lappend lines "" "* ladder resistors"
    foreach {name block instance} $resistors {
        if {$block eq "testsw" || [string match RLEAD* $name]} { continue }
        set geometry [spice_source::instance_tail [dict get $blocks $block] $instance rppd]
        lappend lines {*}[apply $driven $name] "x$name a$name s$name 0 rppd $geometry"
    }

    # a branch is its rppd from a and its switch at the summing-node end s; a lead segment is its
    # rppd from the bank end a to the summing node s with its shunt beside it
    lappend lines "" "* branches and lead segments in each mode"
    foreach {mode gates} $modes {
        foreach {name block branch} $branches {
            set source [dict get $blocks $block]
            set node ${name}_$mode
            lappend lines {*}[apply $driven $node] \
                "xr$node a$node m$node 0 rppd [spice_source::instance_tail $source xr$branch rppd]" \
                "xm$node s$node [dict get $gates branch] m$node 0 sg13_lv_nmos\
                    [spice_source::instance_tail $source xm$branch sg13_lv_nmos]"
        }
        # each segment from its summing-node end, then from its bank end
        foreach index $segments {
            set source [dict get $blocks net$index]
            set resistor [spice_source::instance_tail $source xsp rppd]
            set shunt [spice_source::instance_tail $source xtp sg13_lv_nmos]
            set node SEG${index}_$mode
            lappend lines {*}[apply $driven $node] \
                "xr$node a$node s$node 0 rppd $resistor" "xm$node a$node [dict get $gates shunt] s$node 0 sg13_lv_nmos $shunt" \
                {*}[apply $driven ${node}_k] \
                "xr${node}_k s${node}_k a${node}_k 0 rppd $resistor" \
                "xm${node}_k s${node}_k [dict get $gates shunt] a${node}_k 0 sg13_lv_nmos $shunt"
        }
    }

    lappend lines "" "* trim banks at code $code, plate b driven"
    foreach {name cell} $banks {
        lappend lines {*}[apply $driven $name] "x$name a$name s$name d0 d1 d2 d3 d4 0 capbank_$cell"
    }

    lappend lines "" "* test switches in filter mode"
    foreach side {p n} sign {1 -1} {
        foreach end {x3 x5} { lappend lines "e$end$side $end$side 0 vcm 0 1" }
        foreach end {s4 s5} {
            lappend lines "e$end$side t$end$side 0 vcm 0 1" \
                "v$end$side $end$side t$end$side dc 0 ac [expr {$sign > 0 ? "0.5" : "0.5 180"}]"
        }
    }
    lappend lines "xtest x3p x3n s4p s4n f5p f5n s5p s5n x5p x5n 0 vcm vdd 0 testsw"

    set omega [expr {2 * acos(-1) * $node_hz}]
    set names {}
    foreach {name block instance} $resistors {
        if {$block ne "testsw" && ![string match RLEAD* $name]} { lappend names resistor $name }
    }
    foreach {mode gates} $modes {
        foreach {name block branch} $branches { lappend names branch ${name}_$mode }
        foreach index $segments {
            lappend names segment SEG${index}_$mode segment SEG${index}_${mode}_k
        }
    }
    foreach {name cell} $banks { lappend names bank $name }
    lappend lines "" ".options method=gear reltol=1e-4" ".control" "set num_threads=1" "op" \
        "ac lin 1 $node_hz $node_hz"
    foreach {kind name} $names {
        lappend lines "let y$name = -i(vs$name)" \
            "let ${name}_ohm = 1 / real(y$name)" "let ${name}_f = imag(y$name) / $omega" \
            "echo \"${kind}_${name}_ohm = \$&${name}_ohm\"" "echo \"${kind}_${name}_f = \$&${name}_f\""
    }
    foreach end {s4 s5} {
        lappend lines "let y$end = -2 * i(v${end}p)" \
            "let ${end}_ohm = 1 / real(y$end)" "let ${end}_f = imag(y$end) / $omega" \
            "echo \"testsw_${end}_ohm = \$&${end}_ohm\"" "echo \"testsw_${end}_f = \$&${end}_f\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# One op-amp in the 10 MHz mode's bias, open loop with no load: open-circuit gain, then output
# impedance with the inputs quiet, and its input capacitance. The 1 kH and 1 F of the loop
# cost accuracy in a larger matrix, so it gets a deck of its own, with pivrel raised as in
# benches/opamp_load.spice.
proc model::opamp_deck {header netlist {temperature ""}} {
    variable fit_hz
    variable node_hz
    global root

    set lines {}
    lappend lines "* model bench: op-amp open circuit in the 10 MHz mode's bias" ".include $header" \
        ".include $netlist"
    if {$temperature ne ""} { lappend lines ".temp $temperature" }
    lappend lines \
        "vsup vdd 0 {vdd}" "iref vdd iref dc 20u" \
        "xbias iref vdd vdd vdd vdd ib vdd vcm 0 vdd en10 en10b vdd 0 bias" \
        "xamp inp inn outp outn vcm ib vdd 0 opamp" \
        "lfbp outp inn 1k" "lfbn outn inp 1k" \
        "vsigp sigp 0 dc 0 ac 0.5" "vsign sign 0 dc 0 ac 0.5 180" \
        "csigp sigp inp 1" "csign sign inn 1" \
        "iinjp 0 outp dc 0 ac 0" "iinjn 0 outn dc 0 ac 0 180"

    lappend lines "" ".options method=gear reltol=1e-4 pivrel=0.1" ".control" "set num_threads=1" "op" \
        "ac dec 40 100 1g" \
        "let voc_re = real(v(outp) - v(outn))" "let voc_im = imag(v(outp) - v(outn))" \
        "let input_f = -imag(i(vsigp)) / (2 * pi * frequency * 0.5)" \
        "meas ac opamp_input_f find input_f at=$node_hz"
    foreach {point frequency} $fit_hz {
        lappend lines "meas ac voc_re_$point find voc_re at=$frequency" \
            "meas ac voc_im_$point find voc_im at=$frequency"
    }
    lappend lines \
        "alter @vsigp\[acmag\]=0" "alter @vsign\[acmag\]=0" \
        "alter @iinjp\[acmag\]=0.5" "alter @iinjn\[acmag\]=0.5" \
        "ac dec 40 100 1g" \
        "let zout_re = real(v(outp) - v(outn))" "let zout_im = imag(v(outp) - v(outn))"
    foreach {point frequency} $fit_hz {
        lappend lines "meas ac zout_re_$point find zout_re at=$frequency" \
            "meas ac zout_im_$point find zout_im at=$frequency"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Every deck of the block runs in folder; returns their logs by name.
proc model::block_runs {folder header netlist {temperature ""}} {
    set tag [expr {$temperature eq "" ? "" : "_${temperature}c"}]
    set logs [dict create]
    dict set logs blocks [bench::simulate $folder blocks$tag [block_deck $header $netlist $temperature]]
    dict set logs nodes [bench::simulate $folder nodes$tag [node_deck $header $netlist $temperature]]
    dict set logs opamp_10m [bench::simulate $folder opamp_10m$tag [opamp_deck $header $netlist $temperature]]
    dict set logs networks [bench::simulate $folder networks$tag [network::deck $header $netlist $temperature]]
    return $logs
}

# The whole filter at code 14 and the corner, AC only, in one mode: the frame's bw10mode after
# its include selects the 10 MHz mode. Each mode gets its own deck, so that a failed operating
# point in the 10 MHz mode leaves the 2 MHz figures standing.
proc model::filter_deck {header netlist mode} {
    variable code
    global root
    if {$mode eq "2m"} {
        set bw10mode 0
        set sweep "ac dec 200 10k 10meg"
        set tag ""
    } else {
        set bw10mode 1
        set sweep "ac dec 200 100k 50meg"
        set tag _10m
    }
    return "* model bench: the filter at code $code in the $mode mode
.include $header
.include $netlist
.include $root/circuits/ladder.spice
.options method=gear reltol=1e-4
.param code=$code ttest=1 vkick=0 ripple=0 tramp=1u tone=0
.include $root/benches/ip_frame.spice
.param bw10mode=$bw10mode

.control
set num_threads=1
op
$sweep
let response = db(v(voutp) - v(voutn))
meas ac gain_db find response at=100k
let relative = response - gain_db
meas ac f3db when relative=-3.0103 fall=1
let f3db_mhz = f3db / 1e6
echo \"transistor_f3db${tag}_mhz = \$&f3db_mhz\"
.endc
.end"
}

# The op-amp of one mode from its open-circuit run: A(s) = A0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2))
# behind Zout(s) = Ro + Rx / (1 + s/wx). A0 and Ro + Rx come from the lowest fit point, Ro from
# mid band, wx from |Zout - Ro| at the corner point. The unity-gain frequency A0 wp1 at the
# gain point and the zero and second pole from the complex gain at the zero point are solved
# together, since each moves the other a little.
proc model::opamp_fit {output} {
    variable fit_hz
    set pi [expr {acos(-1)}]
    foreach {point frequency} $fit_hz {
        foreach part {voc zout} {
            set ${part}_re($point) [bench::value $output ${part}_re_$point]
            set ${part}_im($point) [bench::value $output ${part}_im_$point]
        }
        set omega($point) [expr {2 * $pi * $frequency}]
    }

    set gain [expr {hypot($voc_re(dc), $voc_im(dc))}]
    set wu [expr {hypot($voc_re(gain), $voc_im(gain)) * $omega(gain)}]
    set a 0.0
    set b 0.0
    for {set pass 0} {$pass < 20} {incr pass} {
        set wp1 [expr {$wu / $gain}]
        # H = V / (A0 / (1 + j w/wp1)) at the zero point, then (1 + j w a) / (1 + j w b) = H
        set w $omega(zero)
        set cr [expr {$voc_re(zero) - $voc_im(zero) * $w / $wp1}]
        set ci [expr {$voc_im(zero) + $voc_re(zero) * $w / $wp1}]
        set hr [expr {$cr / $gain}]
        set hi [expr {$ci / $gain}]
        if {$hi == 0} { error "the op-amp's gain has no phase at the zero point" }
        set b [expr {($hr - 1) / ($w * $hi)}]
        set a [expr {$hi / $w + $hr * $b}]
        set w $omega(gain)
        set section [expr {hypot(1, $w * $a) / hypot(1, $w * $b)}]
        set wu [expr {hypot($voc_re(gain), $voc_im(gain)) * hypot($w, $wp1) / $section}]
    }
    if {$a <= 0 || $b <= 0} {
        error [format "the op-amp's zero and second pole do not fit (%.4g and %.4g s)" $a $b]
    }

    set rout $zout_re(rout)
    set rx [expr {$zout_re(dc) - $rout}]
    set far [expr {hypot($zout_re(corner) - $rout, $zout_im(corner))}]
    if {$rx <= $far} { error "the op-amp's output resistance does not fall from DC to mid band" }
    set corner_hz [expr {$omega(corner) / sqrt(pow($rx / $far, 2) - 1) / (2 * $pi)}]

    dict create GAIN_DB [expr {20 * log10($gain)}] UGF_HZ [expr {$wu / (2 * $pi)}] \
        ZERO_HZ [expr {1 / (2 * $pi * $a)}] POLE2_HZ [expr {1 / (2 * $pi * $b)}] \
        ROUT $rout ROUT_DC $zout_re(dc) ROUT_HZ $corner_hz
}

# Model parameters from the block runs' logs (a dict by deck); a missing or unparsed figure is
# an error. Each summing node carries its op-amp's input, the wiring, the ladder resistors' own
# capacitance, the mode's branches and lead segment, what the feedforward banks add besides their
# coupling, and the test switches on INT4 and INT5. The node behind each integrating bank carries
# the bank's own switch side and the segment's other end.
proc model::parameters {logs {wiring {}}} {
    variable resistors
    variable banks
    variable branches
    variable nodes
    variable modes
    variable wire_sum
    variable wire_out
    variable adc_load
    variable source
    variable loop_amplitude

    set blocks [dict get $logs blocks]
    set element [dict get $logs nodes]
    set result [dict create]
    foreach {name block instance} $resistors {
        dict set result $name [bench::value $blocks resistor_$name]
    }
    dict set result RNEG [expr {8 * [dict get $result RSEG]}]
    dict unset result RSEG
    dict set result RSOURCE $source
    # Each bank as its network holds it, with the couplings that the drawn network adds, where
    # the logs have the networks' run; the bank alone otherwise. The bank cell alone stays the
    # reference for what its switch side adds to a node, since the node run drives the cell alone.
    foreach {name cell} $banks {
        set alone($name) [bench::value $blocks bank_$name]
        if {[dict exists $logs networks]} {
            dict set result $name [bench::value [dict get $logs networks] c${cell}p]
        } else {
            dict set result $name $alone($name)
        }
    }
    dict set result OPAMP_GAIN_DB [bench::value $blocks opamp_dc_gain_db]
    dict set result OPAMP_UGF_HZ [bench::value $blocks opamp_ugf_hz]
    dict set result LOOP_AMPLITUDE $loop_amplitude

    foreach {name block branch} $branches {
        dict set result $name [bench::value $element branch_${name}_10m_ohm]
    }
    foreach {mode gates} $modes {
        # the 2 MHz mode's parameters keep their names
        if {$mode eq "2m"} {
            set suffix ""
            set input [bench::value $blocks opamp_input_f]
        } else {
            set suffix _10M
            set input [bench::value [dict get $logs opamp_10m] opamp_input_f]
        }
        foreach {index members shunts feedforward integrating switches} $nodes {
            set segment SEG${index}_$mode
            dict set result RSEG$index$suffix [bench::value $element segment_${segment}_ohm]

            set c [expr {$input + $wire_sum + [bench::value $element segment_${segment}_f]}]
            foreach name $members {
                set c [expr {$c + [bench::value $element resistor_${name}_f]}]
            }
            foreach name $shunts {
                set c [expr {$c + [bench::value $element branch_${name}_${mode}_f]}]
            }
            foreach name $feedforward {
                set c [expr {$c + [bench::value $element bank_${name}_f] - $alone($name)}]
            }
            if {$switches ne ""} { set c [expr {$c + [bench::value $element testsw_${switches}_f]}] }
            dict set result CSUM$index$suffix [expr {$c + [side_mean $wiring gp$index gn$index]}]

            dict set result CK$index$suffix [expr {[bench::value $element segment_${segment}_k_f] +
                [bench::value $element bank_${integrating}_f] - $alone($integrating) +
                [side_mean $wiring k${index}p k${index}n]}]
        }
    }

    dict set result COUT $wire_out
    dict set result CLOAD $adc_load
    dict for {name value} [opamp_fit [dict get $logs opamp_10m]] {
        dict set result OPAMP_${name}_10M $value
    }
    return $result
}

# mean of two nodes' wiring, zero where none was given
proc model::side_mean {wiring first second} {
    if {![dict exists $wiring $first]} { return 0.0 }
    expr {([dict get $wiring $first] + [dict get $wiring $second]) / 2.0}
}

proc model::write_parameters {path parameters} {
    set file [open $path w]
    puts $file "// written by benches/model_bench.tcl from the block runs at the corner"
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

    # The op-amp's figures alone, from the block deck that gives the model its op-amp. A planted
    # op-amp fault reruns only this, since the model's own figures move with the op-amp.
    if {[lindex $argv 0] eq "opamp"} {
        set blocks [bench::simulate $folder blocks [model::block_deck $header $netlist]]
        foreach {name value} [list \
                opamp_ugf_mhz [expr {[bench::figure $blocks opamp_ugf_hz] / 1e6}] \
                opamp_dc_gain_db [bench::figure $blocks opamp_dc_gain_db] \
                opamp_input_ff [expr {[bench::figure $blocks opamp_input_f] * 1e15}]] {
            puts [format "%s = %.6g" $name $value]
        }
        exit 0
    }

    # block runs
    set logs [model::block_runs $folder $header $netlist]
    if {[catch {model::parameters $logs [model::wiring $netlist]} parameters]} { bench::fail $parameters }
    set blocks [dict get $logs blocks]
    set opamp_gain_db [bench::figure $blocks opamp_dc_gain_db]
    set opamp_ugf_hz [bench::figure $blocks opamp_ugf_hz]
    set opamp_input [bench::figure $blocks opamp_input_f]

    # the model in each mode
    model::write_parameters [file join $folder ladder_parameters.svh] $parameters
    foreach {mode bw10} {2m 0 10m 1} {
        if {[catch {bench::icarus $folder model_$mode [model::sources f3db_top.sv] [list $folder] \
                [list +code=$model::code] [list -Pf3db_top.BW10=$bw10]} model_log]} {
            bench::fail $model_log
        }
        set model_mhz($mode) [bench::figure [bench::read_file $model_log] model_f3db_mhz]
    }

    # The transistors. A 10 MHz operating point that converged only through the transient
    # fallback gives no 10 MHz figures, so that the model_10m row fails while the 2 MHz rows stand.
    foreach mode {2m 10m} {
        set filter [bench::simulate $folder filter_$mode [model::filter_deck $header $netlist $mode]]
        set fallback [string match -nocase "*transient op*" $filter]
        if {$fallback && $mode eq "2m"} {
            bench::fail "the filter's operating point converged only through the transient fallback"
        }
        if {$fallback} {
            puts stderr "model_bench: the 10 MHz operating point converged only through the transient fallback"
            continue
        }
        set transistor_mhz($mode) [bench::figure $filter transistor_f3db[expr {$mode eq "2m" ? "" : "_10m"}]_mhz]
    }

    set figures [list \
        f3db_error_pct [model::error_pct $model_mhz(2m) $transistor_mhz(2m)] \
        model_f3db_mhz $model_mhz(2m) transistor_f3db_mhz $transistor_mhz(2m) \
        model_f3db_10m_mhz $model_mhz(10m)]
    if {[info exists transistor_mhz(10m)]} {
        lappend figures f3db_10m_error_pct [model::error_pct $model_mhz(10m) $transistor_mhz(10m)] \
            transistor_f3db_10m_mhz $transistor_mhz(10m)
    }
    lappend figures opamp_ugf_mhz [expr {$opamp_ugf_hz / 1e6}] opamp_dc_gain_db $opamp_gain_db \
        opamp_input_ff [expr {$opamp_input * 1e15}]
    lappend figures \
        opamp_10m_gain_db [dict get $parameters OPAMP_GAIN_DB_10M] \
        opamp_10m_ugf_mhz [expr {[dict get $parameters OPAMP_UGF_HZ_10M] / 1e6}] \
        opamp_10m_zero_mhz [expr {[dict get $parameters OPAMP_ZERO_HZ_10M] / 1e6}] \
        opamp_10m_pole2_mhz [expr {[dict get $parameters OPAMP_POLE2_HZ_10M] / 1e6}] \
        opamp_10m_rout_ohm [dict get $parameters OPAMP_ROUT_10M]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
