bias: enable sequence of the filtered tail mirror into the real tail gates
* ----------------------------------------------------------------------
* bias.sp   Gate line settling, toggle, power-up and enable levels
* ----------------------------------------------------------------------
.include ../netlist/bias.spice
.include ../netlist/ct_feed.spice
.include ../netlist/shifter_bias.spice

.param vdd=1.8 iref=100u

* ----------------------------------------------------------------------
* Tail gates on VB and VBC
* ----------------------------------------------------------------------
* Every tail gate in the IP, drains held at 0.7 V. VBC carries the
* shifter tails, 28 units a shifter at most. One stage tail has
* its own drain pin (DS) so that its current can be read.
.subckt tail_load VB VBC D DS VSS
XST1 DS VB  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=66 nf=22 ad=9.57 as=10.44 pd=72.38 ps=78.96
XST2 D  VB  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=66 nf=22 ad=9.57 as=10.44 pd=72.38 ps=78.96
XBT1 D  VB  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=12 ad=5.22 as=6.09  pd=39.48 ps=46.06
XBT2 D  VB  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=12 ad=5.22 as=6.09  pd=39.48 ps=46.06
XPT1 D  VBC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=84 nf=28 ad=12.18 as=13.05 pd=92.12 ps=98.7
XPT2 D  VBC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=84 nf=28 ad=12.18 as=13.05 pd=92.12 ps=98.7
.ends tail_load

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
VDD    vdd_src 0   {vdd}
RDD    vdd_src vdd 0.5
VDRAIN drain   0   0.7

* Enable edge at 5 ns, then low from 205 to 305 ns (the toggle case),
* 100 ps edges through 1 kohm
VEN en_src 0  PWL(0 0 5n 0 5.1n {vdd} 205n {vdd} 205.1n 0 305n 0 305.1n {vdd})
REN en_src en 1k

* coupling enable, static through 1 kohm
VCPL  cpl_src 0      {vdd}
RCPL  cpl_src cpl_en 1k
RFREE free_en 0      1k

* ----------------------------------------------------------------------
* Coupled copy, CPL_EN high
* ----------------------------------------------------------------------
IREF1  vdd  iref1 {iref}
RIREF1 vdd  iref1 1meg
VSUP1  vdd  vdd1  0
XB1    iref1 en cpl_en vb1 vbc1 vdd1 0 bias

VQB1   vb1  vbl1  0
VQC1   vbc1 vbcl1 0
VTAIL  drain drain_st 0
XL1    vbl1 vbcl1 drain drain_st 0 tail_load
XCT1   iref1 en ct1 vdd1 0 ct_feed
XSB1   iref1 cpl_en vdd 0 vbg1 t1b1 t0b1 vdd1 0 shifter_bias

* ----------------------------------------------------------------------
* Free-running copy, CPL_EN low
* ----------------------------------------------------------------------
IREF2  vdd  iref2 {iref}
RIREF2 vdd  iref2 1meg
XB2    iref2 en free_en vb2 vbc2 vdd 0 bias
XL2    vb2  vbc2 drain drain 0 tail_load
XCT2   iref2 en ct2 vdd 0 ct_feed
XSB2   iref2 free_en vdd 0 vbg2 t1b2 t0b2 vdd 0 shifter_bias

* ----------------------------------------------------------------------
* Power-up copy
* ----------------------------------------------------------------------
* IREF appears at 10 ns with EN low, and EN rises 2 us later, the least
* wait that the datasheet asks for.
IREF3  vdd  iref3 PWL(0 0 10n 0 11n {iref})
RIREF3 vdd  iref3 1meg
VEN3   en3_src 0 PWL(0 0 2010n 0 2010.1n {vdd})
REN3   en3_src en3 1k
XB3    iref3 en3 cpl_en vb3 vbc3 vdd 0 bias
XL3    vb3  vbc3 drain drain 0 tail_load
XCT3   iref3 en3 ct3 vdd 0 ct_feed
XSB3   iref3 cpl_en vdd 0 vbg3 t1b3 t0b3 vdd 0 shifter_bias

.tran 20p 2.4u 0 0.2n
.control
run

* ---- targets: the filter node before each enable edge
meas tran vb_final  find v(xb1.vbf) at=4.9n
meas tran vbc_final find v(vbc1)    at=200n
meas tran vb3_final find v(xb3.vbf) at=2000n

* ---- settling: the last time out of a 1% band round the target
let out1 = abs(v(vb1)/vb_final - 1) - 0.01
let outc = abs(v(vbc1)/vb_final - 1) - 0.01
let out3 = abs(v(vb3)/vb3_final - 1) - 0.01
meas tran t_settle   when out1=0 fall=last from=5n    to=200n
meas tran t_settle_c when outc=0 fall=last from=5n    to=200n
meas tran t_toggle   when out1=0 fall=last from=305n  to=500n
meas tran t_powerup  when out3=0 fall=last from=2010n to=2400n
meas tran vb_peak max v(vb1) from=5n to=200n

* ---- the two delays of the sequence
let half = vdd/2
meas tran t_hold when v(xb1.holdb)=half fall=1 from=5n
meas tran t_fast when v(xb1.fast)=half  rise=1 from=5n

* ---- charge into the tail gates, EN edge to VB settled
meas tran q_vb  integ i(vqb1) from=5n to=$&t_settle
meas tran q_vbc integ i(vqc1) from=5n to=$&t_settle

* ---- filter node after the hand-over and after the toggle
meas tran vbf_on     find v(xb1.vbf) at=200n
meas tran vbf_toggle find v(xb1.vbf) at=500n

* ---- static levels
meas tran vb_off   find v(vb1)  at=4.9n
meas tran vbc_off  find v(vbc1) at=4.9n
meas tran vb_low   max  v(vb1)  from=255n to=305n
meas tran vb_free  find v(vb2)  at=200n
meas tran vbc_free find v(vbc2) at=200n
meas tran i_sup    avg  i(vsup1) from=150n to=200n
meas tran i_tail   avg  i(vtail) from=150n to=200n

let vb_settle_ns        = (t_settle - 5n)*1e9
let vbc_settle_ns       = (t_settle_c - 5n)*1e9
let vb_toggle_ns        = (t_toggle - 305n)*1e9
let vb_powerup_ns       = (t_powerup - 2010n)*1e9
let hold_ns             = (t_hold - 5n)*1e9
let fast_ns             = (t_fast - 5n)*1e9
let vb_overshoot_pct    = (vb_peak/vb_final - 1)*100
let vbf_step_mv         = (vbf_on - vb_final)*1000
let vbf_toggle_mv       = (vbf_toggle - vb_final)*1000
let qgate_pc            = (q_vb + q_vbc)*1e12
let vb_mv               = vb_final*1000
let vbc_track_mv        = (vb_final - vbc_final)*1000
let vb_off_mv           = vb_off*1000
let vbc_off_mv          = vbc_off*1000
let vb_low_mv           = vb_low*1000
let vb_free_mv          = vb_free*1000
let vbc_free_mv         = vbc_free*1000
let ibias_ua            = i_sup*1e6
let itail_stage_ua      = i_tail*1e6

echo "vb_settle_ns = $&vb_settle_ns"
echo "vbc_settle_ns = $&vbc_settle_ns"
echo "vb_toggle_ns = $&vb_toggle_ns"
echo "vb_powerup_ns = $&vb_powerup_ns"
echo "hold_ns = $&hold_ns"
echo "fast_ns = $&fast_ns"
echo "vb_overshoot_pct = $&vb_overshoot_pct"
echo "vbf_step_mv = $&vbf_step_mv"
echo "vbf_toggle_mv = $&vbf_toggle_mv"
echo "qgate_pc = $&qgate_pc"
echo "vb_mv = $&vb_mv"
echo "vbc_track_mv = $&vbc_track_mv"
echo "vb_off_mv = $&vb_off_mv"
echo "vbc_off_mv = $&vbc_off_mv"
echo "vb_low_mv = $&vb_low_mv"
echo "vb_free_mv = $&vb_free_mv"
echo "vbc_free_mv = $&vbc_free_mv"
echo "ibias_ua = $&ibias_ua"
echo "itail_stage_ua = $&itail_stage_ua"
.endc
.end
