# Code choices of the trim bench

namespace eval trim {}

# A finite number above zero (Tcl reads nan and inf as doubles)
proc trim::positive {value} {
    expr {[string is double -strict $value] && ![catch {expr {$value > 0 && $value < 1e30}} ok] && $ok}
}

# Proposal from the model's frequency at every code: the code whose frequency lies
# nearest to target on a log scale
proc trim::propose {frequencies target} {
    set best {}
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $frequencies $code]} {
            error "no model frequency at code $code"
        }
        set f [dict get $frequencies $code]
        if {![trim::positive $f]} {
            error "model frequency '$f' at code $code"
        }
        set distance [expr {abs(log($f / $target))}]
        if {$best eq {} || $distance < [lindex $best 1]} {
            set best [list $code $distance]
        }
    }
    return [lindex $best 0]
}

# The proposal and its neighbours inside 0..31
proc trim::neighbours {code} {
    set result {}
    foreach trial [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {$trial >= 0 && $trial <= 31} {
            lappend result $trial
        }
    }
    return $result
}

# Code of a code -> frequency dict nearest to target: {code distance}
proc trim::best {frequencies target} {
    set best {}
    dict for {code f} $frequencies {
        set distance [expr {abs($f / $target - 1.0)}]
        if {$best eq {} || $distance < [lindex $best 1]} {
            set best [list $code $distance]
        }
    }
    if {$best eq {}} {
        error "no frequency to choose from"
    }
    return $best
}

# Worst figures over the held runs, each a dict of the oscillator's figures
proc trim::held {runs target} {
    if {[llength $runs] == 0} {
        error "no held run"
    }
    set distance 0.0
    set amp_low 1e99
    set amp_high -1e99
    set thd 0.0
    set balance 0.0
    set vc_low 1e99
    set vc_high -1e99
    foreach figures $runs {
        set f [expr {[dict get $figures freq_mhz] * 1e6}]
        set distance [expr {max($distance, abs($f / $target - 1.0))}]
        foreach key {amp_vo1_vpp amp_vo2_vpp} {
            set amp_low [expr {min($amp_low, [dict get $figures $key])}]
            set amp_high [expr {max($amp_high, [dict get $figures $key])}]
        }
        set thd [expr {max($thd, [dict get $figures thd_vo1_pct], [dict get $figures thd_vo2_pct])}]
        set balance [expr {max($balance, [dict get $figures balance_db])}]
        set vc_low [expr {min($vc_low, [dict get $figures vc_v])}]
        set vc_high [expr {max($vc_high, [dict get $figures vc_v])}]
    }
    return [dict create distance $distance amp_low $amp_low amp_high $amp_high thd $thd \
        balance $balance vc_low $vc_low vc_high $vc_high]
}
