* ----------------------------------------------------------------------
* pshift.spice   Capacitively degenerated 90-degree coupling transconductor
* ----------------------------------------------------------------------
.subckt pshift INP INN OUTP OUTN VBC TRIM1 TRIM0 VSS

* ----------------------------------------------------------------------
* Main path
* ----------------------------------------------------------------------
* pair, split sources, W for gm at low Cgs
XM1  OUTP INP   S1  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9
XM2  OUTN INN   S2  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9

* degeneration, two anti-parallel halves, sets Gc
XC1  S1   S2    sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4
XC2  S2   S1    sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4

* tails, 8 mirror units each
XM3  S1   VBC   VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XM4  S2   VBC   VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* ----------------------------------------------------------------------
* Direct path
* ----------------------------------------------------------------------
* Three identical units with crossed drains, each with its own pair, switch and tail
* of 3 mirror units. TRIM0 switches unit 0 and TRIM1 switches units 1 and 2, so the
* direct current is linear in the code and no tail shares another's headroom.
* Three mirror units a tail put code 11 above zero resonator phase at the slow
* corners; the pairs are 3 um wide so that they still switch fully at that current.

* unit 0, TRIM0
XM5  OUTN INP   SD0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3  nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58
XM6  OUTP INN   SD0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3  nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58
XM7  SD0  TRIM0 T0  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6  nf=2 ad=0.87 as=1.74 pd=6.58  ps=13.16
XM8  T0   VBC   VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=9  nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16

* unit 1, TRIM1
XM9  OUTN INP   SD1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3  nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58
XM10 OUTP INN   SD1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3  nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58
XM11 SD1  TRIM1 T1  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6  nf=2 ad=0.87 as=1.74 pd=6.58  ps=13.16
XM12 T1   VBC   VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=9  nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16

* unit 2, TRIM1
XM13 OUTN INP   SD2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3  nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58
XM14 OUTP INN   SD2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3  nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58
XM15 SD2  TRIM1 T2  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6  nf=2 ad=0.87 as=1.74 pd=6.58  ps=13.16
XM16 T2   VBC   VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=9  nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
.ends pshift
