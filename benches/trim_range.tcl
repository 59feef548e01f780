#!/usr/bin/env tclsh
# Trim over the whole bank through the model at one corner: f3dB at every code, the count at
# 27 C at a spread of codes, and the f3dB that the trim script predicts from the code-14 count.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench_lib.tcl]
source [file join $root benches spice_source.tcl]
source [file join $root benches model_bench.tcl]
source [file join $root scripts trim.tcl]

namespace eval range {
    variable count_codes {0 4 8 12 14 16 20 24 28 31}
    variable target 2e6
}

# Writes the parameters into folder and compiles a model top there; returns the image.
proc range::compile {folder top parameters} {
    file mkdir $folder
    model::write_parameters [file join $folder ladder_parameters.svh] $parameters
    if {[catch {bench::icarus_compile $folder [file rootname $top] [model::sources $top] [list $folder]} image]} {
        bench::fail $image
    }
    return $image
}

proc range::run {image code name} {
    set folder [file dirname $image]
    if {[catch {bench::icarus_run $folder [file rootname [file tail $image]]_$code $image [list +code=$code]} log]} {
        bench::fail "the model failed at code $code: $log"
    }
    return [bench::figure [bench::read_file $log] $name]
}

set folder [bench::setting SIGNOFF_DIR]
set header [bench::setting SIGNOFF_HEADER]
set netlist [bench::setting SIGNOFF_NETLIST]
file mkdir $folder

# block runs at the corner and at 27 C
set corner_logs [model::block_runs $folder $header $netlist]
set room_logs [model::block_runs $folder $header $netlist 27]
foreach {name logs} [list corner $corner_logs room $room_logs] {
    if {[catch {model::parameters $logs [model::wiring $netlist]} parameters]} { bench::fail $parameters }
    set image($name) [range::compile [file join $folder $name] \
        [expr {$name eq "corner" ? "f3db_top.sv" : "count_top.sv"}] $parameters]
}

# counts at 27 C
set counts [dict create]
foreach code $range::count_codes {
    dict set counts $code [expr {int([range::run $image(room) $code model_count])}]
}
set count14 [dict get $counts 14]
if {[catch {exec tclsh [file join $root scripts trim.tcl] $count14 $range::target 2> [file join $folder trim.log]} chosen]} {
    bench::fail "the trim script refused count $count14: $chosen"
}
if {![string is integer -strict $chosen]} { bench::fail "the trim script printed '$chosen'" }

# f3dB at every code against the prediction
set table [open [file join $folder trim_range.csv] w]
puts $table "code,f3db_model_mhz,f3db_predicted_mhz,prediction_error_pct,count_27c"
set worst 0.0
set lowest 1e9
set highest 0.0
for {set code 0} {$code < 32} {incr code} {
    set f3db [range::run $image(corner) $code model_f3db_mhz]
    set predicted [expr {[trim::predict $count14 $code] / 1e6}]
    set error [expr {($predicted - $f3db) / $f3db * 100.0}]
    set worst [expr {max($worst, abs($error))}]
    set lowest [expr {min($lowest, $f3db)}]
    set highest [expr {max($highest, $f3db)}]
    if {$code == $chosen} { set chosen_f3db $f3db }
    set count [expr {[dict exists $counts $code] ? [dict get $counts $code] : ""}]
    puts $table [format "%d,%.5f,%.5f,%.3f,%s" $code $f3db $predicted $error $count]
}
close $table

foreach {name value} [list count_27c $count14 code $chosen f3db_at_code_mhz $chosen_f3db \
        f3db_code0_mhz $highest f3db_code31_mhz $lowest worst_prediction_error_pct $worst] {
    puts [format "%s = %.6g" $name $value]
}
