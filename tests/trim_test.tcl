# Known-answer tests of scripts/trim_logic.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_logic.tcl]

source [file join $root tests harness.tcl]

proc check {name got want} {
    pass_if $name [expr {$got eq $want}] "'$got' where '$want' was wanted"
}

# Model sweep with 1.8% steps and code 16 at f16
proc sweep {f16} {
    set result {}
    for {set code 0} {$code < 32} {incr code} {
        dict set result $code [expr {$f16 * pow(1.018, $code - 16)}]
    }
    return $result
}

# PROPOSAL FROM THE MODEL
check propose_typical [trim::propose [sweep 1.0e6] 1.0e6] 16
check propose_slow [trim::propose [sweep 0.85e6] 1.0e6] 25
check propose_fast [trim::propose [sweep 1.2e6] 1.0e6] 6
check propose_below_all [trim::propose [sweep 2.0e6] 1.0e6] 0
check propose_above_all [trim::propose [sweep 0.5e6] 1.0e6] 31
# Nearest on a log scale: 1.0198 lies nearer than 0.9804 (ln 0.01961 against 0.01980),
# though not on a linear one
check propose_log [trim::propose [dict replace [sweep 0.5e6] 30 0.9804e6 31 1.0198e6] 1.0e6] 31
check propose_log_swapped [trim::propose [dict replace [sweep 0.5e6] 30 1.0198e6 31 0.9804e6] 1.0e6] 30
# A 2% step at code 20 moves every code above it
set stepped [sweep 0.9e6]
for {set code 20} {$code < 32} {incr code} {
    dict set stepped $code [expr {[dict get $stepped $code] * 1.02}]
}
check propose_step [trim::propose $stepped 1.0e6] 21
set reversed {}
foreach code [lreverse [dict keys [sweep 0.85e6]]] {
    dict set reversed $code [dict get [sweep 0.85e6] $code]
}
check propose_order [trim::propose $reversed 1.0e6] 25
set missing [sweep 1.0e6]
dict unset missing 7
expect_error propose_missing {trim::propose $missing 1.0e6} "no model frequency at code 7"
set garbled [sweep 1.0e6]
dict set garbled 3 nan
expect_error propose_garbled {trim::propose $garbled 1.0e6} "model frequency 'nan' at code 3"
set negative [sweep 1.0e6]
dict set negative 12 -1.0e6
expect_error propose_negative {trim::propose $negative 1.0e6} "model frequency '-1.0e6' at code 12"
expect_error propose_empty {trim::propose {} 1.0e6} "no model frequency at code 0"

# NEIGHBOURS AND BEST
check neighbours_mid [trim::neighbours 12] {11 12 13}
check neighbours_low [trim::neighbours 0] {0 1}
check neighbours_high [trim::neighbours 31] {30 31}
check best_below [lindex [trim::best {11 0.97e6 12 0.995e6 13 1.013e6} 1.0e6] 0] 12
check best_above [lindex [trim::best {11 0.97e6 12 0.987e6 13 1.004e6} 1.0e6] 0] 13
check best_order [lindex [trim::best {13 1.004e6 12 0.987e6 11 0.97e6} 1.0e6] 0] 13
check best_distance [format %.4f [lindex [trim::best {12 0.98e6} 1.0e6] 1]] 0.0200
expect_error best_empty {trim::best {} 1.0e6} "no frequency*"

# HELD WORST
set low {freq_mhz 0.97 amp_vo1_vpp 0.95 amp_vo2_vpp 0.97 thd_vo1_pct 0.4 thd_vo2_pct 0.9 balance_db 0.1 vc_v 2.9}
set high {freq_mhz 1.05 amp_vo1_vpp 1.08 amp_vo2_vpp 1.02 thd_vo1_pct 1.3 thd_vo2_pct 0.5 balance_db 0.4 vc_v 2.1}
foreach {order runs} [list forward [list $low $high] backward [list $high $low]] {
    set worst [trim::held $runs 1.0e6]
    check held_distance_$order [format %.3f [dict get $worst distance]] 0.050
    check held_amp_low_$order [dict get $worst amp_low] 0.95
    check held_amp_high_$order [dict get $worst amp_high] 1.08
    check held_thd_$order [dict get $worst thd] 1.3
    check held_balance_$order [dict get $worst balance] 0.4
    check held_vc_low_$order [dict get $worst vc_low] 2.1
    check held_vc_high_$order [dict get $worst vc_high] 2.9
}
expect_error held_empty {trim::held {} 1.0e6} "no held run"
expect_error held_garbled {trim::held [list {freq_mhz 1.0}] 1.0e6} "*amp_vo1_vpp*"

report trim
