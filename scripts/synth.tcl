#!/usr/bin/env tclsh
# Ladder synthesis: inverse Chebyshev prototype, LC element values, leapfrog scaling and component values.

namespace eval synth {
    variable order 5
    variable stopband_db 48.0
    variable f3db 2.0e6
    variable rstar 20.0e3
    variable code_nominal 14
    variable pi [expr {acos(-1)}]
}

# Tcl's expr has no inverse hyperbolic functions
proc tcl::mathfunc::asinh {x} { expr {log($x + sqrt($x * $x + 1.0))} }
proc tcl::mathfunc::acosh {x} { expr {log($x + sqrt($x * $x - 1.0))} }

# complex numbers as {re im}

proc synth::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc synth::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc synth::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc synth::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]
}
proc synth::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc synth::cscale {a k} { list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}] }

# real polynomials, highest power first

proc synth::trim_poly {p} {
    while {[llength $p] > 1 && abs([lindex $p 0]) < 1e-12} { set p [lrange $p 1 end] }
    return $p
}

proc synth::poly_add {a b} {
    set n [expr {max([llength $a], [llength $b])}]
    set a [concat [lrepeat [expr {$n - [llength $a]}] 0.0] $a]
    set b [concat [lrepeat [expr {$n - [llength $b]}] 0.0] $b]
    lmap x $a y $b { expr {$x + $y} }
}

proc synth::poly_scale {p k} { lmap x $p { expr {$x * $k} } }

proc synth::poly_mul {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    for {set i 0} {$i < [llength $a]} {incr i} {
        for {set j 0} {$j < [llength $b]} {incr j} {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + [lindex $a $i] * [lindex $b $j]}]
        }
    }
    return $result
}

# Divides by a monic divisor; returns the quotient and checks that the remainder vanishes.
proc synth::poly_div_exact {num den} {
    set num [trim_poly $num]
    set quotient {}
    while {[llength $num] >= [llength $den]} {
        set lead [expr {[lindex $num 0] / [lindex $den 0]}]
        lappend quotient $lead
        for {set i 0} {$i < [llength $den]} {incr i} {
            lset num $i [expr {[lindex $num $i] - $lead * [lindex $den $i]}]
        }
        set num [lrange $num 1 end]
    }
    foreach rest $num {
        if {abs($rest) > 1e-9} { error "division leaves a remainder $num" }
    }
    return $quotient
}

proc synth::poly_eval {p s} {
    set value {0.0 0.0}
    foreach coefficient $p {
        set value [cadd [cmul $value $s] [list $coefficient 0.0]]
    }
    return $value
}

# prototype

# Inverse Chebyshev poles are the reciprocals of Chebyshev I poles; the stopband edge is at 1 rad/s here.
proc synth::prototype_denominator {} {
    variable order
    variable stopband_db
    variable pi
    set epsilon [expr {1.0 / sqrt(pow(10.0, $stopband_db / 10.0) - 1.0)}]
    set a [expr {asinh(1.0 / $epsilon) / $order}]
    set polynomial {1.0}
    set poles {}
    for {set k 1} {$k <= $order} {incr k} {
        set theta [expr {(2 * $k - 1) * $pi / (2 * $order)}]
        set pole [cdiv {1.0 0.0} [list [expr {-sinh($a) * sin($theta)}] [expr {cosh($a) * cos($theta)}]]]
        lappend poles $pole
    }
    # multiply the roots pairwise so that the coefficients stay real
    foreach pole $poles {
        lassign $pole re im
        if {abs($im) < 1e-12} {
            set polynomial [poly_mul $polynomial [list 1.0 [expr {-$re}]]]
        } elseif {$im > 0} {
            set polynomial [poly_mul $polynomial [list 1.0 [expr {-2.0 * $re}] [expr {$re * $re + $im * $im}]]]
        }
    }
    set w3 [expr {1.0 / cosh(acosh(1.0 / $epsilon) / $order)}]
    set zeros {}
    for {set k 1} {2 * $k - 1 < $order} {incr k} {
        lappend zeros [expr {1.0 / cos((2 * $k - 1) * $pi / (2 * $order))}]
    }
    return [list $polynomial $w3 $zeros]
}

# Darlington synthesis with zero shifting. The input admittance (E + s^5) / (E - s^5) of the doubly
# terminated ladder starts with a shunt C; each step removes part of it so that the rest has a zero
# at the next transmission frequency, then pulls out the series tank that makes that zero.
proc synth::ladder_elements {} {
    lassign [prototype_denominator] denominator w3 zeros
    set top [concat 1.0 [lrepeat [expr {[llength $denominator] - 1}] 0.0]]
    set numerator [poly_add $denominator $top]
    set rest [trim_poly [poly_add $denominator [poly_scale $top -1.0]]]
    set elements {}
    # the higher zero first puts the 3.95 MHz zero in the L4 branch
    foreach zero [lsort -real -decreasing $zeros] {
        set s [list 0.0 $zero]
        set shunt [lindex [cdiv [cdiv [poly_eval $numerator $s] [poly_eval $rest $s]] $s] 0]
        set numerator [poly_add $numerator [poly_scale [poly_mul [list $shunt 0.0] $rest] -1.0]]
        set factor [list 1.0 0.0 [expr {$zero * $zero}]]
        set quotient [poly_div_exact $numerator $factor]
        set tank_c [expr {1.0 / [lindex [cdiv [poly_eval $rest $s] [cmul $s [poly_eval $quotient $s]]] 0]}]
        set tank_l [expr {1.0 / ($zero * $zero * $tank_c)}]
        set remainder [poly_add [poly_scale $rest $tank_c] [poly_scale [poly_mul {1.0 0.0} $quotient] -1.0]]
        set rest [poly_div_exact $remainder $factor]
        set numerator [poly_scale $quotient $tank_c]
        lappend elements $shunt $tank_c $tank_l
    }
    # what is left is s C5 + 1/Rt
    set last_c [expr {[lindex $numerator 0] / [lindex $rest 0]}]
    set load [expr {[lindex $numerator 1] / [lindex $rest 0]}]
    lappend elements $last_c
    # move the -3 dB point to 1 rad/s
    set names {C1 C2 L2 C3 C4 L4 C5}
    set result [dict create]
    foreach name $names value $elements {
        dict set result $name [expr {$value * $w3}]
    }
    dict set result Rt $load
    dict set result ws_w3 [expr {1.0 / $w3}]
    dict set result zeros [lmap zero $zeros { expr {$zero / $w3} }]
    return $result
}

# Leapfrog state equations of the ladder, x_i = k_i V_i, R* = 1, w3 = 1.
# Each row is {integrator capacitance, {source gain ...}, {source feedforward ...}} in the form
# s C x_i = sum g_ij x_j + s sum a_ij x_j + b_i vin.
proc synth::state_equations {elements scales} {
    dict with elements {}
    lassign $scales k1 k2 k3 k4 k5
    set c1s [expr {$C1 + $C2}]
    set c3s [expr {$C2 + $C3 + $C4}]
    set c5s [expr {$C4 + $C5}]
    list \
        [list $c1s [list in $k1 1 -1.0 2 [expr {-$k1 / $k2}]] [list 3 [expr {$C2 * $k1 / $k3}]]] \
        [list $L2 [list 1 [expr {$k2 / $k1}] 3 [expr {-$k2 / $k3}]] {}] \
        [list $c3s [list 2 [expr {$k3 / $k2}] 4 [expr {-$k3 / $k4}]] [list 1 [expr {$C2 * $k3 / $k1}] 5 [expr {$C4 * $k3 / $k5}]]] \
        [list $L4 [list 3 [expr {$k4 / $k3}] 5 [expr {-$k4 / $k5}]] {}] \
        [list $c5s [list 4 [expr {$k5 / $k4}] 5 -1.0] [list 3 [expr {$C4 * $k5 / $k3}]]]
}

# Solves the state equations at s = j w; returns the five outputs as complex numbers.
proc synth::solve {equations w} {
    set s [list 0.0 $w]
    set n [llength $equations]
    set matrix {}
    set rhs {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $equations $i] capacitance gains feedforward
        set row [lrepeat $n {0.0 0.0}]
        lset row $i [cscale $s $capacitance]
        set input {0.0 0.0}
        foreach {source gain} $gains {
            if {$source eq "in"} {
                set input [list $gain 0.0]
                continue
            }
            set j [expr {$source - 1}]
            lset row $j [csub [lindex $row $j] [list $gain 0.0]]
        }
        foreach {source gain} $feedforward {
            set j [expr {$source - 1}]
            lset row $j [csub [lindex $row $j] [cscale $s $gain]]
        }
        lappend matrix $row
        lappend rhs $input
    }
    # Gaussian elimination with partial pivoting
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            if {[cabs [lindex $matrix $r $col]] > [cabs [lindex $matrix $pivot $col]]} { set pivot $r }
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $rhs $col]
            lset rhs $col [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            set factor [cdiv [lindex $matrix $r $col] [lindex $matrix $col $col]]
            for {set c $col} {$c < $n} {incr c} {
                lset matrix $r $c [csub [lindex $matrix $r $c] [cmul $factor [lindex $matrix $col $c]]]
            }
            lset rhs $r [csub [lindex $rhs $r] [cmul $factor [lindex $rhs $col]]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set sum [lindex $rhs $r]
        for {set c [expr {$r + 1}]} {$c < $n} {incr c} {
            set sum [csub $sum [cmul [lindex $matrix $r $c] [lindex $x $c]]]
        }
        lset x $r [cdiv $sum [lindex $matrix $r $r]]
    }
    return $x
}

proc synth::gain_db {equations w} {
    expr {20.0 * log10([cabs [lindex [solve $equations $w] end]])}
}

proc synth::log_grid {start stop points} {
    set grid {}
    for {set i 0} {$i < $points} {incr i} {
        lappend grid [expr {$start * pow($stop / $start, double($i) / ($points - 1))}]
    }
    return $grid
}

# Node scaling: each output peaks at the passband output level, V5 is doubled for 0 dB.
proc synth::equal_swing_scales {elements} {
    set equations [state_equations $elements {1.0 1.0 1.0 1.0 1.0}]
    set peaks {0.0 0.0 0.0 0.0 0.0}
    foreach w [log_grid 0.01 40.0 3000] {
        set outputs [solve $equations $w]
        for {set i 0} {$i < 5} {incr i} {
            lset peaks $i [expr {max([lindex $peaks $i], [cabs [lindex $outputs $i]])}]
        }
    }
    lmap peak $peaks { expr {1.0 / $peak} }
}

# -3 dB frequency (rad/s) by bisection, and the least attenuation from ws up to 40 rad/s.
proc synth::response_figures {equations start_stopband} {
    set low 0.5
    set high 1.5
    set reference [gain_db $equations 0.001]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[gain_db $equations $middle] - $reference > -10.0 * log10(2.0)} { set low $middle } else { set high $middle }
    }
    set worst -1e9
    foreach w [log_grid $start_stopband 40.0 4000] {
        set worst [expr {max($worst, [gain_db $equations $w] - $reference)}]
    }
    list [expr {0.5 * ($low + $high)}] [expr {-$worst}] $reference
}

# Component values per side at the code-14 capacitor value.
proc synth::components {elements scales} {
    variable f3db
    variable rstar
    variable pi
    variable code_nominal
    set cscale [expr {1.0 / ($rstar * 2.0 * $pi * $f3db)}]
    # trim bank law of circuits/capbank.spice
    set bank [expr {0.725806 + $code_nominal / 56.0}]
    set values [dict create]
    set index 0
    foreach equation [state_equations $elements $scales] {
        incr index
        lassign $equation capacitance gains feedforward
        dict set values cint$index [expr {$capacitance * $cscale}]
        foreach {source gain} $gains {
            dict set values r${index}$source [expr {$rstar / abs($gain)}]
        }
        foreach {source gain} $feedforward {
            dict set values ca${index}$source [expr {$gain * $cscale}]
        }
    }
    dict for {name value} $values {
        if {[string match c* $name]} { dict set values cnom_$name [expr {$value / $bank}] }
    }
    return $values
}

proc synth::report {} {
    variable rstar
    variable f3db
    set elements [ladder_elements]
    foreach name {C1 C2 L2 C3 C4 L4 C5 Rt ws_w3} {
        puts [format "%s = %.5f" $name [dict get $elements $name]]
    }
    puts [format "zeros_w3 = %s" [join [lmap zero [dict get $elements zeros] { format %.4f $zero }]]]
    set scales [equal_swing_scales $elements]
    puts [format "scales = %s" [join [lmap k $scales { format %.5f $k }]]]
    lassign [response_figures [state_equations $elements $scales] [dict get $elements ws_w3]] w3 attenuation passband
    puts [format "f3db_norm = %.5f" $w3]
    puts [format "f3db_mhz = %.5f" [expr {$w3 * $f3db / 1e6}]]
    puts [format "atten_from_ws_db = %.3f" $attenuation]
    puts [format "passband_db = %.4f" $passband]
    dict with elements {}
    set loop [expr {1.0 / sqrt($L4 * ($C4 + $C5))}]
    puts [format "loop_over_f3db = %.5f" $loop]
    puts [format "k_count = %.5f" [expr {1.0 / $loop}]]
    dict for {name value} [components $elements $scales] {
        if {[string match r* $name]} {
            puts [format "%s = %.2fk" $name [expr {$value / 1e3}]]
        } else {
            puts [format "%s = %.4fp" $name [expr {$value * 1e12}]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    synth::report
}
