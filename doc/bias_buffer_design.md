# Bias and CML buffer design notes

## 1 Bias

The bias block mirrors the 100 uA reference into every tail of the IP. IREF feeds one
diode-connected mirror unit (nfet_01v8 W=3 L=0.5), which stays on whatever EN is. Its gate
voltage reaches the tail gates through a low-pass of 200 kohm (res_high_po W=0.35 L=199) into
30 pF (ten nfet_01v8 gates of 20 x 20 um), whose pole near 27 kHz keeps the diode's flicker
off the tails at the offsets that matter for phase noise (design notes, section 18). VB drives
the stage and buffer tails, and VBC drives the shifter tails through a transmission gate.
There is no loop.

The tail gates would take microseconds to charge from the filter capacitor, so EN switches
them between two paths. EN rising opens the pull-down and connects the tail gates straight to
the diode (the fast path). An RC ramp from EN (100 kohm into a 10 x 12 um MOS gate) closes the
filtered path 45 to 59 ns later, and a second ramp 1.6 times slower opens the fast path 18 to
32 ns after that, so the gate line is never floating and the filter capacitor never charges
the tail gates. EN falling opens both paths at once through ENB, resets both ramps, and only
then does the pull-down close, because its stack holds the first ramp's inverted output.
While EN is low a small PMOS bypasses the filter resistor, so the capacitor follows the diode
within about a microsecond of IREF appearing. Every switch that passes the line's 1 V is a
pfet_01v8_lvt in an n-well tied to the filtered node VBF, because a standard PMOS has no
overdrive there at -40 C. That well, the VDD well and the VB well of the transmission gate's
PMOS must be drawn apart.

CPL_EN low opens the transmission gate and clamps VBC to VSS while VB stays up (free-running
mode).

The devices are listed below.

| device | size | role |
|---|---|---|
| XM1 | nfet W=3 L=0.5, 1 finger | reference diode, one mirror unit |
| XRF | res_high_po W=0.35 L=199 (about 200 kohm) | gate line filter |
| XCF0 to XCF9 | nfet W=20 L=20, gate on VBF | filter capacitor, 30 pF |
| XBY | pfet_01v8_lvt W=2 L=0.35 | filter bypass while EN is low |
| XS1A, XS1B | pfet_01v8_lvt W=40 nf=4 L=0.35, gates ENB and HOLDB | filtered path |
| XS4A, XS4B | pfet_01v8_lvt W=40 nf=4 L=0.35, gates ENB and FAST | fast path |
| XS2A, XS2B | nfet W=2 L=0.15, gates ENB and HOLDB | tail gate pull-down |
| XRD1, XCD1, XRS1 | res_high_po W=0.35 L=99, nfet W=10 L=12, nfet W=1 L=0.15 | first delay and its reset |
| XRD2, XCD2, XRS2 | res_high_po W=0.35 L=159, nfet W=10 L=12, nfet W=1 L=0.15 | second delay and its reset |
| XP1 to XP5, XN1 to XN5 | pfet W=1, nfet W=0.5, L=0.15 | EN, delay and CPL_EN inverters |
| XM4 | nfet W=8 nf=2 L=0.15 | VB to VBC pass, NMOS half |
| XM5 | pfet_01v8_lvt W=40 nf=4 L=0.35, body on VB | VB to VBC pass, PMOS half |
| XM6 | nfet W=1 L=0.15 | VBC clamp, CPL_EN low |

The earlier bias fed the tail gates through
0.5 kohm from a diode that EN shunted, and settled in 14.5 to 17.1 ns. Its reference flicker
reached the tails unfiltered and set the phase noise at 1 MHz (design notes, section 18.1).

## 2 CML buffer

The buffer is an NMOS pair (W=12 nf=4 L=0.15) with res_high_po loads (W=2.85 L=3, about
485 ohm at tt) and a tail of 12 mirror units (W=36 nf=12 L=0.5) on VB. Its inputs are
DC-coupled to the tank. The load sets a swing of about I R (0.57 V peak differential at tt)
and an output common mode of VDD minus I R / 2. The pair was kept at W=12 because a W=8 pair
gave only 404 mV at ss_hot with a 0.35 V input (run build/buffer/pair_w8), against 495 mV at
W=12. The smaller pair saves about 7 fF a side, which is under 0.3% of the tank capacitance
on that side.

## 3 Results

### 3.1 Bias settling and levels

The bias bench drives EN as the fixture does (100 ps edge at 5 ns through 1 kohm), then low
from 205 to 305 ns and high again (the toggle case). VB carries both stage tails and both
buffer tails, and VBC 2 x 25 shifter units, every drain at 0.7 V. Settling is the last exit
from a band of 1% round the filter node's value before the edge, up to 200 ns after it. A
third copy of the block sees IREF appear at 10 ns with EN low and EN rise at 2.01 us (the
power-up case). The gate charge is the integral of the current through the VB and VBC pins
from the EN edge to VB settled. The table below gives the run of
`signoff sim signoff/iriquad.toml bias --corner tt,ss_cold,ss_hot,ff_hot` on 2026-12-23
(schematic).

| figure | tt | ss_cold | ss_hot | ff_hot | target |
|---|---|---|---|---|---|
| vb_settle_ns (row bias_settling) | 23.3 | 22.4 | 26.6 | 24.7 | at most 30 |
| vbc_settle_ns | 23.4 | 22.5 | 26.7 | 24.8 | |
| vb_toggle_ns (after 100 ns low) | 23.3 | 22.3 | 26.5 | 24.7 | |
| vb_powerup_ns (EN 2 us after IREF) | 23.2 | 22.3 | 26.4 | 24.7 | |
| hold_ns (filtered path closes) | 46.4 | 49.1 | 58.7 | 45.6 | above settling |
| fast_ns (fast path opens) | 72.9 | 67.3 | 90.8 | 72.7 | after hold_ns |
| vb_overshoot_pct | 0.35 | 0.11 | 0.42 | 0.36 | |
| vbf_step_mv (filter node after the hand-over) | -1.90 | -2.03 | -1.43 | -2.41 | within 1% of VB |
| qgate_pc | 0.84 | 0.81 | 0.88 | 0.86 | |
| vb_mv | 1004 | 1021 | 1035 | 985 | |
| vb_low_mv (EN low) | 0.014 | 0.012 | 0.024 | 0.008 | below 50 |
| vbc_free_mv (CPL_EN low) | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 50 |
| ibias_ua (VDD pin, IREF excluded) | 0.48 | 0.00 | 1.07 | 7.84 | small |
| itail_stage_ua (22 units, drain 0.7 V) | 2145 | 2160 | 2159 | 2127 | 2200 |

After the hand-over the filter node sits 1.4 to 2.4 mV (0.2%) below the diode, the channel
charge of the closing switches, and recovers with the filter's time constant of about 6 us.
That moves the frequency by about 0.7 MHz at tt for the first microseconds after EN, which a
locked loop tracks.

### 3.2 Buffer at the smallest input

The buffer bench drives each input through 200 ohm from a sine at 2.5 GHz around VDD - 0.2 V
(1.6 V at tt, 1.51 V at the slow corners), with 0.35 V peak differential at the pins. Each
output carries a sampler clock load (four nfet_01v8 gates W=2 L=0.15 and 20 fF a side). The
delay is read between differential zero crossings at the pins, rising and falling averaged.
The table below gives run build/buffer/final.

| figure | tt | ss_cold | ss_hot | ff_hot | target |
|---|---|---|---|---|---|
| vout_pk_mv | 481 | 548 | 495 | 423 | at least 400 at ss_hot |
| f3db_ghz | 7.0 | 6.3 | 5.9 | 8.0 | well above 2.5 |
| gain_2g5 | 1.63 | 1.92 | 1.61 | 1.43 | |
| cin_ff (per side, 2.5 GHz) | 19.5 | 20.1 | 18.9 | 19.1 | low |
| delay_ps | 23.1 | 25.0 | 26.9 | 20.7 | |
| ibuf_ma | 1.17 | 1.16 | 1.15 | 1.18 | 1.2 |
| vocm_v | 1.52 | 1.40 | 1.39 | 1.64 | above 1.2 |
| vout_low_v | 1.27 | 1.12 | 1.14 | 1.42 | |
| vgd_max_v | 0.49 | 0.55 | 0.54 | 0.44 | below vth_pair_v |
| vth_pair_v | 0.82 | 0.89 | 0.79 | 0.75 | |
| vds_tail_v / vdsat_tail_v | 0.61 / 0.28 | 0.47 / 0.22 | 0.49 / 0.34 | 0.74 / 0.33 | |

The pair stays in saturation while its gate-to-drain voltage (vgd_max_v) is below its
threshold, which includes the body effect at the operating point.

### 3.3 Buffer at larger inputs

The same bench was run at 0.52 V (the largest budgeted tank swing) and 0.95 V peak
differential, with the results below (run build/buffer/final_swing).

| input | figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 0.52 V | vout_pk_mv | 557 | 613 | 609 | 496 |
| 0.52 V | vgd_max_v | 0.63 | 0.68 | 0.69 | 0.57 |
| 0.52 V | delay_ps | 22.5 | 24.2 | 26.3 | 20.2 |
| 0.95 V | vout_pk_mv | 591 | 649 | 662 | 528 |
| 0.95 V | vgd_max_v | 0.88 | 0.94 | 0.95 | 0.82 |
| 0.95 V | delay_ps | 20.7 | 21.9 | 24.2 | 18.8 |

At 0.52 V the pair keeps about 0.1 V of margin at ss_hot. At 0.95 V the gate-to-drain voltage
passes the threshold at every corner, so the pair enters triode briefly at the input peaks.
The delay falls by 2.4 to 2.7 ps from 0.35 to 0.95 V input. A swing difference of a few
percent between the I and Q tanks therefore moves the delay by a small fraction of the
1.1 ps that one degree costs. The I and Q buffers see the same corner, so only their mismatch
and any swing difference reach the I/Q error.

### 3.4 Whole VCO

The qvco bench was run once at tt with this bias and buffer (run build/bias/qvco_run1). The
oscillator started and ran in quadrature (iq_phase_deg 90) at 2.77 GHz with 469 mV of tank
swing at VTUNE 0.9 V, a t90_ns of at most 27.4 over the three tuning points and a
power_mw of 16.2. The other blocks were the
working copies at the time of that run. At VTUNE 1.6 V that run showed 1054 mV of tank
swing, which is beyond the 0.95 V case of 3.3.

## 4 Benches

Both benches are plain decks and print "name = number" lines. Every bias figure comes from
the default run. The buffer bench takes `vin` (peak differential, default 0.35 V) and derives
the input common mode from `vdd`. The entries for the sign-off configuration are listed below.

```
[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name = "buffer"
deck = "benches/buffer.sp"
```

Neither bench needs a post command.

## 5 Not covered

Noise was not simulated. The filter was cut from about 2.4 to 0.5 kohm for settling, and its
effect on tail noise near the carrier and at twice the carrier was not checked in .noise.
No mismatch samples were run (the benches ran with samples 0), so the buffer delay mismatch
between I and Q is not yet known. The buffer input capacitance is a small-signal figure at
the operating point. The whole VCO was run at tt alone.
