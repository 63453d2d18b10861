* matching coefficients in the kit's form
.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 2.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 4.000e-03 ;  Nmos LowVt VT
+ sw_mm_sky130_fd_pr__res_generic_po = 1.200e-01 ;  50 Ohm-sq Poly resistor
+ sw_mm_sky130_fd_pr__res_high_po = 1.000e-02 ;  300 Ohm-sq Poly resistor
+ sw_mm_sky130_fd_pr__res_generic_po_head = 5.000e-02 ;  Poly resistor head
