#!/usr/bin/env tclsh

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] runs.tcl]

namespace eval records {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # The amplitude loop has settled long before the last 200 periods of a 400 us run.
    variable periods 200
    variable harmonics {2 3 4 5 6 7 8 9}
}

proc records::one_line {text} {
    string trim [regsub -all {\s*\n\s*} $text { }]
}

# SWEEP
# Model error at every code that has both frequencies, in percent of the transistors' value

proc records::model_errors {transistor model} {
    set result [dict create]
    foreach code [lsort -integer [dict keys $transistor]] {
        if {![dict exists $model $code]} continue
        set f [dict get $transistor $code]
        dict set result $code [expr {100.0 * ([dict get $model $code] / $f - 1.0)}]
    }
    return $result
}

proc records::largest {values} {
    if {[dict size $values] == 0} {
        error "no values"
    }
    set worst 0.0
    dict for {key value} $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# SPECTRUM
# VO1 and VO2 over the last whole periods of a wrdata table. THD is taken over harmonics
# 2 to 10, as in the osc bench, and each listed harmonic in dB under the fundamental.

proc records::spectrum {path {periods {}}} {
    variable harmonics
    if {$periods eq {}} {
        set periods $records::periods
    }
    set table [wave::read_table $path]
    set times [wave::column $table time]
    set columns [dict create vo1 [wave::column $table vo1d] vo2 [wave::column $table vo2d]]
    lassign [wave::last_periods $times [dict get $columns vo1] $periods] t0 t1 frequency
    set result [dict create freq_mhz [expr {$frequency / 1e6}] periods $periods]
    dict for {output values} $columns {
        set fundamental [lindex [wave::harmonic $times $values $t0 $t1 $frequency 1] 0]
        if {!($fundamental > 0.0)} {
            error "no fundamental in $output"
        }
        dict set result fund_${output}_vpp [expr {2.0 * $fundamental}]
        dict set result thd_${output}_pct [wave::thd_pct $times $values $t0 $t1 $frequency]
        foreach k $harmonics {
            set amplitude [lindex [wave::harmonic $times $values $t0 $t1 $frequency $k] 0]
            set ratio [expr {max($amplitude / $fundamental, 1e-20)}]
            dict set result hd${k}_${output}_db [expr {20.0 * log10($ratio)}]
        }
    }
    return $result
}

# Highest harmonic of one output as {order dB}, from figures named hdK_OUTPUT_db
proc records::worst_harmonic {figures output} {
    variable harmonics
    set worst {}
    foreach k $harmonics {
        set name hd${k}_${output}_db
        if {![dict exists $figures $name]} continue
        set level [dict get $figures $name]
        if {$worst eq {} || $level > [lindex $worst 1]} {
            set worst [list $k $level]
        }
    }
    if {$worst eq {}} {
        error "no harmonic of $output"
    }
    return $worst
}

# LOGS
# A bench prints its figures as "name = number". Every other line is one of its failures,
# and so is a figure that is not a number.

proc records::read_log {path} {
    set figures [dict create]
    set failures {}
    set number 0
    foreach line [split [runs::read_file $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq {}} continue
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> name value]} {
            if {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} ok] && $ok} {
                dict set figures $name $value
                continue
            }
            lappend failures "[file tail $path] line $number: '$line' is no figure"
            continue
        }
        lappend failures $line
    }
    return [list $figures $failures]
}

# Verdict of signoff sim from its output, whose last line the records target writes as
# "exit N". Returns its failures.
proc records::read_status {path bench corner} {
    if {![file readable $path]} {
        return [list "no output of signoff sim ($path)"]
    }
    set lines [split [string trim [runs::read_file $path]] "\n"]
    if {![regexp {^exit (\d+)$} [lindex $lines end] -> status]} {
        return [list "signoff sim output ends without its exit status"]
    }
    if {$status == 0} {
        return {}
    }
    set failures [list "signoff sim exited with $status"]
    foreach line $lines {
        if {[string match "$bench $corner: *" $line]} {
            lappend failures [records::one_line $line]
        }
    }
    return $failures
}

# RECORDS

proc records::log_of {kind folder corner} {
    switch -- $kind {
        sweep {return [file join $folder spec sweep $corner command.log]}
        spectrum {return [file join $folder spec spectrum $corner post.log]}
    }
    error "no record kind '$kind'"
}

proc records::cell {figures name} {
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return {}
}

proc records::csv_field {text} {
    if {[regexp {[",]} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

proc records::write_csv {path comment header rows} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# $comment"
    puts $handle [join $header ,]
    foreach row $rows {
        puts $handle [join [lmap field $row {records::csv_field $field}] ,]
    }
    close $handle
}

proc records::sweep_rows {figures failures} {
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        set transistor [records::cell $figures f_transistor_mhz_$code]
        set note {}
        foreach failure $failures {
            if {[regexp "^code $code: (.*)$" $failure -> reason]} {
                set note $reason
            }
        }
        if {$transistor eq {} && $note eq {}} {
            set note "no frequency printed"
        }
        lappend rows [list $code $transistor [records::cell $figures f_model_mhz_$code] \
            [records::cell $figures model_error_pct_$code] $note]
    }
    return $rows
}

proc records::spectrum_rows {figures} {
    variable harmonics
    set rows {}
    foreach output {vo1 vo2} {
        set row [list $output [records::cell $figures freq_mhz] \
            [records::cell $figures fund_${output}_vpp] [records::cell $figures thd_${output}_pct]]
        foreach k $harmonics {
            lappend row [records::cell $figures hd${k}_${output}_db]
        }
        lappend rows $row
    }
    return $rows
}

proc records::format_figure {figures name format} {
    if {![dict exists $figures $name]} {
        return "none"
    }
    format $format [dict get $figures $name]
}

proc records::harmonic_cell {figures output} {
    if {[catch {records::worst_harmonic $figures $output} worst]} {
        return "none"
    }
    format "%.1f (H%d)" [lindex $worst 1] [lindex $worst 0]
}

# Failures as one table cell: the first three, and a count of the rest
proc records::failure_cell {failures} {
    if {[llength $failures] == 0} {
        return "none"
    }
    set shown [lrange $failures 0 2]
    if {[llength $failures] > 3} {
        lappend shown "[expr {[llength $failures] - 3}] more"
    }
    string map {| \\|} [join $shown "; "]
}

proc records::table_row {kind name corner figures failures} {
    if {$kind eq "sweep"} {
        set cells [list $name $corner \
            [records::format_figure $figures step_max_pct %.2f] \
            [records::format_figure $figures f_min_mhz %.4f] \
            [records::format_figure $figures f_max_mhz %.4f] \
            [records::format_figure $figures model_error_max_pct %.2f]]
    } else {
        set cells [list $name $corner \
            [records::format_figure $figures freq_mhz %.4f] \
            [records::format_figure $figures thd_vo1_pct %.3f] \
            [records::format_figure $figures thd_vo2_pct %.3f] \
            [records::harmonic_cell $figures vo1] [records::harmonic_cell $figures vo2]]
    }
    lappend cells [records::failure_cell $failures]
    return "| [join $cells { | }] |"
}

# Rows of the existing document, as kind -> run name -> row
proc records::read_doc {path} {
    set rows [dict create sweep {} spectrum {}]
    if {![file exists $path]} {
        return $rows
    }
    set kind {}
    foreach line [split [runs::read_file $path] "\n"] {
        if {[string match "## Frequency sweep*" $line]} {
            set kind sweep
        } elseif {[string match "## Spectrum*" $line]} {
            set kind spectrum
        } elseif {$kind ne {} && [regexp {^\| (\S+) \|} $line -> name] && $name ne "Run"} {
            dict set rows $kind $name $line
        }
    }
    return $rows
}

proc records::write_doc {path rows} {
    set sorted [dict create]
    foreach kind {sweep spectrum} {
        set lines {}
        foreach name [lsort [dict keys [dict get $rows $kind]]] {
            lappend lines [dict get $rows $kind $name]
        }
        dict set sorted $kind [join $lines "\n"]
    }
    set text [string map [list @SWEEP@ [dict get $sorted sweep] @SPECTRUM@ [dict get $sorted spectrum]] {This file is generated by `make records` (scripts/records.tcl), and edits are lost at the next run.

# Records

These runs are too long for CI. Every figure is from the transistors, with the extracted core in both VDIBA places and the other blocks as schematics, except the model's. A failed run keeps its row with its failures. The values of every code and harmonic are in the CSV file of the same name under doc/records.

## Frequency sweep

All 32 codes of the whole circuit run at the corner for 100 us from power-up, and each frequency is taken over the last ten periods. The model runs its own 32-code sweep with parameters from the block benches at the same corner. The model error is the model's frequency against the transistors', and the largest step is between adjacent codes on the transistors.

| Run | Corner | Largest step (%) | Lowest (MHz) | Highest (MHz) | Largest model error (%) | Failures |
|---|---|---|---|---|---|---|
@SWEEP@

## Spectrum at code 16

The whole circuit runs at code 16 for 400 us from power-up, and the spectrum is taken over the last 200 periods. THD covers harmonics 2 to 10, as in the osc bench. The largest harmonic is the highest of harmonics 2 to 9, in dB under the fundamental.

| Run | Corner | Frequency (MHz) | THD VO1 (%) | THD VO2 (%) | Largest harmonic VO1 (dBc) | Largest harmonic VO2 (dBc) | Failures |
|---|---|---|---|---|---|---|---|
@SPECTRUM@}]
    set handle [open $path w]
    puts $handle [string trimright [regsub -all {\n\n\n} $text "\n\n"]]
    close $handle
}

# Writes DOC/records/NAME.csv and the row of NAME in DOC/records.md from the run in FOLDER
# (NAME is its last part) and the signoff output beside it. Returns the failures.
proc records::record {kind folder corner {doc {}}} {
    variable root
    variable harmonics
    if {$doc eq {}} {
        set doc [file join $root doc]
    }
    set log [records::log_of $kind $folder $corner]
    set name [file tail $folder]
    set failures [records::read_status $folder.log $kind $corner]
    if {[file readable $log]} {
        lassign [records::read_log $log] figures printed
        set failures [concat $failures $printed]
    } else {
        set figures [dict create]
        lappend failures "no output of the $kind bench ([file tail $log])"
    }

    set comment "Written by scripts/records.tcl from $folder, the run of signoff sim benches/records.toml $kind --corner $corner"
    set path [file join $doc records $name.csv]
    if {$kind eq "sweep"} {
        records::write_csv $path $comment {code f_transistor_mhz f_model_mhz model_error_pct failure} \
            [records::sweep_rows $figures $failures]
    } else {
        records::write_csv $path $comment \
            [concat {output freq_mhz fund_vpp thd_pct} [lmap k $harmonics {string cat hd $k _db}]] \
            [records::spectrum_rows $figures]
    }

    set document [file join $doc records.md]
    set rows [records::read_doc $document]
    dict set rows $kind $name [records::table_row $kind $name $corner $figures $failures]
    records::write_doc $document $rows
    return $failures
}

# COMMANDS

if {[info exists argv0] && [info script] eq $argv0} {
    set command [lindex $argv 0]
    if {$command eq "spectrum" && [llength $argv] <= 2} {
        set path [lindex $argv 1]
        if {$path eq {}} {
            if {![info exists env(SIGNOFF_DIR)]} {
                puts stderr "records.tcl: no table named and SIGNOFF_DIR unset"
                exit 2
            }
            set path [file join $env(SIGNOFF_DIR) spectrum.dat]
        }
        if {[catch {records::spectrum $path} result]} {
            puts stderr "records.tcl: $result"
            exit 1
        }
        dict for {name value} $result {
            puts [format "%s = %.6g" $name $value]
        }
    } elseif {$command eq "record" && [llength $argv] in {4 5}} {
        lassign $argv command kind folder corner doc
        if {[catch {records::record $kind $folder $corner $doc} failures]} {
            puts stderr "records.tcl: $failures"
            exit 1
        }
        foreach failure $failures {
            puts stderr "$kind $corner: $failure"
        }
        exit [expr {[llength $failures] > 0}]
    } else {
        puts stderr "usage: records.tcl spectrum ?table? | record sweep|spectrum FOLDER CORNER ?DOC?"
        exit 2
    }
}
