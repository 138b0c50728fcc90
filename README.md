# iriquad: 2.5 GHz quadrature LC VCO in SKY130

iriquad is a quadrature LC VCO for the clock of a 5 Gb/s half-rate clock-and-data recovery in
an optical-link receiver. It runs from 1.71 to 1.89 V over -40 to 85 C and is delivered as
hard IP, with the coils outside the drawn core. Two NMOS cross-coupled LC stages are coupled
through capacitively degenerated phase shifters, each of which supplies about 90 degrees, so
both tanks run near zero resonator phase shift, where their effective Q is highest
("Analysis and Design of an Optimally Coupled 5-GHz Quadrature LC Oscillator", sections III
to V). The headline figure is phase noise at 1 MHz offset. The coils' centre tap is held by
a native follower from a filtered copy of the reference current, not from VDD, and each
shifter is driven through a capacitive divider with its gates on their own quiet bias, so the
shifters stay linear at the operating swing.

## 1 Block diagram

```
                         VTUNE to the varactors of both stages
  coil I ══ IP,IN ══ lc_stage I ───► pshift I→Q (straight) ───► QP,QN ══ lc_stage Q ══ coil Q
                         ▲                                                  │
                         └────────── pshift Q→I (crossed) ◄─────────────────┘
  IP,IN ──► cml_buf ──► OUT_IP, OUT_IN            QP,QN ──► cml_buf ──► OUT_QP, OUT_QN
  IREF, EN, CPL_EN ──► bias ──► VB (stage and buffer tails), VBC (shifter tails)
  IREF, TRIM1, TRIM0 ──► shifter_bias ──► VBG (shifter gates), TRIM1B, TRIM0B
  TRIM1, TRIM0, TRIM1B, TRIM0B ──► direct-path tail gates    qvco_core = both stages and shifters
  IREF, EN ──► ct_feed (native follower from VDD) ──► CT, both coil centre taps
```

Each block is one SPICE subcircuit in `netlist/`, listed below.

| Block        | File                    | Contents                                                         |
|--------------|-------------------------|------------------------------------------------------------------|
| `lc_stage`   | `netlist/lc_stage.spice`  | cross-coupled pair, tail, met4 tank route, varactors, MIM padding |
| `pshift`     | `netlist/pshift.spice`    | MIM input divider, degenerated pair, MIM between sources, three direct-path units with gate-switched tails |
| `qvco_core`  | `netlist/qvco_core.spice` | both stages and both shifters, drawn in `layout/qvco_core.tcl`    |
| `bias`       | `netlist/bias.spice`      | reference diode, 27 kHz gate-line filter, enable sequence, switches |
| `ct_feed`    | `netlist/ct_feed.spice`   | reference copy, 3.3 kHz filter, native follower, CT decoupling    |
| `shifter_bias` | `netlist/shifter_bias.spice` | replica gate bias VBG of the shifters, inverted trim bits  |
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

The results below come from the CI run (`.ci/run`, which runs `signoff run
signoff/iriquad.toml`) of commit 35197ca on a clean clone with an empty HOME on 2026-12-23,
25 min 56 s on 8 cores; the commits after it change documents only. The sign-off simulated the extracted
core (`qvco_core`, drawn, extracted by Magic with its fingers joined) between the schematics
of the coils, bias and buffers, so every figure of a row that runs the qvco, psi, tuning,
tank, toggle or model bench is from the extracted core; signoff's own table labels the
netlist "schematic" there. The shifter, bias and buffer benches simulate those blocks'
schematics. Phase noise and model agreement come from the Python model, whose phase noise is
an estimate from `.noise` and whole-oscillator sensitivities, because ngspice has no periodic
noise analysis. Each figure is the worst over the corners tt, ss_cold, ss_hot and ff_hot at
the tuning points of its row, with 30 fixed-seed mismatch samples for the two mismatch rows.

| Row                         | Limit               | Worst figure    | Where                        | Source    | Status  |
|-----------------------------|---------------------|-----------------|------------------------------|-----------|---------|
| quadrature_typical          | 88 to 92 deg        | 90.07 deg       | tt, VTUNE 0.9 V              | extracted | met     |
| quadrature_corners          | 88 to 92 deg        | 90.11 deg       | ss_cold, VTUNE 0.9 V         | extracted | met     |
| tuning_low                  | at most 2.45 GHz    | 2.294 GHz       | ff_hot, VTUNE 0.2 V          | extracted | met     |
| tuning_high                 | at least 2.55 GHz   | 2.609 GHz       | ss_hot, VTUNE 1.6 V          | extracted | met     |
| resonator_phase             | -20 to 20 deg       | -2.76 deg       | ss_cold, VTUNE 0.9 V         | extracted | met     |
| iq_phase_error              | -5 to 5 deg         | 0.77 deg        | tt, sample 18                | extracted | met     |
| iq_amplitude_imbalance      | -0.5 to 0.5 dB      | -0.24 dB        | tt, sample 20                | extracted | met     |
| tank_swing                  | at least 300 mV     | 381.6 mV        | ss_hot, VTUNE 0.2 V          | extracted | met     |
| startup_time                | at most 100 ns      | 36.3 ns         | ss_hot, VTUNE 0.2 V          | extracted | met     |
| phase_noise                 | at most -102 dBc/Hz | -114.1 dBc/Hz   | tt, 1 MHz offset             | model     | met     |
| supply_power                | at most 25 mW       | 19.48 mW        | tt, VTUNE 0.9 V              | extracted | met     |
| model_agreement             | -1 to 1 deg         | -0.69 deg       | tt, 0.5% more C on tank I    | model     | met     |

The stretch rows are met: tuning 2.294 GHz at most and 2.609 GHz at least, and phase noise
-114.1 dBc/Hz against -108. The phase noise counts every path: the white part near the
carrier (Leeson, -122.8 dBc/Hz at 1 MHz) and the low-frequency part that the tail currents
and the centre tap turn into frequency (-114.7 dBc/Hz). The largest low-frequency sources are
the direct-path tails of the two shifters (-119.2 dBc/Hz each) and the filtered gate line
(-121.8). Before the quiet bias the low-frequency part was -99.5 dBc/Hz, which missed the
limit (design notes, section 18). The model's figures at the other corners are in section
2.3 of the datasheet. A 1% sine at 1 MHz on IREF gives 17.19 kHz of FM deviation in a 2.2 us
transient, against 17.27 kHz from the model's sensitivity (`make fm-check` at tt, -0.04 dB).
The supply pushing at tt is -449 MHz/V from 1.80 to 1.89 V and -383 MHz/V from 1.71 to
1.80 V (model bench), and no row holds it.

The model agreement compares the I/Q phase error at the tanks with 0.5% more capacitance on
one tank: -4.29 degrees from the model against -3.60 and +3.71 degrees from the transistors,
with the capacitor on tank I and on tank Q. The project's own rows, from the same run, are
listed below.

| Row                         | Limit            | Worst figure   | Where                        | Source    | Status  |
|-----------------------------|------------------|----------------|------------------------------|-----------|---------|
| var_vgs_max                 | at most 1.95 V   | 1.735 V        | ff_hot, VTUNE 0.2 V          | extracted | met     |
| var_vgs_max_cold            | at most 1.95 V   | 2.027 V        | ff_hot at -40 C, VTUNE 0.2 V | extracted | missed, pending |
| device_voltage              | at most 1.95 V   | 1.326 V        | ss_cold, VTUNE 1.6 V         | extracted | met     |
| device_voltage_cold         | at most 1.95 V   | 1.606 V        | ff_hot at -40 C, VTUNE 1.6 V | extracted | met     |
| frequency_drift             | -0.05 to 0.05 %  | 0.0023 %       | ff_hot, VTUNE 0.9 V          | extracted | met     |
| resonator_phase_low_tuning  | -20 to 20 deg    | 2.73 deg       | ff_hot, VTUNE 0.2 V          | extracted | met     |
| trim_range_low              | -20 to 0 deg     | -8.05 deg      | ff_hot, code 00              | extracted | met     |
| trim_range_high             | 0 to 20 deg      | 2.17 deg       | ss_cold, code 11             | extracted | met     |
| shifter_phase               | 87 to 93 deg     | 78.0 deg       | tt, in the oscillator        | extracted | missed, pending |
| tuning_centre               | 0.6 to 1.2 V     | 0.782 V        | tt                           | extracted | met     |
| tuning_reach                | 0.2 to 1.6 V     | 0.737 to 0.845 V | every corner               | extracted | met     |
| quadrature_over_tuning      | at least 88 deg  | 89.86 deg      | over VTUNE 0.2 to 1.6 V      | extracted | met     |
| quadrature_over_tuning_high | at most 92 deg   | 90.12 deg      | over VTUNE 0.2 to 1.6 V      | extracted | met     |
| startup_after_toggle        | at most 100 ns   | 25.7 ns        | tt, EN low for 100 ns        | extracted | met     |
| bias_settling               | at most 30 ns    | 26.6 ns        | ss_hot                       | schematic | met     |
| buffer_swing                | at least 400 mV  | 422.6 mV       | ff_hot                       | schematic | met     |
| tank_q                      | at least 5       | 6.04           | ss_hot, VTUNE 0.2 V          | extracted | met     |

Row `shifter_phase` is the coupling phase in the oscillator, the first harmonic of the
shifters' current against the tank voltage from the model bench's replay at tt. The shifter
bench's figure at 0.45 V stays the shifter's own characteristic, from `make bench
BENCH=shifter`; no row runs that bench now. The qvco
bench also prints, unjudged, each shifter pair's peak current over its tail (0.99 to 1.30 for
the main pairs at VTUNE 0.9 V) and the least Vds - Vdsat of every tail group (design notes,
section 19).

Both planted circuit faults are caught: the Q-to-I shifter wired straight by
`quadrature_typical`, and the Q-to-I shifter's trim bits swapped by `model_agreement`.
`signoff run signoff/qvco_core.toml` passes DRC (KLayout and Magic), LVS, the extraction and
row `core_quadrature` at its three corners, and catches its planted layout fault by LVS. The
drawn core measures 231.4 by 115.8 um, 26798 um2 by signoff's area figure. The bias block's
filter capacitor is about 4000 um2 of MOS gate (ten devices of 20 by 20 um). The bias is not
drawn yet.

![qvco_core layout](doc/plots/qvco_core_layout.png)

The datasheet (`doc/datasheet.rst`) gives the characteristics over corners and mismatch, the
curves (tuning, phase noise, mismatch, start-up), the trim codes and what is not verified. The
plot below shows the start-up envelopes of both tanks and the last 1.2 ns of the I and Q
outputs at tt, VTUNE 0.9 V, on the extracted core (`make plots`).

![qvco outputs at tt](doc/plots/qvco_outputs.png)

What is not met stands in `signoff/pending`, which CI prints: the varactor gate voltage at the
cold crossing, with three recorded attempts in the design notes, and the shifter phase in the
oscillator, for which the drawn shifters were not resized (three attempts on the shifter
bench are recorded). The oscillator has no logic: EN, CPL_EN, TRIM1 and TRIM0 are static
inputs driven by the user's logic, and nothing in the IP is clocked or stored, so there is no
logic testbench, Verilog model or synthesis flow. The bias block's enable sequence is two RC
delays and inverters, simulated on transistors with its gate-line load. Each level of each
pin is simulated on transistors. IREF must be present at least 2 us before EN rises, so that
the bias block's gate-line filter is charged.

## 3 Set-up

The project needs ngspice 45, Magic and the SKY130 kit under `PDK_ROOT`, Python 3 with numpy,
scipy, matplotlib and pytest, and `signoff`, the sign-off command installed on this machine,
which runs KLayout and Netgen for the drawn core. The main job draws and extracts the core,
runs the whole IP on it at tt at the three tuning points and draws its outputs into
`build/qvco/qvco_outputs.png`.

```
make qvco
```

`make layout` draws the core with Magic into `build/gds/qvco_core.gds`, extracts it and joins
its parallel fingers into `build/extracted/joined/qvco_core.spice`, which the sign-off
simulates, and every target that simulates builds it first. The tests are run by the
command below. It runs the unit tests and the main job, runs each sign-off configuration and
prints the pending list.

```
make test && make qvco && for c in signoff/iriquad.toml signoff/qvco_core.toml; do signoff run $c; done; cat signoff/pending
```

`.ci/run` installs the Python packages and runs the same sequence. Other targets are
`make bench BENCH=tank CORNER=ss_hot` for one bench at one corner, `make model` for the model
bench at tt (block runs, the low-frequency runs, the model and its check against the
transistors, about three minutes on four cores), `make fm-check` for the check of the
model's low-frequency path against a 1 MHz ripple on IREF (a 2.2 us transient, about ten
minutes),
`make plots` for the committed plots (about 15 minutes on 8 cores), `make characteristics`
to regenerate the datasheet's table from the last `signoff run`, and `make noise` to
regenerate the start-up noise sources (`benches/noise_pwl.spice` and
`benches/noise_pwl_restart.spice`) after a change of the tank's noise density.

## 4 Sign-off

`signoff` runs every bench at every corner and holds each figure to its limit. Its last line
gives the verdict, and only SIGNOFF PASS is signed off. `signoff/iriquad.toml` holds every row
of the specification and the project's own rows, and simulates the extracted core between the
schematics of the coils, bias and buffers. The limits of the specification are in
`signoff/iriquad.limits.toml`, an exact copy of the locked limits, which it includes.
`signoff/qvco_core.toml` judges the drawn core alone: DRC in KLayout and Magic, LVS, the
extraction and one row from a short bench of the core with its coils, bias and buffers.
The model is a command bench of `signoff/iriquad.toml` (`iriquad/blocks.py` with
`iriquad/lowfreq.py`), which runs its block decks and its whole-oscillator steps through the
corner's models and netlist and prints the phase noise with its parts and the agreement. The
FM check (`iriquad/fmcheck.py`, bench `fm`) has no row and runs only from `make fm-check`.
The shifter bench has no row any more, so the sign-off does not run it; its figures at 0.45 V
come from `make bench BENCH=shifter`. In the CI run of commit 35197ca the last two sign-off
lines were:

```
SIGNOFF OPEN iriquad (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS qvco_core: 6 passed; not applicable: lef, rebuilt, goals
```

`signoff/iriquad.toml` is therefore open, not signed off, because of the two rows in
`signoff/pending`; only SIGNOFF PASS is signed off. That run had a copy of the shared
documents beside the clone, so the lock check compared the locked limits and passed; in a
clone with nothing beside it the check is not applicable.

## 5 Documents

| Document                     | Contents                                                |
|------------------------------|---------------------------------------------------------|
| `doc/datasheet.rst`          | datasheet: pins, conditions, characteristics, curves, modes, open items |
| `doc/characteristics.rst`    | characteristics table, generated by `make characteristics` |
| `doc/modes.rst`              | resonator phase at each trim code, included by the datasheet |
| `doc/design_review.rst`      | findings against the plan and the run that covers each  |
| `doc/design_notes.rst`       | design failures met, with cause and fix                 |
| `doc/pshift_design.md`       | sizing runs of the phase shifter                        |
| `benches/crossings.toml`     | corners of the crossings, run outside CI                |
| `doc/bias_buffer_design.md`  | sizing runs of the bias and the output buffer           |
