* ----------------------------------------------------------------------
* shifter_bias.spice   Shifter gate bias and inverted trim bits
* ----------------------------------------------------------------------
.subckt shifter_bias IREF CPL_EN TRIM1 TRIM0 VBG TRIM1B TRIM0B VDD VSS

* ----------------------------------------------------------------------
* Gate bias
* ----------------------------------------------------------------------
* A replica of the direct pairs at their current density sits on a
* resistor, so VBG follows their threshold and keeps their tails' drains
* near 0.4 V. The main pairs' sources then sit near 0.55 V.
XMN1  PD    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1  PD    PD    VDD   VDD  sky130_fd_pr__pfet_01v8 L=1   W=100 nf=10 ad=14.5 as=17.4 pd=105.8 ps=126.96
XMP2  VG0   PD    VDD   VDD  sky130_fd_pr__pfet_01v8 L=1   W=100 nf=10 ad=14.5 as=17.4 pd=105.8 ps=126.96
XMR   VG0   VG0   XS    VSS  sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRG   XS    VSS   VSS  sky130_fd_pr__res_high_po W=0.35 L=13.5

* filter, pole near 300 kHz, settled long before EN
XRF   VG0   VBG   VSS  sky130_fd_pr__res_high_po W=0.35 L=100
XCF0  VSS   VBG   VSS   VSS  sky130_fd_pr__nfet_01v8 L=15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF1  VSS   VBG   VSS   VSS  sky130_fd_pr__nfet_01v8 L=15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* VBG to VSS while CPL_EN is low. With their tails off and their gates
* still on VBG, the shifter pairs would conduct at the bottom of the tank
* swing and load the tanks in the free-running test mode.
XP5   CPLB  CPL_EN VDD  VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN5   CPLB  CPL_EN VSS  VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL   VBG   CPLB  VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* Inverted trim bits
* ----------------------------------------------------------------------
XP1   TRIM1B TRIM1 VDD  VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN1   TRIM1B TRIM1 VSS  VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP0   TRIM0B TRIM0 VDD  VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN0   TRIM0B TRIM0 VSS  VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load estimates
CWG   VBG   VSS   30f
CWT1  TRIM1B VSS  20f
CWT0  TRIM0B VSS  20f
.ends shifter_bias
