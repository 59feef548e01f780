#!/usr/bin/env tclsh
# Network bench: each integrator network alone at the corner, its input resistances in both
# modes and its banks at code 14 against the sizes' derivation.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench_lib.tcl]
source [file join $root circuits network_sizes.tcl]

namespace eval network {
    variable code 14
    variable vcm 0.45
    variable step 0.01
    variable frequency 100e3

    # resistive inputs: network, input, ports p and n, summing nodes they feed, modes with a path
    variable inputs {
        1 1in vinp vinn gn1 gp1 {2m 10m}
        1 11 y1p y1n gp1 gn1 {2m 10m}
        1 12 y2p y2n gp1 gn1 {2m 10m}
        2 21 y1p y1n gn2 gp2 {2m 10m}
        2 23 y3p y3n gp2 gn2 {2m 10m}
        3 32 y2p y2n gn3 gp3 {2m 10m}
        3 34 y4p y4n gp3 gn3 {2m 10m}
        4 43 y3p y3n gn4 gp4 {10m}
        4 45 voutp voutn gp4 gn4 {2m 10m}
        5 54 y4p y4n gn5 gp5 {2m 10m}
        5 55 voutp voutn gp5 gn5 {10m}
    }
    # banks: network, bank, driven ports p and n, the nodes that take their current
    variable banks {
        1 c1 y1p y1n gp1 gn1
        1 a13 y3p y3n gn1 gp1
        2 c2 y2p y2n gp2 gn2
        3 c3 y3p y3n gp3 gn3
        3 a31 y1p y1n gn3 gp3
        3 a35 voutp voutn gn3 gp3
        4 c4 y4p y4n gp4 gn4
        5 c5 voutp voutn gp5 gn5
        5 a53 y3n y3p f5p f5n
    }
}

# The derivation's value of each input in each mode and of each bank at code 14. An input that
# the main resistor of another block shares (R43, R55) has only its branch here.
proc network::targets {} {
    variable inputs
    variable banks
    set values [sizes::components]
    set m [sizes::multipliers $values]
    set result [dict create]
    foreach {index name - - - - modes} $inputs {
        set r [dict get $values r$name]
        set mi [dict get $m $index]
        set branch [expr {$r / ($mi - 1)}]
        set parallel [expr {$r / $mi}]
        if {$name eq "1in"} {
            set parallel [expr {$r / $mi - $sizes::rsource}]
            set branch [expr {1.0 / (1.0 / $parallel - 1.0 / $r)}]
        }
        if {"2m" in $modes} {
            dict set result r${name}_2m $r
            dict set result r${name}_10m $parallel
        } else {
            dict set result r${name}_10m $branch
        }
        dict set result branch_$name $branch
    }
    set c14 [expr {$sizes::cfix + 14 * $sizes::cstep}]
    foreach {index name - - - -} $banks {
        set key [expr {[string match c* $name] ? "cint[string range $name 1 end]" : "c$name"}]
        dict set result c$name [expr {[dict get $values $key] * $c14}]
    }
    return $result
}

# the port lines of each network, from its circuit file
proc network::ports {index} {
    global root
    set file [open [file join $root circuits network.spice]]
    set text [read $file]
    close $file
    if {![regexp -line "^\\.subckt net$index (.*)$" $text -> ports]} { error "no net$index in circuits/network.spice" }
    return $ports
}

proc network::deck {header netlist {temperature ""}} {
    variable inputs
    variable banks
    variable code
    variable vcm
    variable step
    variable frequency
    set lines [list "* network bench: the five networks alone" ".include $header" ".include $netlist"]
    if {$temperature ne ""} { lappend lines ".temp $temperature" }
    lappend lines ".param band10=0" "vmode en10 0 dc {vdd * band10}" "vmodeb en10b 0 dc {vdd * (1 - band10)}"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vd$bit d$bit 0 dc [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    foreach index {1 2 3 4 5} {
        set nodes {}
        foreach port [ports $index] {
            if {$port in {d0 d1 d2 d3 d4 en10 en10b}} {
                lappend nodes $port
            } elseif {$port eq "vss"} {
                lappend nodes 0
            } else {
                lappend nodes n${index}_$port
                lappend lines "v${index}_$port n${index}_$port 0 dc $vcm ac 0"
            }
        }
        lappend lines "xnet$index [join $nodes] net$index"
    }

    # every resistive input alone, a step on one side at a time; then every bank alone in AC
    lappend lines "" ".options method=gear reltol=1e-4" ".control" "set num_threads=1"
    foreach mode {2m 10m} band {0 1} {
        lappend lines "alterparam band10=$band" "reset"
        foreach {index name p n sinkp sinkn modes} $inputs {
            if {$mode ni $modes} { continue }
            foreach side {p n} port [list $p $n] sink [list $sinkp $sinkn] {
                # a vector lives in its own plot, so the base current is carried as a variable
                lappend lines "op" "let base = i(v${index}_$sink)" "set base = \"\$&base\"" \
                    "alter v${index}_$port dc = [expr {$vcm + $step}]" "op" \
                    "let r${name}${side}_$mode = $step / abs(i(v${index}_$sink) - \$base)" \
                    "alter v${index}_$port dc = $vcm" \
                    "echo \"r${name}${side}_$mode = \$&r${name}${side}_$mode\""
            }
        }
    }
    lappend lines "alterparam band10=0" "reset"
    foreach {index name p n sinkp sinkn} $banks {
        foreach side {p n} port [list $p $n] sink [list $sinkp $sinkn] {
            lappend lines "alter v${index}_$port acmag = 1" "ac lin 1 $frequency $frequency" \
                "let c${name}$side = abs(imag(i(v${index}_$sink))) / (2 * pi * $frequency)" \
                "alter v${index}_$port acmag = 0" \
                "echo \"c${name}$side = \$&c${name}$side\""
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Figures from the run's log: the worst departure from the derivation, the worst p against n
# (their difference over their mean), and in the 10 MHz mode the worst branch-to-main ratio
# against the derivation's.
proc network::figures {output targets} {
    variable inputs
    variable banks
    set r_error 0.0
    set c_error 0.0
    set pn 0.0
    set ratio 0.0
    foreach {index name - - - - modes} $inputs {
        foreach mode $modes {
            set rp [bench::value $output r${name}p_$mode]
            set rn [bench::value $output r${name}n_$mode]
            set target [dict get $targets r${name}_$mode]
            foreach value [list $rp $rn] {
                set r_error [expr {max($r_error, abs($value / $target - 1) * 100)}]
            }
            set pn [expr {max($pn, 200 * abs($rp - $rn) / ($rp + $rn))}]
        }
        if {$modes eq {2m 10m}} {
            foreach side {p n} {
                set main [bench::value $output r${name}${side}_2m]
                set both [bench::value $output r${name}${side}_10m]
                set branch [expr {1.0 / (1.0 / $both - 1.0 / $main)}]
                set derived [expr {[dict get $targets r${name}_2m] / [dict get $targets branch_$name]}]
                set ratio [expr {max($ratio, abs($main / $branch / $derived - 1) * 100)}]
            }
        }
    }
    foreach {index name - - - -} $banks {
        set cp [bench::value $output c${name}p]
        set cn [bench::value $output c${name}n]
        foreach value [list $cp $cn] {
            set c_error [expr {max($c_error, abs($value / [dict get $targets c$name] - 1) * 100)}]
        }
        set pn [expr {max($pn, 200 * abs($cp - $cn) / ($cp + $cn))}]
    }
    list r_error_pct $r_error bank_error_pct $c_error pn_pct $pn branch_ratio_pct $ratio
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [bench::setting SIGNOFF_DIR]
    set header [bench::setting SIGNOFF_HEADER]
    set netlist [bench::setting SIGNOFF_NETLIST]
    file mkdir $folder
    set log [bench::simulate $folder networks [network::deck $header $netlist]]
    if {[catch {network::figures $log [network::targets]} figures]} { bench::fail $figures }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
