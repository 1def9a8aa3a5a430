namespace eval runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable finished 0
    namespace export read_file header write_spiceinit write_head write_circuit write_run \
        start finish run batch require_environment
}

# A command bench stops with exit code 2 when signoff has not set what it reads.
proc runs::require_environment {script names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            puts stderr "$script: $name is not set"
            exit 2
        }
    }
}

proc runs::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# DECKS
# Every deck sets its own temperature and supply, so the corner's header loses both.

proc runs::header {path} {
    set lines {}
    foreach line [split [runs::read_file $path] "\n"] {
        if {[regexp -nocase {^\s*\.(temp|param\s+vdd\s*=)} $line]} continue
        lappend lines $line
    }
    return $lines
}

proc runs::write_spiceinit {dir} {
    global env
    variable root
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
}

proc runs::write_head {handle title header netlist temp vdd} {
    puts $handle $title
    puts $handle [join $header "\n"]
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd"
    puts $handle ".include $netlist"
}

# Whole circuit in the shared fixture, with the caller's control block
proc runs::write_circuit {path title header netlist temp vdd control} {
    set handle [open $path w]
    runs::write_head $handle $title $header $netlist $temp $vdd
    puts $handle ".include benches/fixture.sp"
    puts $handle $control
    close $handle
}

# Whole circuit at one code for stop_us. It writes NAME.dat for scripts/measure.tcl and
# prints the mean V_C over the last 10 us.
proc runs::write_run {path title header netlist code temp vdd stop_us} {
    set name [file rootname [file tail $path]]
    set lines [list .control "set wr_singlescale" "set wr_vecnames" \
        "save v(vo1) v(vo2) v(vcm) v(en) v(en_ref) i(vdd) i(vddd) v(xdut.vc)"]
    foreach bit {4 3 2 1 0} {
        lappend lines "alterparam b$bit=[expr {($code >> $bit) & 1}]"
    }
    lappend lines reset "tran 2n ${stop_us}u 0 10n" \
        "let vo1d = v(vo1) - v(vcm)" \
        "let vo2d = v(vo2) - v(vcm)" \
        "let enh = v(en) - v(en_ref)" \
        "let idd = -i(vdd) - i(vddd)" \
        "wrdata $name.dat vo1d vo2d enh idd" \
        "meas tran vc_v avg v(xdut.vc) from=[expr {$stop_us - 10}]u to=${stop_us}u" \
        .endc .end
    runs::write_circuit $path $title $header $netlist $temp $vdd [join $lines "\n"]
}

# RUNS
# A run is started in the background from its folder's .spiceinit, and checked when it ends.

proc runs::start {dir name} {
    set log [file join $dir $name.log]
    file delete $log
    return [open "|ngspice -b -o $log [file join $dir $name.sp] 2>@1" r]
}

proc runs::finish {dir name channel {echo {}}} {
    fconfigure $channel -blocking 1
    append echo [read $channel]
    if {[catch {close $channel} message]} {
        error "run $name exited with an error: $message"
    }
    set log [file join $dir $name.log]
    if {![file exists $log]} {
        error "run $name wrote no log"
    }
    set text "$echo[runs::read_file $log]"
    if {[regexp -nocase -line {^.*(timestep too small|^\s*error|fatal|operating point failed).*$} $text match]} {
        error "run $name failed: [string trim $match]"
    }
    return $text
}

proc runs::run {dir name} {
    runs::finish $dir $name [runs::start $dir $name]
}

# Runs every deck of names, at most jobs at a time (all at once by default), and returns
# name -> failure in the order of names, with an empty failure for a clean run. A failed
# run does not stop the others.
proc runs::batch {dir names {jobs 0}} {
    variable finished
    variable outcome
    if {$jobs < 1} {
        set jobs [llength $names]
    }
    array unset outcome
    set finished 0
    set started 0
    set queue $names
    while {[llength $queue] > 0 || $started > $finished} {
        while {[llength $queue] > 0 && $started - $finished < $jobs} {
            set queue [lassign $queue name]
            set channel [runs::start $dir $name]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list runs::collect $dir $name $channel]
            set outcome($name) {}
            incr started
        }
        vwait [namespace current]::finished
    }
    set result [dict create]
    foreach name $names {
        dict set result $name $outcome($name)
    }
    return $result
}

proc runs::collect {dir name channel} {
    variable finished
    variable outcome
    append outcome($name) [read $channel]
    if {![eof $channel]} return
    fileevent $channel readable {}
    if {[catch {runs::finish $dir $name $channel $outcome($name)} message]} {
        set outcome($name) $message
    } else {
        set outcome($name) {}
    }
    incr finished
}
