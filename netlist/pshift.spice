* ----------------------------------------------------------------------
* pshift.spice   Capacitively degenerated 90-degree coupling transconductor
* ----------------------------------------------------------------------
.subckt pshift INP INN OUTP OUTN VBC VBG TRIM1 TRIM0 TRIM1B TRIM0B VSS

* ----------------------------------------------------------------------
* Input divider
* ----------------------------------------------------------------------
* The pairs see about half the tank swing, so they stay linear at the
* operating swing and their gates sit on VBG instead of the centre tap.
* The bottom plates face the tanks, and the kit's first MIM terminal is the
* top plate.
XCCP GP   INP  sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2
XCCN GN   INN  sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2

* gate bias, about 30 kohm, far above the divider's 1 kohm at 2.5 GHz
XRBP VBG  GP   VSS sky130_fd_pr__res_high_po W=0.35 L=30
XRBN VBG  GN   VSS sky130_fd_pr__res_high_po W=0.35 L=30

* ----------------------------------------------------------------------
* Main path
* ----------------------------------------------------------------------
* pair, split sources, 0.8 mA a side with its peak current near 0.7 of that
XM1  OUTP GP   S1  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XM2  OUTN GN   S2  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* degeneration, two anti-parallel halves, sets Gc
XC1  S1   S2   sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XC2  S2   S1   sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7

* tails, 8 mirror units each
XM3  S1   VBC  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XM4  S2   VBC  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* ----------------------------------------------------------------------
* Direct path
* ----------------------------------------------------------------------
* Three identical units with crossed drains. TRIM0 turns unit 0 on and TRIM1
* units 1 and 2. The pairs are low-threshold devices with a large
* overdrive, so they stay linear at the divided swing and each step is the
* same at every swing, and their sources keep the tails saturated. The trim bit switches the tail's
* gate between VBC and VSS, so no switch sits in the tail's stack. Each
* tail is four mirror units, which puts the mid code at 90 degrees of
* coupling in the oscillator and keeps the gate line's charge within its
* settling row.

* unit 0, TRIM0
XM5  OUTN GP   SD0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6  OUTP GN   SD0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7  VBC  TRIM0  TG0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8  SD0  TG0  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=12  nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM17 TG0  TRIM0B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 1, TRIM1
XM9  OUTN GP   SD1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM10 OUTP GN   SD1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM11 VBC  TRIM1  TG1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 SD1  TG1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=12  nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM18 TG1  TRIM1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 2, TRIM1
XM13 OUTN GP   SD2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM14 OUTP GN   SD2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM15 VBC  TRIM1  TG2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM16 SD2  TG2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=12  nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM19 TG2  TRIM1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pshift
