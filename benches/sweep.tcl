#!/usr/bin/env tclsh

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts runs.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts records.tcl]

runs::require_environment sweep.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD}
set dir $env(SIGNOFF_DIR)
set temp $env(SIGNOFF_TEMP)
set vdd $env(SIGNOFF_VDD)
set netlist $env(SIGNOFF_NETLIST)
set osdi [file join $root build model livquad.osdi]
# The frequency at 100 us is within 0.02% of its 160 us value at the three corners.
set stop_us 100
# Each whole-circuit run takes about 4 CPU-minutes at tt, and four at a time leave half
# of an 8-core machine to other work.
set jobs 4

cd $dir
runs::write_spiceinit $dir
set header [runs::header $env(SIGNOFF_HEADER)]
set failures {}

# TRANSISTORS AT EVERY CODE
set names {}
for {set code 0} {$code < 32} {incr code} {
    runs::write_run [file join $dir code_$code.sp] "Livquad sweep run code_$code, code $code, $temp C, $vdd V" \
        $header $netlist $code $temp $vdd $stop_us
    lappend names code_$code
}
set outcome [runs::batch $dir $names $jobs]
set transistor [dict create]
for {set code 0} {$code < 32} {incr code} {
    set failure [dict get $outcome code_$code]
    if {$failure eq {} && [catch {figures quad [file join $dir code_$code.dat]} found]} {
        set failure $found
    }
    if {$failure ne {}} {
        lappend failures "code $code: no frequency ([records::one_line $failure])"
        continue
    }
    dict set transistor $code [expr {[dict get $found freq_mhz] * 1e6}]
}

# MODEL AT THE SAME CORNER
if {[catch {
    set parameters [model::extract $dir $header $netlist $temp $vdd]
    model::write_sweep [file join $dir model_sweep.sp] $osdi $parameters $vdd
    set model [model::read_sweep [runs::run $dir model_sweep]]
} message]} {
    lappend failures "model: no sweep ([records::one_line $message])"
    set model [dict create]
}

# FIGURES
set errors [records::model_errors $transistor $model]
for {set code 0} {$code < 32} {incr code} {
    if {[dict exists $transistor $code]} {
        puts [format "f_transistor_mhz_%d = %.6g" $code [expr {[dict get $transistor $code] / 1e6}]]
    }
    if {[dict exists $model $code]} {
        puts [format "f_model_mhz_%d = %.6g" $code [expr {[dict get $model $code] / 1e6}]]
    }
    if {[dict exists $errors $code]} {
        puts [format "model_error_pct_%d = %.6g" $code [dict get $errors $code]]
    }
}

# Step and range need every code, so a sweep with a failed code gives neither.
if {[dict size $transistor] == 32} {
    lassign [model::sweep_figures $transistor] step low high
    puts [format "step_max_pct = %.6g" $step]
    puts [format "f_min_mhz = %.6g" [expr {$low / 1e6}]]
    puts [format "f_max_mhz = %.6g" [expr {$high / 1e6}]]
}
if {[dict size $errors] > 0} {
    puts [format "model_error_max_pct = %.6g" [records::largest $errors]]
}

foreach failure $failures {
    puts $failure
}
exit [expr {[llength $failures] > 0}]
