* ----------------------------------------------------------------------
* lc_stage.spice   Cross-coupled NMOS stage with varactors
* ----------------------------------------------------------------------
.subckt lc_stage TP TN VTUNE VB VSS

* cross-coupled pair
XM1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48
XM2 TN TP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48

* tail, 13 mirror units for 1.3 mA
XM3 TAIL VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=39 nf=13 ad=6.09 as=6.09 pd=46.06 ps=46.06

* tank route to the capacitor bank, thick metal
RWP TP TPC sky130_fd_pr__res_generic_m4 W=10 L=43
RWN TN TNC sky130_fd_pr__res_generic_m4 W=10 L=43

* inversion-mode varactors, source and drain on the tuning line
XV1 VTUNE TPC VTUNE VSS sky130_fd_pr__nfet_01v8 L=0.5 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328
XV2 VTUNE TNC VTUNE VSS sky130_fd_pr__nfet_01v8 L=0.5 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328

* fixed padding, two anti-parallel halves across the tank
XC1 TPC TNC sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XC2 TNC TPC sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1

* wire load estimates
CWP TP VSS 20f
CWN TN VSS 20f
CWT TAIL VSS 10f
.ends lc_stage
