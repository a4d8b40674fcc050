# Routed controller report tests

source [file join $::project flow report.tcl]

set absent [file join [::tcltest::temporaryDirectory] absent.txt]

proc flow_case {name} {
    return [file join $::project tests cases $name]
}

test ctrl_flow-1 {violations add the last routing count and the last antenna net count} -body {
    ctrl_flow::violations [flow_case ctrl_flow_route.txt]
} -result 5

test ctrl_flow-2 {a garbled routing count fails} -body {
    ctrl_flow::violations [flow_case ctrl_flow_route_garbled.txt]
} -returnCodes error -match glob -result {unparsed routing violation line: *3a.}

test ctrl_flow-3 {a route log without the antenna check fails} -body {
    ctrl_flow::violations [flow_case ctrl_flow_route_no_antenna.txt]
} -returnCodes error -result {no antenna violation count in the route log}

test ctrl_flow-4 {a missing route log fails} -body {
    ctrl_flow::violations $absent
} -returnCodes error -match glob -result {no route log at *}

test ctrl_flow-5 {one corner gives its name, setup and hold slack} -body {
    ctrl_flow::corner_slacks [flow_case ctrl_flow_sta_slow.txt]
} -result {slow 0.443 0.776}

test ctrl_flow-6 {a violated setup keeps its sign} -body {
    ctrl_flow::corner_slacks [flow_case ctrl_flow_sta_violated.txt]
} -result {slow -0.250 0.776}

test ctrl_flow-7 {worst of slow then fast takes setup from slow and hold from fast} -body {
    ctrl_flow::worst [list [ctrl_flow::corner_slacks [flow_case ctrl_flow_sta_slow.txt]] \
        [ctrl_flow::corner_slacks [flow_case ctrl_flow_sta_fast.txt]]]
} -result {0.443 0.104}

test ctrl_flow-8 {worst of fast then slow gives the same} -body {
    ctrl_flow::worst [list [ctrl_flow::corner_slacks [flow_case ctrl_flow_sta_fast.txt]] \
        [ctrl_flow::corner_slacks [flow_case ctrl_flow_sta_slow.txt]]]
} -result {0.443 0.104}

test ctrl_flow-9 {a negative slack is the worst in either order} -body {
    list [ctrl_flow::worst {{slow 0.2 -0.3} {fast -0.1 0.4}}] \
        [ctrl_flow::worst {{fast -0.1 0.4} {slow 0.2 -0.3}}]
} -result {{-0.1 -0.3} {-0.1 -0.3}}

test ctrl_flow-10 {a timing log without the hold slack fails} -body {
    ctrl_flow::corner_slacks [flow_case ctrl_flow_sta_no_hold.txt]
} -returnCodes error -match glob -result {no worst min slack in *}

test ctrl_flow-11 {a garbled slack fails} -body {
    ctrl_flow::corner_slacks [flow_case ctrl_flow_sta_garbled.txt]
} -returnCodes error -match glob -result {unparsed slack line in *: worst slack min 0.7.76}

test ctrl_flow-12 {a timing log that names no corner fails} -body {
    ctrl_flow::corner_slacks [flow_case ctrl_flow_route.txt]
} -returnCodes error -match glob -result {no corner named in *}

test ctrl_flow-13 {a missing timing log fails} -body {
    ctrl_flow::corner_slacks $absent
} -returnCodes error -match glob -result {no timing log at *}

test ctrl_flow-14 {no corner at all fails} -body {
    ctrl_flow::worst {}
} -returnCodes error -result {no corner timed}

test ctrl_flow-15 {the 5 % derates are found} -body {
    ctrl_flow::check_derates [flow_case ctrl_flow_final.sdc]
} -result {}

test ctrl_flow-16 {constraints without the late derate fail} -body {
    ctrl_flow::check_derates [flow_case ctrl_flow_no_late_derate.sdc]
} -returnCodes error -match glob -result {no late derate in *}

test ctrl_flow-17 {a 10 % early derate fails} -body {
    ctrl_flow::check_derates [flow_case ctrl_flow_wide_derate.sdc]
} -returnCodes error -match glob -result {early derate 0.9000 in *, 0.95 expected}
