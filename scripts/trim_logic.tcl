# Code choices of the trim bench

namespace eval trim {}

# Codes run in one parallel batch to place the target
proc trim::coarse_codes {} {
    return {0 8 16 24 31}
}

# Proposal from a code -> frequency dict: log f interpolated linearly between the
# two measured codes that bracket target, rounded, within 0..31 (the nearer end when
# target lies outside the measured span).
proc trim::propose {frequencies target} {
    if {[dict size $frequencies] < 2} {
        error "at least two measured codes are needed"
    }
    set codes [lsort -integer [dict keys $frequencies]]
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        if {[dict get $frequencies $b] <= [dict get $frequencies $a]} {
            error "frequency does not rise with the code (codes $a and $b)"
        }
    }
    set low [lindex $codes 0]
    set high [lindex $codes end]
    if {$target <= [dict get $frequencies $low]} {
        return $low
    }
    if {$target >= [dict get $frequencies $high]} {
        return $high
    }
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        set fa [dict get $frequencies $a]
        set fb [dict get $frequencies $b]
        if {$fa <= $target && $target <= $fb} {
            set share [expr {log($target / $fa) / log($fb / $fa)}]
            return [expr {min(31, max(0, int(round($a + $share * ($b - $a)))))}]
        }
    }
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
