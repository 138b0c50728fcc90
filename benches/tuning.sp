tuning: frequency and quadrature over the tuning range
* ----------------------------------------------------------------------
* tuning.sp   VTUNE steps, one short start-up each
* ----------------------------------------------------------------------
.include ../netlist/iriquad.spice
.include fixture.spice
.include noise_pwl.spice

.param vdd=1.8 vtune=0.9 iref=100u cpl=1 trim1=1 trim0=0 vshift=0 en0=0

.control
set wr_singlescale
set wr_vecnames
set step = 0

* 120 ns a step, because a wrong mode shows by 60 ns and the record is read from 90 ns
foreach level 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6
  alterparam vtune = $level
  reset
  tran 2p 120n 0 4p
  let next = $step + 1
  set step = "$&next"
  wrdata tune_{$step}.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vtune)
  destroy all
end
.endc
