#!/usr/bin/env tclsh

namespace eval meter {
    variable root [file normalize [file dirname [file dirname [info script]]]]
}

proc meter::read_file {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# RESULT PARSING
# Every line of a testbench's output is either a failure or one of its figures. Anything
# else, a missing figure or a figure given twice fails the bench.
proc meter::parse_results {name text figures} {
    set values {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^FAIL (.*)$} $line match what]} {
            puts stderr "$name: FAIL $what"
        } elseif {[regexp {^(\w+) = (\d+)$} $line match figure value] && $figure in $figures} {
            if {[dict exists $values $figure]} {
                error "$name printed $figure twice"
            }
            dict set values $figure $value
        } else {
            error "$name printed a line that is not understood: $line"
        }
    }
    foreach figure $figures {
        if {![dict exists $values $figure]} {
            error "$name printed no $figure"
        }
    }
    return $values
}

# The tester's lines can follow ngspice's progress text on the same line. Its run must end
# on the stop that the tester raises, and every read it counts must be printed.
proc meter::parse_tester {log errors} {
    foreach text [list $log $errors] {
        if {[regexp -nocase -line {^.*(error|fatal|timestep too small).*$} $text match]} {
            error "ngspice reported a fault: [string trim $match]"
        }
    }
    if {![regexp -line {condition met: stop} "$log\n$errors"]} {
        error "the run ended before the tester finished"
    }
    set reads {}
    set results {}
    foreach line [split $log \n] {
        if {![regexp {tester: (.*)$} $line match rest]} continue
        if {[regexp {^read \d+ code \d+ count \d+ pass [01]$} $rest]} {
            lappend reads $rest
        } else {
            lappend results $rest
        }
    }
    set values [parse_results tester [join $results \n] {trim_code trim_count trim_reads failures}]
    if {[llength $reads] != [dict get $values trim_reads]} {
        error "the tester counted [dict get $values trim_reads] reads and printed [llength $reads]"
    }
    foreach line $reads {
        puts stderr "tester: $line"
    }
    return $values
}

proc meter::figures {reset count bisection} {
    if {[dict get $count checks] == 0} {
        error "the count testbench made no checks"
    }
    set failures [expr {[dict get $reset reset_failures] + [dict get $count failures]
                        + [dict get $bisection failures]}]
    return [list \
        reset_unknowns [dict get $reset reset_unknowns] \
        failures $failures \
        trim_reads [dict get $bisection trim_reads]]
}

# ICARUS
proc meter::compile {name testbench} {
    variable root
    set sources [list [file join $root rtl livquad_meter.sv] [file join $root tests meter $testbench]]
    if {[catch {exec iverilog -g2012 -o $name.vvp {*}$sources >$name.compile.log 2>@1}]} {
        error "iverilog stopped on $testbench, see [file join [pwd] $name.compile.log]"
    }
}

proc meter::run_icarus {name testbench figures} {
    compile $name $testbench
    if {[catch {exec vvp -n $name.vvp 2>@1} text]} {
        error "vvp stopped on $name: $text"
    }
    set handle [open $name.log w]
    puts -nonewline $handle $text
    close $handle
    return [parse_results $name $text $figures]
}

# BISECTION AROUND THE MODEL
# CLK comes from a pulse source with 2 ns edges through a bridge, as on the tester. EN and
# TRIM reach the model's pins through 3.3 V bridges. The bridge into the meter has one
# threshold at VDDD/2, because the model's FOUT rests at VDDD/2 while EN holds VO1 at VCM.
proc meter::write_deck {path model parameters} {
    set handle [open $path w]
    puts $handle "Livquad meter trim by bisection around the model
Vclk clk_a 0 pulse(0 1.2 20n 2n 2n 48n 100n)
abridge_in \[clk_a fout\] \[clk fin\] vddd_in
.model vddd_in adc_bridge in_low=0.6 in_high=0.6
atester \[clk fin\] \[en t4 t3 t2 t1 t0 finished\] tester
.model tester d_cosim simulation=\"ivlng\" sim_args=\[\"bisect.vvp\"\]
abridge_out \[en t4 t3 t2 t1 t0 finished\] \[en_a t4_a t3_a t2_a t1_a t0_a finished_a\] vdd_out
.model vdd_out dac_bridge out_low=0 out_high=3.3 t_rise=5n t_fall=5n
N1 vo1 vo2 fout en_a t4_a t3_a t2_a t1_a t0_a livquad_model $parameters
.model livquad_model livquad_model
.control
pre_osdi $model
set num_threads=1
save v(finished_a)
stop when v(finished_a) > 1.65
tran 10n 5.5m
let stop_time = time\[length(time) - 1\]
print stop_time
.endc
.end"
    close $handle
}

proc meter::main {} {
    variable root
    global env

    foreach tool {iverilog vvp ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set dir [file normalize $env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build logic meter]
    }
    file mkdir $dir
    cd $dir

    set reset [run_icarus reset reset_tb.sv {reset_unknowns reset_failures}]
    set count [run_icarus count count_tb.sv {checks failures}]

    set model [file join $root build model livquad.osdi]
    if {![file isfile $model]} {
        error "no model at $model (make model)"
    }
    compile bisect bisect_tb.sv
    # C1 and C2 are raised by 1/0.88 over the typical ones, so every code runs about 12% slow
    # and the search has to walk the trim range from the untrimmed code 16.
    write_deck bisect.sp $model "c1=4.4255p c2=4.9270p"
    if {[catch {exec ngspice -b bisect.sp >bisect.log 2>bisect.err} message]} {
        error "ngspice stopped, see [file join $dir bisect.err]: [lindex [split $message \n] 0]"
    }
    set bisection [parse_tester [read_file bisect.log] [read_file bisect.err]]

    foreach {name value} [figures $reset $count $bisection] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch meter::main message]} {
        puts stderr "meter.tcl: $message"
        exit 1
    }
}
