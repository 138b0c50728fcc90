.. ----------------------------------------------------------------------
.. design_review.rst   Findings against the plan and their coverage
.. ----------------------------------------------------------------------

=======================
iriquad design review
=======================

1 Scope
=======

The plan was checked by hand calculation for faults that could be shown with a
concrete failing case. Each finding below gives that case, its severity, the
fix taken into the plan and the test or run that covers it. Runs named
``signoff run`` are the whole sign-off of ``signoff/iriquad.toml`` on the
schematic. No limit of the specification was eased by any fix.

2 First review of the plan
==========================

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - high
     - A coupling strength Gc/G of 0.5 to 1 at 600 mV needs 0.64 to 1.3 mA of peak current per
       shifter side against 0.45 mA of bias. The main pair cuts off, the shifter phase falls
       towards 64 degrees and the swing grows to 0.7 to 0.9 V.
     - Swing budgeted as (2/pi) I_tail Rp / (1 - Gc/G) with Gc/G near 0.33, and each shifter
       side's peak current held to 0.7 of its bias.
     - Shifter bench (``shifter``) prints the channel phase, Gc/G and both peak ratios. At tt
       and mid code: 87.4 degrees, Gc/G 0.31, peak ratios 0.49 and 0.53 (row ``shifter_phase``). The row misses at
       ss_hot (79.4 degrees) and ss_cold (86.8) and is listed in ``signoff/pending``.
       Then ``tank_swing`` and ``resonator_phase`` in ``signoff run``.
   * - R2
     - high
     - A resonator phase taken from the coupled frequency against a free-running one reads the
       varactor's swing-dependent capacitance as phase, 5 to 23 degrees at VTUNE 0.9 V.
     - The ``psi`` bench runs two free-running runs whose reference current brackets the coupled
       swing and interpolates the free-running frequency to it, takes Q from the tank impedance
       with every tail off, and fails below 200 mV of free-running swing. Each stage runs free
       with the other tank held, so the two tanks cannot lock to each other.
     - Rows ``resonator_phase`` (VTUNE 0.9 V) and ``resonator_phase_low_tuning`` (VTUNE 0.2 V)
       at every corner, with the swing ratios printed. The two tuning points differ by 1.0 to
       3.0 degrees at code 10 on the extracted core (``signoff sim``, ``build/psi_codes`` and
       ``build/psi_low``), against 2 to 9 degrees in ``signoff run`` before the other tank
       was held. Part of that difference is real, since the shifter lag changes with
       frequency (design notes, section 8).
   * - R3
     - high
     - A tt tuning target of 2.35 to 2.65 GHz needs 60 to 82% of the tank as MIM, which moves
       +11.5% at the high cap corner and pushes f(VTUNE 1.6 V) below 2.55 GHz at ss.
     - Tuning range at tt widened, each fixed part's spread budgeted.
     - ``tuning_low`` and ``tuning_high`` at every corner in ``signoff run``. The MIM padding
       ended near 50% of the tank, over the 45% budget, with the range at tt of 2.26 to
       2.84 GHz (see the design notes). The crossing of ff transistors with high cap is not
       run yet (listed under ``crossings``).
   * - R4
     - high
     - A planted fault that disconnects the degeneration cap's second plate leaves the direct
       path coupling, so no row fails and the fault check cannot pass.
     - The first circuit fault wires the Q-to-I shifter straight, so the ring loses its
       inversion.
     - ``tests/faults/qi_shifter_straight.patch``, aimed at ``quadrature_typical`` in
       ``signoff run`` (check ``faults``).
   * - R5
     - high
     - Imbalance from the reference's equations diverges at a loop gain of 2, and a
       small-signal Gc from .ac misses the large-signal one by 1.4 to 3.8 degrees.
     - The model takes Gc and its phase from the first harmonic at the operating swing, and
       the imbalance from the two node equations with unequal tanks.
     - ``tests/test_model.py``: 2.86 and 2.87 degrees at kappa +-0.5%, Q 10, Gc/G 0.5, of
       opposite sign, and twice the error at half the coupling. Row ``model_agreement`` at tt
       in CI.
   * - R6
     - medium
     - Leeson with Qeff = 2Q and one tank's power puts two stages 6 dB below one, where both
       references give 3 dB.
     - Qc = sqrt(2) Q cos(psi) with one stage's power and noise factor.
     - ``tests/test_model.py``: two stages 3.01 dB below one with equal F, Ps and Q.
   * - R7
     - medium
     - The varactor's peak gate-to-channel voltage reaches 1.99 V at ff_hot, VTUNE 0.2 V and
       600 mV of swing, over the 1.95 V range of the kit's model.
     - Own row on the peak varactor voltage, and the coil centre taps fed through a resistor
       that drops about 0.4 V (see S2).
     - Row ``var_vgs_max`` at every corner in ``signoff run``: 1.69 V worst, at ff_hot.
   * - R8
     - medium
     - VTUNE through 10 kohm into the varactors' junctions lets the frequency drift for about
       500 ns after start-up.
     - VTUNE through 1 kohm with 20 pF at the pin, figures from 150 ns.
     - Row ``frequency_drift`` (second half of the window against the first, within 0.05%) at
       every corner in ``signoff run``.
   * - R9
     - medium
     - A noise source that runs for the whole record sets a breakpoint every step and makes a
       qvco run cost 30 to 75 s.
     - A seeded PWL noise current that ends 20 ns after EN (``iriquad/noise.py``).
     - One qvco run at tt and VTUNE 0.9 V takes 53012 time points and 20.5 s of transient
       analysis on one thread (``signoff sim``, printed by ``rusage`` in its log). The whole
       ``signoff run`` took 5 min 7 s on 8 cores.
   * - R10
     - medium
     - About 85 mirror gates charged by 100 uA take 24 to 128 ns to settle, which alone breaks
       ``startup_time``.
     - Mirror units of W 3 um, L 0.5 um, settling checked with every tail gate as load.
     - Row ``bias_settling`` (VB within 1% by 30 ns) at every corner and ``startup_time`` in
       ``signoff run``.

3 Second review of the plan
===========================

Two further cases were raised by reading the plan. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - S1
     - high
     - Capacitance-only extraction leaves out the tank route's resistance. A 100 by 5 um route
       on met3 or met4 adds about 0.9 ohm against the coil's 2.36 ohm a side, so an extracted
       run would overstate swing and start-up margin.
     - The route from the coil pins to the capacitor bank is a kit met4 resistor in each stage
       (``RWP`` and ``RWN``, 10 um wide, about 0.2 ohm a side), so it stays in the schematic,
       in the tank bench and in every extracted run. The drawn route must match it.
     - Row ``tank_q`` (tank bench, VTUNE 0.2 V) at every corner, and ``tank_swing``. On the
       tank bench (``signoff sim``, VTUNE 0.2 V) the route takes Q from 8.57 to 8.01 at tt and
       from 5.52 to 5.19 at ss_hot, against a run with the route shorted on a scratch copy.
       The drawn
       route is not checked yet, because the core is not drawn (``qvco_core_layout`` in
       ``signoff/pending``).
   * - S2
     - high
     - With a fixed tail current, the coil's Q of about 13 at -40 C raises the swing so far at
       ff, 1.89 V and VTUNE 0.2 V that the varactor's gate-to-channel voltage passes 1.95 V,
       and the sign-off corners never pair -40 C with 1.89 V.
     - Both coil centre taps are fed through one shared kit poly resistor that drops about
       0.4 V, and the tails are sized for 300 mV at ss_hot. A row at the crossing was added.
     - Row ``var_vgs_max_cold`` (ff_hot corner at -40 C, VTUNE 0.2 V) in ``signoff run``. It
       still misses at 2.03 V and stands in ``signoff/pending``, with three attempts in the
       design notes.

4 Review of the closed schematic and the drawn core
===================================================

The review of the first landing read the netlists, the benches and the
records, and ran its own checks on a copy. Its findings and the findings met
while the core was drawn are listed in the table below. The runs named CI are
``.ci/run`` on a clean clone, whose sign-off runs ``signoff/iriquad.toml`` on
the extracted core and ``signoff/qvco_core.toml`` on the drawn core alone.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - T1
     - high
     - The trim steps of the shifter were compressed (-14.5, -8.0, -6.4 and -5.9 degrees of
       resonator phase for codes 00 to 11 at tt, VTUNE 0.9 V) and no code reached zero at
       ss_hot, because the direct pair's trim tails left saturation.
     - Three identical direct units, each with its own pair, switch and tail (design notes,
       section 15).
     - Rows ``trim_range_low`` and ``trim_range_high`` (psi bench, codes 00 and 11) at every
       corner in CI. With units of W 3 um and tails of three mirror units, code 11 reads
       +2.44 to +6.41 degrees on the extracted core (``signoff run``, commit 2995358), so both
       rows are met. ``shifter_phase`` is still missed, now high (112.3 to 129.9 degrees),
       and stays pending.
   * - T2
     - high
     - ``tank_swing`` held by 2% at ss_hot and VTUNE 0.2 V on the schematic, and the drawn
       core adds capacitance, wiring loss and the varactors' gate resistance.
     - Tank Q raised (fewer varactor fingers, wider route, wider pair), the varactor bank
       drawn with 2.5 um fingers contacted at both ends, padding trimmed for the extracted
       wiring. The loss split at ss_hot is in the design notes, section 9.
     - ``tank_swing`` in CI on the extracted core. The unmodelled gate resistance of the
       varactors is covered only by a scratch estimate (design notes, section 12).
   * - T3
     - medium
     - Nothing held the cross-coupled and shifter devices to the 1.95 V range of the kit's
       model, and the swing spreads six times over the corners.
     - Own rows on the peak drain-source, gate-source and gate-drain voltage.
     - Rows ``device_voltage`` (every corner) and ``device_voltage_cold`` (ff, 1.89 V,
       -40 C) at VTUNE 0.2, 0.9 and 1.6 V in CI.
   * - T4
     - medium
     - The blocks had not been run at the crossings of the specification's ranges (ss at
       -40 C and 1.89 V, ff at 85 C and 1.71 V, sf and fs at both, transistors against
       opposite passives).
     - The crossings were run once outside CI on the extracted core.
     - ``benches/crossings.toml``, table and command in the design notes, section 14. All
       rows met apart from ``shifter_phase``.
   * - T5
     - high
     - Each 1% of capacitance difference between the I and Q tanks costs about 4.8 degrees
       of I/Q phase, so the layout must match the tanks far better than 1%.
     - Mirror-image stages and shifters, equal-length crossing tracks, common-centroid pairs.
     - ``signoff extract``: the tank nodes carry 131.10 to 131.27 fF of wiring, 0.13% apart
       (design notes, section 11). Rows ``core_quadrature`` (``signoff/qvco_core.toml``) and
       ``iq_phase_error`` over 30 samples on the extracted core in CI.
   * - T6
     - high
     - With 60 varactor fingers and more padding the oscillator locked with I leading Q by
       45 degrees at ss_cold near VTUNE 0.9 V, which the rows at one tuning point would
       have missed between their points.
     - The cut of the varactor was held at 350 um of gate a side.
     - The ``tuning`` bench (VTUNE 0.2 to 1.6 V in steps of 0.2 V) with rows
       ``quadrature_over_tuning`` and ``quadrature_over_tuning_high`` at every corner in CI.
   * - T7
     - medium
     - The drawn core put 2.5 GHz at the edge of tuning (2.365 GHz at VTUNE 0.9 V at tt).
     - Padding trimmed to 11.2 um a side.
     - Rows ``tuning_centre`` (tt) and ``tuning_reach`` (every corner) in CI.
   * - T8
     - medium
     - A wiring slip in the layout script, such as one shifter's outputs landed on the
       wrong buses, would pass every row if only simulation judged the core.
     - LVS of the drawn core against its schematic.
     - ``tests/faults/iq_tracks_swapped.patch``, a [[fault]] of ``signoff/qvco_core.toml``
       aimed at ``lvs`` (check ``faults`` in CI). The circuit fault of R4 now patches the
       layout script and the schematic together, so that it reaches the extracted core.

5 Review of the model
=====================

The findings below were met while the model and its bench were built and
checked against the transistors. The runs are ``signoff sim`` of the model bench
at tt, on the extracted core unless the schematic is named, and design notes
section 16 gives their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M1
     - high
     - Driven with pure sines, the stage's susceptance came out 0.19 mS (1%) high, so the
       model put the oscillation 0.6% below the transistors and its swing 8% above them.
     - Each tank is played from its own transistor record, harmonics and common-mode
       ripple included, to take the stage and coupling admittances.
     - The model bench prints ``f_model_ghz`` and ``swing_model_mv`` beside the transistors'
       figures: 2.5609 against 2.5566 GHz and 960 against 941 mV at tt.
   * - M2
     - medium
     - On the schematic core the model's phase error from the 0.5% asymmetry is 6.37
       degrees against the transistors' 2.96, a miss of 3.41 degrees, and on both netlists
       the model's tank with more capacitance swings more (+0.12 to +0.15 dB) where the
       transistors' swings less (-0.04 to -0.14 dB). Through the varactors' swing-dependent
       capacitance this sign moves the phase error by about a fifth.
     - Not found. The one-port drives add up to a quadrature drive within 0.04 mS, and
       their sum follows 5-degree steps of the I/Q angle within 12%, so the cause lies
       outside the admittances at the operating point.
     - Row ``model_agreement`` is met on the extracted core (-0.50 and +0.40 degrees), but
       this case shows that it does not yet prove the model's amplitude response. Listed as
       not verified in the datasheet.
   * - M3
     - medium
     - The model reads a resonator phase of -7.6 degrees at tt, the psi bench +4.0 degrees.
       The model takes the stage's own susceptance at the oscillation with the shifter tails
       on. The psi bench compared with free-running runs in which the two tanks locked to
       each other, and its small-signal load ratio read the coupling as well as the loading.
     - The psi bench now runs each stage free with the other tank held and takes the load
       ratio with it held (design notes, section 15). With the direct units of M7 it reads
       +0.04 degrees at tt, code 10, on the extracted core, where the model reads -4.25
       (``signoff run``, commit 2995358). The remaining 4.3 degrees are not explained. Both
       lie inside the 20 degrees of ``resonator_phase``.
     - ``psi_model_deg`` is printed by the model bench beside row ``resonator_phase``.
       ``tests/test_psi.py`` checks the bench's figures on a synthetic run folder, and that a
       held tank that starts or a missing or truncated record fails the run.
   * - M4
     - medium
     - A slip that makes the two couplings differ, such as the trim bits of the Q-to-I
       shifter swapped, shifts the I/Q phase by about 6 degrees while the circuit still
       oscillates. The model takes one coupling, the mean of the two shifters', as its two
       node equations have it, so it has no term for unequal shifters.
     - Planted as the second circuit fault, in the layout script and the schematic of the core.
     - ``tests/faults/qi_trim_bits_swapped.patch``, a [[fault]] aimed at ``model_agreement``.
       At design it missed that row at every corner, by 6.3 (ff_hot) to 17.9 degrees
       (ss_cold) (design notes, section 16), and it moves ``quadrature_typical`` too.
   * - M5
     - high
     - At ss_cold the transistors' I/Q phase error from 0.6% more capacitance on one tank is
       8.9 degrees, 2.5 times its 3.6 degrees for 0.5% at tt, because the shifters lag
       furthest there. The model reads 6.4 degrees. The mismatch rows are judged at tt
       alone, so no row covers tank mismatch at ss_cold (model bench, ``build/plots/model``,
       commit 2995358; 10.5 degrees with the earlier direct units).
     - Not mended. The drawn tanks' wiring differs by 0.13%, which is worth about 2
       degrees at ss_cold by the transistors' figure.
     - Model bench at every corner (design notes, section 16). Listed as not verified in the
       datasheet.
   * - M6
     - medium
     - The oscillator swings about 945 mV at tt, twice the 0.45 V at which the shifter bench
       drives the shifter. At that swing and the tanks' 1.41 V of common mode the main pairs
       switch fully (peak current 1.04 of the tail at tt, 1.14 at ss_hot, against 0.7 in the
       plan) and the channel phase falls to 72.1 to 84.2 degrees.
     - Not mended. A larger shifter tail costs power and moves the trim range; the resonator
       phase stays inside its 20 degrees.
     - ``signoff sim ... shifter --at vcm=1.41 --at vin=0.945`` (design notes, section 17), and
       the coupling phase printed by the model bench (68.8 degrees at tt).
   * - M7
     - high
     - With the coupling tails off, the psi bench's two free-running stages locked to each
       other through the switched-off shifters, in modes that changed from run to run, so the
       resonator phase and the trim-range rows were read against a mutually locked reference.
       Three earlier sizings of the direct units had been turned down on that bench.
     - Each stage runs free with the other tank held by a kit resistor of about 10 ohm, only
       in those runs. On the mended bench the direct units were sized again, to W 3 um pairs
       with tails of three mirror units.
     - ``tests/test_psi.py``. In every free-running run the held tank swings less than 0.02%
       of the measured one. Rows ``trim_range_low`` and ``trim_range_high`` are met at every
       corner in CI (-11.69 to -7.68 and +2.44 to +6.41 degrees).

6 Review of the landed design: bias noise
=========================================

The design as landed after the model was read as a designer would and measured
on the extracted core. The findings below were reproduced with the project's
own benches (design notes, section 18.1) before anything was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - high
     - Bias flicker reaches the frequency through the centre-tap drop and the swing. VB
       carries 42.4 nV/rtHz at 1 MHz, almost all the reference diode's flicker, and the
       frequency moves by +71.3 MHz per unit dI/I. That path alone gives -99.6 dBc/Hz at
       1 MHz at tt, and every path together -99.5, against the limit of -102 and the
       model's earlier -122.8.
     - Quiet bias: the reference stays on, a 200 kohm, 30 pF gate-line filter with a fast
       path for start-up, low-threshold switches (design notes, section 18.2). The model
       counts the low-frequency path (section 18.3).
     - Model bench at every corner, rows ``phase_noise`` and ``phase_noise_stretch``.
       ``make fm-check``: 1 MHz IREF sine against the model's sensitivity, within 0.003 dB
       (landed) and -0.04 dB (quiet bias).
   * - L2
     - medium
     - Supply pushing is about -0.4 GHz/V (-450 MHz/V from 1.80 to 1.89 V, -384 from 1.71 to
       1.80 V, model bench at tt), so 1 mV of supply ripple is 0.4 MHz of FM.
     - Not mended. The centre tap is still fed from VDD through one resistor, and a quiet
       low-impedance feed was not built, because the bias alone met the target.
     - The model bench prints ``supply_pushing_up_mhz_per_v`` and
       ``supply_pushing_down_mhz_per_v`` at every corner. No row, because it is not within
       150 MHz/V.
   * - L3
     - medium
     - Row ``shifter_phase`` was judged on its bench at 0.45 V and 1.6 V of common mode,
       where the oscillator never runs, and at every corner, where the plan budgets it at
       tt at the operating swing.
     - The row now reads the coupling phase in the oscillator from the first harmonic of
       the shifters' current at tt (model bench, limit unchanged). The bench figure stays
       a characteristic of the shifter alone.
     - Row ``shifter_phase``: 78.0 degrees at tt, missed and pending, the drawn shifters
       not resized.
   * - L4
     - medium
     - At ss_cold the direct units' tails sit in triode (about 0.20 V against a Vdsat of
       0.28 V), because the trim switch is in their stack.
     - Printed at every corner by the qvco bench (least Vds - Vdsat of every tail group).
       On that bench the direct-unit tails keep 0.04 to 0.09 V at ss_cold but are in triode
       at ss_hot (0.27 V against a Vdsat of 0.34 V), and every main tail leaves saturation at
       the bottom of each cycle. The fix, switching the tail gate, goes with the next change
       to the drawn core.
     - qvco bench at every corner (design notes, section 19).
   * - L5
     - low
     - The model's tests caught a factor of 2 only through a record written by the same
       code, and a sign flip of the amplitude imbalance passed every test.
     - Known-answer tests: Leeson -128.88 dBc/Hz at F 1, Q 10, 1 mW, 2.5 GHz, 1 MHz, 27 C;
       imbalance +0.098 and -0.100 dB at coupling phases of 70 and 110 degrees; FM of
       1 Hz/rtHz at 1 MHz is -123.01 dBc/Hz; flicker FM falls 30 dB a decade.
     - ``tests/test_model.py``, ``tests/test_lowfreq.py``.
   * - L6
     - medium
     - The README's main job failed on a fresh clone: ``make qvco`` ran the sign-off
       configuration, whose core is the extracted netlist, without drawing it first.
     - Every target that simulates depends on ``layout``, and ``.ci/run`` runs ``make qvco``
       on its clean checkout before the sign-off.
     - ``.ci/run``.
   * - L7
     - low
     - The model's resonator phase (-4.2 degrees at tt) and the psi bench's (+0.0 to
       -2.5 degrees) differ by about 4 degrees with no reason given.
     - The model bench prints ``psi_driven_deg``, atan(B/G) from the driven run at the
       transistors' own frequency and swing. It reads -6.6 degrees at tt, so the gap is not
       the model's solution but lies between the driven run's stage admittance and the
       psi bench's free-running reference. The cause is not found, and it is listed.
     - Model bench at tt (design notes, section 18.5).

7 Review of the quiet bias
==========================

The quiet bias was a change of architecture, so one reviewer who had no part in
it was given the specification, the plan and the proposal, and asked to break
it by hand calculation and small runs of the kit's models before it was built.
Its findings and their fixes are listed below. The bias bench (``bias``) runs
at every corner in ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - Q1
     - high
     - Standard PMOS switches cannot pass the diode's 1.0 V at -40 C: their threshold is
       0.97 to 1.05 V there. VB reached only 44% of its value 30 ns after EN at ss_cold,
       so the tails stayed off for about 60 ns.
     - Every switch that passes the gate line is a pfet_01v8_lvt, W 40 L 0.35 in four
       fingers, in an n-well tied to the filtered node.
     - Row ``bias_settling`` at every corner: 22.4 to 26.6 ns (bias bench, schematic).
   * - Q2
     - medium
     - The hand-over was break-before-make: the 1.4 pF gate line floated between the fast
       and the filtered path and was kicked by 15 mV, and the settling read 47 to 78 ns.
     - Two RC delays from EN, the second 1.6 times the first: the filtered path closes
       after 45 to 59 ns and the fast path opens 18 to 32 ns later, so the line is never
       floating.
     - Bias bench: settling is the last exit from the 1% band up to 200 ns, and the
       bench prints both delays and the filter node's step (-1.4 to -2.4 mV after the
       hand-over, 0.2% of VB, recovering with R C of about 6 us).
   * - Q3
     - medium
     - With EN high when IREF appears, the hand-over met an empty filter capacitor: VB fell
       to 0.3 to 0.7 V and the oscillator stopped for about 25 us.
     - A low-threshold PMOS bypasses the filter resistor while EN is low, so the capacitor
       follows the diode within a microsecond of IREF. The datasheet asks for IREF at least
       2 us before EN rises.
     - Bias bench, power-up copy: IREF at 10 ns, EN at 2.01 us, VB settled 22.3 to 26.4 ns
       after EN at every corner.
   * - Q4
     - low
     - The filtered path's two standard PMOS in series have 1.42 kohm, which puts 4.2 nV/rtHz
       on VB at 1 MHz.
     - Low-threshold W 40 L 0.35 switches. VB carries 2.9 nV/rtHz at 1 MHz at tt, of which
       the two switches 1.6 nV each, the filter resistor 1.4 and the diode 1.0.
     - Model bench ``vb_noise_1mhz_nv``, per-device ``.noise`` at VB (design notes,
       section 18.2).
   * - Q5
     - low
     - The VB-to-VBC transmission gate's thermal noise reaches the shifter tails
       unfiltered and was not counted.
     - Gate widened (NMOS W 8, low-threshold PMOS W 40). The model counts the gate line
       with the larger of the VB and VBC densities, which bounds this part (VBC is 15%
       above VB at 1 MHz).
     - Model bench ``.noise`` at VB and VBC.
   * - Q6
     - low
     - The delay was shorter than stated (43 to 73 ns, not 60 to 120 ns), because the MOS
       capacitor has a third of its value below threshold.
     - Delays sized from the bias bench: first 45.6 to 58.7 ns, second 67.3 to 90.8 ns,
       both above the 30 ns of settling at every corner.
     - Bias bench ``hold_ns`` and ``fast_ns`` at every corner.

Cases the reviewer worked and found sound: no feedback loop is formed, leakage
at 85 C moves the filter node by microvolts, EN falling opens both paths
before the gate line is grounded, the filter capacitor moves by a few
millivolts while disabled, the 2f0 ripple on the gate line is unchanged, no
oxide sees more than 1.89 V, and the filter capacitor needs about 3950 um2.

8 Review of the centre-tap feed and the shifter drive
=====================================================

Holding the centre tap from the reference and driving the shifters through a
capacitive divider changed the architecture, so one reviewer who had no part
in it was given the specification, the plan and the proposal, and asked to
break it by hand calculation and small runs of the kit's models before it was
built. Its findings and their fixes are listed below. The figures of the last
column come from the runs named there, on the extracted core unless the
column says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R-A1
     - high
     - The first feed copied the IREF diode with a short device and filtered at
       13 kHz. The centre tap carried 5.2 nV/rtHz at 1 MHz (4.1 nV/rtHz in the
       model bench on the schematic), which alone is about -116 dBc/Hz at
       -450 MHz/V.
     - The copy is W 7 L 4 with a native cascode, the PMOS mirror is L 4, and the
       filter is 4.8 Mohm into 10 pF (pole near 3.3 kHz), which takes the
       diode's own flicker under 0.5 nV/rtHz at 1 MHz.
     - Model bench ``ct_own_noise_1mhz_nv`` and ``pn_fm_centre_tap_1mhz_dbc``.
   * - R-A2
     - medium
     - The filter was not charged when EN rose 2 us after IREF, and the
       follower's gate charge, which jumps when the tails turn on, pulled the
       filter node down through 400 kohm. The centre tap sat about 0.1 V low for
       microseconds.
     - The filter capacitor is 10 pF on a 40 kohm reference (0.4 us), and the
       bypass stays closed for about 2 us after EN through an RC delay of its own.
     - Bench ``ct_feed`` at every corner (schematic): ``vf_precharge_mv``,
       ``ct_enable_step_mv`` and ``ct_settle_us``.
   * - R-A3
     - medium
     - The centre tap followed the supply by 0.27 to 0.39 V/V, -123 to -177 MHz/V
       of pushing from the centre tap alone.
     - Long PMOS mirror (W 240 L 4) with headroom at 1.71 V, cascoded copy; the
       native follower keeps its own 0.12 V/V.
     - Row ``supply_pushing``; bench ``ct_feed`` prints ``ct_per_supply``.
   * - R-A4
     - low
     - With the receiving tank's swing on the drains, the direct pairs leave
       saturation at the bottom of each cycle, and the main pair at ff_hot.
     - Not mended: the pairs' triode part at the drain's minimum loads the
       receiving tank and costs 5 to 7% of transfer at code 10. Row
       ``tail_headroom`` judges the tails, which set the currents.
     - Row ``shifter_phase`` in the oscillator, which includes it.
   * - R-A5
     - low
     - The power estimate left out part of the buffers and the bias (23.4 mW
       predicted at tt).
     - Measured instead.
     - Row ``supply_power``.
   * - R-A6
     - low
     - The gate-bias replica's PMOS had 0.11 to 0.17 V at ss_hot, and VBG came
       out above the aim.
     - PMOS W 100 L 1; the replica's resistor was set from the oscillator's
       tail headroom runs.
     - Row ``tail_headroom`` at every corner.
   * - R-A7
     - low
     - With Gc/G lowered to 0.22 to 0.27, the tanks' share of the I/Q error
       grows, and the model must agree with the transistors on a larger error.
     - Divider 6.2 um and degeneration 4.7 um, Gc/G about 0.3 on the extracted
       core.
     - Rows ``model_agreement``, ``iq_phase_error`` and
       ``iq_amplitude_imbalance``.

Cases the reviewer worked and found sound: the follower forms no loop and its
output impedance keeps a positive real part from 0.1 MHz to 20 GHz, it stays
saturated at ss_hot, the 2f0 currents of the two stages cancel at the centre
tap, the trim codes bracket 90 degrees at every corner on its bench, the
divider adds 35 to 41 fF to each tank node, and VBG recovers within 4 ns of EN.

9 Coverage of the review after the quiet bias
=============================================

The findings L8 to L12 of the review of the landed design after the quiet bias
were taken into the change of section 8. The run that now covers each is listed
below (``signoff run signoff/iriquad.toml`` of commit 432861e, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Id
     - Fix
     - Run and figure
   * - L8
     - Centre tap held from the reference by ``ct_feed``, shifters driven through a
       divider with their own gate bias, trim switches on the tails' gates.
     - ``var_vgs_max_cold`` 1.568 V and ``shifter_phase`` 90.61 deg, both met;
       ``signoff/pending`` is empty.
   * - L9
     - Linear shifters: main pairs' peak current about 0.6 of the tail at tt.
     - Row ``tail_headroom``: least Vds - Vdsat 0.148 V over every tail, corner
       and tuning point; qvco bench prints the peak ratios.
   * - L10
     - Centre tap no longer follows VDD through a resistor.
     - Row ``supply_pushing``: -78.2 MHz/V at tt.
   * - L11
     - The pairs' flicker is sized with a 5 mV offset in series with one gate of
       each pair kind and counted.
     - Model bench at tt: stage pairs -136.8 dBc/Hz, shifter pairs below -150 dBc/Hz.
   * - L12
     - The device-copy solver moved to ``iriquad/copies.py`` and the bench posts to
       ``iriquad/post.py``; ``iriquad/waves.py`` imports no deck builder.
     - Module imports: waves has no project import, decks imports waves,
       copies imports decks and waves, post imports copies and waves.
   * - L13
     - The datasheet gave the centre tap's settling from the ``ct_feed`` bench's static
       load as the IP's; it now says so. Row ``frequency_drift`` and the schematic core's
       higher frequency are explained.
     - Documents only, no run.
