# Known-answer tests of the testmode bench: benches/testmode.sp and benches/testmode.tcl
# around the meter RTL, with an ideal FOUT in place of the transistors

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 test
source [file join $root benches testmode.tcl]

source [file join $root tests harness.tcl]
set work [file join $root build tests testmode]
file delete -force $work
file mkdir $work

proc check {name script predicate} {
    if {[catch {uplevel 1 $script} value]} {
        set value "error: $value"
    }
    pass_if $name [uplevel 1 [list apply [list {value} [list expr $predicate]] $value]] $value
}

# One run: FOUT is a 1.2 V pulse train, CLK starts at 1 us and START rises at 2 us.
proc bench {name fout {gate_cycles 256} {compiled 256} {source {}}} {
    global work
    set dir [file join $work $name]
    file mkdir $dir
    testmode::compile $dir $compiled $source
    set deck [file join $dir testmode.sp]
    testmode::write_deck $deck "testmode test $name" [list ".param vddd=1.2" "vfout fout 0 $fout"] \
        [testmode::timing 2e-6 $gate_cycles]
    testmode::figures [testmode::run $dir $deck]
}

# KNOWN ANSWERS
# CLK crosses VDDD/2 at 1.001 us + k 100 ns, and START is first seen at 2.101 us, so the
# gate takes FIN edges after 2.101 us and up to 27.701 us. Here FOUT rises at
# 0.44475 us + k 803.125 ns: the edges at 2.051 and 27.751 us lie 50 ns outside, and only
# a gate off by one CLK period either way takes one of them. 31 edges lie inside.
set edges [bench boundary "pulse(0 1.2 0.44375u 2n 2n 399.5625n 803.125n)"]
check boundary_edges {dict get $edges edges} {$value == 31}
check boundary_count {dict get $edges count} {$value == 31}
check boundary_error {dict get $edges count_error} {$value == 0}
check gate_length {dict get $edges gate_us} {$value == 25.6}

# FOUT rising at 0.301 us + k 730 ns: 35 edges, 100011 in binary, so a reversed or shifted
# read of SDO shows.
set fast [bench fast "pulse(0 1.2 0.3u 2n 2n 363n 730n)"]
check fast_count {dict get $fast count} {$value == 35}
check fast_error {dict get $fast count_error} {$value == 0}

# A meter that counts both edges of FIN takes the 31 rising edges and 32 falling ones,
# since FOUT falls 400 ns after the edge at 2.051 us.
set copy [file join $work both_edges]
file mkdir [file join $copy rtl]
file copy -force [file join $root rtl livquad_meter.sv] [file join $copy rtl]
exec patch -p1 -d $copy -i [file join $root tests faults testmode_both_edges.patch]
set doubled [bench doubled "pulse(0 1.2 0.44375u 2n 2n 399.5625n 803.125n)" 256 256 \
    [file join $copy rtl livquad_meter.sv]]
check doubled_count {dict get $doubled count} {$value == 63}
check doubled_error {dict get $doubled count_error} {$value == 32}

# BAD INPUTS
expect_error dead_fout {bench dead "dc 0"} "0 FOUT edges in the gate, at least 13 wanted"
expect_error slow_fout {bench slow "pulse(0 1.2 0.3u 2n 2n 1u 2.5u)"} "10 FOUT edges in the gate*"
expect_error long_gate {bench long "pulse(0 1.2 0.3u 2n 2n 363n 730n)" 256 512} "testmode error: DONE never rises"
expect_error no_rtl {bench no_rtl "dc 0" 256 256 [file join $work absent.sv]} "no meter RTL at*"
set text [runs::read_file [file join $root tests cases testmode_good.log]]
check log_read {dict get [testmode::figures $text] count_error} {$value == 1}
foreach case {garbled twice missing} {
    set text [runs::read_file [file join $root tests cases testmode_$case.log]]
    expect_error log_$case {testmode::figures $text} "the run printed *"
}

report testmode
