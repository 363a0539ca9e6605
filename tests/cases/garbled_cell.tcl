# garbled_cell.tcl  Cell file with an unbalanced brace
cell gdc
kit ihp-sg13g2
sizes {wsn 0.5 ls 0.5
devices {}
