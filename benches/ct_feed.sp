ct_feed: centre tap from power-up through the enable edge, with its tail load
* ----------------------------------------------------------------------
* ct_feed.sp   Centre-tap level, enable step, supply rejection
* ----------------------------------------------------------------------
.include ../netlist/ct_feed.spice
.include ../netlist/bias.spice

.param vdd=1.8 iref=100u vshift=0

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* The supply ramps up in 1 us with IREF on it and EN low. EN rises at
* 3 us, 2 us after the supply, the least wait that the datasheet asks for.
VDD    vdd_src 0 DC {vdd+vshift} PWL(0 0 1u {vdd+vshift})
RDD    vdd_src vdd 0.5
IREF   vdd iref {iref}
RIREF  vdd iref 1meg
VEN    en_src 0 PWL(0 0 3u 0 3.0001u {vdd})
REN    en_src en 1k
VCPL   cpl_src 0 {vdd}
RCPL   cpl_src cpl_en 1k

XB     iref en cpl_en vb vbc vdd 0 bias
XCT    iref en ct vdd 0 ct_feed

* ----------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------
* The tails of the core on VB, about 10 mA, through both coils' halves in
* parallel (met5, about 0.25 ohm) into the centre tap.
RCOIL  ct ct_load 0.25
XLOAD  ct_load vb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=297 nf=99 ad=43.07 as=43.5 pd=325.7 ps=329

.tran 2n 8u 0 10n
.control
run

* ---- the level before and after EN, and its final value
meas tran ct_idle  find v(ct)      at=2.99u
meas tran ct_en    find v(ct)      at=3.2u
meas tran ct_early find v(ct)      at=3.15u
meas tran ct_final find v(ct)      at=8u
meas tran vf_final find v(xct.vf)  at=8u
meas tran vf_en    find v(xct.vf)  at=2.99u
meas tran vf_min   min  v(xct.vf)  from=3u to=8u
meas tran t_release when v(xct.end)=0.9 rise=1 from=3u
let out = abs(v(ct) - ct_final) - 2m
meas tran t_settle when out=0 fall=last from=3u to=8u
let ct_v              = ct_final
let ct_enable_step_mv = (ct_en - ct_final)*1000
let ct_window_mv      = (ct_en - ct_early)*1000
let ct_idle_mv        = (ct_idle - ct_final)*1000
let vf_precharge_mv   = (vf_en - vf_final)*1000
let vf_dip_mv         = (vf_min - vf_final)*1000
let release_us        = (t_release - 3u)*1e6
let ct_settle_us      = (t_settle - 3u)*1e6
echo "ct_v = $&ct_v"
echo "ct_enable_step_mv = $&ct_enable_step_mv"
echo "ct_window_mv = $&ct_window_mv"
echo "ct_idle_mv = $&ct_idle_mv"
echo "vf_precharge_mv = $&vf_precharge_mv"
echo "vf_dip_mv = $&vf_dip_mv"
echo "release_us = $&release_us"
echo "ct_settle_us = $&ct_settle_us"

* ---- supply rejection at the operating point, EN high
meas tran supply find v(vdd_src) at=8u
set supply_level = $&supply
alter ven dc = $supply_level
op
let supply_nominal = v(vdd_src)
let ct_nominal = v(ct)
alterparam vshift = 0.09
reset
alter ven dc = $supply_level
op
let ct_per_supply = (v(ct) - op1.ct_nominal)/(v(vdd_src) - op1.supply_nominal)
echo "ct_per_supply = $&ct_per_supply"
.endc
.end
