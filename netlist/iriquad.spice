* ----------------------------------------------------------------------
* iriquad.spice   Quadrature LC VCO top level
* ----------------------------------------------------------------------
.include qvco_core.spice
.include bias.spice
.include cml_buf.spice
.include coil.spice

.subckt iriquad VDD VSS VTUNE IREF EN CPL_EN TRIM1 TRIM0 OUT_IP OUT_IN OUT_QP OUT_QN

* oscillator core
XCORE IP IN QP QN VTUNE VB VBC TRIM1 TRIM0 VSS qvco_core

* tank coils, centre taps joined
XLI IP IN CT coil
XLQ QP QN CT coil

* Both centre taps are fed through one resistor dropping about 0.4 V, so the
* varactor gates stay inside the model's range at high supply. One shared
* feed keeps the two tanks at the same common mode: separate resistors would
* mismatch it and detune the tanks by the varactors' slope.
XRCT VDD CT sky130_fd_pr__res_generic_po W=20 L=19.5
XCCT1 CT VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCCT2 CT VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* bias
XBIAS IREF EN CPL_EN VB VBC VDD VSS bias

* output buffers
XBI IP IN OUT_IP OUT_IN VB VDD VSS cml_buf
XBQ QP QN OUT_QP OUT_QN VB VDD VSS cml_buf
.ends iriquad
