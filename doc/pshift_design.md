# pshift design note

## 1 Design

The phase shifter is an NMOS differential pair whose split sources each sit on their own tail and are joined by a MIM capacitor drawn as two anti-parallel halves, so its drain current leads its gate voltage by 90 degrees less a lag. The lag comes from the pole at gm over the source node's capacitance. A direct path with crossed drains adds a 180-degree part that cancels it, and the trim code sets how much of it is switched in.

Each input drives its pair's gate through a MIM capacitor. The gate node is biased from VBG through a 0.35 um high-resistance poly resistor of about 30 kohm, far above the divider's impedance at 2.5 GHz. The pairs therefore see about half the tank swing, and their common mode is VBG, not the centre tap. The main pair's peak current stays near 0.6 of its tail at tt, so the coupling is linear at the operating swing. The direct units' pairs are low-threshold devices with a large overdrive, so they stay linear too, and each trim step is the same at every swing. Their tails are switched at the gate (a pass switch from VBC and a pull-down from the inverted trim bit), so no switch sits in a tail's stack. VBG comes from `shifter_bias`, a replica of the direct pairs at their current density on a resistor, so the direct units' common source sits near 0.45 V and every tail keeps its saturation. With CPL_EN low `shifter_bias` pulls VBG to VSS, so the pairs are off in the free-running test mode.

The devices and their reasons are listed in the table below.

| device | size | current | reason |
|---|---|---|---|
| XCCP, XCCN divider | MIM 6.2 x 6.2 um, bottom plate on the tank | | about half the swing at the gate, Gc/G near 0.3 |
| XRBP, XRBN gate bias | res_high_po W 0.35 L 30 | | high-pass corner near 30 MHz |
| XM1, XM2 main pair | W 48, 12 fingers, L 0.15 | 0.8 mA each | gm against the source node's capacitance |
| XC1, XC2 degeneration | 4.7 x 4.7 um each | | sets Gc |
| XM3, XM4 main tails | 8 mirror units each (W 24, 8 fingers, L 0.5) | 0.8 mA each | peak ratio near 0.7, gate line charge within row `bias_settling` |
| XM5, XM6, XM9, XM10, XM13, XM14 direct pairs | nfet_01v8_lvt W 8, L 0.5 | 0.2 mA each when on | linear at the divided swing, common source near 0.45 V |
| XM7, XM11, XM15 pass switches | W 4, L 0.15 | | VBC to the unit's tail gate when its bit is high |
| XM17, XM18, XM19 pull-downs | W 1, L 0.15 | | tail gate to VSS when its bit is low |
| XM8, XM12, XM16 unit tails | 4 mirror units each (W 12, 4 fingers, L 0.5) | 0.4 mA each | one trim step, 90 degrees of coupling at the mid code |

## 2 Sizing runs

The divider and the direct path were sized on the extracted core with the model bench's coupling phase at tt (row `shifter_phase`) and the psi bench's trim rows, and the tails with the bias bench at ss_hot. The steps are listed in the table below (model bench at tt, `signoff sim signoff/iriquad.toml model --corner tt`, 2026-12-24).

| step | divider, degeneration (um) | main tails, direct unit | coupling phase at tt (deg) | model less transistors (deg) | result |
|---|---|---|---|---|---|
| 1 | 5.5, 4.2 | 10 units; W 4.5 L 1, 3 units | 78.2 | -1.07 | coupling too weak and lagging |
| 2 | 6.2, 4.7 | 10 units; W 7.5 L 1, 5 units | 85.4 | -0.49 | still lagging |
| 3 | 6.2, 4.7 | 10 units; W 9 L 1, 6 units | 91.4 (sign-off run) | -0.64 | met, but the gate line settled in 31.7 ns at ss_hot and code 00 read +7.4 deg at ff_hot |
| 4 | 6.2, 4.7 | 8 units; W 6 L 0.5, 4 units | 85.6 | -0.47 | gate line 28.6 ns, coupling lagging |
| 5 | 6.2, 4.7 | 8 units; W 8 L 0.5, 4 units | see the datasheet | | chosen |

The long (L 1) direct pairs of steps 1 to 3 carried about 0.2 pF of gate capacitance a gate node. Step 4 keeps their W/L and current density at a quarter of the gate area.

## 3 Earlier shifter (gates on the tank nodes)

The sections below record the sizing of the earlier shifter, whose gates sat on the tank nodes and whose trim switches sat in the tails' stacks. Their figures are of that circuit.

### 3.1 Design


The phase shifter is an NMOS differential pair whose split sources each sit on their own tail and are joined by a MIM capacitor drawn as two anti-parallel halves. Its drain current leads the input by 90 degrees less a lag, which comes mostly from the pole at gm/(C + Cgs) on the source node and from the tails' output conductance. A direct path with crossed drains adds a 180-degree part that cancels the lag. The trim code sets how much of it is switched in.

The direct path is built from three identical units. Each unit has its own pair, its own switch and its own tail of 2 mirror units (0.2 mA nominal). TRIM0 switches unit 0 and TRIM1 switches units 1 and 2. The direct current is therefore linear in the code, and every tail keeps the headroom of a single unit. The earlier direct path was one pair on a shared source with trim tails of 3 and 6 mirror units. Its source sat near 0.3 V at codes 10 and 11, so the trim tails left saturation and the shared pair's gm grew only as the square root of its current, and the trim steps were compressed.

The devices and their reasons are listed in the table below.

| device | size | current | reason |
|---|---|---|---|
| XM1, XM2 main pair | W 32, 8 fingers, L 0.15 | 0.78 mA each | gm against Cgs, small drain capacitance |
| XC1, XC2 degeneration | 3.4 x 3.4 um each, 51 fF in total | | sets Gc/G near 0.31 |
| XM3, XM4 main tails | 8 mirror units each (W 24, 8 fingers, L 0.5) | 0.78 mA each | peak ratio at 0.6 V swing |
| XM5, XM6, XM9, XM10, XM13, XM14 direct pairs | W 2, 1 finger, L 0.15 | 0.1 mA each when on | fully switched at the tank swing, small off-state coupling |
| XM7, XM11, XM15 unit switches | W 6, 2 fingers, L 0.15 | | about 40 mV drop at ss_hot |
| XM8, XM12, XM16 unit tails | 2 mirror units each (W 6, 2 fingers, L 0.5) | 0.2 mA each | one trim step |

The nodes of the direct path are listed in the table below. Every unit drives OUTN from INP and OUTP from INN.

| unit | switched by | pair (drain, gate, source) | switch (drain, gate, source) | tail (drain, gate, source) |
|---|---|---|---|---|
| 0 | TRIM0 | XM5 (OUTN, INP, SD0), XM6 (OUTP, INN, SD0) | XM7 (SD0, TRIM0, T0) | XM8 (T0, VBC, VSS) |
| 1 | TRIM1 | XM9 (OUTN, INP, SD1), XM10 (OUTP, INN, SD1) | XM11 (SD1, TRIM1, T1) | XM12 (T1, VBC, VSS) |
| 2 | TRIM1 | XM13 (OUTN, INP, SD2), XM14 (OUTP, INN, SD2) | XM15 (SD2, TRIM1, T2) | XM16 (T2, VBC, VSS) |

The trim code sets the direct current as listed in the table below. The measured figure is the shifter bench's total current at tt less the 1.557 mA of the main tails.

| code | units on | direct current, nominal (mA) | direct current, measured (mA) |
|---|---|---|---|
| 00 | none | 0 | 0 |
| 01 | 0 | 0.2 | 0.193 |
| 10 | 1, 2 | 0.4 | 0.385 |
| 11 | 0, 1, 2 | 0.6 | 0.578 |

In the oscillator the tank common mode is 1.26 V at ss_hot and 1.41 V at tt, well below the 1.6 V of the shifter bench. At ss_hot a switched-on unit's source sits at 0.31 to 0.34 V, and the tail behind the switch is at the edge of saturation. On the shifter bench driven at that common mode and swing (1.26 V, 0.52 V), code 10 draws 0.33 mA of its nominal 0.4 mA (`build/fin_shifter_sshot/`). This headroom is what limits the unit's current. A switched-off unit's source floats near 1.3 V and its pair stays off.

The unit was sized with the resonator phase bench on a scratch copy of the netlist whose pair width and tail size were parameters (runs under `build/explore/`). The table below gives the sizes tried, with the resonator phase at VTUNE 0.9 V at the corner that limits each.

| pair W (um) | unit tail (mirror units) | psi, code 10, tt (deg) | psi, code 11, ss_hot (deg) | psi, code 00, ff_hot (deg) | result |
|---|---|---|---|---|---|
| 1 | 3 | -1.4 | -4.0 | | tails in triode at ss_hot (unit source at 0.18 V on the shifter bench) |
| 2 | 1.5 | -2.7 | 0.2 | -7.8 | no margin at ss_hot |
| 2 | 2 | -0.7 | 2.0 | -7.9 | chosen |
| 2.5 | 2 | 1.3 | 4.8 | 6.6 | ff_hot free-running runs lock in phase |
| 4 | 1.5 | 0.7 | 6.3 | 6.5 | ff_hot free-running runs lock in phase |
| 6 | 2 | 6.5 | 14.7 | 6.4 | too strong, 21.3 deg at code 10 at ff_hot |

Wider pairs switch harder at the small swing of ss_hot and give code 11 more margin there. Above about 2 um, however, the free-running runs of the resonator phase bench at ff_hot lock with I and Q in phase instead of in quadrature, and code 00 then reads positive (section 4). A wider switch (W 12) gave no gain at ss_hot and also flipped those runs.

### 3.2 Bench

`benches/shifter.sp` drives INP/INN with a 2.5 GHz differential sine (`vin` peak differential, `vcm` common mode) through 10 ohm a side, and holds OUTP/OUTN through 10 ohm at the same amplitude lagging by 90 degrees. VBC comes from one diode-connected mirror unit on 100 uA, and the trim pins come from `trim1` and `trim0` through 1 kohm. The run is 8 ns and every figure is taken over the last 4 ns, which is 10 periods. Fundamentals are the integrals of the signal times cos and sin.

The figures printed by the bench are listed in the table below.

| figure | meaning |
|---|---|
| phase_deg | phase of the OUTP minus OUTN pin current against the input differential voltage, +90 for an ideal capacitively degenerated pair |
| phase_channel_deg | the same from the channel currents of the main pair and the six direct-path devices, leaving out the drain capacitance |
| gc_ms | half the fundamental of the differential pin current over the input differential voltage |
| gc_over_g | gc_ms over 2.4 mS |
| peak_ratio_main | fundamental over DC current of one main device, worse side |
| peak_ratio_direct | the same for the sum of the direct devices on one side, which equals that of one unit (0 at code 00) |
| i_total_ma | DC current through the output pins, which is the sum of the tails |
| cin_ff | input capacitance of INP from the quadrature part of its current |

The meter was checked on a scratch copy with the shifter replaced by a known stand-in (plain ngspice, `build/pshift/check/`). A 50 fF capacitor a side, copied to the pins by current-controlled sources, read phase_deg = 90.000 and gc_ms = 0.7854, which is 2 pi x 2.5 GHz x 50 fF, both with gear and trapezoidal integration. A maximum time step of 0.4 ps in place of 1 ps moved phase_deg by 0.002 degrees.

### 3.3 Results

#### Resonator phase

The table below gives the resonator phase (psi_deg of the psi bench) over the trim code at VTUNE 0.9 V. It was made by the command below (run folder `build/fin_psi/`).

```
signoff sim signoff/iriquad.toml psi --corner tt,ss_cold,ss_hot,ff_hot --at vtune=0.9 --at trim1=0,1 --at trim0=0,1 --samples 0 -j 3 --out build/fin_psi
```

| corner | code 00 (deg) | code 01 (deg) | code 10 (deg) | code 11 (deg) | steps (deg) |
|---|---|---|---|---|---|
| tt | -13.9 | -7.5 | -0.7 | 6.4 | 6.4, 6.8, 7.1 |
| ss_cold | -6.2 | -0.5 | 5.8 | 11.7 | 5.7, 6.2, 5.9 |
| ss_hot | -13.2 | -8.2 | -3.1 | 2.0 | 5.0, 5.1, 5.1 |
| ff_hot | -7.9 | -2.8 | 4.0 | 11.2 | 5.0, 6.9, 7.2 |

Codes 00 and 11 bracket zero at every corner, and code 10 is within 1 degree of zero at tt. The same bench with the earlier direct path gave the table below (same tank, run folder `build/base_psi/`).

| corner | code 00 (deg) | code 01 (deg) | code 10 (deg) | code 11 (deg) |
|---|---|---|---|---|
| tt | -13.9 | -7.6 | -5.9 | -5.4 |
| ss_cold | -6.4 | -1.1 | 0.3 | 0.6 |
| ss_hot | -13.4 | -10.1 | -9.8 | -9.7 |
| ff_hot | -9.3 | -2.9 | -1.0 | -0.5 |

At VTUNE 0.2 V and code 10 the resonator phase is 6.4 degrees at tt, 2.5 at ss_cold, 1.7 at ss_hot and 8.9 at ff_hot (`build/fin_psi_low/`).

#### Shifter bench

The table below gives phase_channel_deg over the trim code at the bench's default drive (vin 0.45 V, vcm 1.6 V), run by `signoff sim signoff/iriquad.toml shifter --corner tt,ss_cold,ss_hot,ff_hot --at trim1=0,1 --at trim0=0,1 --samples 0 -j 3 --out build/fin_shifter`.

| corner | code 00 (deg) | code 01 (deg) | code 10 (deg) | code 11 (deg) | cin_ff at code 10 |
|---|---|---|---|---|---|
| tt | 69.2 | 86.0 | 104.7 | 121.8 | 25.2 |
| ss_cold | 69.4 | 84.4 | 101.1 | 117.0 | 25.1 |
| ss_hot | 66.5 | 80.0 | 95.5 | 110.8 | 25.3 |
| ff_hot | 68.6 | 88.2 | 109.8 | 128.3 | 25.6 |

The channel phase steps are 13 to 22 degrees per code and nearly even at each corner, against 15.6, 2.6 and 0.8 degrees with the earlier direct path. Row `shifter_phase` (87 to 93 degrees at code 10) is missed at every corner, for the reason given in section 4. peak_ratio_direct is 1.10 to 1.20, because a unit is fully switched at 0.45 V.

#### Oscillator

The qvco bench at code 10 gives the figures below (`build/fin_qvco/`).

| corner | VTUNE (V) | f_ghz | iq_phase_deg | swing_mv | device_v_max_v | power_mw |
|---|---|---|---|---|---|---|
| tt | 0.2 | 2.286 | 90.00 | 678 | 1.291 | 18.88 |
| tt | 0.9 | 2.640 | 90.00 | 904 | 1.483 | 18.79 |
| tt | 1.6 | 2.795 | 90.00 | 1056 | 1.496 | 18.78 |
| ss_cold | 0.2 | 2.220 | 90.00 | 689 | 1.327 | 17.38 |
| ss_cold | 0.9 | 2.616 | 90.00 | 914 | 1.484 | 17.45 |
| ss_cold | 1.6 | 2.663 | 90.00 | 976 | 1.343 | 17.39 |
| ss_hot | 0.2 | 2.199 | 90.00 | 345 | 1.131 | 16.74 |
| ss_hot | 0.9 | 2.573 | 90.00 | 514 | 1.285 | 16.79 |
| ss_hot | 1.6 | 2.643 | 90.00 | 604 | 1.240 | 16.87 |
| ff_hot | 0.2 | 2.354 | 90.00 | 796 | 1.309 | 20.17 |
| ff_hot | 0.9 | 2.627 | 90.00 | 984 | 1.485 | 20.10 |
| ff_hot | 1.6 | 2.895 | 90.00 | 1287 | 1.576 | 20.16 |

At ss_cold the quadrature holds at 90.00 degrees over VTUNE 0.8, 0.85, 0.9, 0.95 and 1.0 V (`build/fin_sscold_sweep/`). The direct-path devices are included in device_v_max_v. They set it at ff_hot with VTUNE 1.6 V (1.576 V), and at the cold crossing of row `device_voltage_cold` (ff, 1.89 V, -40 C, VTUNE 1.6 V) they reach 1.889 V against the 1.95 V limit. The main and cross-coupled pairs reach 1.849 V there with the earlier direct path.

### 3.4 Open points of that shifter

The shifter bench's code 10 misses 87 to 93 degrees of channel phase because the bench does not drive the shifter as the oscillator does. In the oscillator the tank common mode is 1.26 to 1.53 V and the swing 0.5 to 1.0 V peak differential at VTUNE 0.9 V. At the 1.26 V of ss_hot the main tails leave saturation at the bottom of each cycle, and the main path's channel phase falls to 55 degrees against 66.5 on the bench. The direct path must cover that lag for code 11 to reach zero resonator phase at ss_hot, and one unit of that strength puts code 10 at 95 to 110 degrees on the bench. With the earlier direct path the bench read 87.4 degrees at tt while the resonator phase was -5.9 degrees, so the row's window sits below the channel phase that gives zero resonator phase. The row needs a drive level and common mode taken from the oscillator before it can judge the trim.

The free-running runs of the psi bench are not fully uncoupled. With every tail off, the shifters' floating sources still couple the two tanks, and the runs lock either in quadrature or with I and Q in phase. At ff_hot the in-phase lock runs about 1.3% lower in frequency, which moves psi_deg by about 15 degrees. Which lock a run falls into changes with small edits to the circuit, and the earlier direct path already had one such run at ff_hot (the 150 uA probe). With the chosen sizing the two runs that bracket the coupled swing at ff_hot, code 00, are one of each, and code 00 reads -7.9 degrees. With 2.5 um pairs both were in phase and code 00 read +6.6 degrees.

The load ratio of the psi bench (coupling on against coupling off in the small-signal sweep) moves from 1.0039 at code 00 to 0.9942 at code 11 at tt. The direct devices' gate capacitance, about 5 fF a tank node when switched on, accounts for about 0.1% of that. Most of the rest is likely the coupling itself, because the sweep drives tank I with tank Q and both shifters in the loop. Without the load ratio the resonator phase at code 11 would read 0.0 degrees at tt and -0.2 degrees at ss_hot. The load ratio's method should be reviewed together with the free-running reference. Both have since been changed. The psi bench now runs each stage free with the other tank held, and takes the load ratio with it held (iriquad design notes, section 15), so the figures of this note are those of the earlier bench.
