#!/usr/bin/env tclsh
# The trim law's fixed term, fitted on the transistors: the filter's -3 dB frequency at every code
# (AC, extracted op-amp and networks), and the term X of f3dB ~ 1 / (C(code) + X) that fits it best.
#   as a command bench (make record-trim-law):  tclsh doc/records/trim_law_fit.tcl
#   to write the record from a run:               tclsh doc/records/trim_law_fit.tcl table RUN OUTPUT

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts trim.tcl]

namespace eval law {
    variable codes {}
    for {set code 0} {$code <= $trim::code_max} {incr code} { lappend codes $code }
}

# Least squares of f3dB(code) x (bank(code) + X) = f3dB(14) x (bank(14) + X) over the codes, for X
# in the unit of trim::bank (Cnom). With r = f3dB(14) / f3dB(code): (r - 1) X = bank(code) - r bank(14).
proc law::fit {f3db} {
    set reference [dict get $f3db $trim::code_measured]
    set top 0.0
    set bottom 0.0
    dict for {code value} $f3db {
        set r [expr {$reference / $value}]
        set top [expr {$top + ($r - 1) * ([trim::bank $code] - $r * [trim::bank $trim::code_measured])}]
        set bottom [expr {$bottom + ($r - 1) ** 2}]
    }
    if {$bottom == 0} { error "the -3 dB frequency does not move with the code" }
    expr {$top / $bottom}
}

# f3dB at a code from f3dB at code 14 through a law with the fixed term X
proc law::scaled {f3db14 code extra} {
    expr {$f3db14 * ([trim::bank $trim::code_measured] + $extra) / ([trim::bank $code] + $extra)}
}

# The filter at a code and the corner, AC only: the model bench's filter deck with the operating
# point started near vcm, since from zero gmin and source stepping fail at some codes.
proc law::filter_deck {header netlist code} {
    global root
    set nodes {voutp voutn}
    foreach stage {1 2 3 4 5} {
        lappend nodes xdut.gp$stage xdut.gn$stage
        if {$stage < 5} { lappend nodes xdut.y${stage}p xdut.y${stage}n }
    }
    set nodeset [join [lmap node $nodes { string cat "v($node)=0.45" }]]
    return "* trim law: the filter at code $code
.include $header
.include $netlist
.include $root/circuits/ladder.spice
.options method=gear reltol=1e-4
.param code=$code ttest=1 vkick=0 ripple=0 tramp=1u tone=0
.include $root/benches/ip_frame.spice
.nodeset $nodeset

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

# The record from a run folder of signoff sim: the bench's table with a line that names its maker.
proc law::table {run output} {
    set path [file join $run spec trim_law tt trim_law.csv]
    if {![file readable $path]} {
        puts stderr "trim_law_fit: no run at tt ($path)"
        exit 1
    }
    set file [open $path]
    set text [string trim [read $file]]
    close $file
    if {[llength [split $text \n]] != [llength $law::codes] + 2} {
        puts stderr "trim_law_fit: $path has [llength [split $text \n]] lines, not [expr {[llength $law::codes] + 2}]"
        exit 1
    }
    set file [open $output w]
    puts $file "# the trim law's fixed term fitted at tt on the transistors (extracted op-amp and networks), written by doc/records/trim_law_fit.tcl (make record-trim-law)"
    puts $file $text
    close $file
}

proc law::bench {} {
    global root
    source [file join $root benches bench_lib.tcl]
    set folder [bench::setting SIGNOFF_DIR]
    set header [bench::setting SIGNOFF_HEADER]
    set netlist [bench::setting SIGNOFF_NETLIST]
    file mkdir $folder

    set f3db [dict create]
    foreach code $law::codes {
        set output [bench::simulate $folder filter_$code [law::filter_deck $header $netlist $code]]
        if {[string match -nocase "*transient op*" $output]} {
            bench::fail "the filter's operating point at code $code converged only through the transient fallback"
        }
        dict set f3db $code [bench::figure $output transistor_f3db_mhz]
    }
    if {[catch {law::fit $f3db} extra]} { bench::fail $extra }

    # the table: each code against the bank law alone and against the law with X
    set f3db14 [dict get $f3db $trim::code_measured]
    set table [open [file join $folder trim_law.csv] w]
    puts $table "# fixed term X = [format %.6f $extra] of the bank's unit (trim::bank), fitted over codes [lindex $law::codes 0] to [lindex $law::codes end]"
    puts $table "code,f3db_mhz,bank_law_mhz,bank_law_error_pct,fitted_law_mhz,fitted_law_error_pct"
    set worst_bank 0.0
    set worst_fitted 0.0
    dict for {code value} $f3db {
        set plain [law::scaled $f3db14 $code 0.0]
        set fitted [law::scaled $f3db14 $code $extra]
        set plain_error [expr {($plain - $value) / $value * 100.0}]
        set fitted_error [expr {($fitted - $value) / $value * 100.0}]
        set worst_bank [expr {max($worst_bank, abs($plain_error))}]
        set worst_fitted [expr {max($worst_fitted, abs($fitted_error))}]
        puts $table [format "%d,%.5f,%.5f,%.3f,%.5f,%.3f" $code $value $plain $plain_error $fitted $fitted_error]
    }
    close $table

    foreach {name value} [list fixed_term $extra f3db_code14_mhz $f3db14 \
            f3db_code0_mhz [dict get $f3db 0] f3db_code31_mhz [dict get $f3db 31] \
            bank_law_worst_error_pct $worst_bank fitted_law_worst_error_pct $worst_fitted] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        law::bench
    } elseif {[llength $argv] == 3 && [lindex $argv 0] eq "table"} {
        law::table [lindex $argv 1] [lindex $argv 2]
    } else {
        puts stderr "usage: tclsh doc/records/trim_law_fit.tcl, or tclsh doc/records/trim_law_fit.tcl table RUN OUTPUT"
        exit 2
    }
}
