#!/usr/bin/env tclsh
# Collects the long records from signoff's run folders into doc/records: tclsh doc/records/records.tcl response|noise|thd|thd_10m RUN OUTPUT

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts synth.tcl]
source [file join $root benches waveform.tcl]

namespace eval records {
    variable corners {tt ss_cold ss_hot ff_cold}
    variable trim_figures {count code f3db_mhz atten_db thd_db gain_db predicted_mhz prediction_error_pct startup_us loop_amplitude_mv
        f3db_10m_mhz atten_10m_db gain_10m_db predicted_10m_mhz prediction_10m_error_pct}
    variable thd_amplitude {thd_500k_150m thd_500k_300m thd_500k_450m thd_500k_600m}
    variable thd_frequency {thd_100k_300m thd_300k_300m thd_500k_300m thd_1m_300m thd_1m5_300m thd_1m9_300m}
    variable thd_figures {frequency_khz amplitude_v code step_ns start_us periods fundamental_v gain_db thd_db}
}

proc records::fail {message} {
    puts stderr "records: $message"
    exit 1
}

proc records::read_text {path} {
    if {![file readable $path]} { fail "no file $path" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The first two columns of a wrdata file, through the trim bench's own reader.
proc records::read_columns {path} {
    if {[catch {waveform::read $path} columns]} { fail $columns }
    return $columns
}

# 'name = number' from a log; a missing figure fails.
proc records::figure {text name path} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "$path has no figure '$name'"
    }
    return $value
}

# Wall minutes of one run, from the first and last file written in its folder.
proc records::minutes {folder} {
    set times {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file type $path] eq "file"} { lappend times [file mtime $path] }
    }
    if {[llength $times] == 0} { fail "no files in $folder" }
    expr {([tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]) / 60.0}
}

proc records::open_csv {output name target} {
    file mkdir $output
    set file [open [file join $output $name] w]
    puts $file "# make $target, written by doc/records/records.tcl from signoff's run folders (extracted op-amp and networks)"
    return $file
}

# |H|^2 is quadratic in f near a simple zero, so a parabola through the three points around the
# least gain places the notch between grid points. The depth is the least gain on the grid, since
# the parabola's floor is no measure of it.
proc records::notch {frequencies gains index} {
    set f0 [lindex $frequencies [expr {$index - 1}]]
    set f1 [lindex $frequencies $index]
    set f2 [lindex $frequencies [expr {$index + 1}]]
    lassign [lmap i [list [expr {$index - 1}] $index [expr {$index + 1}]] { expr {pow(10.0, [lindex $gains $i] / 10.0)} }] p0 p1 p2
    set d01 [expr {($p1 - $p0) / ($f1 - $f0)}]
    set d12 [expr {($p2 - $p1) / ($f2 - $f1)}]
    set curvature [expr {($d12 - $d01) / ($f2 - $f0)}]
    if {$curvature <= 0} { return [list $f1 [lindex $gains $index]] }
    set vertex [expr {(($f0 + $f1) - $d01 / $curvature) / 2.0}]
    list $vertex [lindex $gains $index]
}

# gain at one frequency, linear in log f between grid points
proc records::interpolate {frequencies gains frequency} {
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set high [lindex $frequencies $i]
        if {$high < $frequency} { continue }
        set low [lindex $frequencies [expr {$i - 1}]]
        set weight [expr {log($frequency / $low) / log($high / $low)}]
        return [expr {(1.0 - $weight) * [lindex $gains [expr {$i - 1}]] + $weight * [lindex $gains $i]}]
    }
    fail "$frequency Hz is past the end of the response"
}

# local minima of the gain from 3 MHz up
proc records::notches {frequencies gains} {
    set found {}
    for {set i 1} {$i < [llength $frequencies] - 1} {incr i} {
        if {[lindex $frequencies $i] < 3e6} { continue }
        set gain [lindex $gains $i]
        if {$gain < [lindex $gains [expr {$i - 1}]] && $gain <= [lindex $gains [expr {$i + 1}]]} {
            lappend found [notch $frequencies $gains $i]
        }
    }
    return $found
}

proc records::response {run output} {
    variable corners
    variable trim_figures

    # four responses on one grid
    set grid {}
    set curves [dict create]
    foreach corner $corners {
        set folder [file join $run spec trim $corner]
        lassign [read_columns [file join $folder response.txt]] frequencies gains
        if {$grid eq ""} {
            set grid $frequencies
        } elseif {[llength $grid] != [llength $frequencies]} {
            fail "the $corner response has [llength $frequencies] points, against [llength $grid] at [lindex $corners 0]"
        }
        dict set curves $corner $gains
        set text [read_text [file join $folder command.log]]
        foreach name $trim_figures {
            dict set figures $corner $name [figure $text $name [file join $folder command.log]]
        }
        dict set figures $corner minutes [minutes $folder]
    }
    if {abs([lindex $grid 0] - 1e4) > 1 || [lindex $grid end] < 3.9e7} {
        fail "the response runs from [lindex $grid 0] to [lindex $grid end] Hz, not 10 kHz to 40 MHz"
    }

    # every third point of the bench's 100 a decade
    set file [open_csv $output response.csv record-response]
    puts $file "frequency_hz,[join [lmap corner $corners { format gain_db_%s $corner }] ,]"
    for {set i 0} {$i < [llength $grid]} {incr i 3} {
        puts $file [join [concat [format %.6g [lindex $grid $i]] [lmap corner $corners { format %.4f [lindex [dict get $curves $corner] $i] }]] ,]
    }
    close $file

    # the 10 MHz mode at the same code, every third point
    set grid_10m {}
    set curves_10m [dict create]
    foreach corner $corners {
        lassign [read_columns [file join $run spec trim $corner response_10m.txt]] frequencies gains
        if {$grid_10m eq ""} {
            set grid_10m $frequencies
        } elseif {[llength $grid_10m] != [llength $frequencies]} {
            fail "the $corner 10 MHz response has [llength $frequencies] points, against [llength $grid_10m]"
        }
        dict set curves_10m $corner $gains
    }
    if {abs([lindex $grid_10m 0] - 1e5) > 1 || [lindex $grid_10m end] < 3.9e8} {
        fail "the 10 MHz response runs from [lindex $grid_10m 0] to [lindex $grid_10m end] Hz, not 100 kHz to 400 MHz"
    }
    set file [open_csv $output response_10m.csv record-response]
    puts $file "frequency_hz,[join [lmap corner $corners { format gain_db_%s $corner }] ,]"
    for {set i 0} {$i < [llength $grid_10m]} {incr i 3} {
        puts $file [join [concat [format %.6g [lindex $grid_10m $i]] [lmap corner $corners { format %.4f [lindex [dict get $curves_10m $corner] $i] }]] ,]
    }
    close $file

    set file [open_csv $output response_figures.csv record-response]
    puts $file "corner,[join $trim_figures ,],wall_minutes"
    foreach corner $corners {
        puts $file [join [concat $corner [lmap name [concat $trim_figures minutes] { format %.6g [dict get $figures $corner $name] }]] ,]
    }
    close $file

    ideal $grid [dict get $curves tt] [dict get $figures tt] $output
}

# keeps a tiny negative value from printing as -0.000
proc records::rounded {value} {
    expr {abs($value) < 5e-4 ? 0.0 : $value}
}

# The tt response against the ideal leapfrog of the synthesis, at 2 MHz and at the measured f3dB.
proc records::ideal {grid gains figures output} {
    set elements [synth::ladder_elements]
    set equations [synth::state_equations $elements [synth::equal_swing_scales $elements]]
    set nominal $synth::f3db
    set measured [expr {[dict get $figures f3db_mhz] * 1e6}]
    set reference [dict get $figures gain_db]

    set ideal_nominal {}
    set ideal_moved {}
    foreach frequency $grid {
        lappend ideal_nominal [synth::gain_db $equations [expr {$frequency / $nominal}]]
        lappend ideal_moved [synth::gain_db $equations [expr {$frequency / $measured}]]
    }

    # the passband from the bench's gain at 100 kHz, the stopband relative to it
    set passband_nominal 0.0
    set passband_moved 0.0
    set stopband_measured Inf
    set stopband_ideal Inf
    foreach frequency $grid gain $gains nominal_gain $ideal_nominal moved_gain $ideal_moved {
        if {$frequency <= 2e6} {
            set passband_nominal [expr {max($passband_nominal, abs($gain - $reference - $nominal_gain))}]
            set passband_moved [expr {max($passband_moved, abs($gain - $reference - $moved_gain))}]
        }
        if {$frequency >= 4e6} {
            set stopband_measured [expr {min($stopband_measured, $reference - $gain)}]
            set stopband_ideal [expr {min($stopband_ideal, -$nominal_gain)}]
        }
    }
    set measured_notches [notches $grid $gains]
    set ideal_notches [lmap zero [dict get $elements zeros] { expr {$zero * $nominal} }]
    if {[llength $measured_notches] != [llength $ideal_notches]} {
        fail "the tt response has [llength $measured_notches] notches above 3 MHz, the ideal [llength $ideal_notches]"
    }

    set file [open_csv $output shape_tt.csv record-response]
    puts $file "quantity,measured_tt,ideal_2mhz,unit"
    puts $file [format "f3db,%.4f,%.4f,MHz" [expr {$measured / 1e6}] [expr {$nominal / 1e6}]]
    puts $file [format "gain_100k,%.3f,%.3f,dB" $reference [rounded [synth::gain_db $equations [expr {1e5 / $nominal}]]]]
    puts $file [format "passband_deviation_to_2mhz,%.3f,,dB" $passband_nominal]
    puts $file [format "passband_deviation_to_2mhz_ideal_at_measured_f3db,%.3f,,dB" $passband_moved]
    foreach point {500e3 1e6 1.5e6 2e6} {
        set gain [interpolate $grid $gains $point]
        puts $file [format "gain_%gk,%.3f,%.3f,dB" [expr {$point / 1e3}] [rounded [expr {$gain - $reference}]] [rounded [synth::gain_db $equations [expr {$point / $nominal}]]]]
    }
    puts $file [format "stopband_attenuation_from_4mhz,%.2f,%.2f,dB" $stopband_measured $stopband_ideal]
    set index 0
    foreach found $measured_notches zero $ideal_notches {
        incr index
        lassign $found frequency depth
        puts $file [format "notch_%d_frequency,%.4f,%.4f,MHz" $index [expr {$frequency / 1e6}] [expr {$zero / 1e6}]]
        puts $file [format "notch_%d_depth,%.1f,,dB" $index [expr {$reference - $depth}]]
    }
    close $file
}

proc records::noise {run output} {
    # the row's own temperature names the folder (tt_temp_85)
    set folders [glob -nocomplain -directory [file join $run spec noise] -types d tt*]
    if {[llength $folders] != 1} { fail "expected one tt run of the noise bench in $run, found [llength $folders]" }
    set folder [lindex $folders 0]
    set text [read_text [file join $folder run.log]]
    set total [figure $text vn_uv [file join $folder run.log]]
    lassign [read_columns [file join $folder noise_density.txt]] frequencies densities
    if {[lindex $frequencies 0] > 10.5 || [lindex $frequencies end] < 1.9e6} {
        fail "the density runs from [lindex $frequencies 0] to [lindex $frequencies end] Hz, not 10 Hz to 2 MHz"
    }
    set file [open_csv $output noise.csv record-noise]
    puts $file "frequency_hz,density_nv_rthz"
    foreach frequency $frequencies density $densities {
        puts $file [format "%.6g,%.4f" $frequency [expr {$density * 1e9}]]
    }
    close $file
    # the 10 MHz mode, 10 Hz to 10 MHz
    set total_10m [figure $text vn_10m_uv [file join $folder run.log]]
    lassign [read_columns [file join $folder noise_density_10m.txt]] frequencies densities
    if {[lindex $frequencies 0] > 10.5 || [lindex $frequencies end] < 9.5e6} {
        fail "the 10 MHz density runs from [lindex $frequencies 0] to [lindex $frequencies end] Hz, not 10 Hz to 10 MHz"
    }
    set file [open_csv $output noise_10m.csv record-noise]
    puts $file "frequency_hz,density_nv_rthz"
    foreach frequency $frequencies density $densities {
        puts $file [format "%.6g,%.4f" $frequency [expr {$density * 1e9}]]
    }
    close $file

    set file [open_csv $output noise_figures.csv record-noise]
    puts $file "corner,temp_c,vn_uv,vn_10m_uv,wall_minutes"
    puts $file [format "tt,%s,%.6g,%.6g,%.3g" [temperature $folder] $total $total_10m [minutes $folder]]
    close $file
}

# the .temp card of the run's deck or header
proc records::temperature {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *.sp *.spice] {
        foreach {-> value} [regexp -all -inline -line {^\.temp\s+(\S+)} [read_text $path]] { lappend found $value }
    }
    if {[llength [lsort -unique $found]] != 1} { fail "the run in $folder has temperatures '$found'" }
    lindex $found 0
}

proc records::thd {run output} {
    variable thd_amplitude
    variable thd_frequency
    variable thd_figures
    foreach {name benches} [list thd_amplitude.csv $thd_amplitude thd_frequency.csv $thd_frequency] {
        set file [open_csv $output $name record-thd]
        puts $file "[join $thd_figures ,],wall_minutes"
        foreach bench $benches {
            set folder [file join $run spec $bench tt]
            set text [read_text [file join $folder command.log]]
            set row [lmap figure $thd_figures { format %.6g [figure $text $figure [file join $folder command.log]] }]
            puts $file [join [concat $row [format %.3g [minutes $folder]]] ,]
        }
        close $file
    }
}

# THD of the 10 MHz mode at 2.5 MHz against amplitude, one folder for each tone of the sweep
proc records::thd_10m {run output} {
    set folders [lsort [glob -nocomplain -directory [file join $run spec thd_10m] -types d tt*]]
    if {[llength $folders] < 2} { fail "expected a sweep of tones in [file join $run spec thd_10m], found [llength $folders] runs" }
    set rows {}
    foreach folder $folders {
        set text [read_text [file join $folder run.log]]
        set amplitude [figure $text fundamental_mv [file join $folder run.log]]
        lappend rows [list [amplitude_of $folder] $amplitude [figure $text thd_10m_db [file join $folder run.log]] [minutes $folder]]
    }
    set file [open_csv $output thd_10m_amplitude.csv record-thd-10m]
    puts $file "tone_v,fundamental_mv,thd_10m_db,wall_minutes"
    foreach row [lsort -real -index 0 $rows] {
        puts $file [format "%.4g,%.5g,%.5g,%.3g" {*}$row]
    }
    close $file
}

# the tone of a swept run, from the last .param tone= line of its deck
proc records::amplitude_of {folder} {
    set found [regexp -all -inline -line {^\.param.*\mtone=([0-9.eE+-]+)} [read_text [file join $folder run.sp]]]
    if {[llength $found] == 0} { fail "no tone in [file join $folder run.sp]" }
    lindex $found end
}

if {[llength $argv] != 3 || [lindex $argv 0] ni {response noise thd thd_10m}} {
    records::fail "usage: records.tcl response|noise|thd|thd_10m RUN OUTPUT"
}
lassign $argv record run output
records::$record $run $output
