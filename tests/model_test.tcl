# Known-answer tests of scripts/model.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
set work [file join $root build model_test]
file mkdir $work

proc check {name got want} {
    pass_if $name [expr {$got eq $want}] "'$got' where '$want' was wanted"
}

# Relative agreement within tolerance
proc near {name got want {tolerance 1e-6}} {
    set ok [expr {[model::finite $got] && abs($got - $want) <= $tolerance * abs($want)}]
    pass_if $name $ok "$got where $want was wanted"
}

# PRINTED VALUES
set text "gm_us_1 = 6.99285\nkp_10k = 1.0\nkp = 3.585001e-01\n"
near value_plain [model::value $text kp] 0.3585001
near value_suffix [model::value $text gm_us_1] 6.99285
expect_error value_missing {model::value $text ki} "no value of ki"
expect_error value_twice {model::value "kp = 1\nkp = 2\n" kp} "kp printed 2 times"
expect_error value_empty {model::value "f_code_3 =\n" f_code_3} "f_code_3 = '' is not a number"
expect_error value_complex {model::value "ki = 2.099805e+04,0.000000e+00\n" ki} "*is not a number"
expect_error value_nan {model::value "kp = nan\n" kp} "kp = 'nan' is not a number"

# HEADER
set header [model::header [file join $cases model_header.spice]]
check header_temp [lsearch -regexp $header {^\.temp}] -1
check header_vdd [lsearch -regexp $header {^\.param vdd=}] -1
check header_vddd [expr {[lsearch -exact $header ".param vddd=1.08"] >= 0}] 1
check header_lib [expr {[lsearch -glob $header ".lib *mos_ss"] >= 0}] 1

# PARAMETERS FROM KNOWN FIGURES
# A second-order buffer with beta 3, fn 8 MHz and q 2, a transconductor with a 2 ns lag,
# an R_M line through (1.6 V, 0) at 33.3 uS/V with 1.25 times that from code 24, and an
# integrator (0.35 + 2e4/s) / (1 + s/(2 pi 0.5 MHz)).
proc figures {} {
    set pi [expr {acos(-1.0)}]
    set w [expr {2 * $pi * 1e6}]
    set x [expr {1.0 / 8.0}]
    set re [expr {1.0 - $x * $x}]
    set im [expr {$x / 2.0}]
    set f [dict create \
        beta_dc 3.0 \
        beta_1mhz [expr {3.0 / hypot($re, $im)}] \
        beta_phase_deg [expr {-atan2($im, $re) * 180 / $pi}] \
        rz_mohm 50.0 \
        gm_phase_deg [expr {-atan($w * 2e-9) * 180 / $pi}] \
        z1_total_pf 4.1 z1_total_ext_pf 4.13 z2_par_pf 0.06 c1_pf 3.9 c2_pf 4.35 rs_kohm 2.8 \
        vc_low_v 2.2 vc_high_v 2.8 g16_low_us 20.0 g16_high_us 40.0 g24_low_us 25.0 g24_high_us 50.0 \
        det_gain 0.8 det_offset_mv 2.0 det_ripple_mv 6.0 \
        kp 0.35 ki 2e4 \
        h_1mhz [expr {hypot(0.35, 2e4 / $w) / hypot(1.0, 2.0)}] \
        vc_preset_v 2.5 vcmz_v 0.92 vzpre_v 1.04 vcm_v 1.91]
    for {set code 0} {$code < 32} {incr code} {
        dict set f gm_us_$code [expr {9.0 * pow(1.018, $code - 16)}]
    }
    return $f
}

set p [model::derive [figures]]
near derive_gm1 [dict get $p gm1] 9e-6
near derive_gm2 [dict get $p gm2] 9e-6
near derive_bank_00 [dict get $p bank_00] [expr {pow(1.018, -16)}]
near derive_bank_16 [dict get $p bank_16] 1.0
near derive_bank_31 [dict get $p bank_31] [expr {pow(1.018, 15)}]
near derive_tau [dict get $p tau_gm1] 2e-9
near derive_rz [dict get $p rz2] 50e6
near derive_beta [dict get $p beta1] 3.0
near derive_fn [dict get $p buffer_fn1] 8e6
near derive_q [dict get $p buffer_q2] 2.0
near derive_c1 [dict get $p c1] 3.9e-12
near derive_cz1 [dict get $p cz1] 0.2e-12
near derive_cz1_ext [dict get $p cz1_ext] 0.03e-12
near derive_cz2 [dict get $p cz2] 0.06e-12
near derive_rs [dict get $p rs] 2800.0
near derive_k_rm [dict get $p k_rm] [expr {20e-6 / 0.6}]
near derive_v_on [dict get $p v_on] 1.6
near derive_rm_ext [dict get $p rm_ext] 1.25
# ripple 6 mV = 0.8 droop T/2, and the error takes out droop T/4 less the offset's 2.5 mV
near derive_droop [dict get $p det_droop] 15000.0
near derive_det_error [dict get $p det_error] 0.00625
near derive_kp [dict get $p kp] 0.35
near derive_ki [dict get $p ki] 2e4
near derive_f_vc [dict get $p f_vc] 0.5e6
near derive_preset [dict get $p vc_preset] 2.5
near derive_vzpre [dict get $p vzpre] 1.04

set f [figures]
dict unset f c2_pf
expect_error derive_missing {model::derive $f} "no figure c2_pf"
set f [dict replace [figures] kp abc]
expect_error derive_garbled {model::derive $f} "kp = 'abc' is not a number"
# A gain that falls towards 1 MHz is no peaking second-order response.
set f [dict replace [figures] beta_1mhz 2.9]
expect_error derive_buffer {model::derive $f} "buffer gain*"
set f [dict replace [figures] gm_phase_deg 0.5]
expect_error derive_lead {model::derive $f} "transconductor phase 0.5*"
set f [dict replace [figures] g16_high_us 10.0]
expect_error derive_slope {model::derive $f} "R_M slope*"
set f [dict replace [figures] z1_total_pf 3.8]
expect_error derive_cz1 {model::derive $f} "cz1 = *"
set f [dict replace [figures] gm_us_9 -1.0]
expect_error derive_gm {model::derive $f} "gm at code 9*"

# SWEEP FIGURES
# 1.5% steps with one of +1.9% and one of -2.1%, in both orders
proc stepped {up down} {
    set result {}
    set f 0.8e6
    for {set code 0} {$code < 32} {incr code} {
        if {$code == $up} {
            set f [expr {$f * 1.019}]
        } elseif {$code == $down} {
            set f [expr {$f * 0.979}]
        } elseif {$code > 0} {
            set f [expr {$f * 1.015}]
        }
        dict set result $code $f
    }
    return $result
}
foreach {order up down} {down_last 5 25 down_first 25 5} {
    set sweep [stepped $up $down]
    lassign [model::sweep_figures $sweep] step low high
    near step_$order $step 2.1
    near low_$order $low 0.8e6
    set values [dict values $sweep]
    near high_$order $high [tcl::mathfunc::max {*}$values]
}
# The lowest code need not have the lowest frequency.
set sweep [dict replace [stepped 5 25] 0 0.9e6]
lassign [model::sweep_figures $sweep] step low high
near low_not_first $low [expr {0.8e6 * 1.015}]
set sweep [stepped 5 25]
dict unset sweep 12
expect_error sweep_missing {model::sweep_figures $sweep} "no frequency at code 12"
set sweep [dict replace [stepped 5 25] 3 nan]
expect_error sweep_garbled {model::sweep_figures $sweep} "frequency 'nan' at code 3"

# SWEEP LOGS
set sweep [model::read_sweep [model::read_file [file join $cases model_sweep_good.log]]]
check read_codes [dict size $sweep] 32
near read_code_0 [dict get $sweep 0] 764700
near read_code_16 [dict get $sweep 16] 1.0027e6
near read_code_31 [dict get $sweep 31] 1.28729e6
# ngspice prints frequencies under 1 MHz as integers, which must not divide as integers.
near read_step [lindex [model::sweep_figures $sweep] 0] 1.8056084 1e-6
expect_error read_missing {model::read_sweep [model::read_file [file join $cases model_sweep_missing.log]]} \
    "no value of f_code_7"
expect_error read_garbled {model::read_sweep [model::read_file [file join $cases model_sweep_garbled.log]]} \
    "f_code_3 = '' is not a number"

# ENVELOPE SETTLING IN NGSPICE
# Quadrature sines at 1 MHz, VO2 at 0.9 of VO1, with envelopes of known settling from
# EN at 1 us: from below, 0.3 e^(-t/10us) takes 10 ln 15 = 27.081 us to fall to 2%. From
# above, the same. The third dips and then overshoots, and its last exit is from the upper
# band, where 0.3 u - 0.6 u^2 = 0.02 with u = e^(-t/10us), at u = (0.3 - sqrt(0.042))/1.2.
proc settle_run {name envelope} {
    global work
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle "envelope settling, $name"
    puts $handle "bvo1 vo1 0 v = 1.9 + 0.5 * (time < 1u ? 0.7 : $envelope) * sin(2 * pi * 1meg * time)"
    puts $handle "bvo2 vo2 0 v = 1.9 + 0.45 * (time < 1u ? 0.7 : $envelope) * cos(2 * pi * 1meg * time)"
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "tran 5n 200u 0 5n"
    puts $handle [model::settle_commands 1.9 1e-6 200e-6]
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    set text [model::run $work $name]
    return [model::value $text settle_us]
}
set tau "(time - 1u) / 10u"
near settle_below [settle_run settle_below "1 - 0.3 * exp(-$tau)"] 27.0805 1e-3
near settle_above [settle_run settle_above "1 + 0.3 * exp(-$tau)"] 27.0805 1e-3
near settle_overshoot [settle_run settle_overshoot "1 + 0.3 * exp(-$tau) - 0.6 * exp(-2 * $tau)"] \
    [expr {-10.0 * log((0.3 - sqrt(0.042)) / 1.2)}] 1e-3

# MODEL FREQUENCY OVER THE CODES IN NGSPICE
# With no lags, no parasitics and an R_S of 1 Ohm, the model oscillates at
# beta gm bank / C = 1 MHz times bank, and the bank steps by 1.8% from code 0.
set osdi [file join $root build model livquad.osdi]
set ideal [dict create vcm 1.91 vcmz 0.92 vzpre 1.04 \
    gm1 10e-6 gm2 10e-6 tau_gm1 0 tau_gm2 0 rz1 1e15 rz2 1e15 \
    beta1 3 beta2 3 buffer_fn1 1e11 buffer_fn2 1e11 buffer_q1 0.5 buffer_q2 0.5 \
    c1 [expr {30e-6 / (2 * acos(-1.0) * 1e6)}] c2 [expr {30e-6 / (2 * acos(-1.0) * 1e6)}] \
    rs 1 cz1 0 cz1_ext 0 cz2 0]
for {set code 0} {$code < 32} {incr code} {
    dict set ideal bank_[format %02d $code] [expr {pow(1.018, $code - 16)}]
}
if {[catch {
    model::write_sweep [file join $work ideal.sp] $osdi $ideal 3.3
    set sweep [model::read_sweep [model::run $work ideal]]
} message]} {
    pass_if ideal_sweep 0 $message
} else {
    foreach code {0 1 2 4 8 15 16 17 24 31} {
        near ideal_code_$code [dict get $sweep $code] [expr {1e6 * pow(1.018, $code - 16)}] 3e-4
    }
    lassign [model::sweep_figures $sweep] step low high
    near ideal_step $step 1.8 5e-3
}

report model
