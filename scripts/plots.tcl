#!/usr/bin/env tclsh
# Usage: tclsh scripts/plots.tcl ?outputs startup quad trim?
# Runs the benches that the plots need through signoff into build/plots and draws
# doc/plot_*.png with gnuplot.

set plots_root [file normalize [file dirname [file dirname [info script]]]]
source [file join $plots_root scripts measure.tcl]
source [file join $plots_root scripts model.tcl]
source [file join $plots_root scripts spice_number.tcl]

namespace eval plots {
    variable root $::plots_root
    variable work [file join $::plots_root build plots]
    variable corners {tt ss_cold ff_hot}
    variable quad_samples 8
    # A sample whose VO1 stays under the amplitude row's least 0.9 Vpp at the end of
    # the run has not settled, and its quadrature is not read.
    variable settled_vpp 0.9
    variable floor_dbc -120.0
}

# SETTLED OUTPUTS
# Last cycles of VO1 and VO2 as {time_us vo1 vo2} rows, time from the window's start.
proc plots::cycles {table n} {
    set times [wave::column $table time]
    set vo1 [wave::column $table vo1d]
    set vo2 [wave::column $table vo2d]
    lassign [wave::last_periods $times $vo1 $n] t0 t1
    set rows {}
    foreach t $times a $vo1 b $vo2 {
        if {$t >= $t0 && $t <= $t1} {
            lappend rows [list [expr {($t - $t0) * 1e6}] $a $b]
        }
    }
    return $rows
}

# Harmonics 2 to last of VO1 in dB below the fundamental over its last ten periods.
# A harmonic of zero amplitude is drawn at the floor.
proc plots::spectrum {table {last 10}} {
    variable floor_dbc
    set times [wave::column $table time]
    set vo1 [wave::column $table vo1d]
    lassign [wave::last_periods $times $vo1 10] t0 t1 frequency
    set fundamental [lindex [wave::harmonic $times $vo1 $t0 $t1 $frequency 1] 0]
    if {$fundamental <= 0.0} {
        error "VO1 has no fundamental"
    }
    set rows {}
    for {set k 2} {$k <= $last} {incr k} {
        set amplitude [lindex [wave::harmonic $times $vo1 $t0 $t1 $frequency $k] 0]
        if {$amplitude > 0.0} {
            set dbc [expr {max($floor_dbc, 20.0 * log10($amplitude / $fundamental))}]
        } else {
            set dbc $floor_dbc
        }
        lappend rows [list $k $dbc]
    }
    return $rows
}

# START-UP
# Peak-to-peak of VO1 in each period that starts after EN, as {time_us vpp} rows with
# the time taken from EN to the period's end.
proc plots::startup {table} {
    set times [wave::column $table time]
    set vo1 [wave::column $table vo1d]
    set enable [wave::rising $times [wave::column $table enh]]
    if {[llength $enable] != 1} {
        error "EN must rise once, rose [llength $enable] times"
    }
    set t_enable [lindex $enable 0]
    set envelope [wave::envelope $times $vo1 [wave::rising $times $vo1 $t_enable]]
    if {[llength $envelope] < 2} {
        error "VO1 has fewer than two periods after EN"
    }
    set rows {}
    foreach pair $envelope {
        lassign $pair t vpp
        lappend rows [list [expr {($t - $t_enable) * 1e6}] $vpp]
    }
    return $rows
}

# QUADRATURE OF ONE MISMATCH SAMPLE
# Returns settled (0 or 1), amp_vpp (VO1 over the last 10 us of the run) and error_deg,
# the quad bench's own figure, which is empty for a sample that has not settled: one under
# 0.9 Vpp at the end, or one that the quad bench does not read.
proc plots::quad_sample {path} {
    variable settled_vpp
    set table [wave::read_table $path]
    set times [wave::column $table time]
    set vo1 [wave::column $table vo1d]
    wave::column $table vo2d
    set t_end [lindex $times end]
    if {$t_end - [lindex $times 0] < 20e-6} {
        error "the run is [expr {($t_end - [lindex $times 0]) * 1e6}] us long, at least 20 wanted"
    }
    set high -1e99
    set low 1e99
    foreach t $times v $vo1 {
        if {$t >= $t_end - 10e-6} {
            set high [expr {max($high, $v)}]
            set low [expr {min($low, $v)}]
        }
    }
    set amplitude [expr {$high - $low}]
    if {$amplitude < $settled_vpp} {
        return [dict create settled 0 amp_vpp $amplitude error_deg {}]
    }
    # The quad bench's own reading refuses a sample still growing back or too short of
    # periods; any other error is a fault of the run or the table and stands.
    if {[catch {figures quad $path} result options]} {
        if {[dict get $options -errorcode] in {{WAVE UNSETTLED} {WAVE SHORT}}} {
            return [dict create settled 0 amp_vpp $amplitude error_deg {}]
        }
        return -options $options $result
    }
    return [dict create settled 1 amp_vpp $amplitude error_deg [dict get $result error_deg]]
}

# Worst error of the settled samples and the number that did not settle.
proc plots::quad_summary {samples} {
    set worst {}
    set unsettled 0
    foreach sample $samples {
        if {[dict get $sample settled]} {
            set error [dict get $sample error_deg]
            if {$worst eq {} || $error > $worst} {
                set worst $error
            }
        } else {
            incr unsettled
        }
    }
    return [list $worst $unsettled]
}

# RUNS
# Each bench runs once through signoff into its own folder under build/plots, with two
# simulations at a time. signoff sim exits non-zero when a row is missed, as main_tt is at
# the other corners and the quad row is on a dead sample, so each plot checks the runs it
# reads itself.
proc plots::simulate {bench corners {samples {}}} {
    variable root
    variable work
    set out [file join $work $bench]
    set command [list signoff sim signoff/livquad.toml $bench --corner [join $corners ,] -j 2 --out $out]
    if {$samples ne {}} {
        lappend command --samples $samples
    }
    puts "plots: [join $command]"
    set start [clock seconds]
    cd $root
    if {[catch {exec {*}$command >@stdout 2>@stderr}]} {
        puts "plots: signoff sim of $bench exited non-zero, so its runs are checked one by one"
    }
    puts "plots: $bench took [expr {[clock seconds] - $start}] s"
    return [file join $out spec $bench]
}

proc plots::table_of {folder name} {
    wave::read_table [complete $folder $name]
}

# A table that a run wrote in full: the run's log holds no ngspice error, and the table
# reaches the stop time of the deck's transient.
proc plots::complete {folder name} {
    set path [file join $folder $name]
    foreach file [list $path [file join $folder run.sp] [file join $folder run.log]] {
        if {![file exists $file]} {
            error "no [file tail $file] in $folder"
        }
    }
    set log [model::read_file [file join $folder run.log]]
    if {[regexp -nocase -line {^.*(timestep too small|^\s*error|fatal).*$} $log line]} {
        error "the run in $folder failed: [string trim $line]"
    }
    if {![regexp -line {^\s*tran\s+\S+\s+(\S+)} [model::read_file [file join $folder run.sp]] -> stop]} {
        error "no transient in [file join $folder run.sp]"
    }
    set stop [spice::number $stop]
    set handle [open $path r]
    set last {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] ne {}} {
            set last $line
        }
    }
    close $handle
    set end [lindex $last 0]
    if {![string is double -strict $end] || $end < $stop * (1.0 - 1e-6)} {
        error "$path ends at [format %g $end] s, before the transient's [format %g $stop] s"
    }
    return $path
}

proc plots::sample_folder {folder corner index} {
    file join $folder ${corner}_sample_$index
}

# DRAWING
proc plots::write_rows {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc plots::gnuplot {name script} {
    variable work
    variable root
    set path [file join $work $name.gp]
    set handle [open $path w]
    puts $handle "set terminal pngcairo size 900,520 font 'sans,10'"
    puts $handle "set output '[file join $root doc $name.png]'"
    puts $handle $script
    close $handle
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed on $path: $message"
    }
    set size [file size [file join $root doc $name.png]]
    if {$size > 100000} {
        error "doc/$name.png is $size bytes, over 100 kB"
    }
    puts "plots: doc/$name.png, $size bytes"
}

# The osc runs serve both the outputs at tt and the start-up at every corner.
# The osc bench also runs at 3.6 V at each corner for its own row there, which the
# plots do not read.
proc plots::osc_folder {} {
    variable corners
    variable osc_folder
    if {![info exists osc_folder]} {
        set osc_folder [simulate osc $corners]
    }
    return $osc_folder
}

proc plots::run_folder {folder corner} {
    set path [file join $folder $corner]
    if {![file isdirectory $path]} {
        error "no run of $corner in $folder"
    }
    return $path
}

proc plots::outputs {} {
    variable work
    set table [table_of [run_folder [osc_folder] tt] osc.dat]
    set trace [write_rows [file join $work outputs_trace.dat] [cycles $table 3]]
    set spectrum [write_rows [file join $work outputs_spectrum.dat] [spectrum $table]]
    set thd [wave::thd_pct [wave::column $table time] [wave::column $table vo1d] \
        {*}[wave::last_periods [wave::column $table time] [wave::column $table vo1d] 10]]
    gnuplot plot_outputs [string map [list @trace@ $trace @spectrum@ $spectrum \
            @thd@ [format %.2f $thd]] {
set multiplot layout 1,2 title "Livquad outputs at tt, code 16, extracted core"
set xlabel "time (us)"
set ylabel "output - VCM (V)"
set grid
set yrange [-0.7:0.85]
set key top center horizontal
plot '@trace@' using 1:2 with lines lw 2 title "VO1", \
     '' using 1:3 with lines lw 2 title "VO2 (leads)"
set xlabel "harmonic of VO1"
set ylabel "level against the fundamental (dB)"
set yrange [-120:0]
set xrange [1.5:10.5]
set xtics 2,1,10
set style fill solid 0.6
set title "THD @thd@ % over the last ten periods"
plot '@spectrum@' using 1:(-120):($1 - 0.3):($1 + 0.3):(-120):2 with boxxyerror notitle
unset multiplot
}]
}

proc plots::startup_plot {} {
    variable work
    variable corners
    set folder [osc_folder]
    set lines {}
    foreach corner $corners {
        set rows [startup [table_of [run_folder $folder $corner] osc.dat]]
        set path [write_rows [file join $work startup_$corner.dat] $rows]
        lappend lines "'$path' using 1:2 with linespoints pt 7 ps 0.4 lw 2 title '[string map {_ { }} $corner]'"
    }
    gnuplot plot_startup [string map [list @lines@ [join $lines ", \\\n     "]] {
set title "Start-up of VO1 from EN, code 16, extracted core"
set xlabel "time from EN (us)"
set ylabel "VO1 peak to peak in each period (V)"
set grid
set key bottom right
set yrange [0:1.2]
set arrow from 60, graph 0 to 60, graph 1 nohead dt 2 lc rgb "red"
set label "start-up limit, 60 us" at 60, graph 0.06 offset 0.5,0 tc rgb "red"
set arrow from graph 0, first 0.9 to graph 1, first 0.9 nohead dt 3 lc rgb "gray40"
set arrow from graph 0, first 1.1 to graph 1, first 1.1 nohead dt 3 lc rgb "gray40"
set label "amplitude limits" at graph 0.99, first 1.13 right tc rgb "gray40"
plot @lines@
}]
}

proc plots::quad {} {
    variable work
    variable quad_samples
    set folder [simulate quad tt $quad_samples]
    set settled {}
    set unsettled {}
    set samples {}
    for {set index 1} {$index <= $quad_samples} {incr index} {
        set sample [quad_sample [complete [sample_folder $folder tt $index] quad.dat]]
        lappend samples $sample
        if {[dict get $sample settled]} {
            lappend settled [list $index [dict get $sample error_deg]]
        } else {
            lappend unsettled [list $index [format %.3f [dict get $sample amp_vpp]]]
        }
    }
    lassign [quad_summary $samples] worst count
    set settled_path [write_rows [file join $work quad_settled.dat] $settled]
    set unsettled_path [write_rows [file join $work quad_unsettled.dat] $unsettled]
    set title "[expr {$quad_samples - $count}] of $quad_samples settled"
    if {$worst ne {}} {
        append title [format ", worst %.2f deg" $worst]
    }
    set plot "plot 3.0 with lines dt 2 lw 2 lc rgb 'red' title 'limit 3 deg'"
    if {[llength $settled] > 0} {
        append plot ", '$settled_path' using 1:(0):(\$1 - 0.3):(\$1 + 0.3):(0):2 with boxxyerror fs solid 0.7 lc rgb '#3060c0' title 'settled'"
        append plot ", '' using 1:2:(sprintf('%.2f', \$2)) with labels offset 0,0.7 notitle"
    }
    if {[llength $unsettled] > 0} {
        append plot ", '$unsettled_path' using 1:(0):(\$1 - 0.3):(\$1 + 0.3):(0):(4) with boxxyerror fs transparent solid 0.15 noborder lc rgb '#c03030' title 'not settled'"
        append plot ", '' using 1:(0.15):(sprintf('not settled, VO1 %.0f mVpp at the end', 1000 * \$2)) with labels rotate by 90 left tc rgb '#c03030' notitle"
    }
    gnuplot plot_quad [string map [list @title@ $title @samples@ $quad_samples @plot@ $plot] {
set title "Quadrature error with mismatch at tt, code 16: @title@"
set xlabel "mismatch sample"
set ylabel "|phase(VO2) - phase(VO1) - 90| (deg)"
set xrange [0.5:@samples@ + 0.5]
set xtics 1
set yrange [0:4]
set grid ytics
set key outside bottom center horizontal
set bmargin 5
@plot@
}]
}

# FREQUENCY AGAINST CODE
# The model's 32-code sweep at each corner, with the whole circuit at code 16 from the same
# model runs, and at codes 0 and 31 at tt from the start-up benches.
proc plots::figure_of {log name} {
    if {![file exists $log]} {
        error "no log $log"
    }
    model::value [model::read_file $log] $name
}

proc plots::trim {} {
    variable root
    variable work
    variable corners
    set folder [simulate model $corners]
    set points [dict create]
    foreach corner $corners {
        set run [run_folder $folder $corner]
        set frequencies [model::read_sweep [model::read_file [file join $run sweep.log]]]
        set rows {}
        dict for {code f} $frequencies {
            lappend rows [list $code [expr {$f / 1e6}]]
        }
        write_rows [file join $work trim_model_$corner.dat] $rows
        dict lappend points $corner [list 16 [figure_of [file join $run command.log] f_transistor_mhz]]
    }
    foreach {bench code} {start0 0 start31 31} {
        set run [run_folder [simulate $bench tt] tt]
        complete $run sequence.dat
        dict lappend points tt [list $code [figure_of [file join $run post.log] freq_mhz]]
    }
    set lines {}
    set colour 0
    foreach corner $corners {
        incr colour
        set name [string map {_ { }} $corner]
        set model [file join $work trim_model_$corner.dat]
        set circuit [write_rows [file join $work trim_circuit_$corner.dat] [dict get $points $corner]]
        lappend lines "'$model' using 1:2 with linespoints pt 7 ps 0.5 lw 2 lc $colour title 'model, $name'"
        lappend lines "'$circuit' using 1:2 with points pt 6 ps 2.2 lw 2 lc $colour title 'transistors, $name'"
    }
    gnuplot plot_trim [string map [list @lines@ [join $lines ", \\\n     "]] {
set title "Frequency against TRIM code, model and whole circuit"
set xlabel "TRIM code"
set ylabel "frequency (MHz)"
set xrange [-1:32]
set xtics 0,4,31
set grid
set key top left
set arrow from graph 0, first 1.0 to graph 1, first 1.0 nohead dt 2 lc rgb "red"
set label "1.00 MHz" at graph 0.99, first 1.015 right tc rgb "red"
plot @lines@
}]
}

# MAIN
if {[info script] eq $argv0} {
    set names $argv
    if {[llength $names] == 0} {
        set names {outputs startup quad trim}
    }
    foreach name $names {
        if {$name ni {outputs startup quad trim}} {
            puts stderr "usage: plots.tcl ?outputs startup quad trim?"
            exit 2
        }
    }
    file mkdir $plots::work
    foreach name $names {
        set procedure [dict get {outputs outputs startup startup_plot quad quad trim trim} $name]
        if {[catch {plots::$procedure} message]} {
            puts stderr "plots.tcl: $name: $message"
            exit 1
        }
    }
}
