buffer: CML clock buffer from a tank-level input into a sampler clock load
* ----------------------------------------------------------------------
* buffer.sp   CML buffer swing, bandwidth, input load and delay
* ----------------------------------------------------------------------
.include ../netlist/bias.spice
.include ../netlist/cml_buf.spice

.param vdd=1.8 vin=0.35 iref=100u

* ----------------------------------------------------------------------
* Sampler clock load
* ----------------------------------------------------------------------
* Same as sampler_load in fixture.spice, which can't be included here
* because it also instantiates the whole IP: four nfet_01v8 gates
* (W=2 L=0.15) a side plus 20 fF of wire.
.subckt sampler_load CK CKB VSS
XMA1 VSS CK  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 VSS CK  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 VSS CK  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 VSS CK  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 VSS CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 VSS CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 VSS CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 VSS CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWA CK  VSS 20f
CWB CKB VSS 20f
.ends sampler_load

* ----------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------
VDD   vdd_src 0   {vdd}
RDD   vdd_src vdd 0.5
VSUP  vdd     vdd_buf 0

IREF  vdd iref {iref}
RIREF vdd iref 1meg
REN   vdd en     1k
RCPL  vdd cpl_en 1k
XBIAS iref en cpl_en vb vbc vdd 0 bias

* ----------------------------------------------------------------------
* Tank-level input
* ----------------------------------------------------------------------
* The tank common mode sits 0.2 V under VDD. Each side is driven through
* 200 ohm, about half the tank's parallel resistance, and the delay is
* read at the pins.
VINP inp_src 0 DC {vdd-0.2} AC 0.5     SIN({vdd-0.2} {vin/2} 2.5G 0 0 0)
VINN inn_src 0 DC {vdd-0.2} AC 0.5 180 SIN({vdd-0.2} {vin/2} 2.5G 0 0 180)
RINP inp_src inp_r 200
RINN inn_src inn_r 200
VMP  inp_r inp 0
VMN  inn_r inn 0

* ----------------------------------------------------------------------
* Buffer and load
* ----------------------------------------------------------------------
XBUF inp inn outp outn vb vdd_buf 0 cml_buf
XS   outp outn 0 sampler_load

.control
* ---- operating point
op
let ibuf_ma      = i(vsup)*1000
let vocm_v       = (v(outp) + v(outn))/2
let vth_pair_v   = @m.xbuf.xm1.msky130_fd_pr__nfet_01v8[vth]
let vds_tail_v   = v(xbuf.s)
let vdsat_tail_v = @m.xbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat]
echo "ibuf_ma = $&ibuf_ma"
echo "vocm_v = $&vocm_v"
echo "vth_pair_v = $&vth_pair_v"
echo "vds_tail_v = $&vds_tail_v"
echo "vdsat_tail_v = $&vdsat_tail_v"

* ---- small signal
ac dec 40 100meg 40g
let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
meas ac gain_dc  find gain at=100meg
let level = gain_dc/sqrt(2)
meas ac f3db     when gain=$&level
meas ac gain_2g5 find gain at=2.5g
let f3db_ghz = f3db/1e9
echo "f3db_ghz = $&f3db_ghz"

* Input capacitance per side from the pin admittance. The drive is
* differential, so the Miller part of the pair is included.
let cin_vec = imag(i(vmp)/v(inp))/(2*pi*frequency)*1e15
meas ac cin_ff find cin_vec at=2.5g

* ---- large signal
tran 1p 10n 0 1p
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vgd = v(inp) - v(outn)
meas tran vod_max    max vod     from=6n to=10n
meas tran vod_min    min vod     from=6n to=10n
meas tran vid_max    max vid     from=6n to=10n
meas tran vid_min    min vid     from=6n to=10n
meas tran vout_low_v min v(outp) from=6n to=10n
meas tran vgd_max_v  max vgd     from=6n to=10n

* Rising and falling crossings are averaged, so a duty-cycle offset of
* the output does not read as delay.
meas tran t_in_rise  when vid=0 rise=16
meas tran t_out_rise when vod=0 rise=1 td=$&t_in_rise
meas tran t_in_fall  when vid=0 fall=16
meas tran t_out_fall when vod=0 fall=1 td=$&t_in_fall

let vout_pk_mv = (vod_max - vod_min)/2*1000
let vin_pk_mv  = (vid_max - vid_min)/2*1000
let delay_ps   = (t_out_rise - t_in_rise + t_out_fall - t_in_fall)/2*1e12
let delay_deg  = delay_ps*1e-12*2.5e9*360
echo "vout_pk_mv = $&vout_pk_mv"
echo "vin_pk_mv = $&vin_pk_mv"
echo "delay_ps = $&delay_ps"
echo "delay_deg = $&delay_deg"
.endc
.end
