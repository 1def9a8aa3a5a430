# Parameters of the behavioural model from the block benches, and runs of the model

source [file join [file dirname [info script]] runs.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable decks {model_vdiba model_znode model_rm model_det model_agc model_preset}
    # The decks read the lags, the detector and the integrator at 1 MHz.
    variable f_bench 1.0e6
    # The plots and the model tests still call these by the model's name.
    namespace import ::runs::read_file ::runs::header ::runs::run
}

# READING

# A finite number (Tcl reads nan and inf as doubles)
proc model::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} ok] && $ok}
}

# The value printed once as "name = number" in an ngspice log
proc model::value {text name} {
    set pattern [string map [list @NAME@ $name] {^@NAME@[ \t]*=[ \t]*(.*?)[ \t]*$}]
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] == 0} {
        error "no value of $name"
    }
    if {[llength $found] > 2} {
        error "$name printed [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![model::finite $value]} {
        error "$name = '$value' is not a number"
    }
    return $value
}

proc model::values {text names} {
    set result [dict create]
    foreach name $names {
        dict set result $name [model::value $text $name]
    }
    return $result
}

# Names that each block deck prints
proc model::printed {deck} {
    switch -- $deck {
        model_vdiba {
            set names {beta_dc beta_1mhz beta_phase_deg rz_mohm gm_phase_deg}
            for {set code 0} {$code < 32} {incr code} {
                lappend names gm_us_$code
            }
            return $names
        }
        model_znode {return {z1_total_pf z1_total_ext_pf z2_par_pf c1_pf c2_pf rs_kohm}}
        model_rm {return {vc_low_v vc_high_v g16_low_us g16_high_us g24_low_us g24_high_us}}
        model_det {return {det_gain det_offset_mv det_ripple_mv}}
        model_agc {return {kp ki h_1mhz}}
        model_preset {return {vc_preset_v vcmz_v vzpre_v vcm_v}}
    }
    error "no block deck $deck"
}

# PARAMETERS
# From the figures of all block decks to the parameters of the model, in the model's units.

proc model::require {ok message} {
    if {!$ok} {
        error $message
    }
}

proc model::derive {figures} {
    variable f_bench
    variable decks
    foreach deck $decks {
        foreach name [model::printed $deck] {
            if {![dict exists $figures $name]} {
                error "no figure $name"
            }
            set $name [dict get $figures $name]
            model::require [model::finite [set $name]] "$name = '[set $name]' is not a number"
        }
    }
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $f_bench}]
    set p [dict create]

    # LEVELS
    dict set p vcm $vcm_v
    dict set p vcmz $vcmz_v
    dict set p vzpre $vzpre_v

    # TRANSCONDUCTORS
    for {set code 0} {$code < 32} {incr code} {
        model::require [expr {[set gm_us_$code] > 0}] "gm at code $code is [set gm_us_$code] uS"
    }
    model::require [expr {$gm_phase_deg <= 0 && $gm_phase_deg > -45}] \
        "transconductor phase $gm_phase_deg degrees at 1 MHz"
    set tau [expr {tan(-$gm_phase_deg * $pi / 180.0) / $omega}]
    model::require [expr {$rz_mohm > 0}] "z-node resistance $rz_mohm MOhm"
    foreach side {1 2} {
        dict set p gm$side [expr {$gm_us_16 * 1e-6}]
        dict set p tau_gm$side $tau
        dict set p rz$side [expr {$rz_mohm * 1e6}]
    }
    for {set code 0} {$code < 32} {incr code} {
        dict set p bank_[format %02d $code] [expr {[set gm_us_$code] / $gm_us_16}]
    }

    # BUFFERS
    # beta / H(1 MHz) = 1 - x^2 + j x/q with x = f/fn, for H = beta/(1 + s/(q wn) + s^2/wn^2)
    model::require [expr {$beta_dc > 0 && $beta_1mhz > 0}] "buffer gain $beta_dc, $beta_1mhz at 1 MHz"
    set ratio [expr {$beta_dc / $beta_1mhz}]
    set angle [expr {-$beta_phase_deg * $pi / 180.0}]
    set x2 [expr {1.0 - $ratio * cos($angle)}]
    set xq [expr {$ratio * sin($angle)}]
    model::require [expr {$x2 > 0 && $xq > 0}] \
        "buffer gain $beta_dc at 10 kHz and $beta_1mhz at $beta_phase_deg degrees at 1 MHz is no lagging second-order response"
    set x [expr {sqrt($x2)}]
    foreach side {1 2} {
        dict set p beta$side $beta_dc
        dict set p buffer_fn$side [expr {$f_bench / $x}]
        dict set p buffer_q$side [expr {$x / $xq}]
    }

    # Z NODES
    set cz1 [expr {$z1_total_pf - $c1_pf}]
    set cz1_ext [expr {$z1_total_ext_pf - $z1_total_pf}]
    foreach {name value} [list c1 $c1_pf c2 $c2_pf cz1 $cz1 cz1_ext $cz1_ext cz2 $z2_par_pf] {
        model::require [expr {$value >= 0 && $value < 100}] "$name = $value pF"
        dict set p $name [expr {$value * 1e-12}]
    }
    model::require [expr {$c1_pf > 0 && $c2_pf > 0 && $rs_kohm > 0}] "C1 $c1_pf pF, C2 $c2_pf pF, R_S $rs_kohm kOhm"
    dict set p rs [expr {$rs_kohm * 1e3}]

    # R_M
    set span [expr {$vc_high_v - $vc_low_v}]
    model::require [expr {$span > 0}] "V_C points $vc_low_v and $vc_high_v"
    set k16 [expr {($g16_high_us - $g16_low_us) / $span}]
    set k24 [expr {($g24_high_us - $g24_low_us) / $span}]
    model::require [expr {$k16 > 0 && $k24 > 0}] "R_M slope $k16 and $k24 uS/V at codes 16 and 24"
    dict set p k_rm [expr {$k16 * 1e-6}]
    dict set p v_on [expr {$vc_low_v - $g16_low_us / $k16}]
    dict set p rm_ext [expr {$k24 / $k16}]

    # DETECTOR
    # The model's holds droop linearly, and their mean (peak + trough)/2 sits a quarter of a
    # period's droop under the peak. The droop is set so that the ripple of the difference
    # is the bench's, and the error takes out that quarter.
    model::require [expr {$det_gain > 0 && $det_ripple_mv >= 0}] "detector gain $det_gain, ripple $det_ripple_mv mV"
    set period [expr {1.0 / $f_bench}]
    set droop [expr {$det_ripple_mv * 1e-3 / ($det_gain * $period / 2.0)}]
    dict set p det_gain $det_gain
    dict set p det_error [expr {$det_offset_mv * 1e-3 / $det_gain + $droop * $period / 4.0}]
    dict set p det_droop $droop

    # INTEGRATOR
    model::require [expr {$kp > 0 && $ki > 0 && $h_1mhz > 0}] "integrator kp $kp, ki $ki /s, $h_1mhz at 1 MHz"
    set flat [expr {hypot($kp, $ki / $omega) / $h_1mhz}]
    model::require [expr {$flat > 1}] "integrator gain rises to $h_1mhz at 1 MHz"
    dict set p kp $kp
    dict set p ki $ki
    dict set p f_vc [expr {$f_bench / sqrt($flat * $flat - 1.0)}]
    dict set p vc_preset $vc_preset_v
    return $p
}

# DECKS
# Block decks are the corner's header, the netlist of the cells and the deck's own lines.

proc model::write_block_deck {dir deck header netlist temp vdd} {
    variable root
    set lines [split [runs::read_file [file join $root benches $deck.sp]] "\n"]
    set handle [open [file join $dir $deck.sp] w]
    runs::write_head $handle "[lindex $lines 0], $temp C, $vdd V" $header $netlist $temp $vdd
    puts $handle [join [lrange $lines 1 end] "\n"]
    close $handle
}

# Every block deck at one temperature and supply, one at a time
proc model::extract {dir header netlist temp vdd} {
    variable decks
    set figures [dict create]
    foreach deck $decks {
        model::write_block_deck $dir $deck $header $netlist $temp $vdd
        set text [runs::run $dir $deck]
        if {[catch {model::values $text [model::printed $deck]} found]} {
            error "$deck: $found"
        }
        set figures [dict merge $figures $found]
    }
    return [model::derive $figures]
}

# MODEL RUNS
# Every code runs from EN rising at 1 us, and its frequency is read over ten periods from
# 40 us, by when the amplitude loop has taken out most of the preset error. Code 16 then
# runs for 200 us for the settling of the amplitude loop.

proc model::card {parameters} {
    set lines [list ".model livquad_model livquad_model"]
    dict for {name value} $parameters {
        lappend lines [format "+ %s=%.8g" $name $value]
    }
    return [join $lines "\n"]
}

proc model::write_sweep {path osdi parameters vdd} {
    if {![file exists $osdi]} {
        error "no compiled model $osdi (make model)"
    }
    set vcm [dict get $parameters vcm]
    set handle [open $path w]
    puts $handle "Livquad model, 32 codes and the settling at code 16, $vdd V"
    puts $handle ".control"
    puts $handle "pre_osdi $osdi"
    puts $handle ".endc"
    puts $handle "ven en 0 pwl(0 0 1u 0 1.005u $vdd)"
    foreach bit {4 3 2 1 0} {
        puts $handle "vt$bit t$bit 0 0"
    }
    puts $handle "n1 vo1 vo2 fout en t4 t3 t2 t1 t0 livquad_model"
    puts $handle [model::card [dict merge [dict create vdd $vdd] $parameters]]
    puts $handle ".control"
    puts $handle "set num_threads=1"
    # Trapezoidal steps of 5 ns leave the frequency 0.02% low at 1.3 MHz, where gear lost 0.06%.
    puts $handle "option method=trap reltol=1e-4"
    puts $handle "save v(vo1) v(vo2)"
    puts $handle [model::sweep_commands $vdd $vcm]
    foreach bit {4 3 2 1 0} {
        puts $handle "alter vt$bit dc = [expr {$bit == 4 ? $vdd : 0}]"
    }
    puts $handle "tran 5n 200u 0 5n"
    puts $handle [model::settle_commands $vcm 1e-6 200e-6]
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
}

# Every code in turn on the TRIM sources vt4..vt0, each frequency printed as f_code_N
proc model::sweep_commands {vdd vcm} {
    string map [list @VDD@ $vdd @VCM@ $vcm] {setplot const
let code = 0
while code < 32
  let bits = code
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    let high = floor(bits/weight)
    let bits = bits - high*weight
    let level = high*@VDD@
    alter vt$bit dc = $&level
  end
  tran 5n 60u 0 5n
  meas tran t_first when v(vo1)=@VCM@ rise=1 td=40u
  meas tran t_last when v(vo1)=@VCM@ rise=11 td=40u
  let f = 10/(t_last - t_first)
  echo f_code_$&const.code = $&f
  setplot const
  destroy all
  let code = code + 1
end}
}

# Settling of the envelope of VO1 and VO2 to 2% of its final value, from EN rising at
# t_enable, on a transient that ends at t_stop. VO2 scaled to the amplitude of VO1 makes
# the quadrature pair's envelope flat.
proc model::settle_commands {vcm t_enable t_stop} {
    set t_final [expr {$t_stop - 10e-6}]
    string map [list @VCM@ $vcm @EN@ $t_enable @STOP@ $t_stop @FINAL@ $t_final] {let vo1d = v(vo1) - @VCM@
let vo2d = v(vo2) - @VCM@
meas tran peak1 max vo1d from=@FINAL@ to=@STOP@
meas tran peak2 max vo2d from=@FINAL@ to=@STOP@
let scale = peak1/peak2
let envelope = sqrt(vo1d*vo1d + scale*scale*vo2d*vo2d)
meas tran settled avg envelope from=@FINAL@ to=@STOP@
let band_low = 0.98*settled
let band_high = 1.02*settled
let t_settle = @EN@
meas tran bottom min envelope from=@EN@ to=@STOP@
if bottom < band_low
  meas tran t_low when envelope=$&band_low cross=last
  let t_settle = t_low
end
meas tran top max envelope from=@EN@ to=@STOP@
if top > band_high
  meas tran t_high when envelope=$&band_high cross=last
  if t_high > t_settle
    let t_settle = t_high
  end
end
let settle_us = (t_settle - @EN@)*1e6
let amplitude_v = settled
print settle_us amplitude_v}
}

# Frequencies of the sweep as a code -> Hz dict
proc model::read_sweep {text} {
    set result [dict create]
    for {set code 0} {$code < 32} {incr code} {
        set f [model::value $text f_code_$code]
        model::require [expr {$f > 0}] "f_code_$code = $f"
        dict set result $code $f
    }
    return $result
}

# Largest step between adjacent codes (%), lowest and highest frequency (Hz)
proc model::sweep_figures {frequencies} {
    set step 0.0
    set low 1e99
    set high -1e99
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $frequencies $code]} {
            error "no frequency at code $code"
        }
        set f [dict get $frequencies $code]
        model::require [expr {[model::finite $f] && $f > 0}] "frequency '$f' at code $code"
        set low [expr {min($low, $f)}]
        set high [expr {max($high, $f)}]
        if {$code > 0} {
            set previous [dict get $frequencies [expr {$code - 1}]]
            set step [expr {max($step, abs(double($f) / $previous - 1.0))}]
        }
    }
    return [list [expr {100.0 * $step}] $low $high]
}
