* ----------------------------------------------------------------------
* fixture.spice   Sources and loads around the iriquad pins
* ----------------------------------------------------------------------

* half-rate sampler clock input: four nfet_01v8 gates a side and its wire
.subckt sampler_load CK CKB VSS
XMA1 VSS CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 VSS CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 VSS CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 VSS CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 VSS CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 VSS CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 VSS CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 VSS CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWA CK VSS 20f
CWB CKB VSS 20f
.ends sampler_load

* supply through its package and grid resistance
VDD vdd_src 0 {vdd+vshift}
RDD vdd_src vdd 0.5

* reference current, 1 Mohm output resistance
IREF vdd iref {iref}
RIREF vdd iref 1meg

* enable edge at 5 ns, 100 ps, through 1 kohm; en0=1 holds it high from the start.
* EN falls again at toff and rises at ton, both past any run unless a deck sets them.
.param toff=1 ton=2
VEN en_src 0 PWL(0 {en0*vdd} 5n {en0*vdd} 5.1n {vdd} {toff} {vdd} {toff+100p} 0 {ton} 0 {ton+100p} {vdd})
REN en_src en 1k

* static pins through 1 kohm
VCPL cpl_src 0 {cpl*vdd}
RCPL cpl_src cpl_en 1k
VTR1 trim1_src 0 {trim1*vdd}
RTR1 trim1_src trim1 1k
VTR0 trim0_src 0 {trim0*vdd}
RTR0 trim0_src trim0 1k

* tuning line, loop filter's last capacitor at the pin
VTUNE vtune_src 0 {vtune}
RTUNE vtune_src vtune 1k
XCTUNE vtune 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* device under test and its sampler loads
XDUT vdd 0 vtune iref en cpl_en trim1 trim0 out_ip out_in out_qp out_qn iriquad
XSI out_ip out_in 0 sampler_load
XSQ out_qp out_qn 0 sampler_load
