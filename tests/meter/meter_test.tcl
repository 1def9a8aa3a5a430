# Known-answer tests of the result parsing in benches/meter.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set argv0 test
source [file join $root benches meter.tcl]
source [file join $root tests harness.tcl]

proc case {name} {
    global root
    meter::read_file [file join $root tests cases $name]
}

set stopped "doAnalyses: pause requested\n2 : condition met: stop  when v(finished_a) > 1.65\n"

# KNOWN ANSWERS
set reset [meter::parse_results reset [case meter_reset_good.log] {reset_unknowns reset_failures}]
pass_if reset_unknowns [expr {[dict get $reset reset_unknowns] == 2}] $reset
pass_if reset_failures [expr {[dict get $reset reset_failures] == 1}] $reset

set count [meter::parse_results count [case meter_count_good.log] {checks failures}]
pass_if count_failures [expr {[dict get $count failures] == 2}] $count

set clean [meter::parse_tester [case meter_tester_good.log] $stopped]
pass_if tester_reads [expr {[dict get $clean trim_reads] == 5}] $clean
pass_if tester_code [expr {[dict get $clean trim_code] == 23}] $clean
pass_if tester_clean [expr {[dict get $clean failures] == 0}] $clean

# The three sources of failures add up, each counted once.
set failing [meter::parse_tester [case meter_tester_failures.log] $stopped]
set figures [meter::figures $reset $count $failing]
pass_if total_failures [expr {[dict get $figures failures] == 6}] $figures
pass_if total_unknowns [expr {[dict get $figures reset_unknowns] == 2}] $figures
pass_if total_reads [expr {[dict get $figures trim_reads] == 5}] $figures

# BAD INPUTS
expect_error count_garbled {
    meter::parse_results count [case meter_count_garbled.log] {checks failures}
} "*not understood*"
expect_error count_missing {
    meter::parse_results count [case meter_count_missing.log] {checks failures}
} "*no failures"
expect_error count_twice {
    meter::parse_results count [case meter_count_twice.log] {checks failures}
} "*failures twice"
expect_error count_empty {meter::parse_results count "" {checks failures}} "*no checks"
expect_error no_checks {
    meter::figures $reset [dict create checks 0 failures 0] $clean
} "*no checks"
expect_error tester_short {meter::parse_tester [case meter_tester_short.log] $stopped} "*6 reads and printed 5"
expect_error tester_garbled {meter::parse_tester [case meter_tester_garbled.log] $stopped} "*not understood*"
expect_error tester_unfinished {meter::parse_tester [case meter_tester_good.log] ""} "*before the tester finished"
expect_error tester_fault {
    meter::parse_tester [case meter_tester_good.log] "${stopped}Error: no such vector finished_a\n"
} "ngspice reported a fault*"
expect_error missing_case {case meter_nothing.log} "missing *"

report meter
