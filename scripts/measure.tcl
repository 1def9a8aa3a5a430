#!/usr/bin/env tclsh
# Usage: tclsh scripts/measure.tcl osc|quad ?table?
#        tclsh scripts/measure.tcl sequence NAME...
# Reads the oscillator benches' wrdata tables (time vo1d vo2d enh idd) and
# prints their figures as name = value.

source [file join [file dirname [info script]] wave.tcl]

set settled_periods 10
# The largest over the smallest amplitude of those periods for a quad sample to be read.
set settled_spread 1.1

proc columns {path} {
    set table [wave::read_table $path]
    lmap name {time vo1d vo2d enh idd} {wave::column $table $name}
}

proc figures {mode path} {
    global settled_periods settled_spread
    lassign [columns $path] times vo1 vo2 enable supply

    # SETTLED WINDOW
    lassign [wave::last_periods $times $vo1 $settled_periods] t0 t1 frequency
    set thd1 [wave::thd_pct $times $vo1 $t0 $t1 $frequency]
    set thd2 [wave::thd_pct $times $vo2 $t0 $t1 $frequency]
    set lead [wave::lead_deg $times $vo1 $vo2 $t0 $t1 $frequency]
    set error [expr {abs($lead - 90.0)}]
    set result [list freq_mhz [expr {$frequency / 1e6}] error_deg $error]
    if {$mode eq "quad"} {
        # A sample that died after EN and is growing back has no settled phase to read.
        set edges [lrange [wave::rising $times $vo1] end-$settled_periods end]
        set amps [lsort -real [lmap pair [wave::envelope $times $vo1 $edges] {lindex $pair 1}]]
        if {[lindex $amps end] > $settled_spread * [lindex $amps 0]} {
            return -code error -errorcode {WAVE UNSETTLED} [format \
                "VO1 has not settled: its last %d periods run from %.3g to %.3g Vpp" \
                $settled_periods [lindex $amps 0] [lindex $amps end]]
        }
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
    set rises [wave::rising $times $enable]
    if {[llength $rises] != 1} {
        error "EN must rise once, rose [llength $rises] times"
    }
    set t_enable [lindex $rises 0]
    # Periods that start after EN, so the hold and the power-up stay out.
    set after [wave::envelope $times $vo1 [wave::rising $times $vo1 $t_enable]]
    # A run that never settles reports its whole length, which misses the row.
    if {[catch {wave::settled_above $after $amp1 0.9} t_settled]} {
        puts stderr "note: VO1 stays under 90% of its last amplitude until the end of the run"
        set t_settled [lindex $times end]
    }
    set overshoot [expr {100.0 * ([wave::largest $after] / $amp1 - 1.0)}]

    # SUPPLY
    set idd [wave::mean $times $supply $t0 $t1]

    lappend result amp_vo1_vpp $amp1 amp_vo2_vpp $amp2 balance_db $balance \
        thd_vo1_pct $thd1 thd_vo2_pct $thd2 \
        startup_us [expr {($t_settled - $t_enable) * 1e6}] overshoot_pct $overshoot \
        idd_ma [expr {$idd * 1e3}]
    return $result
}

# SEQUENCE OF EN PULSES
# Each EN rise starts a segment that ends where EN next falls, or at the end of the run.
# The first segment's figures are printed bare, each later one's behind its name.
proc sequence {path names} {
    global settled_periods
    lassign [columns $path] times vo1 vo2 enable
    set rises [wave::rising $times $enable]
    set falls [wave::rising $times [lmap v $enable {expr {-$v}}]]
    if {[llength $rises] != [llength $names] + 1} {
        error "EN must rise [expr {[llength $names] + 1}] times, rose [llength $rises] times"
    }

    set result {}
    foreach t_enable $rises prefix [concat [list {}] [lmap name $names {string cat $name _}]] {
        set t_end [lindex $times end]
        foreach t $falls {
            if {$t > $t_enable} {
                set t_end $t
                break
            }
        }
        set edges1 [lmap t [wave::rising $times $vo1 $t_enable] {if {$t < $t_end} {set t} continue}]
        set edges2 [lmap t [wave::rising $times $vo2 $t_enable] {if {$t < $t_end} {set t} continue}]
        if {[llength $edges1] < $settled_periods + 1} {
            error "only [llength $edges1] rising crossings of VO1 in the segment from\
                [expr {$t_enable * 1e6}] us, $settled_periods periods needed"
        }
        set envelope1 [wave::envelope $times $vo1 $edges1]
        set amp1 [mean_last $envelope1 $settled_periods]
        set amp2 [mean_last [wave::envelope $times $vo2 $edges2] $settled_periods]
        set span [expr {[lindex $edges1 end] - [lindex $edges1 end-$settled_periods]}]
        if {[catch {wave::settled_above $envelope1 $amp1 0.9} t_settled]} {
            puts stderr "note: VO1 stays under 90% of its last amplitude until the segment ends"
            set t_settled $t_end
        }
        foreach {name value} [list \
                freq_mhz [expr {$settled_periods / $span / 1e6}] \
                amp_vo1_vpp $amp1 amp_vo2_vpp $amp2 \
                startup_us [expr {($t_settled - $t_enable) * 1e6}] \
                overshoot_pct [expr {100.0 * ([wave::largest $envelope1] / $amp1 - 1.0)}]] {
            lappend result $prefix$name $value
        }
    }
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
    if {$mode ni {osc quad sequence}} {
        puts stderr "usage: measure.tcl osc|quad ?table? or measure.tcl sequence NAME..."
        exit 2
    }
    set names {}
    if {$mode eq "sequence"} {
        set names [lrange $argv 1 end]
        set path {}
    }
    if {$path eq {}} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "measure.tcl: no table named and SIGNOFF_DIR unset"
            exit 2
        }
        set path [file join $env(SIGNOFF_DIR) $mode.dat]
    }
    if {$mode eq "sequence"} {
        set status [catch {sequence $path $names} result]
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
