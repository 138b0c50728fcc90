* ----------------------------------------------------------------------
* bias.spice   Tail mirror reference with enable gating
* ----------------------------------------------------------------------
.subckt bias IREF EN CPL_EN VB VBC VDD VSS

* reference diode, one mirror unit
XM1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gate line filter, about 2 ns on the mirror gates
XRF IREF VB VSS sky130_fd_pr__res_high_po W=0.69 L=4

* enable
XP1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 VB ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling enable
XP2 CPLB CPL_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 CPLB CPL_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3 VB CPL_EN VBC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM4 VBC CPLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
CWB VB VSS 20f
CWC VBC VSS 20f
.ends bias
