# Flow report reading tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow_report.tcl]

# Read a case file
# flow_timing.log and flow_route.json are the timing log and the route step's
# metrics that flow/flow_bench.tcl wrote in its two-by-two run at commit fc14a67.
proc read_case {name} {
    set handle [open [file join $::root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# Build a timing log from one slack line for each report
proc timing_log {lines} {
    set text {}
    foreach {header line} $lines {
        append text "== $header\n" "Startpoint: row_reg\n" "$line\n\n"
    }
    return "$text== end\n"
}

test flow-timing-known {the worst setup and hold slack over both corners} -body {
    flow_report::slacks [read_case flow_timing.log] {slow fast}
} -result {setup 37.188 hold 0.072}

test flow-timing-groups {the lowest slack of a report's path groups is kept} -body {
    flow_report::report_slack {setup slow} \
        "  43.100   slack (MET)\n\n  38.250   slack (MET)\n"
} -result 38.250

test flow-timing-violated {a negative slack is kept as it is} -body {
    dict get [flow_report::slacks [timing_log {
        {setup slow} {   12.000   slack (MET)}
        {hold slow}  {   -0.042   slack (VIOLATED)}
        {setup fast} {   30.000   slack (MET)}
        {hold fast}  {    0.100   slack (MET)}
    }] {slow fast}] hold
} -result -0.042

test flow-timing-missing-corner {a corner without its reports fails} -body {
    flow_report::slacks [timing_log {
        {setup slow} {   12.000   slack (MET)}
        {hold slow}  {    0.300   slack (MET)}
    }] {slow fast}
} -returnCodes error -result {timing report: setup fast is missing}

test flow-timing-no-path {a report without a path fails} -body {
    flow_report::slacks [timing_log {
        {setup slow} {No paths found.}
        {hold slow}  {    0.300   slack (MET)}
        {setup fast} {   30.000   slack (MET)}
        {hold fast}  {    0.100   slack (MET)}
    }] {slow fast}
} -returnCodes error -result {timing report: setup slow has no path}

test flow-timing-garbled {a slack line that cannot be read fails} -body {
    flow_report::slacks [timing_log {
        {setup slow} {   12.0O0   slack (MET)}
        {hold slow}  {    0.300   slack (MET)}
        {setup fast} {   30.000   slack (MET)}
        {hold fast}  {    0.100   slack (MET)}
    }] {slow fast}
} -returnCodes error -match glob -result {*setup slow has an unread slack line*}

test flow-timing-sign {a verdict against the sign of its slack fails} -body {
    flow_report::report_slack {hold fast} "  -0.010   slack (MET)\n"
} -returnCodes error -match glob -result {*calls a slack of -0.010 MET}

test flow-timing-truncated {a log that stops before its end fails} -body {
    flow_report::slacks [string map {"== end\n" {}} [read_case flow_timing.log]] {slow fast}
} -returnCodes error -result {timing report: the log stops before its end}

test flow-route-known {the route step's violation count} -body {
    flow_report::violations [read_case flow_route.json]
} -result 0

test flow-route-count {a count other than zero is read as it is} -body {
    flow_report::violations {{"detailedroute__route__drc_errors": 12, "detailedroute__route__vias": 626}}
} -result 12

test flow-route-missing {metrics with only the iterations' counts fail} -body {
    flow_report::violations {{"detailedroute__route__drc_errors__iter:3": 0}}
} -returnCodes error -result {route metrics: detailedroute__route__drc_errors is missing}

test flow-route-garbled {metrics that are not JSON fail} -body {
    flow_report::violations "\{\"detailedroute__route__drc_errors\": 0"
} -returnCodes error -match glob -result {route metrics: unreadable JSON*}

test flow-route-not-count {a violation count that is not a whole number fails} -body {
    flow_report::violations {{"detailedroute__route__drc_errors": "N/A"}}
} -returnCodes error -match glob -result {*not a count}
