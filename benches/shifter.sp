shifter: pshift at 2.5 GHz with its receiving tank in quadrature
* ----------------------------------------------------------------------
* shifter.sp   Phase shifter phase, strength and peak current
* ----------------------------------------------------------------------
.include ../netlist/pshift.spice
.include ../netlist/shifter_bias.spice

.param vdd=1.8 vin=0.45 vcm=1.3 trim1=1 trim0=0
.param freq=2.5g tstart=4n tstop=8n
.csparam freq={freq}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam trim={2*trim1+trim0}

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

* shifter tail reference, one mirror unit as diode
VDD vdd 0 {vdd}
IREF vdd vbc 100u
XMD vbc vbc 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* driving tank
VIP inp_src 0 SIN({vcm} {vin/2} {freq} 0 0 0)
VIN inn_src 0 SIN({vcm} {vin/2} {freq} 0 0 180)
RIP inp_src inp_r 10
RIN inn_src inn_r 10
VSIP inp_r inp 0
VSIN inn_r inn 0

* receiving tank, 90 degrees behind the driving one
VOP outp_src 0 SIN({vcm} {vin/2} {freq} 0 0 -90)
VON outn_src 0 SIN({vcm} {vin/2} {freq} 0 0 90)
ROP outp_src outp_r 10
RON outn_src outn_r 10
VSOP outp_r outp 0
VSON outn_r outn 0

* trim code
VTR1 trim1_src 0 {trim1*vdd}
RTR1 trim1_src trim1 1k
VTR0 trim0_src 0 {trim0*vdd}
RTR0 trim0_src trim0 1k

* gate bias and inverted trim bits from the diode above
XSB vbc vdd trim1 trim0 vbg trim1b trim0b vdd 0 shifter_bias

XDUT inp inn outp outn vbc vbg trim1 trim0 trim1b trim0b 0 pshift

* ----------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------
.tran 0.5p 8n 0 1p

* The device currents are read by instance name, so this bench needs the schematic
* (signoff sim --schematic once a layout exists) because extracted devices are renumbered.
.save v(inp) v(inn) i(vsip) i(vsop) i(vson)
.save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xm13.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm14.msky130_fd_pr__nfet_01v8_lvt[id]

.control
run

* fundamental of x as the phasor b + j a, from x cos and x sin over whole periods
define cosine(x) x*cos(2*pi*freq*time)
define sine(x) x*sin(2*pi*freq*time)
let span = tstop - tstart

* differential input voltage and the pin currents
let vd = v(inp) - v(inn)
let vd_c = cosine(vd)
let vd_s = sine(vd)
meas tran vd_ci integ vd_c from=$&tstart to=$&tstop
meas tran vd_si integ vd_s from=$&tstart to=$&tstop

* The sign is the drain current of the INP side minus that of the INN side, so an ideal
* capacitively degenerated pair reads +90. The current it injects into the receiving tank is
* the negative of this, in phase with a tank that lags by 90 degrees.
let id_diff = i(vsop) - i(vson)
let id_c = cosine(id_diff)
let id_s = sine(id_diff)
meas tran id_ci integ id_c from=$&tstart to=$&tstop
meas tran id_si integ id_s from=$&tstart to=$&tstop

let vd_phasor = vd_si + j(vd_ci)
let id_phasor = id_si + j(id_ci)
let ratio = id_phasor / vd_phasor
let phase_deg = ph(ratio) * 180 / pi
let gc_ms = mag(ratio) / 2 * 1000
let gc_over_g = gc_ms / 2.4

* Channel currents alone leave out the drain capacitance driven by the receiving tank. That
* part is tank capacitance, present with the coupling off too, so it moves no resonator phase.
let direct_p = @m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm14.msky130_fd_pr__nfet_01v8_lvt[id]
let direct_n = @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm13.msky130_fd_pr__nfet_01v8_lvt[id]
let ch_diff = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] + direct_p - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id] - direct_n
let ch_c = cosine(ch_diff)
let ch_s = sine(ch_diff)
meas tran ch_ci integ ch_c from=$&tstart to=$&tstop
meas tran ch_si integ ch_s from=$&tstart to=$&tstop
let phase_channel_deg = ph((ch_si + j(ch_ci)) / vd_phasor) * 180 / pi

* input capacitance of the INP side, from the quadrature part of its current
let vp_c = cosine(v(inp))
let vp_s = sine(v(inp))
let ip_c = cosine(i(vsip))
let ip_s = sine(i(vsip))
meas tran vp_ci integ vp_c from=$&tstart to=$&tstop
meas tran vp_si integ vp_s from=$&tstart to=$&tstop
meas tran ip_ci integ ip_c from=$&tstart to=$&tstop
meas tran ip_si integ ip_s from=$&tstart to=$&tstop
let yin = (ip_si + j(ip_ci)) / (vp_si + j(vp_ci))
let cin_ff = imag(yin) / (2 * pi * freq) * 1e15

* DC current, everything reaches the output pins
let i_out = i(vsop) + i(vson)
meas tran i_out_int integ i_out from=$&tstart to=$&tstop
let i_total_ma = i_out_int / span * 1000

* peak ratio of each side, fundamental over its own DC current
let main_ratio = 0
foreach device xm1 xm2
  let drain = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]
  let drain_c = cosine(drain)
  let drain_s = sine(drain)
  meas tran dr_int integ drain from=$&tstart to=$&tstop
  meas tran dr_ci integ drain_c from=$&tstart to=$&tstop
  meas tran dr_si integ drain_s from=$&tstart to=$&tstop
  let main_ratio = max(main_ratio, sqrt(dr_ci^2 + dr_si^2) * 2 / dr_int)
end

* The direct units are identical and switched whole, so each side's sum has the ratio of one unit.
let direct_ratio = 0
foreach side direct_p direct_n
  let drain = {$side}
  let drain_c = cosine(drain)
  let drain_s = sine(drain)
  meas tran dr_int integ drain from=$&tstart to=$&tstop
  meas tran dr_ci integ drain_c from=$&tstart to=$&tstop
  meas tran dr_si integ drain_s from=$&tstart to=$&tstop
  let direct_ratio = max(direct_ratio, sqrt(dr_ci^2 + dr_si^2) * 2 / dr_int)
end

* The direct pair carries no current at code 00, so its ratio is reported as 0 there.
if trim = 0
  let direct_ratio = 0
end
let peak_ratio_main = main_ratio
let peak_ratio_direct = direct_ratio

print phase_deg
print phase_channel_deg
print gc_ms
print gc_over_g
print peak_ratio_main
print peak_ratio_direct
print i_total_ma
print cin_ff
.endc

.end
