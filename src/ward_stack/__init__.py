"""ward-stack: timing arcs, MIS groups and Liberty from sky130_fd_sc_hd transistor netlists."""
