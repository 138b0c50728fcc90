* ----------------------------------------------------------------------
* pshift.spice   Capacitively degenerated 90-degree coupling transconductor
* ----------------------------------------------------------------------
.subckt pshift INP INN OUTP OUTN VBC TRIM1 TRIM0 VSS

* main pair, split sources, W for gm at low Cgs
XM1 OUTP INP S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM2 OUTN INN S2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* degeneration, two anti-parallel halves, sets Gc
XC1 S1 S2 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4
XC2 S2 S1 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4

* main tails, 8 mirror units each for peak ratio
XM3 S1 VBC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XM4 S2 VBC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* direct path, drains crossed
* Narrow and short so the pair stays linear at about 0.45 V overdrive. A wider pair would
* need less headroom but compresses past the peak ratio at the largest swing.
XM5 OUTN INP SD VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 OUTP INN SD VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* trim tails, one trim step is 3 mirror units
XM7 T1 VBC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=18 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
XM8 SD TRIM1 T1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM9 T0 VBC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=9 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
XM10 SD TRIM0 T0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends pshift
