# iriquad: 2.5 GHz quadrature LC VCO in SKY130

iriquad is a quadrature LC VCO for the clock of a 5 Gb/s half-rate clock-and-data recovery in
an optical-link receiver. It runs from 1.71 to 1.89 V over -40 to 85 C and is delivered as
hard IP, with the coils outside the drawn core. Two NMOS cross-coupled LC stages are coupled
through capacitively degenerated phase shifters, each of which supplies about 90 degrees, so
both tanks run near zero resonator phase shift, where their effective Q is highest
("Analysis and Design of an Optimally Coupled 5-GHz Quadrature LC Oscillator", sections III
to V). The headline figure is phase noise at 1 MHz offset.

## 1 Block diagram

```
                         VTUNE to the varactors of both stages
  coil I ══ IP,IN ══ lc_stage I ───► pshift I→Q (straight) ───► QP,QN ══ lc_stage Q ══ coil Q
                         ▲                                                  │
                         └────────── pshift Q→I (crossed) ◄─────────────────┘
  IP,IN ──► cml_buf ──► OUT_IP, OUT_IN            QP,QN ──► cml_buf ──► OUT_QP, OUT_QN
  IREF, EN, CPL_EN ──► bias ──► VB (stage and buffer tails), VBC (shifter tails)
  TRIM1, TRIM0 ──► direct paths of both shifters          qvco_core = both stages and shifters
  VDD ──► one shared resistor ──► CT, both coil centre taps
```

Each block is one SPICE subcircuit in `netlist/`, listed below.

| Block        | File                    | Contents                                                         |
|--------------|-------------------------|------------------------------------------------------------------|
| `lc_stage`   | `netlist/lc_stage.spice`  | cross-coupled pair, tail, met4 tank route, varactors, MIM padding |
| `pshift`     | `netlist/pshift.spice`    | degenerated pair, MIM between sources, trimmed direct-path pair   |
| `qvco_core`  | `netlist/qvco_core.spice` | both stages and both shifters (the cell to be drawn)              |
| `bias`       | `netlist/bias.spice`      | reference diode, VB filter, enable and coupling switches          |
| `cml_buf`    | `netlist/cml_buf.spice`   | resistor-loaded pair into the sampler clock load                  |
| `coil`       | `netlist/coil.spice`      | lumped 2 x 1.5 nH model with kit met5 loss, not drawn             |
| `iriquad`    | `netlist/iriquad.spice`   | top level                                                         |

The ports of the top level are listed below.

| Port              | Direction | Function                                                        |
|-------------------|-----------|-----------------------------------------------------------------|
| VDD, VSS          | supply    | 1.71 to 1.89 V                                                  |
| VTUNE             | input     | tuning voltage, 0.2 to 1.6 V, from the loop filter              |
| IREF              | input     | 100 uA reference current into the bias diode                    |
| EN                | input     | high enables the oscillator, low turns every tail off           |
| CPL_EN            | input     | low turns the shifter tails off (free-running test mode)        |
| TRIM1, TRIM0      | input     | direct-path trim of both shifters, mid code 10                  |
| OUT_IP, OUT_IN    | output    | I clock, differential, into the half-rate sampler               |
| OUT_QP, OUT_QN    | output    | Q clock, lagging I by 90 degrees                                |

## 2 Results

The results below come from the CI run of 2026-12-23 on a clean clone (`.ci/run`, whose
whole sign-off is `signoff run signoff/iriquad.toml`), on the schematic (transistors, no layout drawn yet). Each figure is the worst
over the corners tt, ss_cold, ss_hot and ff_hot at the tuning points of its row, with 30
fixed-seed mismatch samples for the two mismatch rows.

| Row                         | Limit           | Worst figure   | Where              | Source    | Status  |
|-----------------------------|-----------------|----------------|--------------------|-----------|---------|
| quadrature_typical          | 88 to 92 deg    | 90.0 deg       | tt, VTUNE 0.9 V    | schematic | met     |
| quadrature_corners          | 88 to 92 deg    | 90.0 deg       | every corner       | schematic | met     |
| tuning_low                  | at most 2.45 GHz| 2.327 GHz      | ff_hot, VTUNE 0.2 V| schematic | met     |
| tuning_high                 | at least 2.55 GHz| 2.679 GHz     | ss_hot, VTUNE 1.6 V| schematic | met     |
| resonator_phase             | -20 to 20 deg   | -7.4 deg       | ss_hot, VTUNE 0.9 V| schematic | met     |
| iq_phase_error              | -5 to 5 deg     | -0.84 deg      | tt, sample 20      | schematic | met     |
| iq_amplitude_imbalance      | -0.5 to 0.5 dB  | 0.21 dB        | tt, sample 8       | schematic | met     |
| tank_swing                  | at least 300 mV | 305.9 mV       | ss_hot, VTUNE 0.2 V| schematic | met     |
| startup_time                | at most 100 ns  | 32.5 ns        | ss_hot, VTUNE 0.2 V| schematic | met     |
| supply_power                | at most 25 mW   | 18.8 mW        | tt, VTUNE 0.9 V    | schematic | met     |
| phase_noise                 | at most -102 dBc/Hz | none       |                    | model     | pending, model not built |
| model_agreement             | -1 to 1 deg     | none           |                    | model     | pending, model not built |

The project's own rows, from the same run, are listed below.

| Row                         | Limit           | Worst figure   | Where                        | Status  |
|-----------------------------|-----------------|----------------|------------------------------|---------|
| var_vgs_max                 | at most 1.95 V  | 1.689 V        | ff_hot, VTUNE 0.2 V          | met     |
| var_vgs_max_cold            | at most 1.95 V  | 2.032 V        | ff_hot at -40 C, VTUNE 0.2 V | missed, pending |
| frequency_drift             | -0.05 to 0.05 % | 0.0017 %       | ss_hot, VTUNE 0.9 V          | met     |
| resonator_phase_low_tuning  | -20 to 20 deg   | -5.5 deg       | ss_hot, VTUNE 0.2 V          | met     |
| shifter_phase               | 87 to 93 deg    | 79.4 deg       | ss_hot                       | missed, pending |
| bias_settling               | at most 30 ns   | 20.3 ns        | ss_cold                      | met     |
| buffer_swing                | at least 400 mV | 422.9 mV       | ff_hot                       | met     |
| tank_q                      | at least 5      | 5.19           | ss_hot, VTUNE 0.2 V          | met     |

The stretch rows of tuning are met on the schematic (2.327 GHz at most, 2.679 GHz at least),
and the stretch row of phase noise has no figure yet. At tt and VTUNE 0.9 V the oscillator
runs at 2.664 GHz with 897 mV of peak differential tank swing. The swing is well above the
400 to 480 mV of the budget at tt, because the tail is sized for 300 mV at ss_hot (see
`doc/design_notes.rst`). The plot below shows the start-up envelopes of both tanks and the
last 1.2 ns of the I and Q outputs at tt, VTUNE 0.9 V. It is drawn by `make plots` from the
main job's record.

![qvco outputs at tt](doc/plots/qvco_outputs.png)

What is not met or not done yet stands in `signoff/pending`, which CI prints: the varactor
gate voltage at the cold crossing, the shifter phase at the slow corners, the Python model and its
bench (phase noise, model agreement), the drawn core with its extracted runs, the second and
third planted faults, the block benches at the crossings, and the datasheet.

## 3 Set-up

The project needs ngspice 45 and the SKY130 kit under `PDK_ROOT`, Python 3 with numpy,
scipy, matplotlib and pytest, and `signoff`, the sign-off command installed on this machine.
The main job runs the whole IP at tt at the three tuning points and draws its outputs into
`build/qvco/qvco_outputs.png`.

```
make qvco
```

The tests are run by the command below. It runs the unit tests of the measurement code, the
whole sign-off, and prints the pending list.

```
make test && signoff run signoff/iriquad.toml; cat signoff/pending
```

`.ci/run` installs the Python packages and runs the same sequence. Other targets are
`make bench BENCH=tank CORNER=ss_hot` for one bench at one corner and `make noise` to
regenerate the start-up noise sources after a change of the tank's noise density.

The core's layout is drawn by Magic from the kit's device generators. `make layout` writes
`build/gds/qvco_core.gds`, and the LC stage and the shifter alone with their ports labelled.
Its DRC, LVS and extraction run under `signoff run signoff/qvco_core.toml -j 3`.

## 4 Sign-off

`signoff` runs every bench at every corner and holds each figure to its limit. Its last line
gives the verdict, and only SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN,
because the rows and parts in `signoff/pending` are not met or not built. The limits of the
specification are in `signoff/iriquad.limits.toml`, an exact copy of the locked limits, which
`signoff/iriquad.toml` includes next to the project's own rows and the planted fault.

## 5 Documents

| Document                     | Contents                                                |
|------------------------------|---------------------------------------------------------|
| `doc/design_review.rst`      | findings against the plan and the run that covers each  |
| `doc/design_notes.rst`       | design failures met, with cause and fix                 |
| `doc/pshift_design.md`       | sizing runs of the phase shifter                        |
| `doc/bias_buffer_design.md`  | sizing runs of the bias and the output buffer           |
