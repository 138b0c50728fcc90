qvco: whole iriquad from the enable edge to steady state
* ----------------------------------------------------------------------
* qvco.sp   Whole-IP transient, figures from 150 ns
* ----------------------------------------------------------------------
.include ../netlist/iriquad.spice
.include fixture.spice
.include noise_pwl.spice

.param vdd=1.8 vtune=0.9 iref=100u cpl=1 trim1=1 trim0=0 vshift=0 en0=0

.tran 2p 200n 0 4p
.control
set wr_singlescale
set wr_vecnames
run
rusage tranpoints traniter trantime

* The gate lines and the direct-unit nets feed the device copies that the
* post solves for the shifter currents and the tails' Vdsat.
wrdata waves.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vtune) v(vdd_src) i(vdd) v(en) v(xdut.xcore.xsi.tail) v(xdut.xcore.xsq.tail) v(xdut.xcore.xpiq.s1) v(xdut.xcore.xpiq.s2) v(xdut.xcore.xpqi.s1) v(xdut.xcore.xpqi.s2) v(xdut.xcore.xpiq.sd0) v(xdut.xcore.xpqi.sd0)
+ v(xdut.vb) v(xdut.vbc) v(xdut.xcore.xpiq.sd1) v(xdut.xcore.xpiq.sd2) v(xdut.xcore.xpqi.sd1) v(xdut.xcore.xpqi.sd2)
+ v(xdut.xcore.xpiq.gp) v(xdut.xcore.xpiq.gn) v(xdut.xcore.xpqi.gp) v(xdut.xcore.xpqi.gn)
+ v(xdut.xcore.xpiq.tg1) v(xdut.xcore.xpiq.tg2) v(xdut.xcore.xpqi.tg1) v(xdut.xcore.xpqi.tg2)
.endc
