#!/usr/bin/env tclsh
# Trim search on the whole transistor circuit, run by signoff once for each corner.
# A transistor search over the codes at 27 C and 3.3 V stands in for the model's proposal.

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
set search_stop 65u
set full_stop 200u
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

proc write_deck {name code temp vdd stop} {
    global dir header_lines env
    set handle [open [file join $dir $name.sp] w]
    puts $handle "Livquad trim run $name, code $code, $temp C, $vdd V"
    puts $handle [join $header_lines "\n"]
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle ".include benches/fixture.sp"
    puts $handle ".control"
    puts $handle "set wr_singlescale"
    puts $handle "set wr_vecnames"
    puts $handle "save v(vo1) v(vo2) v(vcm) v(en) v(en_ref) i(vdd)"
    foreach bit {4 3 2 1 0} {
        puts $handle "alterparam b$bit=[expr {($code >> $bit) & 1}]"
    }
    puts $handle "reset"
    puts $handle "tran 2n $stop 0 10n"
    puts $handle "let vo1d = v(vo1) - v(vcm)"
    puts $handle "let vo2d = v(vo2) - v(vcm)"
    puts $handle "let enh = v(en) - v(en_ref)"
    puts $handle "let idd = -i(vdd)"
    puts $handle "wrdata $name.dat vo1d vo2d enh idd"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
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
        if {![file exists [file join $dir $name.dat]]} {
            error "run $name wrote no table"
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
    dict set results $name $figures
    return $figures
}

proc frequency {name} {
    global results
    expr {[dict get $results $name freq_mhz] * 1e6}
}

cd $dir
write_spiceinit

# SEARCH AT 27 C AND 3.3 V
# Five codes across the range run in one batch, and the proposal interpolates between
# the two that bracket 1 MHz.
set coarse [trim::coarse_codes]
foreach code $coarse {
    write_deck search_$code $code 27 3.3 $search_stop
}
run_batch [lmap code $coarse {string cat search_ $code}]
set measured {}
foreach code $coarse {
    measure search_$code quad
    dict set measured $code [frequency search_$code]
}
set proposal [trim::propose $measured $target]
set untrimmed [expr {100.0 * ([frequency search_16] / $target - 1.0)}]

# PROPOSAL AND NEIGHBOURS
set tried [trim::neighbours $proposal]
foreach code $tried {
    write_deck code_$code $code 27 3.3 $full_stop
}
run_batch [lmap code $tried {string cat code_ $code}]
set frequencies {}
foreach code $tried {
    measure code_$code osc
    dict set frequencies $code [frequency code_$code]
}
lassign [trim::best $frequencies $target] best best_distance

# BEST CODE HELD OVER TEMPERATURE AND SUPPLY
set held {}
foreach temp {-40 85} {
    foreach vdd {3.0 3.6} {
        set name held_[string map {- m . p} ${temp}_$vdd]
        write_deck $name $best $temp $vdd $full_stop
        lappend held $name
    }
}
run_batch $held
set worst [trim::held [lmap name $held {measure $name osc}] $target]

set chosen [dict get $results code_$best]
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
        held_balance_db [dict get $worst balance]] {
    puts [format "%s = %.6g" $figure $value]
}
