psi: resonator phase from the coupled and free-running frequencies
* ----------------------------------------------------------------------
* psi.sp   Coupled run, free-running runs and tank Q
* ----------------------------------------------------------------------
.include ../netlist/iriquad.spice
.include fixture.spice
.include noise_pwl.spice

.param vdd=1.8 vtune=0.9 iref=100u cpl=1 trim1=1 trim0=0 vshift=0 en0=0
.param drive_i=1 drive_q=0 hold_i=1e8 hold_q=1e8
.param ctforce=0 vfhold=0 ctsink=0

* differential test currents across the tanks, used by the ac sweeps only
IACI xdut.in xdut.ip DC 0 AC {drive_i}
IACQ xdut.qn xdut.qp DC 0 AC {drive_q}

* Hold resistors across the tanks, for the free-running runs and the load
* sweeps. L = 4 gives about 10 ohm, a conductance several times the stage's
* negative one, so a held tank cannot start and cannot pull the other stage.
* L = 1e8 (about 0.24 Gohm) leaves the tank free.
XHOLDI xdut.ip xdut.in sky130_fd_pr__res_generic_po W=20 L={hold_i}
XHOLDQ xdut.qp xdut.qn sky130_fd_pr__res_generic_po W=20 L={hold_q}

* Centre-tap hold for every run with the coupling or the tails off. The feed
* copies IREF, which the free-running runs scale, so its gate line is held at
* the coupled level; a sink on the centre tap then stands in for the current
* that the run lacks, so the follower's Vgs, and with it the tap, stay where
* they were in the coupled run.
VHOLDF holdf 0 {vfhold}
RHOLDF holdf xdut.xctf.vf {1 + (1 - ctforce)*1e12}
ICTS   xdut.ct 0 DC {ctsink}

.control
set wr_singlescale
set wr_vecnames
set held = 4
set free = 1e8

* centre-tap level with every tail on
alterparam en0=1
reset
op
let ct = v(xdut.ct)
let vf = v(xdut.xctf.vf)
set ct_coupled = $&ct
set vf_coupled = $&vf

* Small-signal resonance of each tank with the coupling on, then off, every
* other tail on. The other tank is held, so the sweep reads the shifters'
* loading of the tank and not the coupling loop through the other tank.
alterparam hold_q = $held
reset
ac lin 2001 1.5g 3.5g
wrdata ac_on_i.txt real(v(xdut.ip,xdut.in)) imag(v(xdut.ip,xdut.in))
alterparam drive_i = 0
alterparam drive_q = 1
alterparam hold_i = $held
alterparam hold_q = $free
reset
ac lin 2001 1.5g 3.5g
wrdata ac_on_q.txt real(v(xdut.qp,xdut.qn)) imag(v(xdut.qp,xdut.qn))

alterparam cpl=0
alterparam ctforce = 1
alterparam vfhold = $vf_coupled
alterparam ctsink = 0
reset
op
let ct_open = v(xdut.ct)
set ct_open_level = $&ct_open
alterparam ctsink = 1m
reset
op
let sink = 1m*($ct_open_level - $ct_coupled)/($ct_open_level - v(xdut.ct))
alterparam ctsink = $&sink
reset
ac lin 2001 1.5g 3.5g
wrdata ac_off_q.txt real(v(xdut.qp,xdut.qn)) imag(v(xdut.qp,xdut.qn))
alterparam drive_i = 1
alterparam drive_q = 0
alterparam hold_i = $free
alterparam hold_q = $held
reset
ac lin 2001 1.5g 3.5g
wrdata ac_off_i.txt real(v(xdut.ip,xdut.in)) imag(v(xdut.ip,xdut.in))
alterparam hold_q = $free
alterparam cpl=1
alterparam ctforce = 0
alterparam ctsink = 0

* coupled run
alterparam en0=0
reset
tran 2p 200n 0 4p
wrdata coupled.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
let tank_i = v(xdut.ip) - v(xdut.in)
let tank_q = v(xdut.qp) - v(xdut.qn)
meas tran coupled_swing_i max tank_i from=150n to=200n
meas tran coupled_swing_q max tank_q from=150n to=200n
set swing_coupled_i = $&coupled_swing_i
set swing_coupled_q = $&coupled_swing_q

* tank Q with every tail off, centre taps at the coupled level
alterparam ctforce = 1
alterparam vfhold = $vf_coupled
alterparam ctsink = 0
reset
op
let ct_open = v(xdut.ct)
set ct_open_level = $&ct_open
alterparam ctsink = 1m
reset
op
let sink = 1m*($ct_open_level - $ct_coupled)/($ct_open_level - v(xdut.ct))
alterparam ctsink = $&sink
reset
ac lin 2001 1.5g 3.5g
wrdata ac_q.txt real(v(xdut.ip,xdut.in)) imag(v(xdut.ip,xdut.in))

* Free-running runs, coupling tails off and centre taps at the coupled level.
* Stage I runs with tank Q held, then stage Q with tank I held. These runs stop
* at 150 ns and are read from 100 ns to save run time. The frequency still
* drifts there with a time constant of about 25 ns, so it reads about 0.2 MHz
* (0.1 deg of psi) below its settled value.
alterparam cpl=0

* stage I, tank Q held
alterparam hold_i = $free
alterparam hold_q = $held

* probe at 1.5 times the reference
alterparam iref = 150u
alterparam en0=1
alterparam ctforce = 1
alterparam vfhold = $vf_coupled
alterparam ctsink = 0
reset
op
let ct_open = v(xdut.ct)
set ct_open_level = $&ct_open
alterparam ctsink = 1m
reset
op
let sink = 1m*($ct_open_level - $ct_coupled)/($ct_open_level - v(xdut.ct))
alterparam ctsink = $&sink
reset
alterparam en0=0
reset
tran 2p 150n 0 4p
wrdata free_i_probe.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
let tank = v(xdut.ip) - v(xdut.in)
meas tran free_swing max tank from=100n to=150n
let aim = 150u*$swing_coupled_i/free_swing
set aim_iref = $&aim

* Two runs bracketing the coupled swing. The swing grows more slowly than
* IREF near the largest swings, so the upper run takes 1.35 times the aim.
let level = $aim_iref*0.9
alterparam iref = $&level
alterparam en0=1
alterparam ctforce = 1
alterparam vfhold = $vf_coupled
alterparam ctsink = 0
reset
op
let ct_open = v(xdut.ct)
set ct_open_level = $&ct_open
alterparam ctsink = 1m
reset
op
let sink = 1m*($ct_open_level - $ct_coupled)/($ct_open_level - v(xdut.ct))
alterparam ctsink = $&sink
reset
alterparam en0=0
reset
tran 2p 150n 0 4p
wrdata free_i_below.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)

let level = $aim_iref*1.35
alterparam iref = $&level
alterparam en0=1
alterparam ctforce = 1
alterparam vfhold = $vf_coupled
alterparam ctsink = 0
reset
op
let ct_open = v(xdut.ct)
set ct_open_level = $&ct_open
alterparam ctsink = 1m
reset
op
let sink = 1m*($ct_open_level - $ct_coupled)/($ct_open_level - v(xdut.ct))
alterparam ctsink = $&sink
reset
alterparam en0=0
reset
tran 2p 150n 0 4p
wrdata free_i_above.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)

* stage Q, tank I held
alterparam hold_q = $free
alterparam hold_i = $held

* probe at 1.5 times the reference
alterparam iref = 150u
alterparam en0=1
alterparam ctforce = 1
alterparam vfhold = $vf_coupled
alterparam ctsink = 0
reset
op
let ct_open = v(xdut.ct)
set ct_open_level = $&ct_open
alterparam ctsink = 1m
reset
op
let sink = 1m*($ct_open_level - $ct_coupled)/($ct_open_level - v(xdut.ct))
alterparam ctsink = $&sink
reset
alterparam en0=0
reset
tran 2p 150n 0 4p
wrdata free_q_probe.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
let tank = v(xdut.qp) - v(xdut.qn)
meas tran free_swing max tank from=100n to=150n
let aim = 150u*$swing_coupled_q/free_swing
set aim_iref = $&aim

let level = $aim_iref*0.9
alterparam iref = $&level
alterparam en0=1
alterparam ctforce = 1
alterparam vfhold = $vf_coupled
alterparam ctsink = 0
reset
op
let ct_open = v(xdut.ct)
set ct_open_level = $&ct_open
alterparam ctsink = 1m
reset
op
let sink = 1m*($ct_open_level - $ct_coupled)/($ct_open_level - v(xdut.ct))
alterparam ctsink = $&sink
reset
alterparam en0=0
reset
tran 2p 150n 0 4p
wrdata free_q_below.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)

let level = $aim_iref*1.35
alterparam iref = $&level
alterparam en0=1
alterparam ctforce = 1
alterparam vfhold = $vf_coupled
alterparam ctsink = 0
reset
op
let ct_open = v(xdut.ct)
set ct_open_level = $&ct_open
alterparam ctsink = 1m
reset
op
let sink = 1m*($ct_open_level - $ct_coupled)/($ct_open_level - v(xdut.ct))
alterparam ctsink = $&sink
reset
alterparam en0=0
reset
tran 2p 150n 0 4p
wrdata free_q_above.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.endc
