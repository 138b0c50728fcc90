* ----------------------------------------------------------------------
* iriquad.spice   Quadrature LC VCO top level
* ----------------------------------------------------------------------
.include qvco_core.spice
.include bias.spice
.include cml_buf.spice
.include coil.spice
.include ct_feed.spice
.include shifter_bias.spice

.subckt iriquad VDD VSS VTUNE IREF EN CPL_EN TRIM1 TRIM0 OUT_IP OUT_IN OUT_QP OUT_QN

* oscillator core
XCORE IP IN QP QN VTUNE VB VBC VBG TRIM1 TRIM0 TRIM1B TRIM0B VSS qvco_core

* tank coils, centre taps joined
XLI IP IN CT coil
XLQ QP QN CT coil

* Both centre taps are held by one follower from the reference, not from
* VDD. One shared feed keeps the two tanks at the same common mode, since
* separate feeds would mismatch it and detune the tanks by the varactors'
* slope.
XCTF IREF EN CT VDD VSS ct_feed

* bias
XBIAS IREF EN CPL_EN VB VBC VDD VSS bias
XSB IREF CPL_EN TRIM1 TRIM0 VBG TRIM1B TRIM0B VDD VSS shifter_bias

* output buffers
XBI IP IN OUT_IP OUT_IN VB VDD VSS cml_buf
XBQ QP QN OUT_QP OUT_QN VB VDD VSS cml_buf
.ends iriquad
