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

* tank coils
XLI IP IN CTI coil
XLQ QP QN CTQ coil

* centre-tap feeds drop about 0.2 V, so the varactor gates stay inside
* the model's range cold at high supply
XRI VDD CTI sky130_fd_pr__res_generic_po W=10 L=13.5
XRQ VDD CTQ sky130_fd_pr__res_generic_po W=10 L=13.5
XCI CTI VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XCQ CTQ VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* bias
XBIAS IREF EN CPL_EN VB VBC VDD VSS bias

* output buffers
XBI IP IN OUT_IP OUT_IN VB VDD VSS cml_buf
XBQ QP QN OUT_QP OUT_QN VB VDD VSS cml_buf
.ends iriquad
