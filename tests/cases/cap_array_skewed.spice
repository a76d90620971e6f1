* Hand-written stand-in for an extracted cap_array whose group A has 1 fF more
* wiring to the top plate than group B, two units a group.
.subckt cap_array TOP A B DUMMY_TOP DUMMY_BOTTOM
X0 TOP A sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 TOP B sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X2 TOP A sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 TOP B sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 DUMMY_TOP DUMMY_BOTTOM sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 A TOP 3e-15
Cw1 B TOP 2e-15
Cw2 A B 5e-15
Cw3 TOP DUMMY_TOP 1e-15
Cw4 TOP 0 4e-15
.ends cap_array
