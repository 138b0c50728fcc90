* ----------------------------------------------------------------------
* bias.spice   Filtered tail mirror reference with enable sequencing
* ----------------------------------------------------------------------
.subckt bias IREF EN CPL_EN VB VBC VDD VSS

* ----------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------
* One mirror unit. It stays on whatever EN is, so the filter below is
* charged before the oscillator is enabled.
XM1   IREF  IREF  VSS  VSS  sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------
* Gate line filter, pole near 27 kHz
* ----------------------------------------------------------------------
* 200 kohm of high-resistance poly into 30 pF
XRF   IREF  VBF   VSS  sky130_fd_pr__res_high_po W=0.35 L=199

* ten 20 x 20 um gates in inversion
XCF0  VSS   VBF   VSS  VSS  sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF1  VSS   VBF   VSS  VSS  sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF2  VSS   VBF   VSS  VSS  sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF3  VSS   VBF   VSS  VSS  sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF4  VSS   VBF   VSS  VSS  sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF5  VSS   VBF   VSS  VSS  sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF6  VSS   VBF   VSS  VSS  sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF7  VSS   VBF   VSS  VSS  sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF8  VSS   VBF   VSS  VSS  sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF9  VSS   VBF   VSS  VSS  sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Filter bypass while disabled, so the filter follows the diode within a
* microsecond of IREF instead of five R C (35 us at res high and 85 C).
XBY   IREF  EN    VBF  VBF  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Enable and its two delays
* ----------------------------------------------------------------------
XP1   ENB   EN    VDD  VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN1   ENB   EN    VSS  VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RC ramps from EN, reset as soon as EN falls. The second is 1.6 times the
* first, so the filtered path closes well before the fast path opens.
XRD1  EN    D1    VSS  sky130_fd_pr__res_high_po W=0.35 L=99
XCD1  VSS   D1    VSS  VSS  sky130_fd_pr__nfet_01v8 L=12 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRS1  D1    ENB   VSS  VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD2  EN    D2    VSS  sky130_fd_pr__res_high_po W=0.35 L=159
XCD2  VSS   D2    VSS  VSS  sky130_fd_pr__nfet_01v8 L=12 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRS2  D2    ENB   VSS  VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLDB falls after the first delay
XP2   HOLDB D1    VDD  VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN2   HOLDB D1    VSS  VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FAST rises after the second delay
XP3   FASTB D2    VDD  VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN3   FASTB D2    VSS  VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP4   FAST  FASTB VDD  VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN4   FAST  FASTB VSS  VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------
* Gate line switches
* ----------------------------------------------------------------------
* Every switch that passes the line's 1 V is a low-threshold PMOS in one
* n-well tied to VBF: a standard PMOS has no overdrive there at -40 C.
* That well must stay apart from the VDD well and from the VB well below.

* filtered path, after the first delay, wide for 0.6 kohm in all
XS1A  VBF   ENB   NS1  VBF  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
XS1B  NS1   HOLDB VB   VBF  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35

* fast path from the diode until the second delay, so the tail gates
* charge from the reference and never from the filter capacitor
XS4A  IREF  ENB   NS4  VBF  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
XS4B  NS4   FAST  VB   VBF  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35

* Tail gates to VSS while disabled. HOLDB in the stack keeps this off until
* the first delay has been reset, after ENB has opened the filtered path.
XS2A  VB    ENB   NS2  VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2B  NS2   HOLDB VSS  VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Coupling enable
* ----------------------------------------------------------------------
XP5   CPLB  CPL_EN VDD VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN5   CPLB  CPL_EN VSS VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VB to VBC transmission gate, about 0.3 kohm, since its thermal noise
* reaches the shifter tails unfiltered. The PMOS sits in its own n-well
* tied to VB to remove its body effect.
XM4   VB    CPL_EN VBC VSS  sky130_fd_pr__nfet_01v8     L=0.15 W=8  nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XM5   VB    CPLB   VBC VB   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35

* free-running mode clamp
XM6   VBC   CPLB   VSS VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
CWB   VB    VSS 20f
CWC   VBC   VSS 20f
CWF   VBF   VSS 10f
.ends bias
