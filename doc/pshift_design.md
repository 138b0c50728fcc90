# pshift design note

## 1 Design

The phase shifter is an NMOS differential pair whose split sources each sit on their own tail and are joined by a MIM capacitor drawn as two anti-parallel halves. Its drain current leads the input by 90 degrees less a lag, which comes mostly from the pole at gm/(C + Cgs) on the source node and a little from the tail's output conductance. A small direct-path pair with crossed drains adds a 180-degree part that cancels the lag. Its tail is the trim code times one trim step of 3 mirror units, so code 10 runs 6 units (0.6 mA nominal).

The devices and their reasons are listed in the table below.

| device | size | current | reason |
|---|---|---|---|
| XM1, XM2 main pair | W 32, 8 fingers, L 0.15 | 0.78 mA each | gm against Cgs, small drain capacitance |
| XC1, XC2 degeneration | 3.4 x 3.4 um each, 51 fF in total | | sets Gc/G near 0.31 |
| XM3, XM4 main tails | 8 mirror units each | 0.78 mA each | peak ratio at 0.6 V swing |
| XM5, XM6 direct pair | W 1.5, L 0.25 | 0.23 mA each at code 10 | linear to the peak ratio at 0.6 V |
| XM7, XM8 TRIM1 tail and switch | 6 mirror units, switch W 12 L 0.15 | | two trim steps |
| XM9, XM10 TRIM0 tail and switch | 3 mirror units, switch W 6 L 0.15 | | one trim step |

The main pair's lag does not fall with more current or width. At Gc/G near 0.33 the source node needs about 100 fF per side, and any gain in gm from width is lost again to Cgs. Small-signal AC of the shifter at code 00 gave 17.8 degrees of lag at 2.5 GHz, and with 8 or 10 tail units per side and widths of 24 to 48 um the channel phase at code 00 stayed between 17 and 21 degrees of lag. More main current was therefore not used, and the direct path was made stronger instead.

The direct pair is the hard part. Its peak ratio limit of 0.7 at 0.3 V per gate means gm/Id of at most about 2.3 /V, so it must run at a large overdrive. That overdrive takes headroom from the trim tails under the pair. With one mirror unit per trim step (0.2 mA at code 10) no size gave both the phase and the peak ratio. Narrow devices had a raised threshold and pushed the tails into triode, and wider ones compressed past the peak ratio. Three units per step gives the pair enough current to stay linear. The input capacitance is about 22 fF per side, well below the 100 fF allowed.

## 2 Bench

`benches/shifter.sp` drives INP/INN with a 2.5 GHz differential sine (`vin` peak differential, `vcm` common mode) through 10 ohm a side, and holds OUTP/OUTN through 10 ohm at the same amplitude lagging by 90 degrees. VBC comes from one diode-connected mirror unit on 100 uA, and the trim pins come from `trim1` and `trim0` through 1 kohm. The run is 8 ns and every figure is taken over the last 4 ns, which is 10 periods. Fundamentals are the integrals of the signal times cos and sin.

The figures printed by the bench are listed in the table below.

| figure | meaning |
|---|---|
| phase_deg | phase of the OUTP minus OUTN pin current against the input differential voltage, +90 for an ideal capacitively degenerated pair |
| phase_channel_deg | the same from the channel currents of XM1, XM2, XM5 and XM6, leaving out the drain capacitance |
| gc_ms | half the fundamental of the differential pin current over the input differential voltage |
| gc_over_g | gc_ms over 2.4 mS |
| peak_ratio_main, peak_ratio_direct | fundamental over DC current of one device, worst side (0 at code 00) |
| i_total_ma | DC current through the output pins, which is the sum of the tails |
| cin_ff | input capacitance of INP from the quadrature part of its current |

The meter was checked on a scratch copy with the shifter replaced by a known stand-in (plain ngspice, `build/pshift/check/`). A 50 fF capacitor a side, copied to the pins by current-controlled sources, read phase_deg = 90.000 and gc_ms = 0.7854, which is 2 pi x 2.5 GHz x 50 fF, both with gear and trapezoidal integration. With the transistor shifter the direction is as expected. Raising the code from 00 to 11 moves the phase up, towards the 180 degrees of the crossed pair. The current also checks by hand. At code 00 it reads 1.557 mA against 16 mirror units (1.6 mA), 2.7% low because the main tails sit at 0.67 V against the diode's 1.0 V. A maximum time step of 0.4 ps in place of 1 ps moved phase_deg by 0.002 degrees.

## 3 Results

The runs were made with `signoff sim` on a scratch configuration with `method=gear`, one corner at a time. The run folders are under `build/pshift/`. The table below gives the code sweep at tt, vin 0.45 V (runs `fin_tt_*`).

| code | phase_deg | phase_channel_deg | gc_ms | gc_over_g | peak_ratio_main | peak_ratio_direct | i_total_ma |
|---|---|---|---|---|---|---|---|
| 00 | 58.5 | 69.2 | 0.848 | 0.353 | 0.489 | 0 | 1.557 |
| 01 | 73.5 | 84.8 | 0.753 | 0.314 | 0.489 | 0.759 | 1.829 |
| 10 | 76.1 | 87.4 | 0.743 | 0.309 | 0.489 | 0.529 | 2.009 |
| 11 | 76.9 | 88.2 | 0.739 | 0.308 | 0.489 | 0.458 | 2.099 |

The table below gives code 10 at the other corners and swings. At the slow corners the tank common mode is set to 1.5 V.

| run | corner | vin (V) | vcm (V) | phase_deg | phase_channel_deg | gc_over_g | peak_ratio_main | peak_ratio_direct | i_total_ma |
|---|---|---|---|---|---|---|---|---|---|
| fin_sshot | ss_hot | 0.45 | 1.5 | 66.9 | 77.8 | 0.363 | 0.562 | 0.558 | 1.874 |
| fin_sshot6 | ss_hot | 0.6 | 1.5 | 65.4 | 76.4 | 0.360 | 0.747 | 0.729 | 1.869 |
| fin_ffhot | ff_hot | 0.45 | 1.6 | 76.2 | 88.8 | 0.258 | 0.419 | 0.509 | 2.001 |
| fin_ffhot6 | ff_hot | 0.6 | 1.6 | 75.5 | 88.2 | 0.258 | 0.558 | 0.669 | 2.001 |
| fin_sscold | ss_cold | 0.45 | 1.5 | 75.1 | 85.5 | 0.360 | 0.566 | 0.614 | 1.955 |
| fin_v0.35 | tt | 0.35 | 1.6 | 76.5 | 87.8 | 0.310 | 0.381 | 0.415 | 2.009 |
| fin_v0.6 | tt | 0.6 | 1.6 | 75.2 | 86.7 | 0.308 | 0.651 | 0.693 | 2.009 |
| fin_v0.95 | tt | 0.95 | 1.6 | 70.8 | 82.9 | 0.299 | 1.014 | 1.021 | 2.007 |

At tt the design meets Gc/G (0.31), the peak ratios up to 0.6 V (0.65 and 0.69), the current (2.01 mA at code 10, 2.10 mA at code 11) and the input capacitance (22 fF). The channel phase at code 10 is 87.4 degrees.

## 4 Open points

The pin phase (phase_deg) reads about 11 degrees below the channel phase. The difference is the drain capacitance of the shifter (Cdb and Cgd, about 30 fF a side) driven by the receiving tank's own voltage. That current is tank capacitance. It stays when the coupling tails are off, so it should move the tank's resonance and not its resonator phase. The sizing therefore aims the channel phase at 90 degrees, and phase_deg misses its 90 +- 3 degree target at 76 degrees. Bringing phase_deg itself to 90 would need about twice the direct-path correction, which the headroom under the direct pair cannot give within 2.2 mA and the peak ratio. Which of the two figures governs should be settled against the resonator phase bench.

The trim steps are uneven (15.6, 2.6 and 0.8 degrees of channel phase), so code 10 is not at the centre of the range. At code 01 the single step of 0.3 mA is still enough to saturate the pair. At codes 10 and 11 the common source of the direct pair sits near 0.3 V, and the trim tails leave saturation, so code 10 draws 0.45 mA instead of 0.6 mA and code 11 draws 0.54 mA instead of 0.9 mA.

At ss_hot the lag grows by about 10 degrees, the channel phase is 77.8 degrees, and the peak ratios at 0.6 V reach 0.75 and 0.73. Code 11 cannot recover this because of the same headroom limit. ff_hot is close to tt in phase, but its Gc/G falls to 0.26 because the MIM capacitance is low at that corner. Swings of 0.95 V are well past the linear range of both pairs (peak ratio above 1).
