#!/usr/bin/env tclsh

set root [file normalize [file dirname [file dirname [info script]]]]

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc read_file {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
}
foreach tool {make openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# The flow writes only under the work folder, since FLOW_HOME may be read-only. The
# extraction step leaves a file in its working folder, so make runs from there too.
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work
set platform ihp-sg13g2
set design livquad_meter
set results [file join $work results $platform $design base]
set reports [file join $work reports $platform $design base]
set logs [file join $work logs $platform $design base]
foreach folder [list $results $reports $logs] {
    file delete -force $folder
}

# STOCK FLOW
set started [clock milliseconds]
set flow_log [file join $work flow.log]
cd $work
if {[catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=1 finish >$flow_log 2>@1
} message]} {
    fail "the flow stopped, see $flow_log: [lindex [split $message \n] 0]"
}
puts stderr "flow.tcl: flow took [expr {([clock milliseconds] - $started) / 1000}] s"

foreach name {6_final.odb 6_final.sdc 6_final.spef 6_final.gds} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# VIOLATIONS
# Every marker in the detailed router's DRC report starts with a "violation type:" line, and
# their number must agree with the router's own count after its last iteration.
set route_log [read_file [file join $logs 5_2_route.log]]
set route_counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $route_log]
if {$route_counts eq ""} {
    fail "no count of routing violations in [file join $logs 5_2_route.log]"
}
set drc_logged [lindex $route_counts end]
set drc_count [regexp -all -line {^\s*violation type:} [read_file [file join $reports 5_route_drc.rpt]]]
if {$drc_count != $drc_logged} {
    fail "the DRC report holds $drc_count markers and the router counted $drc_logged"
}

# The last antenna check of the route step is the one that writes the report, which is
# empty when no net breaks the rule.
set antenna_counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$} $route_log]
if {$antenna_counts eq ""} {
    fail "no count of antenna violations in [file join $logs 5_2_route.log]"
}
set antenna_nets [lindex $antenna_counts end]
set antenna_report [string trim [read_file [file join $reports drt_antennas.log]]]
if {($antenna_nets == 0) != ($antenna_report eq "")} {
    fail "the antenna report and the count of $antenna_nets violating nets disagree"
}

# TIMING
# One Liberty at a time, so each corner sees only its own clock latency.
set liberty_folder [file join $env(FLOW_HOME) platforms $platform lib]
set liberty(slow) [file join $liberty_folder sg13g2_stdcell_slow_1p08V_125C.lib]
set liberty(fast) [file join $liberty_folder sg13g2_stdcell_fast_1p32V_m40C.lib]
set slack {}
foreach corner {slow fast} {
    set script [file join $work sta_$corner.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $liberty($corner)"
    puts $handle "read_db [file join $results 6_final.odb]"
    puts $handle "read_sdc [file join $results 6_final.sdc]"
    puts $handle "read_spef [file join $results 6_final.spef]"
    puts $handle "set_propagated_clock \[all_clocks\]"
    puts $handle "set_timing_derate -early 0.95"
    puts $handle "set_timing_derate -late 1.05"
    puts $handle "report_checks -path_delay max -format full_clock_expanded"
    puts $handle "report_checks -path_delay min -format full_clock_expanded"
    puts $handle "report_check_types -max_slew -max_capacitance -max_fanout -violators"
    puts $handle "puts \"check_setup begin\""
    puts $handle "check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -loops"
    puts $handle "puts \"check_setup end\""
    puts $handle "puts \"setup = \[worst_slack -max\]\""
    puts $handle "puts \"hold = \[worst_slack -min\]\""
    close $handle
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -exit $script >$sta_log 2>@1} message]} {
        fail "OpenSTA stopped at the $corner corner, see $sta_log"
    }
    set text [read_file $sta_log]
    if {[regexp -line {^\[ERROR} $text]} {
        fail "OpenSTA reported an error at the $corner corner, see $sta_log"
    }
    foreach check {setup hold} {
        if {![regexp -line "^$check = (\\S+)\\s*\$" $text match value]
                || ![string is double -strict $value] || abs($value) > 1e6} {
            fail "no $check slack at the $corner corner in $sta_log"
        }
        dict set slack $check $corner $value
    }
    if {![regexp {check_setup begin\n(.*)check_setup end\n} $text match setup_text]
            || [string trim $setup_text] ne ""} {
        fail "check_setup found unclocked or unconstrained paths at the $corner corner, see $sta_log"
    }
}

puts "violations = [expr {$drc_count + $antenna_nets}]"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s_slack_%s_ns = %.4f" $check $corner [dict get $slack $check $corner]]
    }
}
