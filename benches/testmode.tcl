#!/usr/bin/env tclsh
# Usage: tclsh benches/testmode.tcl, as the testmode command bench of signoff/livquad.toml.
# The meter is compiled with a short gate into the run folder, then runs on the whole
# circuit's FOUT through d_cosim.

namespace eval testmode {
    variable root [file normalize [file dirname [file dirname [info script]]]]
    variable figures {gate_us edges count count_error}
    # Fewer FOUT edges in the gate than this frequency gives is no oscillator to count.
    variable lowest_hz 0.5e6
}
source [file join $testmode::root scripts runs.tcl]

# COMPILE
# The gate is a compile-time parameter, so the product's 8192 stays in the RTL.
proc testmode::compile {dir gate_cycles {source {}}} {
    variable root
    if {$source eq {}} {
        set source [file join $root rtl livquad_meter.sv]
    }
    if {![file readable $source]} {
        error "no meter RTL at $source"
    }
    set vvp [file join $dir meter.vvp]
    file delete $vvp
    if {[catch {exec iverilog -g2012 -Plivquad_meter.GATE_CYCLES=$gate_cycles -o $vvp $source 2>@1} message]} {
        error "iverilog failed on $source: $message"
    }
    if {![file exists $vvp]} {
        error "iverilog wrote no $vvp"
    }
    return $vvp
}

# DECK
# The title, the lines ahead of the meter (models, circuit, FOUT), the timing, then the
# meter and its measurement from benches/testmode.sp without its title line.
proc testmode::write_deck {path title circuit timing} {
    variable root
    set body [split [runs::read_file [file join $root benches testmode.sp]] "\n"]
    set handle [open $path w]
    puts $handle $title
    puts $handle [join $circuit "\n"]
    dict for {name value} $timing {
        puts $handle ".param $name=$value"
    }
    puts $handle [join [lrange $body 1 end] "\n"]
    close $handle
}

# Timing for a gate of gate_cycles CLK periods from START at t_start: the synchroniser,
# the gate, the 16 bits on SDO and a few periods to spare.
proc testmode::timing {t_start gate_cycles} {
    set period 100e-9
    dict create t_clock [expr {$t_start - 1e-6}] t_start $t_start \
        t_stop [expr {$t_start + ($gate_cycles + 24) * $period}] gate_cycles $gate_cycles
}

# RUN
proc testmode::run {dir deck} {
    set log [file join $dir [file rootname [file tail $deck]].log]
    file delete $log
    # d_cosim finds meter.vvp, and ngspice its .spiceinit, in the folder it starts in.
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b -o $log $deck 2>@1} echo]
    cd $here
    set text $echo
    if {[file readable $log]} {
        append text "\n" [runs::read_file $log]
    }
    if {[regexp -line {testmode error:.*$} $text match]} {
        error $match
    }
    if {$status} {
        error "ngspice failed on $deck: [string range $echo 0 400]"
    }
    # The edge count ends on a crossing that may not exist, which ngspice reports as an
    # error of measure t_edge. Every other failed measure is caught in the deck.
    foreach line [split $text "\n"] {
        if {[regexp -nocase {timestep too small|^error|fatal|cannot open} $line]
                && ![regexp {^Error: measure\s+t_edge\s} $line]} {
            error "ngspice run $deck: $line"
        }
    }
    return $text
}

# FIGURES
# Every figure must be printed exactly once, as a number.
proc testmode::figures {text} {
    variable figures
    variable lowest_hz
    set result [dict create]
    foreach name $figures {
        set lines [regexp -all -inline -line "^testmode: $name = (.*)\$" $text]
        if {[llength $lines] != 2} {
            error "the run printed $name [expr {[llength $lines] / 2}] times, once wanted"
        }
        set value [string trim [lindex $lines 1]]
        if {![string is double -strict $value]} {
            error "the run printed $name as '$value'"
        }
        dict set result $name $value
    }
    set least [expr {$lowest_hz * [dict get $result gate_us] * 1e-6}]
    if {[dict get $result edges] < $least} {
        error "[dict get $result edges] FOUT edges in the gate, at least [format %.0f $least] wanted"
    }
    return $result
}

# COMMAND BENCH
if {[info script] eq $argv0} {
    runs::require_environment testmode.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    set dir $env(SIGNOFF_DIR)
    # START 40 us after EN, when FOUT toggles at full swing. The count is checked against
    # the edges of the same waveform, so the frequency need not have settled as it must
    # for a tester's count. 128 periods hold 10 to 16 FOUT edges over the corners, and a
    # missed or doubled edge anywhere in them shows.
    set gate_cycles 128
    set t_start 80e-6

    set status [catch {
        testmode::compile $dir $gate_cycles
        runs::write_spiceinit $dir
        set circuit [list [runs::read_file $env(SIGNOFF_HEADER)] \
            ".include $env(SIGNOFF_NETLIST)" \
            ".include [file join $testmode::root benches fixture.sp]"]
        set deck [file join $dir testmode.sp]
        testmode::write_deck $deck "Livquad test mode at corner $env(SIGNOFF_CORNER)" $circuit \
            [testmode::timing $t_start $gate_cycles]
        testmode::figures [testmode::run $dir $deck]
    } result]
    if {$status} {
        puts stderr "testmode.tcl: $result"
        exit 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}
