.subckt  sky130_fd_pr__res_generic_po r0 r1 mult=1
.param  rhead_ps = 999.0
.ends sky130_fd_pr__res_generic_po
.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.param  rbody_dw = {-0.001+sw_polycd*2e6}
+ rhead_ps = 84.58
.ends sky130_fd_pr__res_high_po
