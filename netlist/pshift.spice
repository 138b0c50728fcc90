* ----------------------------------------------------------------------
* pshift.spice   Capacitively degenerated 90-degree coupling transconductor
* ----------------------------------------------------------------------
.subckt pshift INP INN OUTP OUTN VBC TRIM1 TRIM0 VSS

* main pair, split sources
XM1 OUTP INP S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XM2 OUTN INN S2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* degeneration, two anti-parallel halves
XC1 S1 S2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XC2 S2 S1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* main tails, 8 mirror units each
XM3 S1 VBC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XM4 S2 VBC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* direct path, drains crossed
XM5 OUTN INP SD VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUTP INN SD VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim tails, two units on TRIM1 and one on TRIM0
XM7 T1 VBC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM8 SD TRIM1 T1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM9 T0 VBC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM10 SD TRIM0 T0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
CW1 S1 VSS 5f
CW2 S2 VSS 5f
CWD SD VSS 3f
.ends pshift
