tank: loaded resonance, Q and noise of one stage with its tail off
* ----------------------------------------------------------------------
* tank.sp   Stage tank impedance and noise, tail off
* ----------------------------------------------------------------------
.include ../netlist/lc_stage.spice
.include ../netlist/coil.spice

.param vdd=1.8 vtune=0.9 drop=0.25

* centre tap held where the top level puts it in steady state
VCT ct 0 {vdd-drop}
XL tp tn ct coil
XS tp tn vtune vb 0 lc_stage
VB vb 0 0
VTUNE vtune 0 {vtune}

* differential test current
IAC 0 tp DC 0 AC 1
IACN 0 tn DC 0 AC -1

.control
ac lin 801 1.8g 3.4g
let zd = v(tp) - v(tn)
let ph = 180/pi*cph(zd)
meas ac f0 when ph=0 cross=1
let zmag = mag(zd)
meas ac rp_ohm find zmag at=f0
let halfpow = rp_ohm/sqrt(2)
meas ac f_low when zmag=halfpow rise=1
meas ac f_high when zmag=halfpow fall=1
let q = f0/(f_high - f_low)
let f0_ghz = f0/1e9
print f0_ghz rp_ohm q
set rp = $&rp_ohm
noise v(tp,tn) IAC lin 1 $&f0 $&f0
setplot noise1
let in_tank_pa = onoise_spectrum/$rp*1e12
print in_tank_pa
.endc
