# Known-answer tests of scripts/trim_logic.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_logic.tcl]

source [file join $root tests harness.tcl]

proc check {name got want} {
    pass_if $name [expr {$got eq $want}] "'$got' where '$want' was wanted"
}

# Geometric bank of 1.8% steps in gm, with code 16 at 9 uS
proc bank {} {
    set result {}
    for {set code 0} {$code < 32} {incr code} {
        dict set result $code [expr {9e-6 * pow(1.018, $code - 16)}]
    }
    return $result
}

# PROPOSAL FROM CODE 16 AND THE GM SWEEP
check propose_typical [trim::propose 1.0e6 [bank] 1.0e6] 16
check propose_slow [trim::propose 0.85e6 [bank] 1.0e6] 25
check propose_fast [trim::propose 1.2e6 [bank] 1.0e6] 6
check propose_below_all [trim::propose 2.0e6 [bank] 1.0e6] 0
check propose_above_all [trim::propose 0.5e6 [bank] 1.0e6] 31
# A 2% step at code 20 moves every code above it
set stepped [bank]
for {set code 20} {$code < 32} {incr code} {
    dict set stepped $code [expr {[dict get $stepped $code] * 1.02}]
}
check propose_step [trim::propose 0.75e6 $stepped 1.0e6] 31
check propose_step_mid [trim::propose 0.9e6 $stepped 1.0e6] 21
set reversed {}
foreach code [lreverse [dict keys [bank]]] {
    dict set reversed $code [dict get [bank] $code]
}
check propose_order [trim::propose 0.85e6 $reversed 1.0e6] 25
set missing [bank]
dict unset missing 7
expect_error propose_missing {trim::propose 1.0e6 $missing 1.0e6} "no transconductance at code 7"
set garbled [bank]
dict set garbled 3 nan
expect_error propose_garbled {trim::propose 1.0e6 $garbled 1.0e6} "transconductance 'nan'*"
expect_error propose_no_frequency {trim::propose {} [bank] 1.0e6} "no frequency*"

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
