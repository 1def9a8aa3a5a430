# Code choices of the trim bench

namespace eval trim {}

# Bisection over a 5-bit code whose frequency rises with the code. measure is a
# command prefix that returns the frequency of a code. Returns the largest code
# at or below target (0 when every code is above it).
proc trim::bisect {measure target} {
    set code 0
    foreach bit {16 8 4 2 1} {
        set trial [expr {$code | $bit}]
        if {[{*}$measure $trial] <= $target} {
            set code $trial
        }
    }
    return $code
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
    foreach figures $runs {
        set f [expr {[dict get $figures freq_mhz] * 1e6}]
        set distance [expr {max($distance, abs($f / $target - 1.0))}]
        foreach key {amp_vo1_vpp amp_vo2_vpp} {
            set amp_low [expr {min($amp_low, [dict get $figures $key])}]
            set amp_high [expr {max($amp_high, [dict get $figures $key])}]
        }
        set thd [expr {max($thd, [dict get $figures thd_vo1_pct], [dict get $figures thd_vo2_pct])}]
        set balance [expr {max($balance, [dict get $figures balance_db])}]
    }
    return [dict create distance $distance amp_low $amp_low amp_high $amp_high thd $thd balance $balance]
}
