# dll_design_bad_area.tcl  Test input: a loop design file whose area is garbled
area               wide
