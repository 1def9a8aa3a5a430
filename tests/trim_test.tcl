# Known-answer tests of scripts/trim_logic.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_logic.tcl]

source [file join $root tests harness.tcl]

proc check {name got want} {
    pass_if $name [expr {$got eq $want}] "'$got' where '$want' was wanted"
}

# Geometric bank of 1.8% steps with code 16 at f16
proc bank {f16 code} {
    expr {$f16 * pow(1.018, $code - 16)}
}
# PROPOSAL FROM THE COARSE CODES
proc coarse {f16} {
    set result {}
    foreach code [trim::coarse_codes] {
        dict set result $code [bank $f16 $code]
    }
    return $result
}
check propose_typical [trim::propose [coarse 1.0e6] 1.0e6] 16
check propose_slow [trim::propose [coarse 0.85e6] 1.0e6] 25
check propose_fast [trim::propose [coarse 1.2e6] 1.0e6] 6
check propose_below_all [trim::propose [coarse 2.0e6] 1.0e6] 0
check propose_above_all [trim::propose [coarse 0.5e6] 1.0e6] 31
check propose_order [trim::propose [dict create 31 [bank 0.85e6 31] 0 [bank 0.85e6 0] 24 [bank 0.85e6 24] 16 [bank 0.85e6 16] 8 [bank 0.85e6 8]] 1.0e6] 25
expect_error propose_one {trim::propose {16 1.0e6} 1.0e6} "at least two*"
expect_error propose_falling {trim::propose {0 1.2e6 16 1.1e6 31 0.9e6} 1.0e6} "frequency does not rise*"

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
set low {freq_mhz 0.97 amp_vo1_vpp 0.95 amp_vo2_vpp 0.97 thd_vo1_pct 0.4 thd_vo2_pct 0.9 balance_db 0.1}
set high {freq_mhz 1.05 amp_vo1_vpp 1.08 amp_vo2_vpp 1.02 thd_vo1_pct 1.3 thd_vo2_pct 0.5 balance_db 0.4}
foreach {order runs} [list forward [list $low $high] backward [list $high $low]] {
    set worst [trim::held $runs 1.0e6]
    check held_distance_$order [format %.3f [dict get $worst distance]] 0.050
    check held_amp_low_$order [dict get $worst amp_low] 0.95
    check held_amp_high_$order [dict get $worst amp_high] 1.08
    check held_thd_$order [dict get $worst thd] 1.3
    check held_balance_$order [dict get $worst balance] 0.4
}
expect_error held_empty {trim::held {} 1.0e6} "no held run"
expect_error held_garbled {trim::held [list {freq_mhz 1.0}] 1.0e6} "*amp_vo1_vpp*"

report trim
