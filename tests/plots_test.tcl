# Known-answer tests of the measurements in scripts/plots.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 test
source [file join $root scripts plots.tcl]

source [file join $root tests harness.tcl]
set work [file join $root build tests plots]
file mkdir $work

proc check {name script predicate} {
    if {[catch {uplevel 1 $script} value]} {
        set value "error: $value"
    }
    pass_if $name [uplevel 1 [list apply [list {value} [list expr $predicate]] $value]] $value
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# SYNTHETIC TABLE
# vo1 = a(t) (cos(w t) + h2 cos(2 w t) + h3 cos(3 w t)), vo2 = a(t) cos(w t + lead);
# a(t) is a0 until EN, then moves to a_end as a_end + (a0 - a_end) exp(-(t - t_en)/tau).
proc synth_file {path args} {
    array set p {f 1.0e6 a0 0.35 a_end 0.5 tau 8e-6 t_en 5e-6 h2 0.003 h3 0.01
                 lead 91.5 stop 60e-6 step 5e-9 en_edges 1}
    array set p $args
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * $p(f)}]
    set phase [expr {$p(lead) * $pi / 180}]
    set handle [open $path w]
    puts $handle "time vo1d vo2d enh idd"
    for {set i 0} {$i * $p(step) <= $p(stop)} {incr i} {
        set t [expr {$i * $p(step)}]
        set a $p(a0)
        if {$t >= $p(t_en)} {
            set a [expr {$p(a_end) + ($p(a0) - $p(a_end)) * exp(-($t - $p(t_en)) / $p(tau))}]
        }
        set v1 [expr {$a * (cos($w * $t) + $p(h2) * cos(2 * $w * $t) + $p(h3) * cos(3 * $w * $t))}]
        set v2 [expr {$a * cos($w * $t + $phase)}]
        set en [expr {($p(en_edges) > 0 && $t >= $p(t_en)) ? 1.65 : -1.65}]
        if {$p(en_edges) == 2 && $t >= 2 * $p(t_en) && $t < 2 * $p(t_en) + 1e-6} {
            set en -1.65
        }
        puts $handle [format "%.9e %.6e %.6e %.3f 5e-4" $t $v1 $v2 $en]
    }
    close $handle
    return $path
}

proc synth {path args} {
    wave::read_table [synth_file $path {*}$args]
}

proc dbc_of {rows k} {
    foreach row $rows {
        if {[lindex $row 0] == $k} {
            return [lindex $row 1]
        }
    }
    error "no harmonic $k"
}

# SPECTRUM
set base [synth [file join $work base.dat]]
set rows [plots::spectrum $base]
check third_harmonic {dbc_of $rows 3} {[near $value -40.0 0.1]}
check second_harmonic {dbc_of $rows 2} {[near $value [expr {20 * log10(0.003)}] 0.2]}
check empty_harmonic {dbc_of $rows 5} {$value < -90}
check nine_harmonics {llength $rows} {$value == 9}
set louder [synth [file join $work louder.dat] h3 0.02]
check factor_two {dbc_of [plots::spectrum $louder] 3} {[near $value -33.98 0.1]}

# SETTLED CYCLES
set cycles [plots::cycles $base 3]
check cycles_from_zero {lindex $cycles 0 0} {$value >= 0 && $value < 0.01}
check cycles_span {lindex $cycles end 0} {[near $value 3.0 0.01]}

# START-UP FROM EN
set envelope [plots::startup $base]
check first_period_after_en {lindex $envelope 0 0} {$value > 1.0 && $value <= 2.0}
check envelope_grows {lindex $envelope 0 1} {$value < 0.9}
check envelope_final {lindex $envelope end 1} {[near $value 1.0 0.03]}
check envelope_times_rise {expr {[lindex $envelope end 0] > [lindex $envelope 0 0]}} {$value}
set restart [synth [file join $work restart.dat] en_edges 2]
expect_error two_enable_edges {plots::startup $restart} "EN must rise once, rose 2 times"
set no_enable [synth [file join $work noen.dat] en_edges 0]
expect_error no_enable_edge {plots::startup $no_enable} "EN must rise once, rose 0 times"

# QUADRATURE OF ONE SAMPLE
set sample [plots::quad_sample [file join $work base.dat]]
check settled {dict get $sample settled} {$value == 1}
check quad_error {dict get $sample error_deg} {[near $value 1.5 0.05]}
set lagging [plots::quad_sample [synth_file [file join $work lag.dat] lead 88.0]]
check lag_error {dict get $lagging error_deg} {[near $value 2.0 0.05]}
set dead [plots::quad_sample [synth_file [file join $work dead.dat] a_end 0.0005]]
check dead_not_settled {dict get $dead settled} {$value == 0}
check dead_amplitude {dict get $dead amp_vpp} {$value < 0.01}
check dead_no_error {dict get $dead error_deg} {$value eq {}}
set low [plots::quad_sample [synth_file [file join $work low.dat] a_end 0.44]]
check under_row_not_settled {dict get $low settled} {$value == 0}
# Over 0.9 Vpp at the end but still growing by 14% over its last ten periods
set growing [plots::quad_sample [synth_file [file join $work growing.dat] a0 0.01 a_end 1.0 \
    tau 60e-6]]
check growing_not_settled {dict get $growing settled} {$value == 0}
check growing_amplitude {dict get $growing amp_vpp} {$value > 0.9}
check growing_no_error {dict get $growing error_deg} {$value eq {}}

# WORST OF THE SAMPLES, BOTH ORDERS
set a [dict create settled 1 amp_vpp 1.0 error_deg 0.4]
set b [dict create settled 1 amp_vpp 1.0 error_deg 1.2]
set c [dict create settled 0 amp_vpp 0.001 error_deg {}]
check worst_forward {plots::quad_summary [list $a $b $c]} {$value eq {1.2 1}}
check worst_backward {plots::quad_summary [list $c $b $a]} {$value eq {1.2 1}}
check none_settled {plots::quad_summary [list $c $c]} {$value eq {{} 2}}

# COMPLETE RUNS
# A run folder as signoff leaves it: the deck, its log and the table it wrote.
proc run_folder {name table log} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    file copy -force $table [file join $folder quad.dat]
    set handle [open [file join $folder run.sp] w]
    puts $handle "Livquad quadrature\n.control\ntran 2n 60u 0 10n\n.endc\n.end"
    close $handle
    set handle [open [file join $folder run.log] w]
    puts $handle $log
    close $handle
    return $folder
}
set clean "Circuit: livquad\nNo. of Data Rows : 12000"
set folder [run_folder whole [file join $work base.dat] $clean]
check complete_run {file tail [plots::complete $folder quad.dat]} {$value eq "quad.dat"}
set folder [run_folder cut [synth_file [file join $work cut.dat] stop 30e-6] $clean]
expect_error cut_run {plots::complete $folder quad.dat} "*ends at 3e-05 s, before the transient's 6e-05 s"
set folder [run_folder failed [file join $work base.dat] "Error: timestep too small; time = 3.1e-05"]
expect_error failed_run {plots::complete $folder quad.dat} "the run in * failed: Error: timestep too small*"
file delete [file join $folder run.sp]
expect_error no_deck {plots::complete $folder quad.dat} "no run.sp in *"

# BAD INPUTS
expect_error missing_table {plots::table_of $work absent.dat} "no absent.dat in*"
set folder [run_folder garbled [file join $root tests cases garbled.dat] $clean]
expect_error garbled_table {wave::read_table [file join $folder quad.dat]} "*is not a number"
expect_error no_vo2 {plots::quad_sample [file join $root tests cases no_vo2.dat]} "*has no vector vo2d*"
expect_error missing_sample {plots::quad_sample [file join $work absent.dat]} "no waveform file*"
set short [synth_file [file join $work short.dat] stop 8e-6]
expect_error short_run {plots::quad_sample $short} "the run is * us long, at least 20 wanted"

set command_log [file join $root tests cases plots_command.log]
check transistor_point {plots::figure_of $command_log f_transistor_mhz} {$value == 0.99892}
expect_error point_missing {plots::figure_of $command_log freq_mhz} "no value of freq_mhz"
expect_error log_missing {plots::figure_of [file join $work absent.log] freq_mhz} "no log *"

report plots
