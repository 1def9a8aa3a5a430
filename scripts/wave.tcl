# Waveform measurements on ngspice wrdata tables

namespace eval wave {}

# READ TABLE
# A wrdata file written with wr_singlescale and wr_vecnames: one header line of
# vector names, then rows of numbers. Returns a dict of name -> list.
proc wave::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        error "waveform file $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    foreach name $names {
        dict set columns $name {}
    }
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $lineno: [llength $fields] fields where the header has $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "$path line $lineno: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform has no vector $name (has [dict keys $table])"
    }
    return [dict get $table $name]
}

# CROSSINGS
# Times at which v rises through zero, linearly interpolated, after t_from.
proc wave::rising {times values {t_from -1e99}} {
    set result {}
    set t_prev [lindex $times 0]
    set v_prev [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t > $t_from && $v_prev < 0.0 && $v >= 0.0} {
            lappend result [expr {$t_prev + ($t - $t_prev) * (-$v_prev) / ($v - $v_prev)}]
        }
        set t_prev $t
        set v_prev $v
    }
    return $result
}

proc wave::difference {a b} {
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# Last n whole periods: returns {t_start t_stop frequency}
proc wave::last_periods {times values n} {
    set edges [wave::rising $times $values]
    if {[llength $edges] < $n + 1} {
        return -code error -errorcode {WAVE SHORT} \
            "only [llength $edges] rising crossings, $n periods needed"
    }
    set t_stop [lindex $edges end]
    set t_start [lindex $edges end-$n]
    return [list $t_start $t_stop [expr {$n / ($t_stop - $t_start)}]]
}

# INTEGRALS OVER A WINDOW
# Trapezoidal integral of f(t) over [t0, t1] on the simulator's own time points,
# with the window edges interpolated.
proc wave::interpolate {times values t} {
    set t_prev [lindex $times 0]
    set v_prev [lindex $values 0]
    if {$t <= $t_prev} {
        return $v_prev
    }
    foreach ti [lrange $times 1 end] vi [lrange $values 1 end] {
        if {$ti >= $t} {
            return [expr {$v_prev + ($vi - $v_prev) * ($t - $t_prev) / ($ti - $t_prev)}]
        }
        set t_prev $ti
        set v_prev $vi
    }
    return $v_prev
}

proc wave::window {times values t0 t1} {
    set ts [list $t0]
    set vs [list [wave::interpolate $times $values $t0]]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} {
            lappend ts $t
            lappend vs $v
        }
    }
    lappend ts $t1
    lappend vs [wave::interpolate $times $values $t1]
    return [list $ts $vs]
}

proc wave::mean {times values t0 t1} {
    lassign [wave::window $times $values $t0 $t1] ts vs
    set sum 0.0
    foreach ta [lrange $ts 0 end-1] tb [lrange $ts 1 end] va [lrange $vs 0 end-1] vb [lrange $vs 1 end] {
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# Fourier coefficient of harmonic k of frequency f over [t0, t1] (a whole number
# of periods). Returns {amplitude phase_deg} of a cos(2 pi k f t + phase).
# The signal is taken as linear between the simulator's own time points and each
# segment is integrated exactly, so uneven steps (a comparator edge, say) do not
# leak the fundamental into the high harmonics.
proc wave::harmonic {times values t0 t1 f k} {
    lassign [wave::window $times $values $t0 $t1] ts vs
    set w [expr {2.0 * acos(-1) * $k * $f}]
    set re 0.0
    set im 0.0
    foreach ta [lrange $ts 0 end-1] tb [lrange $ts 1 end] va [lrange $vs 0 end-1] vb [lrange $vs 1 end] {
        set h [expr {$tb - $ta}]
        if {$h <= 0.0} continue
        # integral of (va + s (t - ta)) exp(-j w t) over the segment
        set slope [expr {($vb - $va) / $h}]
        set ca [expr {cos($w * $ta)}]
        set sa [expr {sin($w * $ta)}]
        set cb [expr {cos($w * $tb)}]
        set sb [expr {sin($w * $tb)}]
        # exp(-j w t) = cos - j sin; its integral is (sin + j cos) / w
        set re_part [expr {($vb * $sb - $va * $sa) / $w + $slope * ($cb - $ca) / ($w * $w)}]
        set im_part [expr {($vb * $cb - $va * $ca) / $w - $slope * ($sb - $sa) / ($w * $w)}]
        set re [expr {$re + $re_part}]
        set im [expr {$im + $im_part}]
    }
    set span [expr {$t1 - $t0}]
    set re [expr {2.0 * $re / $span}]
    set im [expr {2.0 * $im / $span}]
    return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / acos(-1)}]]
}

proc wave::thd_pct {times values t0 t1 f {harmonics 10}} {
    set fundamental [lindex [wave::harmonic $times $values $t0 $t1 $f 1] 0]
    if {$fundamental <= 0.0} {
        error "no fundamental at $f Hz"
    }
    set sum 0.0
    for {set k 2} {$k <= $harmonics} {incr k} {
        set a [lindex [wave::harmonic $times $values $t0 $t1 $f $k] 0]
        set sum [expr {$sum + $a * $a}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

# Phase of b against a at f, wrapped to (-180, 180]; positive when b leads.
proc wave::lead_deg {times a b t0 t1 f} {
    set phase_a [lindex [wave::harmonic $times $a $t0 $t1 $f 1] 1]
    set phase_b [lindex [wave::harmonic $times $b $t0 $t1 $f 1] 1]
    set d [expr {$phase_b - $phase_a}]
    while {$d > 180.0} {set d [expr {$d - 360.0}]}
    while {$d <= -180.0} {set d [expr {$d + 360.0}]}
    return $d
}

# ENVELOPE
# Peak-to-peak of each period between successive rising crossings: {t_end pp} pairs.
proc wave::envelope {times values edges} {
    set result {}
    set index 0
    set count [llength $times]
    foreach ta [lrange $edges 0 end-1] tb [lrange $edges 1 end] {
        while {$index < $count && [lindex $times $index] < $ta} {incr index}
        set high -1e99
        set low 1e99
        while {$index < $count && [lindex $times $index] <= $tb} {
            set v [lindex $values $index]
            if {$v > $high} {set high $v}
            if {$v < $low} {set low $v}
            incr index
        }
        lappend result [list $tb [expr {$high - $low}]]
    }
    return $result
}

# Time after which every period stays at or above share of final.
proc wave::settled_above {envelope final share} {
    set level [expr {$share * $final}]
    set since {}
    foreach pair $envelope {
        lassign $pair t pp
        if {$pp < $level} {
            set since {}
        } elseif {$since eq {}} {
            set since $t
        }
    }
    if {$since eq {}} {
        error "envelope never settles above [expr {100 * $share}]% of final"
    }
    return $since
}

proc wave::largest {envelope} {
    set high -1e99
    foreach pair $envelope {
        set high [expr {max($high, [lindex $pair 1])}]
    }
    return $high
}
