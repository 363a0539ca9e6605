* dll_netlist.spice  Test input: the first lines of an extracted locked line
.subckt dll CLK_REF RESET VDD VSS TAP0 LOCKED
.ends
