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

The core's schematic netlists carry no layout capacitance and oscillate about 14% above the
extracted core (2.97 GHz at tt, design notes section 20.4, against 2.606 GHz at VTUNE 0.9 V,
datasheet section 4.1), so the IP is simulated with the extracted core (`make layout`).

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

The results below come from `signoff run signoff/iriquad.toml -j 7` of commit 432861e on
2026-12-24 (23 min 26 s, 8 cores), in a working checkout with the shared documents beside it;
the commits after it change documents, tests and the pending list only, and the clean-clone CI
run is listed in section 4. The sign-off simulated the extracted core (`qvco_core`, drawn,
extracted by Magic with its fingers joined) between the schematics of the coils, bias,
centre-tap feed, shifter bias and buffers, so every figure of a row that runs the qvco, psi,
tuning, tank, toggle or model bench is from the extracted core; signoff's own table labels the
netlist "schematic" there. The bias and buffer benches simulate those blocks' schematics. Phase
noise, model agreement and the model's own figures come from the Python model, whose phase
noise is an estimate from `.noise` and whole-oscillator sensitivities, because ngspice has no
periodic noise analysis. Each figure is the worst over the corners tt, ss_cold, ss_hot and
ff_hot at the tuning points of its row, with 30 fixed-seed mismatch samples for the two
mismatch rows.

| Row                         | Limit               | Worst figure    | Where                        | Source    | Status  |
|-----------------------------|---------------------|-----------------|------------------------------|-----------|---------|
| quadrature_typical          | 88 to 92 deg        | 90.05 deg       | tt, VTUNE 0.9 V              | extracted | met     |
| quadrature_corners          | 88 to 92 deg        | 90.06 deg       | ss_hot, VTUNE 0.9 V          | extracted | met     |
| tuning_low                  | at most 2.45 GHz    | 2.295 GHz       | ff_hot, VTUNE 0.2 V          | extracted | met     |
| tuning_high                 | at least 2.55 GHz   | 2.593 GHz       | ss_hot, VTUNE 1.6 V          | extracted | met     |
| resonator_phase             | -20 to 20 deg       | 4.88 deg        | ff_hot, VTUNE 0.9 V          | extracted | met     |
| iq_phase_error              | -5 to 5 deg         | 0.49 deg        | tt, sample 5                 | extracted | met     |
| iq_amplitude_imbalance      | -0.5 to 0.5 dB      | -0.22 dB        | tt, sample 3                 | extracted | met     |
| tank_swing                  | at least 300 mV     | 351.7 mV        | ss_hot, VTUNE 0.2 V          | extracted | met     |
| startup_time                | at most 100 ns      | 39.5 ns         | ss_hot, VTUNE 0.2 V          | extracted | met     |
| phase_noise                 | at most -102 dBc/Hz | -114.6 dBc/Hz   | tt, 1 MHz offset             | model     | met     |
| supply_power                | at most 25 mW       | 20.62 mW        | tt, VTUNE 0.9 V              | extracted | met     |
| model_agreement             | -1 to 1 deg         | -0.25 deg       | tt, 0.5% more C on tank Q    | model     | met     |

The tuning stretch is missed at its high end (2.593 GHz at ss_hot, VTUNE 1.6 V, against 2.60;
it was met at 2.609 GHz before the divider drive), and the phase-noise stretch is met (-114.6
against -108 dBc/Hz). Stretch rows gate nothing. The phase noise counts every path: the white
part near the carrier (Leeson, -121.4 dBc/Hz at 1 MHz) and the low-frequency part that the
tails, the gate lines, the centre tap and the pairs' own flicker turn into frequency (-115.7
dBc/Hz). The largest low-frequency sources at 1 MHz are VBG (-121.4 dBc/Hz), the two stage
tails (-122.4 each), the gate line (-126.2), the two shifters' direct tails (-126.9 each) and
the centre tap's own feed (-127.8); the pairs' flicker gives -136.8 (stage pairs) and less than
-150 (shifter pairs). The supply pushing at tt is -68 MHz/V from 1.80 to 1.89 V and -78 MHz/V
from 1.71 to 1.80 V (row `supply_pushing`).

The model agreement compares the I/Q phase error at the tanks with 0.5% more capacitance on
one tank: -4.31 and +4.31 degrees from the model against -4.45 and +4.56 degrees from the
transistors, with the capacitor on tank I and on tank Q. The project's own rows, from the same
run, are listed below.

| Row                         | Limit            | Worst figure   | Where                        | Source    | Status  |
|-----------------------------|------------------|----------------|------------------------------|-----------|---------|
| var_vgs_max                 | at most 1.95 V   | 1.538 V        | ss_cold, VTUNE 0.2 V         | extracted | met     |
| var_vgs_max_cold            | at most 1.95 V   | 1.568 V        | ff_hot at -40 C, VTUNE 0.2 V | extracted | met     |
| device_voltage              | at most 1.95 V   | 1.216 V        | ss_cold, VTUNE 1.6 V         | extracted | met     |
| device_voltage_cold         | at most 1.95 V   | 1.529 V        | ff_hot at -40 C, VTUNE 1.6 V | extracted | met     |
| frequency_drift             | -0.05 to 0.05 %  | 0.0173 %       | ss_cold, VTUNE 0.9 V         | extracted | met     |
| resonator_phase_low_tuning  | -20 to 20 deg    | 4.68 deg       | ff_hot, VTUNE 0.2 V          | extracted | met     |
| trim_range_low              | -20 to 0 deg     | -6.24 deg      | ff_hot, code 00              | extracted | met     |
| trim_range_high             | 0 to 20 deg      | 4.49 deg       | ss_hot, code 11              | extracted | met     |
| shifter_phase               | 87 to 93 deg     | 90.61 deg      | tt, in the oscillator        | extracted | met     |
| supply_pushing              | -150 to 150 MHz/V | -78.2 MHz/V   | tt, 1.71 V against 1.80 V    | extracted | met     |
| tail_headroom               | at least 0 V     | 0.148 V        | ff_hot, VTUNE 1.6 V          | extracted | met     |
| tuning_centre               | 0.6 to 1.2 V     | 0.726 V        | tt                           | extracted | met     |
| tuning_reach                | 0.2 to 1.6 V     | 0.649 to 0.963 V | every corner               | extracted | met     |
| quadrature_over_tuning      | at least 88 deg  | 90.00 deg      | over VTUNE 0.2 to 1.6 V      | extracted | met     |
| quadrature_over_tuning_high | at most 92 deg   | 90.21 deg      | over VTUNE 0.2 to 1.6 V      | extracted | met     |
| startup_after_toggle        | at most 100 ns   | 26.5 ns        | ss_cold, EN low for 100 ns   | extracted | met     |
| bias_settling               | at most 30 ns    | 28.6 ns        | ss_hot                       | schematic | met     |
| buffer_swing                | at least 400 mV  | 422.6 mV       | ff_hot                       | schematic | met     |
| tank_q                      | at least 5       | 6.04           | ss_hot, VTUNE 0.2 V          | extracted | met     |

Row `shifter_phase` is the coupling phase in the oscillator, the first harmonic of the
shifters' current against the tank voltage from the model bench's replay at tt, mid code. The
qvco bench also prints, unjudged, each shifter pair's peak current over its tail (0.57 for the
main pairs at tt, VTUNE 0.9 V, up to 0.89 at ss_cold, VTUNE 1.6 V) and the least Vds - Vdsat of
each tail group, whose minimum row `tail_headroom` holds. Row `frequency_drift` compares the
frequency over the second half of the 150 to 200 ns window of the qvco bench with that over its
first half; it shows that the record has settled, not the drift from enable.

The centre tap is held by `ct_feed`, a native follower whose gate is a copy of IREF in a
res_high_po filtered at 3.3 kHz: 1.31 V at tt, 1.38 V at ss_cold, 1.39 V at ss_hot and 1.25 V
at ff_hot (`ct_feed` bench, schematic), and about 1.2 V at the cold crossing, which is what
brings the varactors inside 1.95 V there. Each shifter's pairs are driven through a MIM divider
of about one half, with their gates on VBG from `shifter_bias`, and the direct units' trim
switches sit on their tails' gates (pshift design note, section 1; design notes, section 20).

Both planted circuit faults are caught: the Q-to-I shifter wired straight by
`quadrature_typical`, and the Q-to-I shifter's trim bits swapped by `model_agreement`.
`signoff run signoff/qvco_core.toml` passes DRC (KLayout and Magic), LVS, the extraction and
row `core_quadrature` at its three corners, and catches its planted layout fault by LVS. The
drawn core measures 226.8 by 115.8 um, 26266 um2 by signoff's area figure. The bias, the
centre-tap feed and the shifter bias are not drawn yet; the feed's filter and follower are
about 1300 um2 of MOS gate, 4.8 Mohm of 0.35 um poly and 2000 um of native device.

![qvco_core layout](doc/plots/qvco_core_layout.png)

The datasheet (`doc/datasheet.rst`) gives the characteristics over corners and mismatch, the
curves (tuning, phase noise, mismatch, start-up), the trim codes and what is not verified. The
plot below shows the start-up envelopes of both tanks and the last 1.2 ns of the I and Q
outputs at tt, VTUNE 0.9 V, on the extracted core (`make plots`).

![qvco outputs at tt](doc/plots/qvco_outputs.png)

No row is pending: `signoff/pending` is empty. The oscillator has no logic: EN, CPL_EN, TRIM1
and TRIM0 are static inputs driven by the user's logic, and nothing in the IP is clocked or
stored, so there is no logic testbench, Verilog model or synthesis flow. The bias block's and
the centre-tap feed's enable sequences are RC delays and inverters, simulated on transistors
with their loads. Each level of each pin is simulated on transistors. IREF must be present at
least 2 us before EN rises, so that the filters of the gate line and of the centre-tap feed are
charged.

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
come from `make bench BENCH=shifter`, and the centre-tap feed's bench (`ct_feed`: level, enable
step, supply rejection) from `make bench BENCH=ct_feed`. In the CI run (`.ci/run` with CI=true
and an empty HOME) of commit d281829 on a clean clone with a copy of the shared documents
beside it, on 2026-12-24, the last two sign-off lines were:

```
SIGNOFF PASS iriquad: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS qvco_core: 6 passed; not applicable: lef, rebuilt, goals
```

Both configurations are signed off and `signoff/pending` is empty. That run took 38 min 3 s
on 8 cores, while another simulation (the trim-code runs of the datasheet) held two of the
cores for its first 24 minutes; the sign-off of `signoff/iriquad.toml` alone took 23 min 26 s
with the machine to itself (`signoff run signoff/iriquad.toml -j 7` of commit 432861e). The
lock check compared the locked limits and passed; in a clone with nothing beside it the
check is not applicable.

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
