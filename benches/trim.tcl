#!/usr/bin/env tclsh
# The proposal comes from code 16 on the whole circuit and a gm sweep of one bank,
# in place of the model's, until the model is built.

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts trim_logic.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "trim.tcl: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
# The amplitude is within 0.2% of its 200 us value by 160 us at tt and ss_cold. Runs that
# give only a frequency stop at 100 us, where it is within 0.02% of its 160 us value at the
# three corners.
set stop_us 160
set frequency_stop_us 100
set target 1.0e6

# DECKS
# Each run is the whole-circuit fixture with its code, temperature, supply and length set.
proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set header_lines {}
foreach line [split [read_file $env(SIGNOFF_HEADER)] "\n"] {
    if {[regexp -nocase {^\s*\.(temp|param\s+vdd\s*=)} $line]} continue
    lappend header_lines $line
}

proc write_header {handle title temp vdd} {
    global header_lines env
    puts $handle $title
    puts $handle [join $header_lines "\n"]
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
}

proc write_deck {name code temp vdd stop_us} {
    global dir
    set handle [open [file join $dir $name.sp] w]
    write_header $handle "Livquad trim run $name, code $code, $temp C, $vdd V" $temp $vdd
    puts $handle ".include benches/fixture.sp"
    puts $handle ".control"
    puts $handle "set wr_singlescale"
    puts $handle "set wr_vecnames"
    puts $handle "save v(vo1) v(vo2) v(vcm) v(en) v(en_ref) i(vdd) i(vddd) v(xdut.vc)"
    foreach bit {4 3 2 1 0} {
        puts $handle "alterparam b$bit=[expr {($code >> $bit) & 1}]"
    }
    puts $handle "reset"
    puts $handle "tran 2n ${stop_us}u 0 10n"
    puts $handle "let vo1d = v(vo1) - v(vcm)"
    puts $handle "let vo2d = v(vo2) - v(vcm)"
    puts $handle "let enh = v(en) - v(en_ref)"
    puts $handle "let idd = -i(vdd) - i(vddd)"
    puts $handle "wrdata $name.dat vo1d vo2d enh idd"
    puts $handle "meas tran vc_v avg v(xdut.vc) from=[expr {$stop_us - 10}]u to=${stop_us}u"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
}

# Transconductance of one VDIBA with its bank at every code, from the block bench
proc write_gm_deck {name} {
    global dir root
    set lines [split [read_file [file join $root benches trim_gm.sp]] "\n"]
    set handle [open [file join $dir $name.sp] w]
    write_header $handle "Livquad trim gm sweep, 27 C, 3.3 V" 27 3.3
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ".endc"} {
            puts $handle "let k = 0"
            puts $handle "while k < 32"
            puts $handle "  let g = gmv\[k\]"
            puts $handle "  echo gm_code \$&k = \$&g"
            puts $handle "  let k = k + 1"
            puts $handle "end"
        }
        puts $handle $line
    }
    close $handle
}

proc read_gm {name} {
    global dir
    set result {}
    foreach {match code value} [regexp -all -inline -line {^gm_code (\d+) = (\S+)\s*$} \
            [read_file [file join $dir $name.log]]] {
        dict set result $code [expr {$value * 1e-6}]
    }
    return $result
}

# RUNS
# Runs in one batch go in parallel, one ngspice thread each.
proc run_batch {names} {
    global dir
    set channels {}
    foreach name $names {
        lappend channels [open "|ngspice -b -o [file join $dir $name.log] $name.sp 2>@1" r]
    }
    foreach name $names channel $channels {
        set echo [read $channel]
        if {[catch {close $channel} message]} {
            error "run $name exited with an error: $message"
        }
        set log "$echo[read_file [file join $dir $name.log]]"
        if {[regexp -nocase -line {^.*(timestep too small|^error|fatal).*$} $log match]} {
            error "run $name failed: $match"
        }
    }
}

proc write_spiceinit {} {
    global dir env root
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
}

set results [dict create]
proc measure {name mode} {
    global dir results
    set figures [figures $mode [file join $dir $name.dat]]
    if {![regexp -line {^vc_v\s*=\s*(\S+)} [read_file [file join $dir $name.log]] -> vc]} {
        error "run $name printed no V_C"
    }
    lappend figures vc_v $vc
    dict set results $name $figures
    return $figures
}

proc frequency {name} {
    global results
    expr {[dict get $results $name freq_mhz] * 1e6}
}

cd $dir
write_spiceinit

# PROPOSAL AT 27 C AND 3.3 V
# Code 16 on the whole circuit and the gm sweep of one bank run side by side. The
# frequency goes as gm, so the sweep scales the code-16 frequency to every code.
write_deck code_16 16 27 3.3 $frequency_stop_us
write_gm_deck gm_sweep
run_batch {code_16 gm_sweep}
set transconductances [read_gm gm_sweep]
measure code_16 quad
set untrimmed [expr {100.0 * ([frequency code_16] / $target - 1.0)}]
set proposal [trim::propose [frequency code_16] $transconductances $target]

# PROPOSAL AND NEIGHBOURS
set tried [trim::neighbours $proposal]
set new_runs {}
foreach code $tried {
    if {$code != 16} {
        write_deck code_$code $code 27 3.3 $frequency_stop_us
        lappend new_runs code_$code
    }
}
if {[llength $new_runs] > 0} {
    run_batch $new_runs
}
set frequencies {}
foreach code $tried {
    if {$code != 16} {
        measure code_$code quad
    }
    dict set frequencies $code [frequency code_$code]
}
lassign [trim::best $frequencies $target] best

# BEST CODE IN FULL, AND HELD OVER TEMPERATURE AND SUPPLY
write_deck chosen $best 27 3.3 $stop_us
set held [dict create]
foreach temp {-40 85} {
    foreach vdd {3.0 3.6} {
        set name held_[string map {- m . p} ${temp}_$vdd]
        write_deck $name $best $temp $vdd $stop_us
        dict set held $name $vdd
    }
}
run_batch [concat chosen [dict keys $held]]
measure chosen osc
set best_distance [expr {abs([frequency chosen] / $target - 1.0)}]
set worst [trim::held [lmap name [dict keys $held] {measure $name osc}] $target]

# The integrator's output device needs about 0.3 V under VDD.
set headroom 1e99
dict for {name vdd} $held {
    set headroom [expr {min($headroom, $vdd - [dict get $results $name vc_v])}]
}

set chosen [dict get $results chosen]
foreach {figure value} [list \
        code $best proposal $proposal \
        error_pct [expr {100.0 * $best_distance}] \
        held_pct [expr {100.0 * [dict get $worst distance]}] \
        untrimmed_pct $untrimmed \
        amp_vo1_vpp [dict get $chosen amp_vo1_vpp] \
        amp_vo2_vpp [dict get $chosen amp_vo2_vpp] \
        balance_db [dict get $chosen balance_db] \
        thd_pct [expr {max([dict get $chosen thd_vo1_pct], [dict get $chosen thd_vo2_pct])}] \
        held_amp_min_vpp [dict get $worst amp_low] \
        held_amp_max_vpp [dict get $worst amp_high] \
        held_thd_pct [dict get $worst thd] \
        held_balance_db [dict get $worst balance] \
        vc_v [dict get $chosen vc_v] \
        held_vc_min_v [dict get $worst vc_low] \
        held_vc_max_v [dict get $worst vc_high] \
        held_vc_headroom_v $headroom] {
    puts [format "%s = %.6g" $figure $value]
}
