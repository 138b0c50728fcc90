* ----------------------------------------------------------------------
* bias.spice   Tail mirror reference with enable gating
* ----------------------------------------------------------------------
.subckt bias IREF EN CPL_EN VB VBC VDD VSS

* ----------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------
* one mirror unit
XM1 IREF IREF   VSS  VSS sky130_fd_pr__nfet_01v8 L=0.5  W=3  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Gate line filter, about 0.5 kohm. It is kept small because its time
* constant with every tail gate on the line sets most of the settling.
XRF IREF VB     VSS      sky130_fd_pr__res_high_po W=1.41 L=1

* ----------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------
XP1 ENB  EN     VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XN1 ENB  EN     VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* IREF is shunted at the diode, so the 100 uA does not run through the
* filter and lift VB off ground while disabled.
XM2 IREF ENB    VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XM3 VB   ENB    VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------
* Coupling enable
* ----------------------------------------------------------------------
XP2 CPLB CPL_EN VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XN2 CPLB CPL_EN VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VB to VBC transmission gate. An NMOS alone is nearly off at 1.71 V
* cold and leaves VBC short of VB. The PMOS sits in its own n-well tied
* to VB to remove its body effect, so that well must not be merged with
* the VDD well in layout.
XM4 VB   CPL_EN VBC  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4  nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
XM5 VB   CPLB   VBC  VB  sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74

* free-running mode clamp
XM6 VBC  CPLB   VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* wire load estimates
CWB VB   VSS 20f
CWC VBC  VSS 20f
.ends bias
