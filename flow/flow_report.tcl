# gelcol flow report reading

package require json

namespace eval flow_report {}

# Split the timing log into its reports by their headers
proc flow_report::sections {text} {
    set sections [dict create]
    set name {}
    foreach line [split $text \n] {
        if {[regexp {^== (\S+(?: \S+)?)$} $line -> header]} {
            set name $header
            if {[dict exists $sections $name]} {
                error "timing report: $name appears twice"
            }
            dict set sections $name {}
        } elseif {$name ne {}} {
            dict append sections $name $line\n
        }
    }
    if {![dict exists $sections end]} {
        error "timing report: the log stops before its end"
    }
    return $sections
}

# Take the worst slack of one report
# A report holds one path for each path group, so the lowest slack is kept.
proc flow_report::report_slack {name text} {
    set slacks {}
    foreach line [split $text \n] {
        if {[string first slack $line] < 0} continue
        if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "timing report: $name has an unread slack line: [string trim $line]"
        }
        if {($value < 0) != ($verdict eq "VIOLATED")} {
            error "timing report: $name calls a slack of $value $verdict"
        }
        lappend slacks $value
    }
    if {[llength $slacks] == 0} {
        error "timing report: $name has no path"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Take the worst setup and hold slack over the corners
proc flow_report::slacks {text corners} {
    set sections [sections $text]
    set worst [dict create]
    foreach check {setup hold} {
        set values {}
        foreach corner $corners {
            set name "$check $corner"
            if {![dict exists $sections $name]} {
                error "timing report: $name is missing"
            }
            lappend values [report_slack $name [dict get $sections $name]]
        }
        dict set worst $check [tcl::mathfunc::min {*}$values]
    }
    return $worst
}

# Read the routing violations from the route step's metrics
proc flow_report::violations {text} {
    if {[catch {json::json2dict $text} metrics]} {
        error "route metrics: unreadable JSON: $metrics"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "route metrics: $key is missing"
    }
    set count [dict get $metrics $key]
    if {![string is integer -strict $count] || $count < 0} {
        error "route metrics: $key is '$count', not a count"
    }
    return $count
}
