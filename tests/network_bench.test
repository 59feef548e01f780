# Figures of the network bench against the sizes' derivation

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 network_bench.test
source [file join $root benches network_bench.tcl]

set targets [network::targets]

# A log that holds the derivation exactly, with one value scaled where given.
proc log_with {{name ""} {scale 1.0}} {
    set lines {}
    foreach {index input - - - - modes} $network::inputs {
        foreach mode $modes {
            foreach side {p n} {
                set value [dict get $::targets r${input}_$mode]
                if {"r${input}${side}_$mode" eq $name} { set value [expr {$value * $scale}] }
                lappend lines "r${input}${side}_$mode = $value"
            }
        }
    }
    foreach {index bank - - - -} $network::banks {
        foreach side {p n} {
            set value [dict get $::targets c$bank]
            if {"c${bank}$side" eq $name} { set value [expr {$value * $scale}] }
            lappend lines "c${bank}$side = $value"
        }
    }
    join $lines \n
}

proc rounded {figures} { lmap {name value} $figures { format %.3f $value } }

# branch ratio error when the 2 MHz value of input NAME is scaled and its 10 MHz value is not
proc ratio_error {name scale} {
    set main [dict get $::targets r${name}_2m]
    set branch [dict get $::targets branch_$name]
    set both [expr {$main * $branch / ($main + $branch)}]
    set seen [expr {1.0 / (1.0 / $both - 1.0 / ($main * $scale))}]
    format %.3f [expr {abs($main * $scale / $seen / ($main / $branch) - 1) * 100}]
}

test network-1.1 {the derivation itself gives zero on every figure} -body {
    rounded [network::figures [log_with] $targets]
} -result {0.000 0.000 0.000 0.000}

test network-1.2 {one main resistor 1 % high counts against the derivation, its other side and its branch ratio} -body {
    rounded [network::figures [log_with r23n_2m 1.01] $targets]
} -result [list 1.000 0.000 0.995 [ratio_error 23 1.01]]

test network-1.3 {the worst side is taken whichever side is off} -body {
    list [rounded [network::figures [log_with r54p_2m 0.98] $targets]] \
        [rounded [network::figures [log_with r54n_2m 0.98] $targets]]
} -result [list [list 2.000 0.000 2.020 [ratio_error 54 0.98]] [list 2.000 0.000 2.020 [ratio_error 54 0.98]]]

test network-1.4 {a bank at twice its value is caught} -body {
    rounded [network::figures [log_with ca53p 2.0] $targets]
} -result {0.000 100.000 66.667 0.000}

test network-1.5 {a branch 10 % high moves the branch ratio, not only the resistance} -body {
    # R10 = R2 Rb / (R2 + Rb); with Rb 10 % high the 10 MHz input rises by 10 % of R10/Rb
    set figures [network::figures [log_with r11p_10m 1.0] $targets]
    set main [dict get $targets r11_2m]
    set branch [expr {[dict get $targets branch_11] * 1.1}]
    set high [expr {$main * $branch / ($main + $branch)}]
    set log [string map [list "r11p_10m = [dict get $targets r11_10m]" "r11p_10m = $high"] [log_with]]
    format %.2f [dict get [network::figures $log $targets] branch_ratio_pct]
} -result 9.09

test network-1.6 {the 10 MHz input with no main resistor here is its branch alone} -body {
    set m [sizes::multipliers [sizes::components]]
    list [expr {abs([dict get $targets r43_10m] - 18010 / ([dict get $m 4] - 1)) < 0.01}] \
        [dict exists $targets r43_2m] \
        [expr {abs([dict get $targets r1in_10m] + $sizes::rsource - 19710 / [dict get $m 1]) < 0.01}]
} -result {1 0 1}

test network-2.1 {a missing or garbled figure stops the bench} -body {
    set missing [string map {"cc3n = " "cc3x = "} [log_with]]
    set garbled [regsub {r12p_2m = [0-9.e+-]+} [log_with] {r12p_2m = nan}]
    list [catch {network::figures $missing $targets}] [catch {network::figures $garbled $targets}]
} -result {1 1}

cleanupTests
