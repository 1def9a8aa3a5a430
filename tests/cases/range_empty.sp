* a netlist cut off before its first subcircuit
