#!/usr/bin/env tclsh

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root scripts runs.tcl]
source [file join $root scripts model.tcl]

runs::require_environment model.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD}
set dir $env(SIGNOFF_DIR)
set temp $env(SIGNOFF_TEMP)
set vdd $env(SIGNOFF_VDD)
set osdi [file join $root build model livquad.osdi]

# WHOLE CIRCUIT AT CODE 16
# The frequency at 80 us is within 0.06% of its 160 us value at the three corners (the
# osc runs of the clean sign-off run before this change, cut short). Like the model's, it
# is timed over ten rising crossings of VCM.
set circuit_control {.control
save v(vo1) v(vcm)
tran 2n 80u 0 10n
let vo1d = v(vo1) - v(vcm)
meas tran t_first when vo1d=0 rise=1 td=64u
meas tran t_last when vo1d=0 rise=11 td=64u
let freq_hz = 10/(t_last - t_first)
print freq_hz
.endc
.end}

cd $dir
runs::write_spiceinit $dir
set header [runs::header $env(SIGNOFF_HEADER)]
runs::write_circuit [file join $dir circuit.sp] "Livquad at code 16 against the model, $temp C, $vdd V" \
    $header $env(SIGNOFF_NETLIST) $temp $vdd $circuit_control
set circuit [runs::start $dir circuit]

# The block decks and the model run beside the whole circuit, one at a time.
if {[catch {
    set parameters [model::extract $dir $header $env(SIGNOFF_NETLIST) $temp $vdd]
    model::write_sweep [file join $dir sweep.sp] $osdi $parameters $vdd
    set sweep [runs::run $dir sweep]
    set frequencies [model::read_sweep $sweep]
    lassign [model::sweep_figures $frequencies] step low high
    set settle [model::value $sweep settle_us]
    set amplitude [model::value $sweep amplitude_v]
} message]} {
    catch {exec kill [pid $circuit]}
    catch {close $circuit}
    puts stderr "model.tcl: $message"
    exit 1
}

if {[catch {
    set f_transistor [model::value [runs::finish $dir circuit $circuit] freq_hz]
} message]} {
    puts stderr "model.tcl: $message"
    exit 1
}
set f_model [dict get $frequencies 16]

foreach {figure value} [list \
        trim_step_pct $step \
        f_min_mhz [expr {$low / 1e6}] \
        f_max_mhz [expr {$high / 1e6}] \
        freq_error_pct [expr {100.0 * abs($f_model - $f_transistor) / $f_transistor}] \
        settle_us $settle \
        f_model_mhz [expr {$f_model / 1e6}] \
        f_transistor_mhz [expr {$f_transistor / 1e6}] \
        amp_vpp [expr {2.0 * $amplitude}] \
        gm_us [expr {[dict get $parameters gm1] * 1e6}] \
        beta [dict get $parameters beta1] \
        cz1_pf [expr {[dict get $parameters cz1] * 1e12}] \
        cz2_pf [expr {[dict get $parameters cz2] * 1e12}] \
        det_gain [dict get $parameters det_gain]] {
    puts [format "%s = %.6g" $figure $value]
}
