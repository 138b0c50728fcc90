* ----------------------------------------------------------------------
* cml_buf.spice   Resistor-loaded CML clock buffer
* ----------------------------------------------------------------------
.subckt cml_buf INP INN OUTP OUTN VB VDD VSS

* ----------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------
* DC-coupled to the tank, sized for gain at ss_hot against input load
XM1 OUTN INP  S   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4  ad=1.74 as=2.61 pd=13.16 ps=19.74
XM2 OUTP INN  S   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4  ad=1.74 as=2.61 pd=13.16 ps=19.74

* ----------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------
* 12 mirror units, 1.2 mA
XM3 S    VB   VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=36 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
* about 485 ohm, keeps the output common mode near 1.5 V
XR1 VDD OUTN VSS sky130_fd_pr__res_high_po W=2.85 L=3
XR2 VDD OUTP VSS sky130_fd_pr__res_high_po W=2.85 L=3

* wire load estimates
CWP OUTP VSS 15f
CWN OUTN VSS 15f
CWS S    VSS 5f
.ends cml_buf
