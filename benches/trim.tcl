#!/usr/bin/env tclsh

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts trim_logic.tcl]
source [file join $root scripts runs.tcl]
source [file join $root scripts model.tcl]

runs::require_environment trim.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set dir $env(SIGNOFF_DIR)
# At 140 us the amplitude is within 0.5% and THD within 0.01 points of their 160 us values
# at the three corners. Runs that give only a frequency stop at 80 us, where it is within
# 0.11% of its 160 us value and every code moves alike. Both from the runs of the clean
# sign-off run before this change, cut short.
set stop_us 140
set frequency_stop_us 80
set target 1.0e6
set osdi [file join $root build model livquad.osdi]

# DECKS
# Each run is the whole-circuit fixture with its code, temperature, supply and length set.
set header_lines [runs::header $env(SIGNOFF_HEADER)]

proc write_deck {name code temp vdd stop_us} {
    global dir header_lines env
    runs::write_run [file join $dir $name.sp] "Livquad trim run $name, code $code, $temp C, $vdd V" \
        $header_lines $env(SIGNOFF_NETLIST) $code $temp $vdd $stop_us
}

# RUNS
# Runs in one batch go in parallel, one ngspice thread each.
proc run_batch {names} {
    global dir
    dict for {name failure} [runs::batch $dir $names] {
        if {$failure ne {}} {
            error $failure
        }
    }
}

set results [dict create]
proc measure {name mode} {
    global dir results
    set figures [figures $mode [file join $dir $name.dat]]
    if {![regexp -line {^vc_v\s*=\s*(\S+)} [runs::read_file [file join $dir $name.log]] -> vc]} {
        error "run $name printed no V_C"
    }
    lappend figures vc_v $vc
    dict set results $name $figures
    return $figures
}

proc frequency {name} {
    global results
    expr {[dict get $results $name freq_mhz] * 1e6}
}

cd $dir
runs::write_spiceinit $dir

# PROPOSAL AT 27 C AND 3.3 V
# The model takes its parameters from the block benches at 27 C and 3.3 V on this corner's
# process, and proposes the code whose frequency lies nearest to the target.
set parameters [model::extract $dir $header_lines $env(SIGNOFF_NETLIST) 27 3.3]
model::write_sweep [file join $dir model_sweep.sp] $osdi $parameters 3.3
set model_frequencies [model::read_sweep [runs::run $dir model_sweep]]
set proposal [trim::propose $model_frequencies $target]

# PROPOSAL AND NEIGHBOURS
# Code 16 runs beside them where it is not one of them, so the untrimmed figure is the
# transistors' own.
set tried [trim::neighbours $proposal]
set runs {}
foreach code [lsort -integer -unique [concat $tried 16]] {
    write_deck code_$code $code 27 3.3 $frequency_stop_us
    lappend runs code_$code
}
run_batch $runs
set frequencies {}
foreach code $tried {
    measure code_$code quad
    dict set frequencies $code [frequency code_$code]
}
if {16 ni $tried} {
    measure code_16 quad
}
set untrimmed [expr {100.0 * ([frequency code_16] / $target - 1.0)}]
lassign [trim::best $frequencies $target] best

# BEST CODE IN FULL, AND HELD OVER TEMPERATURE AND SUPPLY
write_deck chosen $best 27 3.3 $stop_us
set held [dict create]
foreach temp {-40 85} {
    foreach vdd {3.0 3.6} {
        set name held_[string map {- m . p} ${temp}_$vdd]
        write_deck $name $best $temp $vdd $stop_us
        dict set held $name $vdd
    }
}
run_batch [concat chosen [dict keys $held]]
measure chosen osc
set best_distance [expr {abs([frequency chosen] / $target - 1.0)}]
set worst [trim::held [lmap name [dict keys $held] {measure $name osc}] $target]

# The integrator's output device needs about 0.3 V under VDD.
set headroom 1e99
dict for {name vdd} $held {
    set headroom [expr {min($headroom, $vdd - [dict get $results $name vc_v])}]
}

set chosen [dict get $results chosen]
foreach {figure value} [list \
        code $best proposal $proposal \
        error_pct [expr {100.0 * $best_distance}] \
        held_pct [expr {100.0 * [dict get $worst distance]}] \
        untrimmed_pct $untrimmed \
        amp_vo1_vpp [dict get $chosen amp_vo1_vpp] \
        amp_vo2_vpp [dict get $chosen amp_vo2_vpp] \
        balance_db [dict get $chosen balance_db] \
        thd_pct [expr {max([dict get $chosen thd_vo1_pct], [dict get $chosen thd_vo2_pct])}] \
        held_amp_min_vpp [dict get $worst amp_low] \
        held_amp_max_vpp [dict get $worst amp_high] \
        held_thd_pct [dict get $worst thd] \
        held_balance_db [dict get $worst balance] \
        vc_v [dict get $chosen vc_v] \
        held_vc_min_v [dict get $worst vc_low] \
        held_vc_max_v [dict get $worst vc_high] \
        held_vc_headroom_v $headroom] {
    puts [format "%s = %.6g" $figure $value]
}
