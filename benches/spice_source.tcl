# Reading the project's hand-written subcircuits, so that a bench can build a block from the
# same parameters and device lines as the circuit.

namespace eval spice_source {}

# Lines of a SPICE file with continuation lines joined and comments dropped.
proc spice_source::lines {path} {
    if {![file readable $path]} { error "spice_source: no file $path" }
    set file [open $path]
    set text [read $file]
    close $file
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} { error "spice_source: $path begins with a continuation line" }
            lset result end "[lindex $result end] [string trim [string range $line 1 end]]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# name=value pairs of a line, values with braces kept whole
proc spice_source::pairs {line} {
    set result [dict create]
    foreach {- key value} [regexp -all -inline {(\w+)=(\{[^\}]*\}|\S+)} $line] {
        dict set result [string tolower $key] $value
    }
    return $result
}

# Returns a dict with the subcircuit's defaults, its .param lines and its instance lines.
proc spice_source::subckt {path name} {
    set inside 0
    set found 0
    set defaults {}
    set parameters {}
    set instances [dict create]
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq [string tolower $name]} {
            set inside 1
            set found 1
            set defaults [pairs $line]
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first eq ".param"} {
            lappend parameters $line
        } elseif {$inside} {
            dict set instances $first $line
        }
    }
    if {!$found} { error "spice_source: no subcircuit $name in $path" }
    if {$inside} { error "spice_source: subcircuit $name in $path has no .ends" }
    return [dict create defaults $defaults parameters $parameters instances $instances]
}

# What follows the model name on an instance line (its geometry).
proc spice_source::instance_tail {source instance model} {
    set instance [string tolower $instance]
    if {![dict exists $source instances $instance]} { error "spice_source: no instance $instance" }
    set line [dict get $source instances $instance]
    if {![regexp -nocase "^\\S+(?:\\s+\\S+)*?\\s+$model\\s+(.*)\$" $line -> tail]} {
        error "spice_source: $instance is not a $model: $line"
    }
    return $tail
}

# .param lines for the defaults (each replaced by an override where given), then the
# subcircuit's own .param lines.
proc spice_source::parameter_lines {source overrides} {
    set result {}
    dict for {key value} [dict get $source defaults] {
        if {[dict exists $overrides $key]} { set value [dict get $overrides $key] }
        lappend result ".param $key=$value"
    }
    lappend result {*}[dict get $source parameters]
    return $result
}

# A SPICE number with its scale suffix (1.5f, 2k, 3meg)
proc spice_source::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*$} $text -> value suffix]} {
        error "spice_source: cannot read the number '$text'"
    }
    if {$suffix ne ""} { set value [expr {$value * [dict get $scales [string tolower $suffix]]}] }
    expr {double($value)}
}
