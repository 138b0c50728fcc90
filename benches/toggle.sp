toggle: whole iriquad enabled, disabled for 100 ns, then enabled again
* ----------------------------------------------------------------------
* toggle.sp   Start-up after an EN toggle, figures from 355 ns
* ----------------------------------------------------------------------
.include ../netlist/iriquad.spice
.include fixture.spice
.include noise_pwl.spice
.include noise_pwl_restart.spice

.param vdd=1.8 vtune=0.9 iref=100u cpl=1 trim1=1 trim0=0 vshift=0 en0=0
.param toff=105n ton=205n

.tran 2p 405n 0 4p
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(vdd_src) v(en) v(xdut.vb)
.endc
