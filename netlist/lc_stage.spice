* ----------------------------------------------------------------------
* lc_stage.spice   Cross-coupled NMOS stage with varactors
* ----------------------------------------------------------------------
.subckt lc_stage TP TN VTUNE VB VSS

* cross-coupled pair, wide for full switching at ss_hot
XM1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XM2 TN TP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* tail, 22 mirror units for 2.2 mA
* Sized for 300 mV at ss_hot and VTUNE 0.2 V, where the metal loss of the
* coil and route is highest and the tank Q falls to about 5.
XM3 TAIL VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=66 nf=22 ad=9.57 as=10.44 pd=72.38 ps=78.96

* Tank route to the capacitor bank, drawn in met4 20 um wide and 10 um long
* (0.024 ohm a side). It carries the whole circulating current of the bank, and
* each 0.1 ohm adds about 3% to the tank's loss at ss_hot.
RWP TP TPC sky130_fd_pr__res_generic_m4 W=20 L=10
RWN TN TNC sky130_fd_pr__res_generic_m4 W=20 L=10

* Inversion-mode varactors, source and drain on the tuning line. 140 fingers
* of 2.5 um (350 um in all) give about 0.27 pF of differential tuning. Fingers
* this short cut the series resistance of the gate poly and its contacts, which
* the model leaves out (rgatemod = 0). A smaller bank raises the lowest
* frequency and the swing at ss_hot, but 300 um with more padding locked I and
* Q 45 deg apart at ss_cold near VTUNE 0.9 V.
XV1 VTUNE TPC VTUNE VSS sky130_fd_pr__nfet_01v8 L=0.5 W=350 nf=140 ad=50.75 as=51.475 pd=390.6 ps=396.18
XV2 VTUNE TNC VTUNE VSS sky130_fd_pr__nfet_01v8 L=0.5 W=350 nf=140 ad=50.75 as=51.475 pd=390.6 ps=396.18

* fixed padding, two anti-parallel halves across the tank
XC1 TPC TNC sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2
XC2 TNC TPC sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2
.ends lc_stage
