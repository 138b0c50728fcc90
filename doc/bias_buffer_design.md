# Bias and CML buffer design notes

## 1 Bias

The bias block mirrors the 100 uA reference into every tail of the IP. IREF feeds one
diode-connected mirror unit (nfet_01v8 W=3 L=0.5), and its gate voltage reaches the VB line
through a small res_high_po filter. VB drives the stage and buffer tails directly, and VBC
drives the shifter tails through a transmission gate. There is no loop, so the line settles
as a plain RC charged by IREF. The diode transconductance and the filter resistance set the
time constant against the whole tail gate load. The inverters draw no static current.

EN low shunts IREF to VSS at the diode and pulls VB to VSS. The shunt at the diode matters
because the 100 uA would otherwise flow through the filter into the VB pull-down. CPL_EN low
opens the transmission gate and clamps VBC to VSS while VB stays up (free-running mode). The
PMOS half of the gate has its n-well tied to VB to remove its body effect, and that well must
be drawn apart from the VDD well.

The first cut had the pull-down on VB alone and an NMOS pass device, with a filter of about
2.4 kohm. On the same bench (run build/bias/first_cut) it held VB at 38 to 57 mV with EN low
(57 mV at ss_hot), left VBC 86 mV under VB at ss_cold and 19 mV under at ss_hot, and VBC took
about 70 ns to settle at both slow corners.

The devices are listed below.

| device | size | role |
|---|---|---|
| XM1 | nfet W=3 L=0.5, 1 finger | reference diode, one mirror unit |
| XRF | res_high_po W=1.41 L=1 (about 0.5 kohm) | gate line filter |
| XP1, XN1 / XP2, XN2 | pfet W=1, nfet W=0.5, L=0.15 | EN and CPL_EN inverters |
| XM2 | nfet W=2 L=0.15 | IREF shunt at the diode, EN low |
| XM3 | nfet W=2 L=0.15 | VB pull-down, EN low |
| XM4 | nfet W=4 nf=2 L=0.15 | VB to VBC pass, NMOS half |
| XM5 | pfet W=16 nf=4 L=0.15, body on VB | VB to VBC pass, PMOS half |
| XM6 | nfet W=1 L=0.15 | VBC clamp, CPL_EN low |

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

The bias bench drives the enable pins as the fixture does (100 ps edge at 5 ns through
1 kohm) and loads VB with both stage tails and both buffer tails, and VBC with 2 x 22
shifter units, every drain at 0.7 V. Settling is the last crossing of 99% of the value at
100 ns. The gate charge is the integral of the current through the VB and VBC pins from the
EN edge to VB settled, which is the charge into the tail gates. The block's own 40 fF of wire
adds about 40 fC to it. The table below gives run build/bias/final.

| figure | tt | ss_cold | ss_hot | ff_hot | target |
|---|---|---|---|---|---|
| vb_settle_ns | 14.5 | 17.1 | 16.1 | 14.9 | at most 30 |
| vbc_settle_ns | 14.9 | 19.0 | 16.5 | 15.1 | |
| qgate_pc | 0.66 | 0.64 | 0.69 | 0.68 | at most 0.8 |
| vb_mv | 1004 | 1021 | 1035 | 985 | |
| vbc_track_mv | below 0.01 | below 0.01 | below 0.01 | below 0.01 | a few mV |
| vb_off_mv, vbc_off_mv (EN low) | 12.3 | 10.7 | 18.5 | 13.0 | below 50 |
| vbc_free_mv (CPL_EN low) | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 50 |
| ibias_ua (VDD pin, IREF excluded) | 0.0006 | 0.000004 | 0.002 | 0.09 | small |
| itail_stage_ua (13 units, drain 0.7 V) | 1279 | 1293 | 1284 | 1269 | 1300 |

VB showed no overshoot at any corner.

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
