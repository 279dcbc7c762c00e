* A block that uses both test cells
.subckt user IN OUT VDD VSS
xa IN VSS VSS VDD VDD MID sky130_fd_sc_hd__inv_1
xb MID VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_1
.ends
