#!/usr/bin/env tclsh
# Sizes of the integrator networks and trim banks: tclsh circuits/network_sizes.tcl [FOLDER]
# writes FOLDER/network.spice and FOLDER/capbank.spice (default: circuits/)

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts synth.tcl]

namespace eval sizes {
    # fitted by hand on the transistors at tt (design notes, "Phase lead" and "The 10 MHz network")
    variable rlead {1 420 2 170 3 120 4 195 5 410}
    variable lead10 {1 513 2 99 3 65 4 104 5 242}
    variable ft10 278e6
    variable rsource 200
    variable ronlead 17.6

    # rppd at 1 um and 4 um wide, fitted to the kit at typ: R = heads + l * per_um
    variable thin {heads 70 per_m 2.569e8}
    variable wide {heads 17.5 per_m 6.5e7}

    # bank law C = cnom (cfix + code cstep), square plates with the kit's 40 aF/um edge (F/um2, F/um)
    variable cfix 0.725806
    variable cstep [expr {1.0 / 56}]
    variable carea 1.5e-15
    variable cedge 40e-18

    # Drawn-bank couplings that Magic finds beside the kit's cap model, fitted on the first
    # extraction of the nine cells: a to b along c0's edge, a to n along each unit's edge, and b to
    # n along each switch (F/um, F per um of width, F per switch).
    variable couple_ab 48e-18
    variable couple_an 27e-18
    variable couple_bn {0.11e-15 0.1e-15}

    # switch widths: bank 80 um per pF; branch Ron 1.5 % of r at ss_cold, where the drawn branches
    # read 10.9 kohm um (6.2 times tt's 1.76 kohm um), so that main over branch moves at most
    # about 1.6 % over corners and crossings (design notes, "The 10 MHz network")
    variable bank_w_per_f [expr {80e-6 / 1e-12}]
    variable branch_ron_ss 10.9e-3
    variable branch_ron_tt 1.76e-3
    variable branch_share 0.015

    # grid of lengths, plate sides and finger widths
    variable grid 5e-9
    variable finger_grid 10e-9

    variable banks {c1 cint1 c2 cint2 c3 cint3 c4 cint4 c5 cint5 a13 ca13 a31 ca31 a35 ca35 a53 ca53}
}

proc sizes::snap {value step} { expr {round($value / $step) * $step} }

# component values of the synthesis, rounded as make synth prints them
proc sizes::components {} {
    set elements [synth::ladder_elements]
    set values [synth::components $elements [synth::equal_swing_scales $elements]]
    set result {}
    dict for {name value} $values {
        if {[string match r* $name]} {
            dict set result $name [expr {round($value / 10.0) * 10.0}]
        } elseif {[string match cnom_* $name]} {
            dict set result [string range $name 5 end] [expr {round($value * 1e16) / 1e16}]
        }
    }
    return $result
}

# multipliers of the 10 MHz branches: m_i = 5 (1 + eps_i), eps_i at tt with wt = 2 pi ft10
proc sizes::multipliers {values} {
    variable ft10
    variable cfix
    variable cstep
    set wt [expr {2 * acos(-1) * $ft10}]
    set bank [expr {$cfix + 14 * $cstep}]
    set inputs {1 {r1in r11 r12} 2 {r21 r23} 3 {r32 r34} 4 {r43 r45} 5 {r54 r55}}
    set result {}
    dict for {index names} $inputs {
        set sum 0.0
        foreach name $names { set sum [expr {$sum + 1.0 / [dict get $values $name]}] }
        set c [expr {$bank * [dict get $values cint$index]}]
        dict set result $index [expr {5.0 / (1 - 5 * $sum / ($c * $wt))}]
    }
    return $result
}

proc sizes::rppd_length {r kind} {
    variable grid
    variable $kind
    set table [set $kind]
    snap [expr {($r - [dict get $table heads]) / [dict get $table per_m]}] $grid
}

# an nmos of total width w in an even count of fingers of 5 um or less, drain (inner strips) on d
proc sizes::nmos {name d g s w {ng {}}} {
    variable finger_grid
    if {$ng eq ""} { set ng [expr {2 * max(1, int(ceil($w / 10e-6 - 1e-9)))}] }
    set finger [snap [expr {$w / $ng}] $finger_grid]
    set w [expr {$finger * $ng}]
    set z1 0.34e-6
    set z2 0.38e-6
    set ad [expr {$w * $z2 / 2}]
    set as [expr {$finger * (2 * $z1 + ($ng - 2) / 2 * $z2)}]
    set pd [expr {($finger + $z2) * $ng}]
    set ps [expr {2 * ($finger * (2 + ($ng - 2) / 2) + 2 * $z1 + ($ng - 2) / 2 * $z2)}]
    format "%s %s %s %s vss sg13_lv_nmos w=%s l=0.13u ng=%d ad=%s as=%s pd=%s ps=%s" \
        $name $d $g $s [um $w] $ng [pm2 $ad] [pm2 $as] [um $pd] [um $ps]
}

proc sizes::um {value} { format %.6gu [expr {$value * 1e6}] }
proc sizes::pm2 {value} { format %.6gp [expr {$value * 1e12}] }

# plate side in um of a square cmim of capacitance c with a coupling of edge F/um beside it,
# at least 1.15 um (MIM.a, MIM.f)
proc sizes::side {c {edge 0}} {
    variable carea
    variable cedge
    variable grid
    set e [expr {$cedge + $edge}]
    set s [expr {(sqrt(16 * $e * $e + 4 * $carea * $c) - 4 * $e) / (2 * $carea)}]
    format %.6gu [snap [expr {max(1.15, $s)}] [expr {$grid * 1e6}]]
}

# width of a switch of w once its fingers are on the grid, in um
proc sizes::drawn_um {w} {
    regexp {w=([0-9.e]+)u} [nmos x d g s $w] -> drawn
    return $drawn
}

# coupling of an off switch's drain strips to its source strips (F)
proc sizes::strip_coupling {w} {
    variable couple_bn
    lassign $couple_bn per_um each
    expr {$per_um * [drawn_um $w] + $each}
}

# A bank whose integrator also has its own loss resistor gets its fixed part less by `less`: in
# the 2 MHz mode the off 10 MHz branch of that resistor couples the output to the summing node
# through its switch's strips, in parallel with the bank.
proc sizes::bank {name cnom {less 0}} {
    variable cfix
    variable cstep
    variable bank_w_per_f
    variable couple_ab
    variable couple_an
    variable couple_bn

    # An off switch leaves b coupled to its unit's plate n, which adds that coupling to the fixed
    # part and takes it from the unit's step, so both are sized for it.
    set switches {}
    set fixed [expr {$cfix * $cnom - $less}]
    foreach bit {1 2 3 4 5} {
        set weight [expr {1 << ($bit - 1)}]
        set w [expr {max(0.6e-6, $bank_w_per_f * $weight * $cstep * $cnom)}]
        set coupling($bit) [strip_coupling $w]
        set fixed [expr {$fixed - $coupling($bit)}]
        lappend switches [nmos xm$bit b d[expr {$bit - 1}] n$bit $w]
    }

    set lines [list ".subckt capbank_$name a b d0 d1 d2 d3 d4 vss"]
    lappend lines "* cnom [format %.4f [expr {$cnom * 1e12}]] pF"
    lappend lines "" "* fixed part, bottom plate (Metal5) on a, which is driven, so that its substrate"
    lappend lines "* capacitance stays off the summing node"
    set s [side $fixed $couple_ab]
    lappend lines "xc0 b a cap_cmim w=$s l=$s"
    lappend lines "" "* binary units, top plate on a"
    lappend lines "* A top plate on the switch node left that node hanging on the kit's 55 mohm plate"
    lappend lines "* resistor while the switch is off, and the operating point went singular."
    foreach bit {1 2 3 4 5} {
        set weight [expr {1 << ($bit - 1)}]
        set s [side [expr {$weight * $cstep * $cnom + $coupling($bit)}] $couple_an]
        lappend lines "xc$bit a n$bit cap_cmim w=$s l=$s"
    }
    lappend lines "" "* switches, Ron C about 0.4 ns at ss_cold, drain on b"
    lappend lines {*}$switches
    lappend lines ".ends capbank_$name"
    join $lines \n
}

# One resistor pair and its 10 MHz branches: {from_p to_p from_n to_n}
proc sizes::resistor {lines_var name r from to} {
    upvar $lines_var lines
    lappend lines "xr$name $from $to vss rppd w=1u l=[um [rppd_length $r thin]]"
}

# branch switch width for its Ron share of its branch at ss_cold
proc sizes::branch_switch {r} {
    variable branch_ron_ss
    variable branch_share
    expr {$branch_ron_ss / ($branch_share * $r)}
}

proc sizes::branch {lines_var name r from to} {
    variable branch_ron_ss
    variable branch_ron_tt
    upvar $lines_var lines
    set w [branch_switch $r]
    set ron [expr {$branch_ron_tt / ([drawn_um $w] * 1e-6)}]
    lappend lines [nmos xm$name $to en10 m$name $w]
    lappend lines "xr$name $from m$name vss rppd w=1u l=[um [rppd_length [expr {$r - $ron}] thin]]"
}

proc sizes::network {index values m} {
    variable rlead
    variable lead10
    variable ronlead
    variable rsource
    set i $index
    set out [expr {$i == 5 ? {voutp voutn} : "y${i}p y${i}n"}]
    lassign $out op on
    # inputs: {name source_p source_n crossed}
    set inputs [dict get {
        1 {1in {vinp vinn} 1 11 {y1p y1n} 0 12 {y2p y2n} 0}
        2 {21 {y1p y1n} 1 23 {y3p y3n} 0}
        3 {32 {y2p y2n} 1 34 {y4p y4n} 0}
        4 {43 {y3p y3n} 1 45 {voutp voutn} 0}
        5 {54 {y4p y4n} 1 55 {voutp voutn} 0}
    } $i]
    set feedforward [dict get {1 {13 {y3p y3n} 1} 2 {} 3 {31 {y1p y1n} 1 35 {voutp voutn} 1} 4 {} 5 {}} $i]
    # ports: the outputs read, in signal order, then the summing nodes (and f5)
    set read [list {*}$out]
    foreach {name pair crossed} [concat $inputs $feedforward] { lappend read {*}$pair }
    if {$i == 5} { lappend read y3p y3n }
    set ports {}
    foreach node {vinp vinn y1p y1n y2p y2n y3p y3n y4p y4n voutp voutn} {
        if {$node in $read} { lappend ports $node }
    }
    lappend ports gp$i gn$i
    if {$i == 5} { lappend ports f5p f5n }
    lappend ports d0 d1 d2 d3 d4 en10 en10b vss

    set mi [dict get $m $i]
    set lines [list ".subckt net$i [join $ports]"]

    lappend lines "" "* lead resistor, bank and the lead segment that the 2 MHz mode shorts"
    set seg [dict get $lead10 $i]
    set base [expr {[dict get $rlead $i] - $seg * $ronlead / ($seg + $ronlead)}]
    foreach side {p n} y $out {
        lappend lines "xl$side $y l$i$side vss rppd w=4u l=[um [rppd_length $base wide]]"
        lappend lines "xc$side l$i$side k$i$side d0 d1 d2 d3 d4 vss capbank_c$i"
        lappend lines "xs$side k$i$side g$side$i vss rppd w=4u l=[um [rppd_length $seg wide]]"
        lappend lines [nmos xt$side k$i$side en10b g$side$i 100e-6 20]
    }

    lappend lines "" "* input resistors, straight into gp and gn or crossed"
    foreach {name pair crossed} $inputs {
        if {$i == 4 && $name eq "43"} { continue }
        if {$i == 5 && $name eq "55"} { continue }
        set r [dict get $values r$name]
        lassign [expr {$crossed ? "gn$i gp$i" : "gp$i gn$i"}] to_p to_n
        resistor lines ${name}p $r [lindex $pair 0] $to_p
        resistor lines ${name}n $r [lindex $pair 1] $to_n
    }

    lappend lines "" "* 10 MHz branches, R/(m - 1) beside each resistor, m = [format %.5f $mi]"
    foreach {name pair crossed} $inputs {
        set r [dict get $values r$name]
        set rb [expr {$r / ($mi - 1)}]
        if {$name eq "1in"} {
            # the input branch also takes up the 200 ohm source
            set rb [expr {1.0 / (1.0 / ($r / $mi - $rsource) - 1.0 / $r)}]
        }
        lassign [expr {$crossed ? "gn$i gp$i" : "gp$i gn$i"}] to_p to_n
        branch lines b${name}p $rb [lindex $pair 0] $to_p
        branch lines b${name}n $rb [lindex $pair 1] $to_n
    }

    if {[llength $feedforward] > 0} {
        lappend lines "" "* feedforward banks, crossed"
        foreach {name pair crossed} $feedforward {
            lappend lines "xa${name}p [lindex $pair 0] gn$i d0 d1 d2 d3 d4 vss capbank_a$name"
            lappend lines "xa${name}n [lindex $pair 1] gp$i d0 d1 d2 d3 d4 vss capbank_a$name"
        }
    }
    if {$i == 5} {
        lappend lines "" "* V3 feedforward to f5, which the test switches open and tie to vcm in test mode"
        lappend lines "xa53p y3n f5p d0 d1 d2 d3 d4 vss capbank_a53"
        lappend lines "xa53n y3p f5n d0 d1 d2 d3 d4 vss capbank_a53"
    }
    lappend lines ".ends net$i"
    join $lines \n
}

proc sizes::write {folder} {
    variable banks
    set values [components]
    set m [multipliers $values]
    set header "* generated by circuits/network_sizes.tcl from the synthesis; edit the generator, not this file"

    set file [open [file join $folder capbank.spice] w]
    puts $file "* capbank: trim banks, C = cnom (0.725806 + code/56), one cell for each size"
    puts $file $header
    # INT1 and INT5 have their own loss resistors R11 and R55
    set less(c1) [strip_coupling [branch_switch [expr {[dict get $values r11] / ([dict get $m 1] - 1)}]]]
    set less(c5) [strip_coupling [branch_switch [expr {[dict get $values r55] / ([dict get $m 5] - 1)}]]]
    foreach {name value} $banks {
        puts $file ""
        puts $file [bank $name [dict get $values $value] [expr {[info exists less($name)] ? $less($name) : 0}]]
    }
    close $file

    set file [open [file join $folder network.spice] w]
    puts $file "* network: the passives of each integrator, with its banks and 10 MHz branches"
    puts $file $header
    puts $file ".include capbank.spice"
    foreach i {1 2 3 4 5} {
        puts $file ""
        puts $file [network $i $values $m]
    }
    close $file
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sizes::write [expr {[llength $argv] > 0 ? [lindex $argv 0] : $here}]
}
