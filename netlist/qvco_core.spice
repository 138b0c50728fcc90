* ----------------------------------------------------------------------
* qvco_core.spice   Two LC stages with phase-shifter coupling
* ----------------------------------------------------------------------
.include lc_stage.spice
.include pshift.spice

.subckt qvco_core IP IN QP QN VTUNE VB VBC VBG TRIM1 TRIM0 TRIM1B TRIM0B VSS

* stages
XSI IP IN VTUNE VB VSS lc_stage
XSQ QP QN VTUNE VB VSS lc_stage

* I to Q straight, Q to I crossed: the inversion of the ring
XPIQ IP IN QP QN VBC VBG TRIM1 TRIM0 TRIM1B TRIM0B VSS pshift
XPQI QP QN IN IP VBC VBG TRIM1 TRIM0 TRIM1B TRIM0B VSS pshift
.ends qvco_core
