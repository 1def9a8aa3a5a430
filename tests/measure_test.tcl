# Known-answer tests of scripts/measure.tcl and scripts/wave.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 test
source [file join $root scripts measure.tcl]

source [file join $root tests harness.tcl]
set work [file join $root build tests measure]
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

# SYNTHETIC OSCILLATOR TABLE
# vo1 = a(t) cos(w t) + h3 a(t) cos(3 w t); vo2 = r a(t) cos(w t + lead) + h2 r a(t) cos(2 w t)
# a(t) starts at 0.7 A0 until EN, then approaches A0 as 1 - 0.3 exp(-(t - t_en)/tau),
# with an optional Gaussian bump of height bump at t_bump.
proc synth {path args} {
    array set p {f 1.02e6 a0 0.5 h3 0.01 h2 0.02 r 0.9 lead 92.0 t_en 5e-6
                 tau 10e-6 bump 0.0 t_bump 20e-6 stop 80e-6 step 5e-9 idd 0.5e-3 en_edges 1
                 t_off 40e-6 t_again 45e-6}
    array set p $args
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * $p(f)}]
    set phase [expr {$p(lead) * $pi / 180}]
    set handle [open $path w]
    puts $handle "time vo1d vo2d enh idd"
    for {set i 0} {$i * $p(step) <= $p(stop)} {incr i} {
        set t [expr {$i * $p(step)}]
        set t_start $p(t_en)
        set en_high [expr {$t >= $p(t_en)}]
        if {$p(en_edges) == 2 && $t >= $p(t_off)} {
            set t_start $p(t_again)
            set en_high [expr {$t >= $p(t_again)}]
        }
        if {!$en_high} {
            set a [expr {0.7 * $p(a0)}]
        } else {
            set a [expr {$p(a0) * (1 - 0.3 * exp(-($t - $t_start) / $p(tau)))}]
        }
        set a [expr {$a * (1 + $p(bump) * exp(-pow(($t - $p(t_bump)) / 5e-6, 2)))}]
        set v1 [expr {$a * cos($w * $t) + $p(h3) * $a * cos(3 * $w * $t)}]
        set v2 [expr {$p(r) * $a * cos($w * $t + $phase) + $p(h2) * $p(r) * $a * cos(2 * $w * $t + 2 * $phase)}]
        set en [expr {$en_high ? 1.65 : -1.65}]
        if {$p(en_edges) == 0} {set en -1.65}
        set i_dd [expr {$p(idd) * (1 + 0.2 * sin(2 * $w * $t))}]
        puts $handle [format "%.9e %.6e %.6e %.3f %.6e" $t $v1 $v2 $en $i_dd]
    }
    close $handle
    return $path
}

proc value {result name} {
    dict get $result $name
}

# KNOWN ANSWERS
set base [synth [file join $work base.dat]]
set result [figures osc $base]
check frequency {value $result freq_mhz} {[near $value 1.02 0.001]}
check amplitude_vo1 {value $result amp_vo1_vpp} {[near $value 1.01 0.01]}
check amplitude_vo2 {value $result amp_vo2_vpp} {[near $value 0.90 0.02]}
check balance {value $result balance_db} {[near $value [expr {abs(20 * log10(0.9 / 1.01))}] 0.15]}
check thd_vo1 {value $result thd_vo1_pct} {[near $value 1.0 0.02]}
check thd_vo2 {value $result thd_vo2_pct} {[near $value 2.0 0.04]}
check quadrature {value $result error_deg} {[near $value 2.0 0.05]}
check startup {value $result startup_us} {$value > 11.0 && $value < 12.5}
check no_overshoot {value $result overshoot_pct} {$value >= 0 && $value < 0.5}
check idd {value $result idd_ma} {[near $value 0.5 0.005]}

# Twice the frequency, a lagging VO2, and a bump in the envelope
set fast [figures osc [synth [file join $work fast.dat] f 2.04e6]]
check frequency_doubled {value $fast freq_mhz} {[near $value 2.04 0.002]}
set lag [figures quad [synth [file join $work lag.dat] lead -88.0]]
check lag_is_not_lead {value $lag error_deg} {[near $value 178.0 0.1]}
# A quad sample still growing back over its last ten periods is not read; one a few
# percent short of its final amplitude is.
expect_error quad_regrowing {figures quad [synth [file join $work regrow.dat] tau 30e-6 \
    bump -0.9 t_bump 72e-6]} "VO1 has not settled: its last 10 periods run from *"
set creeping [figures quad [synth [file join $work creep.dat] tau 30e-6]]
check quad_creeping {value $creeping error_deg} {[near $value 2.0 0.05]}
set bump [figures osc [synth [file join $work bump.dat] bump 0.15 t_bump 60e-6 stop 100e-6]]
check overshoot {value $bump overshoot_pct} {[near $value 15.0 1.0]}

# Channels swapped: each figure follows its own channel
set swapped [figures osc [synth [file join $work swap.dat] h3 0.02 h2 0.01 r 1.1]]
check thd_vo1_swapped {value $swapped thd_vo1_pct} {[near $value 2.0 0.04]}
check thd_vo2_swapped {value $swapped thd_vo2_pct} {[near $value 1.0 0.02]}
check balance_both_orders {value $swapped balance_db} {[near $value [expr {abs(20 * log10(1.1 * 1.005 / 1.02))}] 0.15]}
check largest_either_order {wave::largest {{1 0.4} {2 1.3} {3 1.0}}} {$value == 1.3}
check largest_other_order {wave::largest {{1 1.3} {2 0.4} {3 1.0}}} {$value == 1.3}
check settled_dip {wave::settled_above {{1 0.95} {2 0.8} {3 0.95} {4 1.0}} 1.0 0.9} {$value == 3}

# SEQUENCE
# Two EN pulses, with a bump of 15% (12.3% over the final amplitude) in the second segment
# only, so a swap of the segments or a window that runs past EN falling shows. The first
# segment still rises by 0.6% over its last ten periods.
set sequence_table [synth [file join $work sequence.dat] en_edges 2 stop 100e-6 \
    bump 0.15 t_bump 70e-6]
set segments [sequence $sequence_table again]
check sequence_first_startup {value $segments startup_us} {$value > 9.0 && $value < 12.5}
check sequence_first_overshoot {value $segments overshoot_pct} {[near $value 0.6 0.3]}
check sequence_first_amplitude {value $segments amp_vo1_vpp} {[near $value 0.985 0.01]}
check sequence_first_balance {value $segments amp_vo2_vpp} {[near $value [expr {0.9 * 0.985}] 0.02]}
check sequence_first_frequency {value $segments freq_mhz} {[near $value 1.02 0.001]}
check sequence_second_startup {value $segments again_startup_us} {$value > 9.0 && $value < 12.5}
check sequence_second_overshoot {value $segments again_overshoot_pct} {[near $value 12.3 1.0]}
check sequence_second_frequency {value $segments again_freq_mhz} {[near $value 1.02 0.001]}
expect_error sequence_one_name_short {sequence $sequence_table {}} "EN must rise 1 times, rose 2 times"
expect_error sequence_extra_name {sequence $sequence_table {again more}} "EN must rise 3 times, rose 2 times"
expect_error osc_two_edges {figures osc $sequence_table} "EN must rise once, rose 2 times"
set cut_short [synth [file join $work cut_short.dat] en_edges 2 stop 50e-6]
expect_error sequence_short_segment {sequence $cut_short again} "only * rising crossings of VO1 in the segment from 4*"

# Never settled: the start-up figure is the whole run after EN
set unsettled [figures osc [synth [file join $work unsettled.dat] bump -0.9 t_bump 80e-6 stop 80e-6]]
check unsettled {value $unsettled startup_us} {[near $value 75.0 0.01]}

# BAD INPUTS
expect_error missing_file {figures osc [file join $work absent.dat]} "no waveform file*"
expect_error garbled_line {figures osc [file join $root tests cases garbled.dat]} "*is not a number"
expect_error short_line {figures osc [file join $root tests cases short_line.dat]} "*fields where the header has*"
expect_error missing_vector {figures osc [file join $root tests cases no_vo2.dat]} "*has no vector*"
expect_error no_enable {figures osc [synth [file join $work noen.dat] en_edges 0]} "EN must rise once*"
expect_error too_short {figures osc [synth [file join $work short.dat] stop 6e-6]} "only * rising crossings*"

report measure
