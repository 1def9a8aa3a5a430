# Every hv MOS in spice/ must lie inside the range of the model cards

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root scripts spice_number.tcl]

namespace eval range {
    # Model card limits in metres
    variable length_limits {sg13_hv_nmos {0.45e-6 10e-6} sg13_hv_pmos {0.40e-6 10e-6}}
    variable finger_limits {0.3e-6 10e-6}
}

# LOGICAL LINES
# Continuation lines are joined, comments dropped. Returns pairs of first line number and text.
proc range::logical_lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    set lineno 0
    foreach raw [split $text "\n"] {
        incr lineno
        set line [string trim [regsub {(;|\s\$\s).*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "$path line $lineno: continuation with no line before it"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $lineno $line]
    }
    return $result
}

# DEVICES
# Returns one {line name model w l ng} per hv MOS instance.
proc range::devices {path} {
    variable length_limits
    set devices {}
    set open_subcircuits 0
    set subcircuits 0
    foreach entry [logical_lines $path] {
        lassign $entry lineno line
        regsub -all {\s*=\s*} $line = line
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt"} {
            incr open_subcircuits
            incr subcircuits
        } elseif {$first eq ".ends"} {
            incr open_subcircuits -1
            if {$open_subcircuits < 0} {
                error "$path line $lineno: .ends without .subckt"
            }
        }
        set model ""
        foreach token $tokens {
            if {[dict exists $length_limits [string tolower $token]]} {
                set model [string tolower $token]
            }
        }
        if {$model eq "" || [string index $first 0] ni {x m}} {
            continue
        }
        set parameters {ng 1}
        foreach token $tokens {
            if {[regexp {^([A-Za-z_]+)=(.*)$} $token -> key value]} {
                set key [string tolower $key]
                if {$key in {w l ng}} {
                    if {[catch {spice::number $value} number]} {
                        error "$path line $lineno: [lindex $tokens 0] $key: $number"
                    }
                    dict set parameters $key $number
                }
            }
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$path line $lineno: [lindex $tokens 0] has no $key"
            }
        }
        lappend devices [list $lineno [lindex $tokens 0] $model \
            [dict get $parameters w] [dict get $parameters l] [dict get $parameters ng]]
    }
    if {$open_subcircuits != 0} {
        error "$path: .subckt and .ends do not pair up"
    }
    if {$subcircuits == 0} {
        error "$path: no .subckt"
    }
    return $devices
}

# Returns one message per device outside the range; an unreadable netlist is an error.
proc range::violations {path} {
    variable length_limits
    variable finger_limits
    set result {}
    foreach device [devices $path] {
        lassign $device lineno name model width length fingers
        lassign [dict get $length_limits $model] l_min l_max
        lassign $finger_limits w_min w_max
        set tolerance 1e-12
        if {$length < $l_min - $tolerance || $length > $l_max + $tolerance} {
            lappend result [format "%s line %d %s: L %.3g um" [file tail $path] $lineno $name [expr {$length * 1e6}]]
        }
        set finger [expr {$fingers >= 1 ? $width / round($fingers) : 0.0}]
        if {$finger < $w_min - $tolerance || $finger > $w_max + $tolerance} {
            lappend result [format "%s line %d %s: finger width %.3g um" [file tail $path] $lineno $name [expr {$finger * 1e6}]]
        }
    }
    return $result
}

# KNOWN ANSWERS
set cases [file join $root tests cases]
pass_if number_micro [expr {abs([spice::number 4.5u] - 4.5e-6) < 1e-15}] [spice::number 4.5u]
pass_if number_nano [expr {abs([spice::number 450n] - 0.45e-6) < 1e-15}] [spice::number 450n]
pass_if number_meg [expr {[spice::number 1Meg] == 1e6}] [spice::number 1Meg]
expect_error number_garbled {spice::number 4x} "*unknown scale*"

set found [range::violations [file join $cases range_out.sp]]
set expected {"xlong: L 12 um" "xwide: finger width 20 um" "xnarrow: finger width 0.15 um" "xstub: L 0.2 um" "xnlen: L 0.42 um"}
pass_if out_of_range_count [expr {[llength $found] == [llength $expected]}] $found
foreach message $expected {
    pass_if "out_of_range $message" [expr {[lsearch -glob $found "* $message"] >= 0}] $found
}
set found [range::violations [file join $cases range_in.sp]]
pass_if in_range_passes [expr {[llength $found] == 0}] $found
pass_if in_range_devices [expr {[llength [range::devices [file join $cases range_in.sp]]] == 5}] \
    [llength [range::devices [file join $cases range_in.sp]]]
expect_error missing_netlist {range::violations [file join $cases absent.sp]} "no netlist*"
expect_error garbled_value {range::violations [file join $cases range_garbled.sp]} "*is not a number"
expect_error unpaired_subckt {range::violations [file join $cases range_truncated.sp]} "*do not pair up"
expect_error empty_netlist {range::violations [file join $cases range_empty.sp]} "*no .subckt"

# PROJECT NETLISTS
set netlists [lsort [glob -nocomplain [file join $root spice *.sp]]]
pass_if netlists_found [expr {[llength $netlists] > 0}] "no netlist in spice/"
foreach path $netlists {
    if {[catch {range::violations $path} found]} {
        pass_if [file tail $path] 0 "error: $found"
        continue
    }
    foreach message $found {
        puts "out of range: $message"
    }
    pass_if [file tail $path] [expr {[llength $found] == 0}] "[llength $found] devices out of range"
}

report range
