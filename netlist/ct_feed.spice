* ----------------------------------------------------------------------
* ct_feed.spice   Centre-tap feed held from the reference current
* ----------------------------------------------------------------------
.subckt ct_feed IREF EN CT VDD VSS

* ----------------------------------------------------------------------
* Reference level
* ----------------------------------------------------------------------
* A long copy of the IREF diode, turned round by a long PMOS mirror into
* res_high_po. Long devices keep their flicker and their supply dependence
* low. The native cascode, gated by the diode itself, holds the copy's drain
* near the diode's own voltage whatever the supply. The resistor corner moves the level the right way: low at ff, where
* the varactors need a low centre tap, high at ss, where the tails need
* headroom.
XMN1  PC    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 L=4 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMN2  PD    IREF  PC    VSS  sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1  PD    PD    VDD   VDD  sky130_fd_pr__pfet_01v8 L=4 W=240 nf=24 ad=34.8 as=37.7 pd=247 ps=267.6
XMP2  VR    PD    VDD   VDD  sky130_fd_pr__pfet_01v8 L=4 W=240 nf=24 ad=34.8 as=37.7 pd=247 ps=267.6
XRR   VR    VSS   VSS  sky130_fd_pr__res_high_po W=0.35 L=28.8

* ----------------------------------------------------------------------
* Filter, pole near 3.3 kHz
* ----------------------------------------------------------------------
* 4.8 Mohm into three 20 x 22 um gates. The IREF diode's own flicker reaches
* VR unfiltered, and this pole takes it under 0.5 nV/rtHz at 1 MHz. The
* capacitor is kept small so that VR charges it within the 2 us before EN.
XRF   VR    VF    VSS  sky130_fd_pr__res_high_po W=0.35 L=4780
XCF0  VSS   VF    VSS   VSS  sky130_fd_pr__nfet_01v8 L=20 W=22 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XCF1  VSS   VF    VSS   VSS  sky130_fd_pr__nfet_01v8 L=20 W=22 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XCF2  VSS   VF    VSS   VSS  sky130_fd_pr__nfet_01v8 L=20 W=22 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58

* Filter bypass until about 2 us after EN. The filter then starts
* charged, and the follower's gate charge, which jumps when the tails turn
* on, is replenished from VR and not through 3.2 Mohm.
XBY   VR    END   VF    VF   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Bypass delay
* ----------------------------------------------------------------------
XP1   ENB   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN1   ENB   EN    VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RC ramp from EN, reset as soon as EN falls
XRD   EN    D     VSS  sky130_fd_pr__res_high_po W=0.35 L=499
XCD0  VSS   D     VSS   VSS  sky130_fd_pr__nfet_01v8 L=20 W=22 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XCD1  VSS   D     VSS   VSS  sky130_fd_pr__nfet_01v8 L=20 W=22 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XRS   D     ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XP2   DB    D     VDD   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN2   DB    D     VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3   END   DB    VDD   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN3   END   DB    VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------
* Native device, so the gate stays well inside the supply at 1.71 V. Its Vgs
* is near zero and falls at ff, which lowers the tap where the varactors
* need it. L stays in the model's shortest bin, where the threshold is
* lowest.
* Charge for the follower's gate when the tails turn on, delivered by a
* buffered copy of EN. Without it the gate line dips by 50 to 100 mV at the edge and the
* centre tap is still moving 150 ns later.
XP4   ENK   ENB   VDD   VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN4   ENK   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCK   VF    ENK   sky130_fd_pr__cap_mim_m3_1 W=15 L=15

XMF   VDD   VF    CT    VSS  sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2000 nf=200 ad=290 as=292.9 pd=2058 ps=2079

* bleed, keeps the follower on while EN is low
XMB   CT    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 L=0.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* decoupling of the centre tap
XCCT1 CT    VSS   sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCCT2 CT    VSS   sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* wire load estimates
CWF   VF    VSS   50f
CWC   CT    VSS   100f
CWE   END   VSS   5f
.ends ct_feed
