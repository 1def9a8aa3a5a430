#!/usr/bin/env tclsh
# Usage: tclsh scripts/measure.tcl osc|quad|restart ?table?
# Reads the oscillator benches' wrdata tables (time vo1d vo2d enh idd) and
# prints their figures as name = value.

source [file join [file dirname [info script]] wave.tcl]

set settled_periods 10

proc figures {mode path {enable_edges 1}} {
    global settled_periods
    set table [wave::read_table $path]
    set times [wave::column $table time]
    set vo1 [wave::column $table vo1d]
    set vo2 [wave::column $table vo2d]

    # SETTLED WINDOW
    lassign [wave::last_periods $times $vo1 $settled_periods] t0 t1 frequency
    set thd1 [wave::thd_pct $times $vo1 $t0 $t1 $frequency]
    set thd2 [wave::thd_pct $times $vo2 $t0 $t1 $frequency]
    set lead [wave::lead_deg $times $vo1 $vo2 $t0 $t1 $frequency]
    set error [expr {abs($lead - 90.0)}]
    set result [list freq_mhz [expr {$frequency / 1e6}] error_deg $error]
    if {$mode eq "quad"} {
        return $result
    }

    # AMPLITUDE AND BALANCE
    set edges1 [wave::rising $times $vo1]
    set edges2 [wave::rising $times $vo2]
    set envelope1 [wave::envelope $times $vo1 $edges1]
    set envelope2 [wave::envelope $times $vo2 $edges2]
    set amp1 [mean_last $envelope1 $settled_periods]
    set amp2 [mean_last $envelope2 $settled_periods]
    set balance [expr {abs(20.0 * log10($amp2 / $amp1))}]

    # START-UP FROM EN
    set enable [wave::rising $times [wave::column $table enh]]
    if {[llength $enable] != $enable_edges} {
        error "EN must rise $enable_edges times, rose [llength $enable] times"
    }
    set t_enable [lindex $enable end]
    # Periods that start after EN, so the hold and the power-up stay out.
    set after [wave::envelope $times $vo1 [wave::rising $times $vo1 $t_enable]]
    # A run that never settles reports its whole length, which misses the row.
    if {[catch {wave::settled_above $after $amp1 0.9} t_settled]} {
        puts stderr "note: VO1 stays under 90% of its last amplitude until the end of the run"
        set t_settled [lindex $times end]
    }
    set overshoot [expr {100.0 * ([wave::largest $after] / $amp1 - 1.0)}]

    # SUPPLY
    set idd [wave::mean $times [wave::column $table idd] $t0 $t1]

    lappend result amp_vo1_vpp $amp1 amp_vo2_vpp $amp2 balance_db $balance \
        thd_vo1_pct $thd1 thd_vo2_pct $thd2 \
        startup_us [expr {($t_settled - $t_enable) * 1e6}] overshoot_pct $overshoot \
        idd_ma [expr {$idd * 1e3}]
    return $result
}

proc mean_last {envelope n} {
    if {[llength $envelope] < $n} {
        error "only [llength $envelope] periods in the envelope, $n needed"
    }
    set sum 0.0
    foreach pair [lrange $envelope end-[expr {$n - 1}] end] {
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    return [expr {$sum / $n}]
}

if {[info script] eq $argv0} {
    lassign $argv mode path
    if {$mode ni {osc quad restart}} {
        puts stderr "usage: measure.tcl osc|quad|restart ?table?"
        exit 2
    }
    if {$path eq {}} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "measure.tcl: no table named and SIGNOFF_DIR unset"
            exit 2
        }
        set path [file join $env(SIGNOFF_DIR) $mode.dat]
    }
    # A restart table holds two EN edges and is measured from the second.
    if {$mode eq "restart"} {
        set status [catch {figures osc $path 2} result]
    } else {
        set status [catch {figures $mode $path} result]
    }
    if {$status} {
        puts stderr "measure.tcl: $result"
        exit 1
    }
    foreach {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
