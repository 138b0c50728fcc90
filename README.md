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
| `pshift`     | `netlist/pshift.spice`    | degenerated pair, MIM between sources, three direct-path units    |
| `qvco_core`  | `netlist/qvco_core.spice` | both stages and both shifters, drawn in `layout/qvco_core.tcl`    |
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

The results below come from the CI run of 2026-12-23 on a clean clone with an empty HOME
(`.ci/run`, 9 min 5 s on 8 cores). `signoff run signoff/iriquad.toml` simulated the
extracted core (`qvco_core`, drawn, extracted by Magic with its fingers joined) between the
schematics of the coils, bias and buffers, so every figure of a row that runs the qvco, psi,
tuning or tank bench is from the extracted core; signoff's own table still labels the netlist
"schematic" there. The shifter, bias and buffer benches simulate those blocks' schematics.
Each figure is the worst over the corners tt, ss_cold, ss_hot and ff_hot at the tuning points
of its row, with 30 fixed-seed mismatch samples for the two mismatch rows.

| Row                         | Limit            | Worst figure   | Where                 | Source    | Status  |
|-----------------------------|------------------|----------------|-----------------------|-----------|---------|
| quadrature_typical          | 88 to 92 deg     | 90.07 deg      | tt, VTUNE 0.9 V       | extracted | met     |
| quadrature_corners          | 88 to 92 deg     | 90.09 deg      | ss_cold, VTUNE 0.9 V  | extracted | met     |
| tuning_low                  | at most 2.45 GHz | 2.288 GHz      | ff_hot, VTUNE 0.2 V   | extracted | met     |
| tuning_high                 | at least 2.55 GHz| 2.602 GHz      | ss_hot, VTUNE 1.6 V   | extracted | met     |
| resonator_phase             | -20 to 20 deg    | -6.58 deg      | ss_hot, VTUNE 0.9 V   | extracted | met     |
| iq_phase_error              | -5 to 5 deg      | 0.80 deg       | tt, sample 8          | extracted | met     |
| iq_amplitude_imbalance      | -0.5 to 0.5 dB   | -0.21 dB       | tt, sample 30         | extracted | met     |
| tank_swing                  | at least 300 mV  | 383.9 mV       | ss_hot, VTUNE 0.2 V   | extracted | met     |
| startup_time                | at most 100 ns   | 28.8 ns        | ss_hot, VTUNE 0.2 V   | extracted | met     |
| supply_power                | at most 25 mW    | 19.0 mW        | tt, VTUNE 0.9 V       | extracted | met     |
| phase_noise                 | at most -102 dBc/Hz | none        |                       | model     | pending, model not built |
| model_agreement             | -1 to 1 deg      | none           |                       | model     | pending, model not built |

The stretch rows of tuning are met (2.288 GHz at most, 2.602 GHz at least), and the stretch
row of phase noise has no figure yet. The project's own rows, from the same run, are listed
below.

| Row                         | Limit            | Worst figure   | Where                        | Source    | Status  |
|-----------------------------|------------------|----------------|------------------------------|-----------|---------|
| var_vgs_max                 | at most 1.95 V   | 1.755 V        | ff_hot, VTUNE 0.2 V          | extracted | met     |
| var_vgs_max_cold            | at most 1.95 V   | 2.055 V        | ff_hot at -40 C, VTUNE 0.2 V | extracted | missed, pending |
| device_voltage              | at most 1.95 V   | 1.332 V        | ss_cold, VTUNE 1.6 V         | extracted | met     |
| device_voltage_cold         | at most 1.95 V   | 1.651 V        | ff_hot at -40 C, VTUNE 1.6 V | extracted | met     |
| frequency_drift             | -0.05 to 0.05 %  | 0.0019 %       | ss_hot, VTUNE 0.9 V          | extracted | met     |
| resonator_phase_low_tuning  | -20 to 20 deg    | 4.40 deg       | ff_hot, VTUNE 0.2 V          | extracted | met     |
| trim_range_low              | -20 to 0 deg     | -17.86 deg     | ss_hot, code 00              | extracted | met     |
| trim_range_high             | 0 to 20 deg      | -0.73 deg      | ss_hot, code 11              | extracted | missed, pending |
| shifter_phase               | 87 to 93 deg     | 111.8 deg      | ff_hot (96.8 at ss_hot)      | schematic | missed, pending |
| tuning_centre               | 0.6 to 1.2 V     | 0.802 V        | tt                           | extracted | met     |
| tuning_reach                | 0.2 to 1.6 V     | 0.756 to 0.863 V | every corner               | extracted | met     |
| quadrature_over_tuning      | at least 88 deg  | 89.79 deg      | ss_cold                      | extracted | met     |
| quadrature_over_tuning_high | at most 92 deg   | 90.10 deg      | ss_cold                      | extracted | met     |
| bias_settling               | at most 30 ns    | 20.3 ns        | ss_cold                      | schematic | met     |
| buffer_swing                | at least 400 mV  | 422.9 mV       | ff_hot                       | schematic | met     |
| tank_q                      | at least 5       | 6.04           | ss_hot, VTUNE 0.2 V          | extracted | met     |

`signoff run signoff/qvco_core.toml` in the same CI run passed DRC (KLayout and Magic), LVS,
the extraction and row `core_quadrature` at its three corners, and caught its planted layout
fault by LVS; its verdict is SIGNOFF PASS. The planted circuit fault of `signoff/iriquad.toml`
was caught by `quadrature_typical`. The drawn core measures 198.8 by 109.8 um, 21334 um2 by
signoff's area figure, within the 200 by 200 um of the plan.

![qvco_core layout](doc/plots/qvco_core_layout.png)

The plot above is drawn by `layout/plot.py` through KLayout (`make plots`). The plot below
shows the start-up envelopes of both tanks and the last 1.2 ns of the I and Q outputs at tt,
VTUNE 0.9 V, from the main job's record on the extracted core (`make plots`), where the
oscillator runs at 2.560 GHz with 945 mV of peak differential tank swing.

![qvco outputs at tt](doc/plots/qvco_outputs.png)

What is not met or not built stands in `signoff/pending`, which CI prints: the varactor gate
voltage at the cold crossing, the shifter phase on its bench, the trim range at ss_hot, the
Python model and its bench (phase noise, model agreement), the second circuit fault and the
datasheet. The tank swing does not include the varactors' gate-contact resistance, which the
kit's model leaves out; a scratch estimate puts the margin at ss_hot at 14% with it (design
notes, section 12). The block benches were run once at the crossings of the supply,
temperature and process ranges outside CI (design notes, section 14).

## 3 Set-up

The project needs ngspice 45, Magic and the SKY130 kit under `PDK_ROOT`, Python 3 with numpy,
scipy, matplotlib and pytest, and `signoff`, the sign-off command installed on this machine,
which runs KLayout and Netgen for the drawn core. The main job runs the whole IP at tt at the
three tuning points and draws its outputs into `build/qvco/qvco_outputs.png`.

```
make qvco
```

`make layout` draws the core with Magic into `build/gds/qvco_core.gds`, extracts it and joins
its parallel fingers into `build/extracted/joined/qvco_core.spice`, which the sign-off
simulates. The tests are run by the command below. It runs the unit tests, draws and extracts
the core, runs each sign-off configuration and prints the pending list.

```
make test && make layout && for c in signoff/iriquad.toml signoff/qvco_core.toml; do signoff run $c; done; cat signoff/pending
```

`.ci/run` installs the Python packages and runs the same sequence. Other targets are
`make bench BENCH=tank CORNER=ss_hot` for one bench at one corner, `make plots` for the
committed plots and `make noise` to regenerate the start-up noise sources after a change of
the tank's noise density.

## 4 Sign-off

`signoff` runs every bench at every corner and holds each figure to its limit. Its last line
gives the verdict, and only SIGNOFF PASS is signed off. `signoff/iriquad.toml` holds every row
of the specification and the project's own rows, and simulates the extracted core between the
schematics of the coils, bias and buffers. The limits of the specification are in
`signoff/iriquad.limits.toml`, an exact copy of the locked limits, which it includes.
`signoff/qvco_core.toml` judges the drawn core alone: DRC in KLayout and Magic, LVS, the
extraction and one row from a short bench of the core with its coils, bias and buffers. The
current verdict of `signoff/iriquad.toml` is SIGNOFF OPEN, because the rows and parts in
`signoff/pending` are not met or not built.

## 5 Documents

| Document                     | Contents                                                |
|------------------------------|---------------------------------------------------------|
| `doc/design_review.rst`      | findings against the plan and the run that covers each  |
| `doc/design_notes.rst`       | design failures met, with cause and fix                 |
| `doc/pshift_design.md`       | sizing runs of the phase shifter                        |
| `benches/crossings.toml`     | corners of the crossings, run outside CI                |
| `doc/bias_buffer_design.md`  | sizing runs of the bias and the output buffer           |
