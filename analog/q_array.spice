* Sapflat pnp array

.subckt q_array A QB Q3E VSS
* centre unit
xq1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40

* eight Q2 units around the centre
xq2a VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40

* outer ring, Q3 at the middle of the south side
xq3 VSS VSS Q3E sky130_fd_pr__pnp_05v5_W3p40L3p40
xd01 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd02 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd03 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd04 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd05 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd06 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd07 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd08 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd09 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends q_array
