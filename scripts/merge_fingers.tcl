#!/usr/bin/env tclsh
# Magic extracts every gate finger as its own transistor, which triples the cost of a
# whole-circuit transient. Fingers in parallel (same model, gate, bulk, length and finger
# width, with drain and source in either order) become one device with ng fingers, the
# diffusion areas and perimeters summed per node. Capacitors and resistors pass unchanged.

source [file join [file dirname [info script]] spice_number.tcl]

namespace eval merge {}

# Area keys of a finger's two sides. A finger with drain and source on one net keeps its
# sides apart.
proc merge::sides {drain source} {
    if {$drain eq $source} {
        return [list $drain/d $source/s]
    }
    return [list $drain $source]
}

proc merge::netlist {text} {
    set out {}
    set groups [dict create]
    set seen_subckt 0
    foreach line [split $text "\n"] {
        if {[string match "+*" [string trimleft $line]]} {
            error "continuation lines are not handled: $line"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] >= 6 && [string match -nocase "x*" [lindex $fields 0]] \
                && [regexp {^sg13_(hv|lv)_(n|p)mos$} [lindex $fields 5]]} {
            lassign $fields name drain gate source bulk model
            set params [dict create]
            foreach pair [lrange $fields 6 end] {
                if {![regexp {^([^=]+)=(.*)$} $pair -> key item]} {
                    error "unreadable parameter '$pair' on $name"
                }
                dict set params [string tolower $key] $item
            }
            foreach key {w l ad as pd ps} {
                if {![dict exists $params $key]} {
                    error "$name has no $key"
                }
            }
            set fingers [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
            set width [spice::number [dict get $params w]]
            set finger [format %.4g [expr {$width / $fingers}]]
            set ends [lsort [list $drain $source]]
            set key [list $model $gate $bulk [dict get $params l] $finger {*}$ends]
            if {![dict exists $groups $key]} {
                lappend out [list device $key]
                dict set groups $key [dict create drain $drain source $source \
                    gate $gate bulk $bulk model $model l [dict get $params l] \
                    extra [dict remove $params w l ad as pd ps ng] \
                    width 0.0 fingers 0 area {} perimeter {}]
            }
            set group [dict get $groups $key]
            dict set group width [expr {[dict get $group width] + $width}]
            dict set group fingers [expr {[dict get $group fingers] + $fingers}]
            lassign [merge::sides $drain $source] drain_key source_key
            foreach {node area perimeter} [list \
                    $drain_key [dict get $params ad] [dict get $params pd] \
                    $source_key [dict get $params as] [dict get $params ps]] {
                dict update group area areas perimeter perimeters {
                    if {![dict exists $areas $node]} {
                        dict set areas $node 0.0
                        dict set perimeters $node 0.0
                    }
                    dict set areas $node [expr {[dict get $areas $node] + [spice::number $area]}]
                    dict set perimeters $node [expr {[dict get $perimeters $node] + [spice::number $perimeter]}]
                }
            }
            dict set groups $key $group
            continue
        }
        if {[string match -nocase ".subckt*" $line]} {
            set seen_subckt 1
        }
        lappend out [list line $line]
    }
    if {!$seen_subckt} {
        error "no .subckt in the netlist"
    }
    if {[dict size $groups] == 0} {
        error "no transistor in the netlist"
    }

    set result {}
    set index 0
    foreach item $out {
        lassign $item kind content
        if {$kind eq "line"} {
            lappend result $content
            continue
        }
        set group [dict get $groups $content]
        set drain [dict get $group drain]
        set source [dict get $group source]
        lassign [merge::sides $drain $source] drain_key source_key
        set areas [dict get $group area]
        set perimeters [dict get $group perimeter]
        set line [format "XM%d %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp pd=%.6gu as=%.6gp ps=%.6gu" \
            $index $drain [dict get $group gate] $source [dict get $group bulk] \
            [dict get $group model] [expr {[dict get $group width] * 1e6}] [dict get $group l] \
            [dict get $group fingers] \
            [expr {[dict get $areas $drain_key] * 1e12}] [expr {[dict get $perimeters $drain_key] * 1e6}] \
            [expr {[dict get $areas $source_key] * 1e12}] [expr {[dict get $perimeters $source_key] * 1e6}]]
        dict for {key item} [dict get $group extra] {
            append line " $key=$item"
        }
        lappend result $line
        incr index
    }
    return [join $result "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $argv input output
    if {[catch {
        set handle [open $input r]
        set text [read $handle]
        close $handle
        set merged [merge::netlist $text]
        set handle [open $output w]
        puts $handle $merged
        close $handle
    } message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
