# Run log values

namespace eval run_log {}

# Read every "name = number" line of a run log
proc run_log::read {who path} {
    if {![file readable $path]} {
        error "$who: cannot read $path"
    }
    set values [dict create]
    set handle [open $path r]
    foreach line [split [::read $handle] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $handle
    return $values
}

# Fetch one number, refusing a missing or garbled value
# Only plain decimal numbers pass, because Tcl also reads Inf, NaN and
# hexadecimal, octal and binary integers as numbers.
proc run_log::number {who values name} {
    if {![dict exists $values $name]} {
        error "$who: $name is missing from the run"
    }
    set value [dict get $values $name]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$who: $name is not a number: $value"
    }
    return $value
}
