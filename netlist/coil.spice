* ----------------------------------------------------------------------
* coil.spice   Lumped centre-tapped tank coil, Q of 10
* ----------------------------------------------------------------------
.subckt coil A B CT

* halves; met5 series loss sized for Q = 10 at 2.5 GHz and 27 C
LA A NA 1.5n
RA NA CT sky130_fd_pr__res_generic_m5 W=3 L=260
LB B NB 1.5n
RB NB CT sky130_fd_pr__res_generic_m5 W=3 L=260

* winding capacitance
XCA A CT sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
XCB B CT sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
.ends coil
