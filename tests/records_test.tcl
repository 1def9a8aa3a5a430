# Known-answer tests of scripts/records.tcl and the batches of scripts/runs.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 test
source [file join $root scripts records.tcl]

source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests records]
file delete -force $work
file mkdir $work

proc check {name got want} {
    pass_if $name [expr {$got eq $want}] "'$got' where '$want' was wanted"
}

proc near {name got want tolerance} {
    set ok [expr {[string is double -strict $got] && abs($got - $want) <= $tolerance}]
    pass_if $name $ok "$got where $want was wanted"
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# MODEL ERRORS
# Code 0 is 1% high, code 1 2% low, and codes 2 and 3 lack one of the two.
set transistor {0 1.0e6 1 1.1e6 2 1.2e6}
set model {3 1.3e6 1 1.078e6 0 1.01e6}
set errors [records::model_errors $transistor $model]
check errors_codes [dict keys $errors] {0 1}
near errors_high [dict get $errors 0] 1.0 1e-9
near errors_low [dict get $errors 1] -2.0 1e-9
foreach {order values} {negative_last {0 1.0 1 -2.0 2 0.5} negative_first {0 -2.0 1 1.0 2 0.5}
                         positive_last {0 -0.5 1 3.0} positive_first {0 3.0 1 -0.5}} {
    set want [expr {[string match negative* $order] ? 2.0 : 3.0}]
    near largest_$order [records::largest $values] $want 1e-12
}
expect_error largest_empty {records::largest {}} "no values"

# SPECTRUM
# Five periods of start-up at another level and distortion, then 25 settled periods at
# 1.02 MHz: VO1 is 0.5 sin with 1% of H2 and 0.1% of H3 (THD 1.00499%), and VO2 is 0.45 cos
# with 0.3% of H5.
proc synth {path} {
    set pi [expr {acos(-1.0)}]
    set f 1.02e6
    set w [expr {2.0 * $pi * $f}]
    set step [expr {1.0 / $f / 200.0}]
    set handle [open $path w]
    puts $handle "time vo1d vo2d"
    for {set i 0} {$i <= 30 * 200} {incr i} {
        set t [expr {$i * $step + 1e-12}]
        if {$i < 5 * 200} {
            set v1 [expr {0.3 * sin($w * $t) + 0.05 * sin(3 * $w * $t)}]
            set v2 [expr {0.3 * cos($w * $t) + 0.05 * cos(2 * $w * $t)}]
        } else {
            set v1 [expr {0.5 * sin($w * $t) + 0.005 * sin(2 * $w * $t) + 0.0005 * cos(3 * $w * $t + 0.3)}]
            set v2 [expr {0.45 * cos($w * $t) + 0.00135 * sin(5 * $w * $t)}]
        }
        puts $handle [format "%.12e %.9e %.9e" $t $v1 $v2]
    }
    close $handle
    return $path
}
set spectrum [records::spectrum [synth [file join $work synth.dat]] 20]
near spectrum_freq [dict get $spectrum freq_mhz] 1.02 1e-5
near spectrum_fund_vo1 [dict get $spectrum fund_vo1_vpp] 1.0 1e-4
near spectrum_fund_vo2 [dict get $spectrum fund_vo2_vpp] 0.9 1e-4
near spectrum_thd_vo1 [dict get $spectrum thd_vo1_pct] 1.00499 1e-3
near spectrum_thd_vo2 [dict get $spectrum thd_vo2_pct] 0.3 1e-3
near spectrum_hd2_vo1 [dict get $spectrum hd2_vo1_db] -40.0 0.01
near spectrum_hd3_vo1 [dict get $spectrum hd3_vo1_db] -60.0 0.05
near spectrum_hd5_vo2 [dict get $spectrum hd5_vo2_db] [expr {20.0 * log10(0.003)}] 0.02
pass_if spectrum_hd2_vo2 [expr {[dict get $spectrum hd2_vo2_db] < -90}] [dict get $spectrum hd2_vo2_db]
pass_if spectrum_hd3_vo2 [expr {[dict get $spectrum hd3_vo2_db] < -90}] [dict get $spectrum hd3_vo2_db]
check spectrum_harmonics [lsort [lmap name [dict keys $spectrum] {
    expr {[regexp {^hd(\d)_vo1_db$} $name -> k] ? $k : [continue]}}]] {2 3 4 5 6 7 8 9}
expect_error spectrum_short {records::spectrum [file join $work synth.dat] 40} "only * rising crossings*"
expect_error spectrum_missing {records::spectrum [file join $work none.dat] 20} "no waveform file*"
expect_error spectrum_garbled {records::spectrum [file join $cases garbled.dat] 1} "*is not a number"
expect_error spectrum_no_vo2 {records::spectrum [file join $cases no_vo2.dat] 1} "*no vector vo2d*"

# LARGEST HARMONIC
check worst_h3 [records::worst_harmonic {hd2_vo1_db -50 hd3_vo1_db -45 hd2_vo2_db -30} vo1] {3 -45}
check worst_h2 [records::worst_harmonic {hd2_vo1_db -45 hd3_vo1_db -50 hd3_vo2_db -30} vo1] {2 -45}
check worst_vo2 [records::worst_harmonic {hd2_vo1_db -45 hd3_vo2_db -60 hd5_vo2_db -58} vo2] {5 -58}
expect_error worst_none {records::worst_harmonic {hd2_vo1_db -45} vo2} "no harmonic of vo2"

# LOGS
lassign [records::read_log [file join $cases records_spectrum_good.log]] figures failures
check log_good_count [dict size $figures] 22
check log_good_value [dict get $figures hd3_vo2_db] -55.3596
check log_good_failures $failures {}
lassign [records::read_log [file join $cases records_sweep_failed.log]] figures failures
check log_failed_figures [dict keys $figures] {f_transistor_mhz_0 f_model_mhz_0 model_error_pct_0 f_transistor_mhz_1}
check log_failed_count [llength $failures] 2
check log_failed_code [string match "code 2: no frequency (*Timestep too small*" [lindex $failures 0]] 1
check log_failed_model [string match "model: no sweep*" [lindex $failures 1]] 1
lassign [records::read_log [file join $cases records_sweep_garbled.log]] figures failures
check log_garbled_figures [dict keys $figures] f_transistor_mhz_0
check log_garbled_count [llength $failures] 2
check log_garbled_line [lindex $failures 0] "records_sweep_garbled.log line 2: 'f_transistor_mhz_1 = 0.81x' is no figure"
expect_error log_missing {records::read_log [file join $cases records_none.log]} "couldn't open*"

# SIGNOFF STATUS
write_text [file join $work passed.log] "sweep tt: f_min_mhz=0.8\nexit 0\n"
check status_passed [records::read_status [file join $work passed.log] sweep tt] {}
set failures [records::read_status [file join $cases records_signoff_failed.log] spectrum tt]
check status_failed_count [llength $failures] 2
check status_failed_exit [lindex $failures 0] "signoff sim exited with 1"
check status_failed_line [string match "spectrum tt: the command of bench spectrum exited with 1*" [lindex $failures 1]] 1
check status_truncated [records::read_status [file join $cases records_signoff_truncated.log] spectrum tt] \
    [list "signoff sim output ends without its exit status"]
check status_missing [string match "no output of signoff sim*" \
    [lindex [records::read_status [file join $work none.log] sweep tt] 0]] 1

# RECORDS
# A clean sweep with 1.5% steps and a model 0.2% high, a sweep of another corner whose
# code 2 and model failed, and a spectrum whose run left nothing.
proc read_lines {path} {
    split [string trim [runs::read_file $path]] "\n"
}
set doc [file join $work doc]
set run [file join $work records sweep_tt]
set lines {}
for {set code 0} {$code < 32} {incr code} {
    set f [expr {0.8 * pow(1.015, $code)}]
    lappend lines [format "f_transistor_mhz_%d = %.6g" $code $f] \
        [format "f_model_mhz_%d = %.6g" $code [expr {$f * 1.002}]] "model_error_pct_$code = 0.2"
}
lappend lines "step_max_pct = 1.5" "f_min_mhz = 0.8" "f_max_mhz = 1.27056" "model_error_max_pct = 0.2"
write_text [file join $run spec sweep tt command.log] "[join $lines "\n"]\n"
write_text $run.log "sweep tt: step_max_pct=1.5\nexit 0\n"
check record_clean [records::record sweep $run tt $doc] {}
set csv [read_lines [file join $doc records sweep_tt.csv]]
check csv_lines [llength $csv] 34
check csv_comment [string match "# Written by scripts/records.tcl from */sweep_tt, *sweep --corner tt" [lindex $csv 0]] 1
check csv_header [lindex $csv 1] "code,f_transistor_mhz,f_model_mhz,model_error_pct,failure"
check csv_code_0 [lindex $csv 2] "0,0.8,0.8016,0.2,"
check csv_code_31 [lindex $csv end] "31,1.26922,1.27176,0.2,"

set run [file join $work records sweep_ss_cold]
file mkdir [file join $run spec sweep ss_cold]
file copy [file join $cases records_sweep_failed.log] [file join $run spec sweep ss_cold command.log]
write_text $run.log "sweep ss_cold: the command of bench sweep exited with 1: f = 1\nexit 1\n"
set failures [records::record sweep $run ss_cold $doc]
check record_failed_count [llength $failures] 4
set csv [read_lines [file join $doc records sweep_ss_cold.csv]]
check csv_failed_lines [llength $csv] 34
check csv_failed_code_0 [lindex $csv 2] "0,0.8012,0.8034,0.274588,"
check csv_failed_code_1 [lindex $csv 3] "1,0.8151,,,"
check csv_failed_code_2 [lindex $csv 4] \
    {2,,,,"no frequency (run code_2 failed: doAnalyses: TRAN:  Timestep too small; time = 5.1e-05, timestep = 1e-20)"}
check csv_failed_code_3 [lindex $csv 5] "3,,,,no frequency printed"

set run [file join $work records spectrum_tt]
set failures [records::record spectrum $run tt $doc]
check record_empty [lmap failure $failures {string range $failure 0 8}] {{no output} {no output}}
set csv [read_lines [file join $doc records spectrum_tt.csv]]
check csv_empty_header [lindex $csv 1] "output,freq_mhz,fund_vpp,thd_pct,hd2_db,hd3_db,hd4_db,hd5_db,hd6_db,hd7_db,hd8_db,hd9_db"
check csv_empty_vo2 [lindex $csv 3] "vo2,,,,,,,,,,,"

set text [read_lines [file join $doc records.md]]
check doc_generated [string match "This file is generated by `make records`*" [lindex $text 0]] 1
check doc_clean_row [expr {"| sweep_tt | tt | 1.50 | 0.8000 | 1.2706 | 0.20 | none |" in $text}] 1
set row [lsearch -inline $text "| sweep_ss_cold |*"]
check doc_failed_row [string match "| sweep_ss_cold | ss_cold | none | none | none | none | signoff sim exited with 1; *; 1 more |" $row] 1
set row [lsearch -inline $text "| spectrum_tt |*"]
check doc_empty_row [string match "| spectrum_tt | tt | none | none | none | none | none | *no output of the spectrum bench*" $row] 1

# The spectrum again, now passed, replaces its row and keeps the sweeps'.
file mkdir [file join $run spec spectrum tt]
file copy [file join $cases records_spectrum_good.log] [file join $run spec spectrum tt post.log]
write_text $run.log "spectrum tt: freq_mhz=0.998921\nexit 0\n"
check record_rerun [records::record spectrum $run tt $doc] {}
set text [read_lines [file join $doc records.md]]
check doc_rerun_rows [llength [lsearch -all $text "| spectrum_tt |*"]] 1
check doc_rerun_row [lsearch -inline $text "| spectrum_tt |*"] \
    "| spectrum_tt | tt | 0.9989 | 0.319 | 0.371 | -50.6 (H2) | -49.4 (H2) | none |"
check doc_kept_rows [llength [lsearch -all $text "| sweep_*"]] 2
set csv [read_lines [file join $doc records spectrum_tt.csv]]
check csv_spectrum_vo1 [lindex $csv 2] \
    "vo1,0.998921,1.00462,0.318951,-50.5571,-57.7467,-100.739,-78.9237,-86.285,-95.2471,-93.7995,-97.0367"
expect_error record_kind {records::record noise $run tt $doc} "no record kind 'noise'"

# COMMAND LINE
set script [file join $root scripts records.tcl]
set status [catch {exec tclsh $script record sweep [file join $work records sweep_ff_hot] ff_hot $doc 2>@1} output]
check cli_failed_status $status 1
check cli_failed_written [file exists [file join $doc records sweep_ff_hot.csv]] 1
set status [catch {exec tclsh $script spectrum [file join $work none.dat] 2>@1} output]
check cli_spectrum_missing $status 1
set status [catch {exec tclsh $script spectrum [file join $work synth.dat] 2>@1} output]
check cli_spectrum_short [string match "*only * rising crossings*" $output] 1

# BATCHES
# Five small decks two at a time: one stops on an error, the rest are clean.
set batch [file join $work batch]
file mkdir $batch
foreach name {a b c d e} {
    set value [expr {$name eq "c" ? "undefined_function(1)" : "2"}]
    write_text [file join $batch $name.sp] "batch deck $name\nv1 1 0 1\nr1 1 0 1k\n.control\nset num_threads=1\nop\nlet x = $value\nprint x\n.endc\n.end\n"
}
set outcome [runs::batch $batch {a b c d e} 2]
check batch_order [dict keys $outcome] {a b c d e}
check batch_clean [lmap name {a b d e} {dict get $outcome $name}] {{} {} {} {}}
check batch_failed [string match "run c failed: *" [dict get $outcome c]] 1
check batch_logs [lmap name {a b c d e} {file exists [file join $batch $name.log]}] {1 1 1 1 1}

report records
