psi: resonator phase from the coupled and free-running frequencies
* ----------------------------------------------------------------------
* psi.sp   Coupled run, free-running runs and tank Q
* ----------------------------------------------------------------------
.include ../netlist/iriquad.spice
.include fixture.spice
.include noise_pwl.spice

.param vdd=1.8 vtune=0.9 iref=100u cpl=1 trim1=1 trim0=0 vshift=0 en0=0

* differential test current across tank I, used by the ac sweep only
IACI xdut.in xdut.ip DC 0 AC 1

.control
set wr_singlescale
set wr_vecnames
set iref0 = 100u

* centre-tap level with every tail on
alterparam en0=1
reset
op
let ct = v(xdut.ct)
let supply = v(vdd_src)
set ct_coupled = $&ct
set supply_level = $&supply

* small-signal resonance with the coupling on, then off, every other tail on
ac lin 2001 1.5g 3.5g
wrdata ac_on.txt real(v(xdut.ip,xdut.in)) imag(v(xdut.ip,xdut.in))
alterparam cpl=0
reset
op
let shift = $ct_coupled - v(xdut.ct)
alterparam vshift = $&shift
reset
ac lin 2001 1.5g 3.5g
wrdata ac_off.txt real(v(xdut.ip,xdut.in)) imag(v(xdut.ip,xdut.in))
alterparam cpl=1
alterparam vshift = 0

* coupled run
alterparam en0=0
reset
tran 2p 200n 0 4p
wrdata coupled.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
let tank_i = v(xdut.ip) - v(xdut.in)
meas tran coupled_swing max tank_i from=150n to=200n
set swing_coupled = $&coupled_swing

* tank Q with every tail off, centre taps at the coupled level
let shift = $ct_coupled - $supply_level
alterparam vshift = $&shift
reset
ac lin 2001 1.5g 3.5g
wrdata ac_q.txt real(v(xdut.ip,xdut.in)) imag(v(xdut.ip,xdut.in))

* free-running probe at 1.5 times the reference
alterparam cpl=0
alterparam iref = 150u
alterparam vshift = 0
alterparam en0=1
reset
op
let shift = $ct_coupled - v(xdut.ct)
alterparam vshift = $&shift
alterparam en0=0
reset
tran 2p 200n 0 4p
wrdata free1.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
let tank_i = v(xdut.ip) - v(xdut.in)
meas tran free_swing max tank_i from=150n to=200n
let aim = 150u*$swing_coupled/free_swing
set aim_iref = $&aim

* Two free-running runs bracketing the coupled swing. The swing grows more slowly
* than IREF near the largest swings, so the upper run takes 1.35 times the aim.
let below = $aim_iref*0.9
alterparam iref = $&below
alterparam vshift = 0
alterparam en0=1
reset
op
let shift = $ct_coupled - v(xdut.ct)
alterparam vshift = $&shift
alterparam en0=0
reset
tran 2p 200n 0 4p
wrdata free2.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)

let above = $aim_iref*1.35
alterparam iref = $&above
alterparam vshift = 0
alterparam en0=1
reset
op
let shift = $ct_coupled - v(xdut.ct)
alterparam vshift = $&shift
alterparam en0=0
reset
tran 2p 200n 0 4p
wrdata free3.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.endc
