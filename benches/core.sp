core: the core with its coils, bias and buffers at mid tuning
* ----------------------------------------------------------------------
* core.sp   Short start-up of the core in its ring
* ----------------------------------------------------------------------
.include ../netlist/iriquad.spice
.include fixture.spice
.include noise_pwl.spice

.param vdd=1.8 vtune=0.9 iref=100u cpl=1 trim1=1 trim0=0 vshift=0 en0=0

.tran 2p 120n 0 4p
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vtune)
.endc
