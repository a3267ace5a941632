# known-answer tests of flow/metrics.tcl, run by tests/run.tcl

source [file join [file dirname [info script]] .. flow metrics.tcl]

proc case {name} {
    set channel [open [file join [file dirname [info script]] cases flow $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc equal {name got expected} {
    report $name [expr {$got eq $expected}] "got '$got', expected '$expected'"
}

# slack of either sign, and the final count rather than an iteration's
equal setup_negative [flow_metric [case report.json] finish__timing__setup__ws] -0.0145337
equal hold_positive [flow_metric [case report.json] finish__timing__hold__ws] 0.123988
equal exponent [flow_metric [case report.json] finish__timing__fmax__clock:clk] 4.96393e+08
equal last_key [flow_metric [case report.json] finish__timing__drv__max_fanout_limit] 8
equal final_count [flow_metric [case route.json] detailedroute__route__drc_errors] 3

# absent, garbled or truncated metrics
fails not_a_number {flow_metric [case garbled.json] finish__timing__setup__ws} "no number*"
fails absent {flow_metric [case garbled.json] finish__timing__hold__ws} "no number*"
fails iteration_only {flow_metric [case garbled.json] detailedroute__route__drc_errors} "no number*"
fails empty {flow_metric "" finish__timing__setup__ws} "no number*"

# corners in the order read, each once
equal corners [flow_corners [case report.log]] {slow fast}
equal no_corners [flow_corners "read_liberty /lib/one.lib\n"] {}
