bias: enable settling of the tail mirror gate lines into the real tail gates
* ----------------------------------------------------------------------
* bias.sp   Gate line settling, charge and enable levels
* ----------------------------------------------------------------------
.include ../netlist/bias.spice

.param vdd=1.8 iref=100u

* ----------------------------------------------------------------------
* Tail gates on VB and VBC
* ----------------------------------------------------------------------
* Every tail gate in the IP, drains held at 0.7 V. VBC carries the
* shifter tails, 25 units a shifter at most. One stage tail has
* its own drain pin (DS) so that its current can be read.
.subckt tail_load VB VBC D DS VSS
XST1 DS VB  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=66 nf=22 ad=9.57 as=10.44 pd=72.38 ps=78.96
XST2 D  VB  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=66 nf=22 ad=9.57 as=10.44 pd=72.38 ps=78.96
XBT1 D  VB  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=12 ad=5.22 as=6.09  pd=39.48 ps=46.06
XBT2 D  VB  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=12 ad=5.22 as=6.09  pd=39.48 ps=46.06
XPT1 D  VBC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=75 nf=25 ad=11.31 as=11.31 pd=85.54 ps=85.54
XPT2 D  VBC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=75 nf=25 ad=11.31 as=11.31 pd=85.54 ps=85.54
.ends tail_load

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
VDD    vdd_src 0   {vdd}
RDD    vdd_src vdd 0.5
VDRAIN drain   0   0.7

* enable edge at 5 ns, 100 ps, through 1 kohm
VEN en_src 0  PWL(0 0 5n 0 5.1n {vdd})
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

* ----------------------------------------------------------------------
* Free-running copy, CPL_EN low
* ----------------------------------------------------------------------
IREF2  vdd  iref2 {iref}
RIREF2 vdd  iref2 1meg
XB2    iref2 en free_en vb2 vbc2 vdd 0 bias
XL2    vb2  vbc2 drain drain 0 tail_load

.tran 10p 100n
.control
run

* ---- settling to 1% of the value at 100 ns
meas tran vb_final  find v(vb1)  at=100n
meas tran vbc_final find v(vbc1) at=100n
let level_b = 0.99*vb_final
let level_c = 0.99*vbc_final
meas tran t_settle   when v(vb1)=$&level_b  cross=last
meas tran t_settle_c when v(vbc1)=$&level_c cross=last
meas tran vb_peak max v(vb1) from=5n to=100n

* ---- charge into the tail gates, EN edge to VB settled
meas tran q_vb  integ i(vqb1) from=5n to=$&t_settle
meas tran q_vbc integ i(vqc1) from=5n to=$&t_settle

* ---- static levels
meas tran vb_off   find v(vb1)  at=4.9n
meas tran vbc_off  find v(vbc1) at=4.9n
meas tran vb_free  find v(vb2)  at=100n
meas tran vbc_free find v(vbc2) at=100n
meas tran i_sup    avg  i(vsup1) from=60n to=100n
meas tran i_tail   avg  i(vtail) from=60n to=100n

let vb_settle_ns     = (t_settle - 5n)*1e9
let vbc_settle_ns    = (t_settle_c - 5n)*1e9
let vb_overshoot_pct = (vb_peak/vb_final - 1)*100
let qgate_pc         = (q_vb + q_vbc)*1e12
let vb_mv            = vb_final*1000
let vbc_track_mv     = (vb_final - vbc_final)*1000
let vb_off_mv        = vb_off*1000
let vbc_off_mv       = vbc_off*1000
let vb_free_mv       = vb_free*1000
let vbc_free_mv      = vbc_free*1000
let ibias_ua         = i_sup*1e6
let itail_stage_ua   = i_tail*1e6

echo "vb_settle_ns = $&vb_settle_ns"
echo "vbc_settle_ns = $&vbc_settle_ns"
echo "vb_overshoot_pct = $&vb_overshoot_pct"
echo "qgate_pc = $&qgate_pc"
echo "vb_mv = $&vb_mv"
echo "vbc_track_mv = $&vbc_track_mv"
echo "vb_off_mv = $&vb_off_mv"
echo "vbc_off_mv = $&vbc_off_mv"
echo "vb_free_mv = $&vb_free_mv"
echo "vbc_free_mv = $&vbc_free_mv"
echo "ibias_ua = $&ibias_ua"
echo "itail_stage_ua = $&itail_stage_ua"
.endc
.end
