# dll_design_area.tcl  Test input: a loop design file with only an area line
area               9448.44
