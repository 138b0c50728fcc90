* ----------------------------------------------------------------------
* lc_stage.spice   Cross-coupled NMOS stage with varactors
* ----------------------------------------------------------------------
.subckt lc_stage TP TN VTUNE VB VSS

* cross-coupled pair, wide for full switching at ss_hot
XM1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XM2 TN TP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* tail, 22 mirror units for 2.2 mA
* Sized for 300 mV at ss_hot and VTUNE 0.2 V, where the metal loss of the
* coil and route is highest and the tank Q falls to about 5.
XM3 TAIL VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=66 nf=22 ad=9.57 as=10.44 pd=72.38 ps=78.96

* tank route to the capacitor bank, met4 10 um wide, 0.2 ohm a side
RWP TP TPC sky130_fd_pr__res_generic_m4 W=10 L=43
RWN TN TNC sky130_fd_pr__res_generic_m4 W=10 L=43

* inversion-mode varactors, source and drain on the tuning line
* 78 fingers of 5 um give about 0.3 pF of differential tuning
XV1 VTUNE TPC VTUNE VSS sky130_fd_pr__nfet_01v8 L=0.5 W=390 nf=78 ad=56.55 as=58 pd=412.6 ps=423.2
XV2 VTUNE TNC VTUNE VSS sky130_fd_pr__nfet_01v8 L=0.5 W=390 nf=78 ad=56.55 as=58 pd=412.6 ps=423.2

* fixed padding, two anti-parallel halves across the tank, 0.7 pF
XC1 TPC TNC sky130_fd_pr__cap_mim_m3_1 W=13.1 L=13.1
XC2 TNC TPC sky130_fd_pr__cap_mim_m3_1 W=13.1 L=13.1

* wire load estimates
CWP TP VSS 20f
CWN TN VSS 20f
CWT TAIL VSS 10f
.ends lc_stage
