# Known answers for the finger merge of the extracted core

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root scripts merge_fingers.tcl]

proc devices {text} {
    lmap line [split $text "\n"] {
        if {![string match "XM*" $line]} continue
        set line
    }
}

proc parameter {line key} {
    regexp "(?:^| )$key=(\\S+)" $line -> value
    return $value
}

# TWO FINGERS, DRAIN AND SOURCE SWAPPED
set text {* test
.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.5u l=1u pre_layout=0
C0 a vss 1f
.ends}
set merged [merge::netlist $text]
set lines [devices $merged]
pass_if "swapped fingers merge" [expr {[llength $lines] == 1}] $lines
set line [lindex $lines 0]
pass_if "width summed" [expr {[parameter $line w] eq "1u"}] $line
pass_if "fingers counted" [expr {[parameter $line ng] eq "2"}] $line
# Node a collects 0.1p (drain of X0) and 0.4p (source of X1); node b the other two.
pass_if "drain area per node" [expr {[parameter $line ad] eq "0.5p"}] $line
pass_if "source area per node" [expr {[parameter $line as] eq "0.5p"}] $line
pass_if "drain perimeter per node" [expr {[parameter $line pd] eq "5u"}] $line
pass_if "other parameters kept" [expr {[parameter $line pre_layout] eq "0"}] $line
pass_if "capacitor passes" [string match "*C0 a vss 1f*" $merged] $merged

# UNEQUAL AREAS IN BOTH ORDERS
set text {.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=0.1p pd=1u as=0.9p ps=9u w=0.5u l=1u
X1 a g b vss sg13_hv_nmos ad=0.2p pd=2u as=0.8p ps=8u w=0.5u l=1u
.ends}
set line [lindex [devices [merge::netlist $text]] 0]
pass_if "drain side kept apart from source" \
    [expr {[parameter $line ad] eq "0.3p" && [parameter $line as] eq "1.7p"}] $line
set text {.subckt cell a b g vss
X0 b g a vss sg13_hv_nmos ad=0.9p pd=9u as=0.1p ps=1u w=0.5u l=1u
X1 a g b vss sg13_hv_nmos ad=0.2p pd=2u as=0.8p ps=8u w=0.5u l=1u
.ends}
set line [lindex [devices [merge::netlist $text]] 0]
pass_if "first orientation names the drain" \
    [expr {[string match "XM0 b g a vss *" $line] && [parameter $line ad] eq "1.7p"}] $line

# DEVICES THAT MUST STAY APART
set text {.subckt cell a b g h vss
X0 a g b vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=1u
X1 a h b vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=1u
X2 a g b vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=2u
X3 a g b vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u
X4 a g b vdd sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=1u
.ends}
pass_if "gate, length, finger width and model kept apart" \
    [expr {[llength [devices [merge::netlist $text]]] == 5}] [merge::netlist $text]

# A FINGER WITH DRAIN AND SOURCE ON ONE NET
set text {.subckt cell a g vss
X0 a g a vss sg13_hv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u
X1 a g a vss sg13_hv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u
.ends}
set line [lindex [devices [merge::netlist $text]] 0]
pass_if "shorted finger keeps its sides" \
    [expr {[parameter $line ad] eq "0.2p" && [parameter $line as] eq "0.4p"}] $line

# BROKEN INPUT
expect_error "missing area" {merge::netlist ".subckt c a g vss\nX0 a g a vss sg13_hv_nmos w=1u l=1u\n.ends"} "*has no ad*"
expect_error "garbled width" {merge::netlist ".subckt c a g b vss\nX0 a g b vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1x l=1u\n.ends"} "*unknown scale*"
expect_error "no subcircuit" {merge::netlist "X0 a g b vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u"} "*no .subckt*"
expect_error "empty netlist" {merge::netlist ""} "*no .subckt*"
expect_error "no transistor" {merge::netlist ".subckt c a b\nC0 a b 1f\n.ends"} "*no transistor*"

report merge
