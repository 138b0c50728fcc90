.. ----------------------------------------------------------------------
.. design_notes.rst   Design failures met, with cause and fix
.. ----------------------------------------------------------------------

=====================
iriquad design notes
=====================

Each failure met while the oscillator was sized is recorded here with its
cause and fix. Figures are from the schematic (transistors). A figure named
after ``signoff sim`` comes from one bench at the corner given, and one named
after ``signoff run`` comes from the whole sign-off of
``signoff/iriquad.toml``, whose log lands in ``build/signoff/iriquad``.
The block notes ``pshift_design.md`` and ``bias_buffer_design.md`` carry the
sizing runs of the shifter, the bias and the buffer.

1 Tank swing at ss_hot and low tuning
=====================================

The first cut used the budget's 1.3 mA per stage tail with a 30 um
cross-coupled pair. At ss_hot (high resistance, 85 C) with VTUNE 0.2 V the
tank swing came out at 256 mV, under the 300 mV of ``tank_swing``. Three
intermediate sizings gave 157, 205 and 281 mV at the same point.

Cause: the coil's series loss scales with the resistor corner and with
temperature. With the met4 route included, the loaded tank Q at ss_hot and
VTUNE 0.2 V is about 5.2 (tank bench, row ``tank_q``), against about 8 at
tt. The varactor is at its largest capacitance there, so Rp is lowest.
A narrow pair also failed to switch the full tail at the low common mode that
the centre-tap resistor leaves.

Fix: the pair was widened to 60 um (12 fingers) and the tail raised to 22
mirror units (2.2 mA). The swing at ss_hot and VTUNE 0.2 V is then 305.9 mV
in ``signoff run``. At tt the same run gives 636, 897 and 1102 mV at VTUNE
0.2, 0.9 and 1.6 V, far above the 400 to 480 mV of the budget, and the power
at tt is 18.8 mW against the budget's smaller tails. This is the price of a
fixed tail current over a spread of about 2.7 in tank loss, and it is what
drives the varactor stress of section 2.

2 Varactor gate voltage at the cold crossing
============================================

Row ``var_vgs_max_cold`` holds the peak gate-to-channel voltage of the
varactors to 1.95 V at ff, 1.89 V, -40 C, low resistance and VTUNE 0.2 V.
It is still missed after three attempts, and it stands in ``signoff/pending``
with 2.032 V in ``signoff run``, after the centre-tap change of section 3.

.. list-table:: Attempts on the cold crossing row
   :header-rows: 1
   :widths: 8 40 17 35

   * - Attempt
     - Change
     - var_vgs_max_v
     - Result
   * - 1
     - First cut, centre taps fed through about 0.21 V of drop, tail 1.3 mA
     - 2.128 V
     - Fails by 0.18 V
   * - 2
     - Pair at 60 um, drop about 0.3 V, tail 1.3 mA and then 1.6 mA
     - 1.983 V, 2.010 V
     - Fails, and 1.3 mA misses 300 mV of swing at ss_hot
   * - 3
     - Tail 2.2 mA for ss_hot, drop about 0.41 V
     - 2.046 V
     - Fails by 0.1 V, swing at ss_hot 307 mV

Cause: with a fixed tail current the swing follows Rp, and Rp spreads by about
2.7 between ss_hot and the cold crossing (resistor corner times coil
temperature coefficient), and the coupling adds its own boost of about
1/(1 - Gc/G). More drop in the centre-tap feed lowers the varactor gate
common mode, but every 0.1 V of it is taken from the headroom of the tail at
ss_cold, and the tail at ss_hot needs the current it has. The gap cannot be
closed by sizing alone.

Fix: the centre tap is no longer fed from VDD but held by a follower from
the reference, low at ff and high at ss (section 20). The row is met since,
and left the pending list.

3 I/Q phase error from separate centre-tap feeds
================================================

The first mismatch run of 30 samples (``signoff run``, row
``iq_phase_error``) gave an I/Q phase error of up to 5.7 degrees against the
5 degree limit.

Cause: each coil's centre tap had its own res_generic_po feed. Their
mismatch (about 0.86% sigma at that size) shifted the two tanks' common mode
apart by several millivolts. The varactor gate voltage moves with the common
mode, so the two tanks were detuned by the varactor slope, and the coupled
pair turns a tank detuning into phase error.

Fix: both centre taps are joined and fed through one resistor (``XRCT`` in
the top level). Eight samples at tt on ``signoff sim`` then gave errors
within 0.5 degree. The mismatch run of ``signoff run`` holds the row over
30 samples.

4 Resonator phase measurement artefact
======================================

The first ``psi`` runs read -26 degrees at tt, mid tuning.

Cause: the free-running runs switch the shifters off. Their tails then stop
loading the tanks, and the centre-tap resistor's drop falls with the total
current, so the tank common mode and thus the varactor capacitance move
between the coupled and free-running runs. The frequency shift was read as
phase.

Fix: each free-running and AC run holds the centre tap at the voltage of the
coupled run (by the supply with the landed resistor feed, and by the feed's
gate line and a sink on the tap since section 20), and the tank resonance is taken with
the coupling tails on and off to correct for the shifter's own loading. Both
sweeps hold the other tank with a resistor of about 10 ohm, so they read the
loading alone and not the coupling loop through that tank (section 15). The
free-running frequency is still interpolated to the coupled swing.

5 Tuning range and padding
==========================

The budget asked for 2.33 to 2.70 GHz at tt with at most 45% of the tank as
MIM padding. The padding ended near 50% of the tank and the range at tt is
2.26 to 2.84 GHz, with 2.62 GHz at VTUNE 0.9 V. Less padding raises the
spread of the frequency with the capacitor corner, and more tuning range is
needed to hold 2.45 to 2.55 GHz at every corner with a varactor that moves
with temperature and supply. On the drawn core the bank and bus wiring took
over part of the padding, which is now 11.2 um a side, and 2.5 GHz falls at
VTUNE 0.80 V at tt (section 13).

6 Shifter phase at the pins
===========================

The shifter's pin current lags its channel current by about 11 degrees at tt,
because the drain capacitance is driven by the receiving tank. That current
is tank capacitance, present with the coupling off, so the sizing aims the
channel phase at 90 degrees (87.4 degrees at tt, mid code). The trim steps
are uneven and code 11 cannot recover the extra lag of about 10 degrees at
ss_hot. The shifter note gives the sizing runs. In ``signoff run`` the channel
phase at mid code is 87.4 degrees at tt, 86.8 at ss_cold, 79.4 at ss_hot and
88.8 at ff_hot, so row ``shifter_phase`` is missed at both slow corners and
stands in ``signoff/pending``. The resonator phase that this lag feeds stays
within 7.5 degrees of zero at every corner. The direct path was rebuilt as
three units with their own tails (section 15).

7 Bias pass gate and enable leakage
===================================

The first bias cut passed VB to VBC through an NMOS alone, which left VBC
86 mV below VB at ss_cold, and let 38 to 57 mV stay on VB with EN low. A
transmission gate with its PMOS body on VB, and a shunt of IREF at the
diode, fixed both. The bias note gives the runs.

8 Resonator phase at the two tuning points
==========================================

The ``psi`` bench reads the resonator phase at VTUNE 0.9 V (row
``resonator_phase``) and at 0.2 V (row ``resonator_phase_low_tuning``). The
two points at code 10 on the extracted core, with the direct units of section
15, are listed in the table below (``signoff run signoff/iriquad.toml``,
commit 2995358, worse stage).

.. list-table:: Resonator phase at the two tuning points, code 10, extracted core
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - VTUNE 0.9 V (deg)
     - VTUNE 0.2 V (deg)
     - Difference (deg)
   * - tt
     - 0.04
     - 1.81
     - 1.77
   * - ss_cold
     - -2.50
     - -1.14
     - 1.36
   * - ss_hot
     - -1.72
     - 1.09
     - 2.81
   * - ff_hot
     - 1.58
     - 2.78
     - 1.20

Both rows are met with a margin of more than 17 degrees. Part of the
difference is real, because the shifter lag grows with frequency and the two
points are 0.2 to 0.4 GHz apart. Before the free-running runs held the other
tank (section 15) the two points differed by 2.0 to 8.9 degrees in
``signoff run``, with free-running runs that locked to each other in modes
that changed from run to run.

9 Swing margin at ss_hot
========================

``tank_swing`` held by 2% (305.9 mV at ss_hot and VTUNE 0.2 V), and the drawn
core adds capacitance and wiring loss. The margin was won from the tank Q
rather than from the tail current, because more current raises the varactor
stress of section 2.

The loss of one tank at ss_hot and VTUNE 0.2 V was split by running the tank
bench (tail off, schematic, ``signoff sim``) on scratch copies with one part
removed at a time, with the stage as sized in this section (route 0.1 ohm a
side, padding 13.45 um). Its conductance at resonance is listed below, against
4.18 mS in all (Rp 239 ohm, Q 5.39).

.. list-table:: Tank loss at ss_hot, VTUNE 0.2 V, as built
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Share of the loss
     - How it was found
   * - coil series resistance (met5, both halves)
     - 96%
     - coil resistors set to 1 mohm, Rp 6408 ohm
   * - met4 tank route, 0.1 ohm a side
     - 3%
     - route set to 1 mohm, Rp 247 ohm
   * - cross-coupled pair's junctions and gate
     - 4%
     - pair removed, Rp 249 ohm, part of which is its capacitance moving the resonance up 2%
   * - varactors, MIM padding and tail
     - 0.7%
     - coil, route and pair removed, Rp 36.5 kohm

The coil is fixed, so the gain had to come from a higher resonance at low
tuning (Rp rises with the square of frequency against a series loss), a
lower route loss and a pair that switches the whole tail. Three changes were
taken: the varactors from 390 to 350 um of gate a side with the MIM padding from
13.1 to 13.45 um a side (the padding was trimmed again for the drawn core, see
section 13), the route from 10 to 20 um wide (0.2 to 0.1 ohm a side) and
the pair from 60 to 80 um. In ``signoff sim`` on the schematic (qvco bench, every
corner, VTUNE 0.2, 0.9 and 1.6 V) the swing at ss_hot and VTUNE 0.2 V rose from
305.9 to 344.0 mV, with the frequency there at 2.188 GHz and f(VTUNE 1.6 V) at ss_hot
at 2.635 GHz. The same set with the old varactor gave 330.7 mV.

A stronger cut of the varactor failed. With 60 fingers and 13.9 um padding the
swing at ss_hot rose to 360 mV, but at ss_cold the oscillator settled with I
leading Q by 45 degrees and 1 dB of amplitude imbalance at VTUNE 0.85 and
0.9 V, and its tuning curve fell between 0.8 and 0.95 V. The run started near
90 degrees and slid to 45 degrees as the swing grew past about 0.65 V, so the
symmetric mode lost its stability at large swing, where the varactor's
capacitance depends strongly on amplitude. The cause was not separated
further. The 350 um tank was checked at ss_cold from VTUNE 0.8 to 1.0 V in
steps of 0.05 V and stayed at 90 degrees, on the schematic with the first and
with the final shifter. The ``tuning`` bench now runs
every corner from VTUNE 0.2 to 1.6 V in steps of 0.2 V, and rows
``quadrature_over_tuning`` and ``quadrature_over_tuning_high`` hold its I/Q
phase, while its post refuses a tuning curve that does not rise at every
step.

The CI run on the extracted core gives 383.9 mV at ss_hot and VTUNE 0.2 V, a
margin of 28% over ``tank_swing``, and a loaded tank Q of 6.04 there on the
tank bench, because the trimmed padding raised the frequency at low tuning
(2.178 GHz against 2.188 GHz on the schematic, with a lower route loss). With
the scratch estimate of the varactor gate resistance of section 12 the margin
is 14%.

10 Device voltage
=================

Rows ``device_voltage`` and ``device_voltage_cold`` hold the peak
drain-source, gate-source and gate-drain voltage of the cross-coupled pairs
and of the shifter pairs to the 1.95 V range of the kit's nfet_01v8 model, at
VTUNE 0.2, 0.9 and 1.6 V, at every corner and at the cold crossing (ff,
1.89 V, -40 C, low resistance). The qvco bench saves the tails, the main
shifter sources and the source of direct-path unit 0 for this. Units 1 and 2
sit on the same drains and gates as unit 0 with their own sources, but LVS
cannot tell the two identical units apart, so their source nets have no
schematic name in the extracted core and are not probed there. On the
schematic, with every unit probed, the worst case was 1.889 V at the cold
crossing and VTUNE 1.6 V, set by the direct units. On the extracted core the
swing there is lower, and the CI run gives 1.651 V at the cold crossing and
1.332 V at the sign-off corners (ss_cold, VTUNE 1.6 V).

At that point the tank nodes reach 2.48 V against the grounded substrate.
That is not a limit of its own. The substrate sees the drains through a
reverse-biased n+ to p junction, whose breakdown in the kit's model is
11.7 V (``bvs`` of the nfet_01v8 model cards). The thin oxide sees the gate
against the channel, which lies between the source and drain voltages
whenever the gate is high enough to invert it, so the gate-source and
gate-drain rows bound it. For the varactors the oxide sees the tank node
against the channel on VTUNE, which row ``var_vgs_max`` holds, and in
depletion a part of the gate voltage falls across the depletion layer, not
the oxide.

11 Drawn core
=============

The core is drawn by ``layout/qvco_core.tcl`` from the kit's Magic device
generators, with every wire painted by the script. Stage I lies on the left
and stage Q is its mirror image on the right, with the two shifters between
them, each the mirror of the other. The tank buses run in met4 along the top
(IP, QP) and bottom (IN, QN) edges, with the ports at the left and right ends
where the coils land. The centre channel holds one met3 track per tank node
between VSS shields, and every shifter output reaches its far stage over a
line and a track of the same length, so the crossed Q-to-I shifter costs no
symmetry. The control lines and VSS run in bands outside the buses.

Each shifter keeps its input divider in a column on its own stage's side,
mirrored about the row axis: the two divider MIMs with their bottom plates on
the tank risers and their top plates on the gate lines, and the two gate-bias
resistors under the shifter's VSS riser, whose VBG ends share a riser to both
bands. VBC reaches the main tails and the direct units on two lines that
meet on the core's axis, so no VBC riser passes the direct strip.

The matched groups are placed as listed below. Each strip carries its own
substrate ring, and there is one VSS net, joined in metal.

.. list-table:: Matched groups of the core
   :header-rows: 1
   :widths: 30 70

   * - Group
     - Placement
   * - cross-coupled pair
     - one strip of two-finger units in ABBA BAAB order, tied dummies at both ends
   * - stage tail
     - two halves above and below the pair, one the other turned half a circle
   * - varactors
     - ten rows of ABBA or BAAB groups of 2.5 um fingers, gates contacted at both ends
   * - padding MIM
     - two anti-parallel halves, the second turned half a circle
   * - shifter main pair
     - four runs in A B B A order, each with tied dummies
   * - divider MIM and bias resistors
     - one of each a side, mirror images about the row axis
   * - shifter main tails
     - one strip of ten units in ABBA ABBA AB order with dummies; the halves are 0.2 units apart, and turned half a circle the strip maps XM3 onto XM4
   * - degeneration MIM
     - two anti-parallel halves
   * - direct-path units
     - one strip of three crossed lvt pairs (units 1, 0, 2), each drain with its own riser so that turned half a circle the strip maps OUTP onto OUTN; a column of tail, pass switch and pull-down for each

The core measures 226.8 by 115.8 um, 26266 um2 with eight-finger main tails
(``signoff run signoff/qvco_core.toml`` in the CI run of d281829 gives the area). Zero DRC errors in KLayout and in
Magic's full rules and an LVS match are reported by the same run. On
``signoff extract`` the tank nodes IP, IN, QP and QN carry 134.93, 135.03,
135.03 and 134.86 fF of wiring capacitance (every extracted capacitance on
the net), a spread of 0.17 fF (0.13%), and the bank nodes of the two stages
are equal, against a budget of about 1% of tank capacitance for mismatch and
layout together. The gate nodes GP and GN carry 24.94 and 24.87 fF.

The failures met while drawing are listed below with cause and fix.

.. list-table:: Layout failures
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - devices placed off their intended positions
     - generated cells were placed by their lower-left corner, and generating in microns distorted them
     - generate in internal units and place each cell at its origin
   * - contact spacing errors in the varactor bank
     - rows shared their guard-ring walls
     - each row has its own ring, 0.6 um apart
   * - MIM clearance error
     - a MIM must keep 1.34 um from unrelated met3
     - the shifter input riser was moved
   * - LVS reported an untied substrate net in the shifter
     - vias were missing on its VSS riser
     - vias added
   * - the two stages' nets merged in the flattened core
     - port labels inside the subcells
     - each subcell is written alone with its labels for its own LVS, and the labels are then erased
   * - core 201 um wide
     - a misplaced direct pair
     - placed again, 198.8 um
   * - tank swing at ss_hot down by about 20% in a scratch estimate
     - gate resistance of the varactors, which the model leaves out (section 12)
     - gates contacted at both ends, fingers halved to 2.5 um, risers widened
   * - frequency 10% low at tt in the first extracted run
     - about 0.65 pF a side of bank and bus wiring that the wire-load estimates left out
     - padding cut from 13.45 to 11.2 um a side (section 13)
   * - divider MIMs reported with their plates swapped
     - the kit's first MIM terminal is the top plate, and the schematic named the tank first
     - schematic terminals swapped, bottom plates still on the tanks
   * - bias resistors extracted as generic poly in the core
     - Magic 8.3 paints the resistor implant (a bloat-all rule) only on a cell's first GDS write, and the shifter had been written alone before the core
     - the core is written first, and each subcell alone as a flat copy
   * - met3 spacing errors beside the divider MIMs
     - a bottom plate wider than 3 um needs 0.4 um to other met3
     - VSS riser moved out
   * - tank wiring 0.37 fF apart, OUTP above OUTN
     - a VBC riser beside the direct strip, and the outer runs' drains next to the divider column
     - VBC on two lines joined on the axis, divider column 1 um further out

12 Tank route and varactor branch
=================================

RWP and RWN are drawn as kit met4 resistors on the real route between the
tank bus and the capacitor bank, 20 um wide and 10 um long, 0.024 ohm a side.
LVS compares their size with the schematic, so they cannot carry more than is
drawn, and the schematic was set to the drawn size.

The varactor branch has resistance that neither the kit's nfet_01v8 model
(``rgatemod = 0``) nor capacitance-only extraction sees. It was estimated from
the drawn geometry, assuming equal current into every gate pad, with the
kit's sheet and contact resistances. The estimate per side is listed below.

.. list-table:: Unmodelled series resistance of one side's varactors
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - Nominal
     - High corner
     - First bank, high corner
   * - plate, via3, m3 bar, risers, via2 and gate lines
     - 0.19 ohm
     - 0.27 ohm
     - 0.62 ohm
   * - poly contacts, 280 a side (140 in the first bank)
     - 0.59 ohm
     - 1.04 ohm
     - 2.07 ohm
   * - gate poly
     - 0.14 ohm
     - 0.17 ohm
     - 0.66 ohm
   * - total
     - 0.93 ohm
     - 1.47 ohm
     - 3.35 ohm

The first bank had 70 fingers of 5 um a side with gates contacted at one end,
about 5.4 ohm nominal. Contacting both ends, halving the fingers to 2.5 um and
widening the risers brought it to 1.47 ohm at the high corner. In series with
the varactor, that is the same loss as about 0.35 ohm in the route, because
the varactors carry about half of the bank's current at VTUNE 0.2 V. A scratch
copy of the extracted core with RWP and RWN raised to that value (W 10, L 60)
gave 342.2 mV at ss_hot and VTUNE 0.2 V on ``signoff sim``, against 383.6 mV
without it. The sign-off runs do not include this resistance, and the inversion
channel's own distributed resistance, which the quasi-static model also leaves
out, was not estimated.

13 Extraction and tuning centre
===============================

Magic writes every finger as its own transistor, which made one extracted
qvco run about thirteen times slower than the schematic. ``make layout``
therefore joins parallel fingers (same nets, model and length) into one
device with summed width, areas and perimeters (``layout/merge_fingers.py``),
and names Magic's flattened nets (x1_n) as in the schematic (x1.n), so that
the benches probe the same inner nets. The sign-off simulates that netlist
through the ``extracted`` key, and checks it against the schematic.

The first extracted run at tt gave 2.365 GHz at VTUNE 0.9 V against 2.638 GHz
on the schematic. The bank wiring (166 fF between TPC and TNC, about 130 fF to
VTUNE and VSS) and the buses add about 0.65 pF a side. The padding was cut from
13.45 to 11.2 um a side, and 2.5 GHz then falls near 0.8 V at every corner.
The VTUNE of 2.5 GHz from the ``tuning`` bench on the extracted core
(``signoff sim signoff/iriquad.toml tuning --samples 0``) is listed below.

.. list-table:: VTUNE of 2.5 GHz, extracted core
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - VTUNE of 2.5 GHz
     - Gain there
     - f at VTUNE 0.2 V
     - f at VTUNE 1.6 V
   * - tt
     - 0.802 V
     - 562 MHz/V
     - 2.246 GHz
     - 2.705 GHz
   * - ss_cold
     - 0.756 V
     - 614 MHz/V
     - 2.204 GHz
     - 2.630 GHz
   * - ss_hot
     - 0.847 V
     - 431 MHz/V
     - 2.177 GHz
     - 2.602 GHz
   * - ff_hot
     - 0.863 V
     - 598 MHz/V
     - 2.288 GHz
     - 2.763 GHz

Moving 2.5 GHz to 0.9 V at tt would need about 2% more capacitance, which
would take f(VTUNE 1.6 V) at ss_hot to about 2.55 GHz, the limit of
``tuning_high``. Every step of the bench kept I leading Q by 89.8 to 90.1
degrees.

14 Crossings
============

Each block's shortest bench was run once, outside CI, at the crossings of the
specification's ranges that the sign-off corners leave out. They are defined
in ``benches/crossings.toml``, which includes the sign-off configuration and
adds its own corners, and were run on the extracted core with the command
below for the benches ``tank``, ``bias``, ``buffer``, ``shifter`` and ``qvco``
(``--at vtune=0.2,0.9,1.6`` for the last).

::

    signoff sim benches/crossings.toml BENCH --samples 0 -j 3 \
        --corner ss_cold_hv,ff_hot_lv,sf_cold_hv,sf_hot_lv,fs_cold_hv,fs_hot_lv,ff_high_rc,ss_low_rc

The crossings and their worst figures are listed below. The qvco columns are
the worst over VTUNE 0.2, 0.9 and 1.6 V.

.. list-table:: Block benches at the crossings
   :header-rows: 1
   :widths: 16 10 10 10 10 11 11 11 11

   * - Crossing
     - tank_q (0.2 V)
     - bias settling
     - buffer swing
     - I/Q phase
     - swing
     - f at 0.2 / 1.6 V
     - var_vgs_max
     - device voltage
   * - ss, -40 C, 1.89 V, high R and C
     - 8.64
     - 21.9 ns
     - 556 mV
     - 89.83 to 90.08
     - 817 mV
     - 2.198 / 2.635
     - 1.660 V
     - 1.354 V
   * - ff, 85 C, 1.71 V, low R and C
     - 9.51
     - 23.5 ns
     - 418 mV
     - 89.85 to 90.07
     - 852 mV
     - 2.295 / 2.766
     - 1.572 V
     - 1.271 V
   * - sf, -40 C, 1.89 V
     - 11.01
     - 20.6 ns
     - 502 mV
     - 89.86 to 90.07
     - 1041 mV
     - 2.243 / 2.698
     - 1.834 V
     - 1.397 V
   * - sf, 85 C, 1.71 V
     - 6.95
     - 24.0 ns
     - 461 mV
     - 89.90 to 90.03
     - 554 mV
     - 2.244 / 2.705
     - 1.380 V
     - 1.177 V
   * - fs, -40 C, 1.89 V
     - 11.01
     - 21.2 ns
     - 512 mV
     - 89.81 to 90.14
     - 1090 mV
     - 2.244 / 2.692
     - 1.846 V
     - 1.493 V
   * - fs, 85 C, 1.71 V
     - 6.95
     - 24.3 ns
     - 464 mV
     - 89.83 to 90.03
     - 577 mV
     - 2.240 / 2.696
     - 1.391 V
     - 1.199 V
   * - ff, 27 C, 1.8 V, high R and C
     - 6.52
     - 22.6 ns
     - 539 mV
     - 89.92 to 90.02
     - 524 mV
     - 2.187 / 2.615
     - 1.410 V
     - 1.175 V
   * - ss, 27 C, 1.8 V, low R and C
     - 11.44
     - 22.8 ns
     - 414 mV
     - 89.81 to 90.19
     - 1125 mV
     - 2.298 / 2.769
     - 1.808 V
     - 1.479 V

Every row that the benches print is met at every crossing except
``shifter_phase``, which reads 101.6 to 111.6 degrees there as at the sign-off
corners (section 15). The buffer's smallest swing, 414 mV at ss with low R and
C, is the nearest to its limit. The tank, bias and buffer runs were made on the
final netlists of those blocks before the core's padding was last trimmed,
which does not bear on them. The crossings are not repeated in CI and have no
rows of their own, because none of them comes nearer to a limit than the
sign-off corners do, apart from the buffer's swing.

15 Shifter trim range
=====================

On the psi bench at VTUNE 0.9 V the old direct path gave -14.5, -8.0, -6.4 and
-5.9 degrees of resonator phase for codes 00, 01, 10 and 11 at tt, and no code
reached zero at ss_hot. Its single pair ran at a large overdrive, its source
near 0.3 V left the trim tails and their series switches out of saturation,
and a shared pair's transconductance grows only with the root of its current.

The direct path is now three identical units, each a crossed pair (W 2 um,
L 0.15 um), a switch (W 6 um) and a tail of two mirror units. TRIM0 switches
unit 0 and TRIM1 switches units 1 and 2, so the direct current is linear in
the code (0.193, 0.385 and 0.578 mA at tt for codes 01, 10 and 11) and no tail
shares another's headroom. The units switch hard (peak ratio 1.1 to 1.2 on the
shifter bench), so each unit's current is set by its tail. The shifter note
gives the sizing runs. On the schematic the codes gave the resonator phases
listed below (``signoff sim``, psi bench, VTUNE 0.9 V).

.. list-table:: Resonator phase against trim code, schematic
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 00
     - 01
     - 10
     - 11
   * - tt
     - -13.9
     - -7.5
     - -0.7
     - 6.4
   * - ss_cold
     - -6.2
     - -0.5
     - 5.8
     - 11.7
   * - ss_hot
     - -13.2
     - -8.2
     - -3.1
     - 2.0
   * - ff_hot
     - -7.9
     - -2.8
     - 4.0
     - 11.2

These figures were taken before the free-running runs held the other tank.
Rows ``trim_range_low`` (code 00 at most 0) and ``trim_range_high`` (code 11 at
least 0) hold the range at every corner. On the extracted core, with the
mended bench below and the units of W 2 um with two mirror units, code 11
read -2.49 degrees at ss_cold and -1.69 at ss_hot, so ``trim_range_high`` was
missed at both slow corners. Three sizings of the units
were tried on the schematic first. W 1 um pairs with tails of three
mirror units went into triode at ss_hot (unit source at 0.18 V) and gave -4.0
degrees at code 11. W 2 um pairs with 1.5 units gave +0.2 degrees. W 2.5, 4
and 6 um pairs gave more margin at ss_hot, but the free-running runs of the
psi bench at ff_hot locked with I and Q in phase, and at W 6 um code 10 reached
21.3 degrees at ff_hot, past the 20 degrees of ``resonator_phase``.

Two weaknesses of the psi bench were found on the way. With the coupling
tails off the two tanks still locked through the shifter devices, in
quadrature, in phase or in antiphase, and at ff_hot the modes differed by
about 1.3% in frequency, about 15 degrees of psi. Which mode a run took could
flip with a small change of the circuit. The load ratio, which corrects the
free-running frequency for the shifter's loading, also moved with the trim
code (1.0039 to 0.9942 at tt) and supplied most of the step between codes,
because its sweep drove tank I with tank Q and both shifters in the loop.

Both are mended. Each stage now runs free with the other tank held by a
``res_generic_po`` of about 10 ohm, which is present only in those runs and
in the load-ratio sweeps, and each stage has its own probe and bracketing
runs and its own load ratio. In every run of ``build/psi_codes`` the held
tank swings less than 0.02% of the measured one, and the load ratio no
longer follows the code (1.0019 at every code at tt). On the extracted core
code 10 at tt moved from +4.00 to -3.08 degrees, and every code step is now
2.9 to 3.2 degrees. The wider direct pairs above had been judged on the
earlier bench.

A fourth sizing was therefore tried on the mended bench: pairs of W 3 um and
tails of three mirror units (W 9 um, three fingers), drawn by the same layout
script with ``direct_w`` 3.0 and ``direct_tail_fingers`` 3. DRC, LVS and the
core's own row pass (``signoff run signoff/qvco_core.toml``), and the area is
unchanged. In ``signoff run signoff/iriquad.toml`` (commit 2995358) code 11
reads +2.44 (ss_cold) to +6.41 degrees (ff_hot) and code 00 -11.69 to -7.68,
so ``trim_range_high`` and ``trim_range_low`` are met at every corner, and
``trim_range_high`` has left ``signoff/pending``. Each code step is now 4.4 to
4.9 degrees, code 10 reads -2.50 to +1.58 degrees, and the supply power at tt
rose from 19.0 to 19.65 mW. The figures of every code at the four corners are
in the datasheet (Modes, Trim codes).

The six free-running runs stop at 150 ns and are read from 100 ns, which
reads their frequency about 0.2 MHz low (0.1 degree of psi). One point (tt,
code 10, extracted core) then takes 141 s of ngspice on one thread, against
102 s for the earlier bench with its three free-running runs of 200 ns.

The upper free-running run of the bench was raised from 1.07 to 1.35 times
the aimed reference current, because the swing grows more slowly than the
current near the largest swings, and the runs at ff_hot (code 10), ss_cold
(code 00) and tt (code 11) of the extracted core did not bracket the coupled
swing before.

Row ``shifter_phase`` now reads 96.8 (ss_hot) to 111.8 (ff_hot) degrees at
mid code in the CI run (101.6 to 111.6 at the crossings), above its 87 to 93 degrees. The
shifter bench drives the inputs at 1.6 V of common mode, while the tanks sit
at 1.26 to 1.53 V in the oscillator, where the main tails come near the edge
of saturation at ss_hot and the main channel phase falls to 55 degrees against
66.5 on the bench. A unit strength that lifts code 11 above zero at ss_hot puts
code 10 at 95 to 110 degrees on the bench, so the row cannot be met together
with the trim range under its present drive. It stays in ``signoff/pending``.


16 Model
========

``iriquad/model.py`` holds the linear two-stage model and the Leeson estimate,
and ``iriquad/blocks.py`` is the model bench, a command bench of
``signoff/iriquad.toml`` that runs its block decks through the corner's header
and netlist, writes ``parameters.txt`` and prints the model's figures. At one
corner it runs, in this order:

1. the whole oscillator at VTUNE 0.9 V for 120 ns, once with a kit MIM of
   1.6 by 1.6 um (6.1 fF at tt, 0.51% of the tank) across tank I and once across
   tank Q, read from 90 to 120 ns at the tanks;
2. the coil alone in AC, for its admittance and slope at that frequency;
3. the I tank with the Q tank held at its common mode: AC and ``.noise`` with
   every tail off, with the stage tails on at balance, and with the shifter
   tails on alone; a copy of the tail device on the real VB line gives the tail
   noise at twice the frequency;
4. the core with one tank played from its own transistor record (the other
   held), at the recorded swing and at 0.85 of it, for the stage's large-signal
   admittance and the shifters' coupling admittance from the first harmonic.

The bench takes about 80 s on one thread at tt. The model takes one coupling,
the mean of the two shifters' admittances, as its two node equations have it.

16.1 Figures at the four corners
--------------------------------

The figures below come from ``signoff sim signoff/iriquad.toml model --corner C
--samples 0 -j 1 --out build/model/C`` on the extracted core (2026-12-23,
commit 95a6e18). The transistor errors are at the tanks, with the capacitor on
tank I (plus) and on tank Q (minus). The row ``model_agreement`` is judged at
tt alone.

.. list-table:: Model bench at the four corners, extracted core
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Phase noise at 1 MHz (dBc/Hz)
     - Noise factor (dB)
     - Transistors plus / minus (deg)
     - Model (deg)
     - Difference plus / minus (deg)
     - f transistors / model (GHz)
     - Swing transistors / model (mV)
   * - tt
     - -123.0
     - 7.8
     - -3.96 / +4.06
     - -/+4.46
     - -0.50 / +0.40
     - 2.5566 / 2.5609
     - 941 / 960
   * - ss_cold
     - -124.1
     - 8.2
     - -10.52 / +10.63
     - -/+6.38
     - +4.13 / -4.24
     - 2.5650 / 2.5674
     - 992 / 1045
   * - ss_hot
     - -117.4
     - 6.5
     - -4.78 / +4.66
     - -/+3.57
     - +1.20 / -1.08
     - 2.5277 / 2.5342
     - 571 / 575
   * - ff_hot
     - -123.6
     - 7.7
     - -3.35 / +3.46
     - -/+3.33
     - +0.01 / -0.13
     - 2.5191 / 2.5245
     - 1007 / 1018

The capacitor follows the MIM corner, so the asymmetry is 0.51% at tt and 0.38
to 0.63% elsewhere. At tt the noise factor splits into the tank's own noise
(1.06 of 4kTG), the pair (1.06), the two shifters' output noise (2.26) and the
tail near twice the frequency (1.67), with a coupled Q of 13.2 and 0.95 mW of
signal power. The shifters are the largest part because each side has its own
tail, so their noise reaches the output differentially. The worst phase noise
is at ss_hot, where the tank Q falls to 6.2 and the swing to 571 mV.

With the direct units of section 15 (commit 2995358) the model bench in
``signoff run`` gives -122.8 dBc/Hz at tt, and -4.36 degrees against the
transistors' -3.57 and +3.68, so row ``model_agreement`` reads -0.79 and +0.68
degrees. The datasheet lists the four corners of that circuit.

16.2 Agreement with the transistors
-----------------------------------

Driven with pure sines, the first version of the bench put the stage's
susceptance 0.19 mS (1%) high and its conductance 0.09 mS low, so the model's
oscillation came out 0.6% below the transistors and its swing 8% above them
(2.5407 GHz and 1018 mV at tt). Playing each tank's recorded waveform, with its
harmonics and common-mode ripple, brought the model within 0.17% and 2%. The
same change moved the phase error from the asymmetry from -4.16 to -4.46
degrees, against the transistors' -3.96 and +4.06.

The agreement is not yet a proof of the model. On the schematic core (``signoff
sim ... model --corner tt --schematic``, which runs at 2.894 GHz without the
drawn wiring) the model gives 6.37 degrees against the transistors' 2.96, a miss
of 3.41 degrees, and at ss_cold on the extracted core it gives 6.38 against
10.5. At every corner and on both netlists the model's tank with more
capacitance swings more (+0.07 to +0.24 dB), while the transistors' swings less
(-0.04 dB on the schematic and -0.14 dB on the extracted core at tt). Through
the varactors' swing-dependent capacitance this moves the phase error by about
a fifth. These checks were run at tt on the extracted core:

* The two one-port drives, added, predict the port currents of a drive of both
  tanks in quadrature within 0.04 mS, and their change over I/Q angles of 85 to
  95 degrees within 12%. The change of the I port with the I swing, with Q
  swinging, is 2.47 + j1.57 mS/V against 2.45 + j1.55 from the held drive and
  the coupling term.
* Played back on both tanks at once, the transistors' own waveforms of the
  asymmetric runs give port currents 0.04 mS (real) and 0.06 mS (imaginary)
  away from what the coils carry in those runs, and the model misses the port of
  the smaller tank by 0.11 mS (real).

The first harmonic of the port currents therefore depends on the waveform's
shape by 0.04 to 0.1 mS, which is as large as the in-phase balance that sets the
amplitude response (2 Re(yc) times the phase error, 0.04 mS at tt). A model that
takes one describing function a port cannot settle the sign of that response.
This is recorded as finding M2 of the design review and listed in the
datasheet as not verified.

The model's resonator phase is -7.6 degrees at tt (shifters lagging at 68.8
degrees of coupling phase), where the psi bench reads +4.0 degrees. The model
takes the stage's own susceptance at the oscillation with the shifter tails on,
and the psi bench a free-running run with them off and a small-signal load
correction (section 15). Both lie inside the 20 degrees of the row.

16.3 Second circuit fault
-------------------------

``tests/faults/qi_trim_bits_swapped.patch`` swaps the trim bits of the Q-to-I
shifter in the layout script and the schematic, so that at the mid code it
runs one direct-path unit where the I-to-Q shifter runs two. LVS matches the
patched layout to the patched schematic. The circuit still oscillates at every
corner (2.511 to 2.558 GHz, 571 to 1010 mV), and the model bench on the patched
copy (``signoff sim ... model --corner C`` after ``make layout``) gave the
figures below.

.. list-table:: Model bench with the trim bits of the Q-to-I shifter swapped
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - ``model_agreement`` (deg)
     - Transistors plus / minus (deg)
     - Phase noise at 1 MHz (dBc/Hz)
   * - tt
     - 6.37
     - -10.41 / -2.02
     - -123.1
   * - ss_cold
     - 17.88
     - -23.91 / -2.70
     - -124.5
   * - ss_hot
     - 7.93
     - -11.34 / -2.43
     - -117.7
   * - ff_hot
     - 6.30
     - -9.59 / -2.59
     - -123.8

The unequal shifters add about 6 degrees of I/Q error at tt (the mean of the two
transistor figures), which the model has no term for. The phase noise moves
by less than 0.2 dB, so no slip of a single device or wire found here moves it
past -102 dBc/Hz while the circuit still oscillates. The fault is aimed at
``model_agreement``.

16.4 What the estimate leaves out
---------------------------------

ngspice has no periodic noise analysis, so the phase noise is an estimate from
``.noise`` at the operating point. The pair is taken as hard-switched, with a
straight transfer up to full steering, and the shifters' noise as stationary.
Flicker noise and its up-conversion, the conversion of tail noise near DC into
frequency through the varactors' common-mode sensitivity, the noise of the
buffers, the sampler load and the supply, and the VTUNE line's noise are not in
the estimate. It shows the 20 dB a decade of white noise alone.

17 Shifter phase, three attempts
================================

Row ``shifter_phase`` holds the channel phase of one shifter at mid code to 87
to 93 degrees at every corner, on the shifter bench (0.45 V peak differential
at 1.6 V of common mode). It has been missed in three forms, listed below.

.. list-table:: Attempts on the shifter phase at mid code
   :header-rows: 1
   :widths: 34 22 44

   * - Attempt
     - Channel phase (deg)
     - Run
   * - Single direct pair, first sizing
     - 79.4 (ss_hot) to 88.8 (ff_hot)
     - ``signoff run`` of the closed schematic (section 6)
   * - Three direct units, sized for the trim range
     - 96.8 (ss_hot) to 111.8 (ff_hot)
     - CI run on the extracted core (section 15)
   * - The same shifter at the oscillator's own swing and common mode
     - 72.1 (ss_hot), 80.0 (tt), 84.2 (ff_hot)
     - ``signoff sim signoff/iriquad.toml shifter --corner tt,ss_hot,ff_hot --at vcm=1.41
       --at vin=0.945``, schematic, 2026-12-23

At a fixed code the channel phase spreads over 9 to 18 degrees across the
corners, more than the 6 degrees of the row, because the degenerated pair's phase
follows its transconductance. A static trim can centre the spread but not
narrow it, and the direct path that the trim-range rows need moves the whole
spread up by 20 to 40 degrees. The row is therefore out of reach without a
bias that tracks the corner. With the stronger direct units of section 15 it
reads 112.3 (ss_hot) to 129.9 degrees (ff_hot) in ``signoff run`` (commit
2995358), and it stays printed as unmet in ``signoff/pending`` with that
figure.

The third attempt also shows that at the oscillator's swing, about twice the
0.45 V of the bench, the main pairs switch fully (peak current 1.04 of the
tail at tt and 1.14 at ss_hot, against the 0.7 of the plan) and the channel
phase lags 10 to 18 degrees behind 90. The model bench reads the same lag from
the first harmonic of the coupling (68.8 degrees of coupling phase at tt,
which with the pin's lag of about 11 degrees matches the 80 degrees of the
channel), and its resonator phase of -7.6 degrees follows from it.

The row was then re-pointed at the coupling phase in the oscillator, and met
once the shifters were driven through a capacitive divider with linear direct
units (section 20).

18 Bias noise through the tail currents
=======================================

The model's first phase-noise estimate counted only white noise near the
carrier (tank, pair, shifters and the tail at twice the frequency) and read
-122.8 dBc/Hz at 1 MHz at tt. It left out the bias's low-frequency noise, which
moves every tail current together. The tail currents set the swing and, through
the centre-tap resistor, the tanks' common mode, and both move the frequency.

18.1 Failing case
-----------------

The design as landed at commit ba1be50 was run with the low-frequency part of
the model bench (section 18.3) at tt, VTUNE 0.9 V, on the extracted core
(``signoff sim signoff/iriquad.toml model --corner tt --samples 0 -j 1`` in a
checkout of that commit with the bench and model files of this change copied
in, 2026-12-23). The figures are listed in the table below.

.. list-table:: Low-frequency path of the landed design, tt, extracted core
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - How
   * - Noise at VB at 100 kHz, 1 MHz and 10 MHz
     - 110, 42.4 and 17.2 nV/rtHz
     - ``.noise`` at the balanced DC point, EN high
   * - Noise at CT at the same offsets
     - 191, 74.0 and 30.0 nV/rtHz
     - same
   * - Largest part of both
     - reference diode XM1 of ``bias``, flicker (22.6 of 23.0 uV in a 100 kHz band at CT)
     - per-device contributions of ``.noise``
   * - Frequency against IREF
     - +71.3 MHz per unit dI/I (static, 1% steps)
     - whole oscillator, 120 ns runs
   * - Frequency against IREF at 1 MHz
     - 712.9 kHz deviation for a 1% sine, against 712.6 kHz predicted (0.003 dB)
     - ``make fm-check`` (section 18.4)
   * - Frequency against CT
     - -452 MHz/V
     - whole oscillator, 0.2 mA pushed into and out of CT
   * - CT against VB for an IREF step
     - -1.70 V/V
     - same runs
   * - Supply pushing, 1.80 to 1.89 V and 1.71 to 1.80 V
     - -450 and -384 MHz/V
     - whole oscillator, supply stepped by 90 mV
   * - Phase noise at 1 MHz, gate-line path alone
     - -99.6 dBc/Hz
     - model bench
   * - Phase noise at 1 MHz, every path
     - -99.5 dBc/Hz, against -102 (limit) and -122.8 (white part alone)
     - model bench

The centre-tap path and the amplitude path partly cancel: CT moves by -1.70
times VB, so of the gate line's +347 MHz/V about -770 MHz/V comes through the
centre tap and the rest through the swing. The total misses the limit by
2.5 dB, so the headline figure of the landed design did not stand.

18.2 Quiet bias
---------------

The tail current was made quiet at its source rather than at the centre tap,
because a quiet centre tap alone would leave the swing path. ``netlist/bias.spice``
now holds the reference diode on whatever EN is and passes its voltage to the
tail gates through a 200 kohm high-resistance poly resistor into 30 pF of MOS
capacitance, a pole near 27 kHz. The tail gates are switched between two
paths by EN and two RC delays. For the first 45 to 60 ns after EN rises they
charge from the diode directly (the fast path), so the filter capacitor never
charges them. Then the filtered path closes, and 25 to 30 ns later the fast
path opens, so the gate line is never left floating. While EN is low the
filter resistor is bypassed, so the capacitor follows the diode within about a
microsecond of IREF. Every switch that passes the gate line's 1 V is a
low-threshold PMOS in an n-well tied to the filtered node.

Per-device ``.noise`` at VB in a band of 0.95 to 1.05 MHz at tt (the model
bench's DC-point deck with the VB analysis narrowed, run under the sign-off's
compatibility mode, 2026-12-23) gives 2.9 nV/rtHz in all: the two switches of
the filtered path 1.6 nV/rtHz each, the filter resistor 1.4 (its body's thermal
noise, so the kit's poly resistor does make noise in ngspice), the diode 1.0.
At 1 MHz VBC carries 15% more than VB, the transmission gate's own part.

The change was read by one reviewer given only the specification, the plan
and the proposal, before it was built. Its six findings (Q1 to Q6 of the design
review) were all taken into the netlist above: the first proposal used
standard PMOS switches, which have no overdrive at -40 C, it handed over
break-before-make, which left the line floating and kicked it by 15 mV, it had
no way to charge the filter quickly after IREF appears, and its switches and
transmission gate were too resistive for the noise budget.

18.3 Low-frequency part of the model
------------------------------------

``iriquad/lowfreq.py`` adds to the model bench, at the same corner and on the
same netlist:

1. ``.noise`` of the whole IP at its balanced DC point, EN high and VTUNE held
   at the pin: the density at VB and VBC over 100 kHz to 10 MHz, five points a
   decade, and the centre tap's own noise (every device outside the bias, the
   core and the buffers, from the per-device contributions in bands 10% wide);
2. ``.noise`` of a copy of each tail kind (stage, shifter main, direct unit)
   with its gate on a quiet source at the IP's own gate-line voltage and its
   drain at the IP's own tail voltage, for the device's own drain noise;
3. thirteen whole-oscillator runs of 120 ns, four at a time, read from 80 to
   120 ns: nominal, IREF up and down by 1% (frequency against the gate line),
   0.2 mA into and out of CT, the supply up and down by 90 mV, and 2% of each
   tail's current added at the stage tails, at the first main tail of each
   shifter and at the common source of each shifter's direct unit 1.

Each source's frequency noise is its sensitivity squared times its density,
counted once for every uncorrelated copy (two main tails and two direct units
that are on at the mid code, per shifter), and L(fm) = S_f(fm) / (2 fm^2).
``pn_1mhz_dbc`` is the power sum of this part and the white Leeson part. The
sensitivities are static because every node concerned settles within
nanoseconds, far faster than 10 MHz, and section 18.4 checks this at 1 MHz.

The direct units' sources and tail drains are labelled in the drawn core
(section 19), so unit 1 is stepped and copied where it runs. The code step from
00 to 01 at tt (24.3 MHz for 0.3 mA in each shifter, section 15, about
40 MHz/mA) agrees within 10% with the 37.0 MHz/mA read this way; an earlier
reading at the common source of unit 0, which is off at the mid code, gave
42.4 MHz/mA.

Sources not counted, each sized:

* the cross-coupled pairs' and shifter pairs' own flicker, which reaches the
  phase only through the waveform's asymmetry (not estimated here);
* the buffers' tails, which load the tanks only through the buffers' input
  capacitance;
* the loop filter's noise on VTUNE and the user's IREF and supply noise, which
  belong to the system: the datasheet gives the sensitivities instead;
* the VB-to-VBC transmission gate's own noise reaches VBC alone, so it moves
  only the shifter tails. The gate line is counted with the larger of the two
  lines' densities at each offset, which bounds that part from above (VBC is
  15% above VB at 1 MHz with the quiet bias, and 0.3% above with the landed
  one).

18.4 Check of the sensitivity in a transient
--------------------------------------------

``make fm-check`` runs the command bench ``fm`` at tt: the same IREF steps and
DC point as the model, then a whole-oscillator transient of 2.2 us with a 1%
sine at 1 MHz on IREF. The rising zero crossings of tank I from 200 ns are
fitted with a quadratic drift and a sine and cosine at 1 MHz, and the
deviation is 1 MHz times 2 pi f0 times the fitted time amplitude. The
prediction is the gate line's static sensitivity times the gate line's
response to IREF at 1 MHz from ``.ac``.

.. list-table:: FM check at tt, extracted core
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Design
     - Predicted (kHz)
     - Measured (kHz)
     - Difference (dB)
     - Run
   * - Landed (commit ba1be50)
     - 712.6
     - 712.9
     - +0.003
     - ``signoff sim signoff/iriquad.toml fm --corner tt`` in the same checkout of ba1be50, 2026-12-23
   * - Quiet bias
     - 17.27
     - 17.19
     - -0.038
     - the same command (``make fm-check``) on this change, 2026-12-23

Both agree within the 1 dB asked for. No quiet centre-tap feed was built, so
there is no second source to check.

18.5 Resonator phase from the driven run
----------------------------------------

The model's resonator phase at tt (-4.2 degrees) and the psi bench's (between
0.0 and -2.5 degrees over the corners) differed by about 4 degrees with no
reason given. The model bench now prints ``psi_driven_deg``, atan(B/G) of the
I stage from the driven run itself, at the transistors' own frequency and
swing, so that the model's solution plays no part. It reads -6.6 degrees at
tt (model bench, quiet bias). The gap therefore does not come from the model's
solution of the node equations, which moves the figure by 2.5 degrees towards
the bench. It lies between the driven run's stage admittance, whose
susceptance includes the pair's and the loads' large-signal part at the
coupled frequency, and the psi bench, which takes each stage's free-running
frequency with the other tank held by a resistor. The cause was not found in
this change and the gap is listed in the datasheet.

18.6 Quiet bias at the four corners
-----------------------------------

The model bench at every corner (``make plot-noise``, ``build/plots/model``,
2026-12-23, extracted core) gives the figures below at 1 MHz. Row
``phase_noise`` is judged at tt alone.

.. list-table:: Phase noise with every path counted, quiet bias
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - Corner
     - Total (dBc/Hz)
     - White (dBc/Hz)
     - Low-frequency (dBc/Hz)
     - Gate line (dBc/Hz)
     - One shifter's direct tails (dBc/Hz)
     - IREF (MHz per unit)
   * - tt
     - -114.1
     - -122.8
     - -114.7
     - -121.8
     - -119.2
     - +70.7
   * - ss_cold
     - -117.3
     - -124.0
     - -118.3
     - -145.5
     - -122.4
     - -4.4
   * - ss_hot
     - -115.1
     - -117.3
     - -119.0
     - -125.0
     - -125.0
     - +50.5
   * - ff_hot
     - -111.8
     - -123.3
     - -112.2
     - -117.5
     - -119.0
     - +119.4

Every corner meets the limit of -102 dBc/Hz and the stretch of -108, and the
target of -110 dBc/Hz set for the quiet bias: by 4.1 dB at tt and 1.8 dB at
ff_hot, where the stronger IREF sensitivity lifts the gate line's part. The quiet bias took one design, reviewed before it
was built. With the landed bias the same bench read -99.5 dBc/Hz at tt.

18.7 Failures met on the way
----------------------------

The first low-frequency runs were plain ngspice decks run by hand against the
sign-off's header and netlist. They read +53.5 MHz per unit dI/I and a carrier
of 2.585 GHz at tt, against +71.3 MHz and 2.574 GHz through the sign-off.
Cause: the sign-off runs ngspice with the kit's compatibility mode (``set
ngbehavior=hsa`` in the ``.spiceinit`` that it provides), and without it the
kit's resistors and their scaling are read differently; the centre tap sat
29 mV away. Fix: every low-frequency deck runs inside the model bench or the
``fm`` bench, under the sign-off, and the hand runs were discarded.

The first proposal of the quiet bias failed its review in six places (design
review, findings Q1 to Q6), the worst being standard PMOS switches with no
overdrive at -40 C. Each was mended before the netlist was written.

With the quiet bias the direct-path tails of the shifters are the largest
low-frequency source (-119.2 dBc/Hz each at 1 MHz at tt). Their tails are three
mirror units of W 3 um and L 0.5 um each, and a direct unit's current moves the
frequency six to seven times more per ampere than a main tail's, because it turns the
coupling's phase rather than its size. Longer and wider direct tails, drawn with
the tail-gate switch of finding L4, are the next step for margin.

19 Shifter linearity and tail headroom
======================================

The qvco bench prints two kinds of figure that no row judges. The first is the
peak ratio of each shifter pair, the fundamental peak of a side's drain
current over its mean current, which in steady state is its tail's current. A
fully switched side reads 4/pi, about 1.27. The second is the least Vds - Vdsat
of every tail over 150 to 200 ns, for the stage tails, the main tails and the
direct-unit tails that are on at the mid code. The extracted core's devices are
renumbered, so the post (``iriquad/waves.py``) solves copies of the schematic
devices at DC on the recorded node voltages, 32 points a cycle, with the run's
own models. The direct units' sources and tail drains carry labels in the
layout for this. The copies are nominal devices and hold channel current only,
and the post fails at a trim code other than 10.

The figures below were taken from the committed design with these benches
added, before the quiet bias (``signoff sim signoff/iriquad.toml qvco --corner C
--samples 0``, 2026-12-23). They are the worse of the two shifters, at VTUNE
0.2, 0.9 and 1.6 V.

.. list-table:: Peak ratio and tail headroom, extracted core
   :header-rows: 1
   :widths: 14 17 17 17 17 18

   * - Corner
     - Main pair ratio
     - Direct pair ratio
     - Stage tail (V)
     - Main tail (V)
     - Direct tail (V)
   * - tt
     - 1.06 / 1.17 / 1.41
     - 1.35 / 1.31 / 1.52
     - +0.28 / +0.39 / +0.28
     - -0.07 / -0.09 / -0.10
     - +0.12 / +0.19 / +0.13
   * - ss_cold
     - 1.20 / 1.31 / 1.49
     - 1.38 / 1.40 / 1.56
     - +0.19 / +0.25 / +0.17
     - -0.13 / -0.13 / -0.14
     - +0.04 / +0.09 / +0.05
   * - ss_hot
     - 0.63 / 0.99 / 1.08
     - 1.07 / 1.22 / 1.29
     - +0.06 / +0.11 / +0.08
     - -0.12 / -0.18 / -0.18
     - -0.09 / -0.07 / -0.08
   * - ff_hot
     - 1.05 / 1.14 / 1.38
     - 1.38 / 1.32 / 1.53
     - +0.41 / +0.49 / +0.40
     - -0.00 / -0.04 / -0.03
     - +0.22 / +0.28 / +0.24

The main pairs switch fully at the operating swing, against the 0.7 of the
plan, which is the nonlinearity that sets the coupling's AM-PM conversion
("Trade-Off Between Phase-Noise and Signal Quadrature in Unilaterally Coupled
Oscillators", sections III and IV). Every main tail leaves saturation at the
bottom of each cycle at all four corners, by up to 0.18 V at ss_hot. The
direct-unit tails are in triode at ss_hot (0.27 V of Vds against 0.34 V of
Vdsat at VTUNE 0.9 V) but keep 0.04 to 0.09 V at ss_cold, so the ss_cold case
of the review (finding L4) was not reproduced on this bench, and the slow hot
corner is the one to mend. The circuit was not changed. The sign-off run of
this change (``signoff run signoff/iriquad.toml``, 2026-12-23) prints them with
the quiet bias at VTUNE 0.9 V within 0.02 of the table: main pairs 1.17 (tt),
1.30 (ss_cold), 0.99 (ss_hot) and 1.13 (ff_hot), main tails -0.09, -0.12, -0.18
and -0.04 V, direct tails +0.19, +0.10, -0.07 and +0.29 V.

With the divider the main pairs' peak ratio is about 0.6 at tt and every tail
keeps its saturation at every corner (row ``tail_headroom``, section 20).

20 Centre tap from the reference and linear shifters
====================================================

Rows ``var_vgs_max_cold`` and ``shifter_phase`` stood pending for one cause.
The shifters' gates sat on the tank nodes, so their common mode was the
centre tap and they took the whole swing, and the centre tap followed VDD
through a resistor. It could not come down to spare the varactors at 1.89 V
without starving the shifter tails, and the shifters switched fully at the
operating swing. The change below breaks that tie. It was read by one
reviewer before it was built (design review, section 8).

20.1 Design
-----------

``ct_feed`` holds both centre taps with a native NMOS follower
(nfet_03v3_nvt, W 2000 um, L 0.5 um) from VDD. Its gate is a filtered copy of
IREF in a res_high_po: a long copy of the IREF diode (W 7 L 4) with a native
cascode gated by the diode, turned round by a PMOS mirror (W 240 L 4) into
about 28 kohm, then 4.8 Mohm into 10 pF. The resistor corner moves the level
the right way, low at ff where the varactors need it low and high at ss where
the tails need headroom, and the follower's Vgs falls at ff. A bypass of the
filter resistor stays closed while EN is low and for about 2 us after it, and
a buffered copy of EN pushes the follower's gate charge into the filter node
when the tails turn on.

``shifter_bias`` makes VBG from a replica of the direct pairs on a resistor,
filtered to about 300 kHz, and inverts the trim bits. Each shifter drives its
pairs through a MIM divider, its direct units are linear low-threshold pairs,
and their tails are switched at the gate (pshift design note, section 1).

20.2 Failures met on the way
----------------------------

* The first feed copied the diode with a half-unit device and filtered at
  13 kHz. The centre tap carried 4.1 nV/rtHz at 1 MHz (schematic, ``.noise``
  of the whole IP), of which the copy gave 2.9 and the diode 1.6. Fix: the
  long copy and the 3.3 kHz filter (1.8 nV/rtHz in all on the schematic).
* The PMOS mirror's output sat within 0.3 V of VDD and left saturation, so
  the centre tap moved 0.84 V per volt of supply at tt. Fix: a wider and
  longer PMOS, less current and the cascoded copy (0.17 V/V at tt, of which
  the follower's own 0.12).
* The reference charged too slowly: 44 mV short at EN, 2 us after the supply.
  Fix: 10 pF of filter on a 40 uA reference (0.7 mV short).
* The model's gate-line sensitivity read -2470 MHz/V, because a step of IREF
  now moves the centre tap too. Fix: the gate line is stepped by 50 nA into
  its filter node, and the IREF steps give the IREF sensitivity alone.
* The first full sign-off missed ``frequency_drift`` at ss_hot (-0.052%):
  the follower's gate charge, which jumps when the tails turn on, pulled the
  filter node down by 55 to 100 mV, and the centre tap was still moving 5 mV
  in the 150 to 200 ns window. Fix: the buffered EN kick of 0.45 pF (0.1 to
  1.5 mV in the window on the ``ct_feed`` bench). Driven from the EN pin
  itself, the kick slowed the pin by 0.5 ns and the gate line's settling
  with it.
* The same run missed ``bias_settling`` at ss_hot (31.7 ns): the shifters
  loaded VBC with 38 units at code 11, against 25 before, and the gate line
  is charged by IREF alone. Fix: eight units a main tail and four a direct
  tail, with the direct pairs at L 0.5 (28 units, 28.6 ns on the bias
  bench).
* The same run missed ``trim_range_low`` at ff_hot (+7.4 degrees at code
  00). The psi bench scales IREF in its free-running runs and shifted the
  supply to hold the centre tap, but the tap now follows IREF and hardly the
  supply, so the free-running tanks ran at another tap and frequency (at
  ff_hot, code 00, 2.577 GHz free against 2.631 GHz coupled, +23 degrees with
  the step 4 shifter). Fix: the psi bench holds the feed's gate line at its
  coupled level and sinks the current that the run lacks from the tap
  (-6.8 degrees at ff_hot, code 00, on the same shifter).
* The MIMs of the divider were first listed top plate on the tank; the kit's
  first terminal is the top plate, and LVS tells the plates apart. Fix: the
  bottom plate faces the tank in the schematic and the layout.
* Magic drew the resistors' implant only on a cell's first GDS write, so the
  alone cells came out as generic poly. Fix: the core is written first and
  each subcell alone as a flat copy.

20.3 Pairs' flicker
-------------------

The model counts the pairs' own flicker. A 5 mV offset in series with one
gate (the core's extracted netlist edited in the step deck) gives each pair
kind's static sensitivity, and ``.noise`` of a copy of the device at the
balanced DC point gives its drain noise, referred to the gate by its gm. The
stage pairs, counted four times, give about -137 dBc/Hz at 1 MHz at tt, and
the shifter pairs less than -145 dBc/Hz (model bench). The copy sits at the
balanced DC point, so the flicker of a device that switches over the cycle is
estimated at its mean current.

20.4 Stage tails without the centre-tap resistor
------------------------------------------------

With the landed resistor feed a stage tail moved the frequency by +3.8
MHz/mA, because the resistor's drop lowered the tap as the tail current and
the swing grew, which cancelled most of the varactors' amplitude-to-frequency
conversion. With a stiff tap the same step reads -12 to -14 MHz/mA on the
extracted core (-27 MHz/mA on the schematic, whose tank runs at 2.97 GHz),
and the two stage tails are the largest low-frequency sources (-122.5 dBc/Hz
each at 1 MHz at tt). The total still meets -114 dBc/Hz; longer stage tails
are the next step for margin, at the price of gate charge on VB.

20.5 Crossings
--------------

The qvco and bias benches were run once, outside CI, at the seven crossings
of ``benches/crossings.toml`` that the specification's ranges allow (ss at
-40 C and 1.89 V, ff at 85 C and 1.71 V, ff at -40 C and 1.89 V, sf and fs at
-40 C and 1.89 V and at 85 C and 1.71 V, each with its process's resistance
and capacitance), on the extracted core of commit 432861e, with the command
below (2026-12-24). The qvco figures are the worst over VTUNE 0.2, 0.9 and
1.6 V; the tuning rows that the command prints as missed are those judged at
the other tuning points, which the crossings' ``--at`` imposes on them.

::

    signoff sim benches/crossings.toml qvco --samples 0 -j 3 --at vtune=0.2,0.9,1.6 \
        --corner ss_cold_hv,ff_hot_lv,ff_cold_hv,sf_cold_hv,sf_hot_lv,fs_cold_hv,fs_hot_lv

.. list-table:: Worst figures at the seven crossings, extracted core
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Worst
     - Crossing
   * - I/Q phase at the outputs
     - 89.93 to 90.27 deg
     - fs_cold_hv, fs_hot_lv
   * - f at VTUNE 0.2 V, highest
     - 2.324 GHz
     - ff_cold_hv
   * - f at VTUNE 1.6 V, lowest
     - 2.623 GHz
     - ss_cold_hv
   * - Tank swing, least
     - 482.9 mV
     - sf_hot_lv, VTUNE 0.2 V
   * - Peak varactor gate voltage
     - 1.633 V
     - sf_cold_hv, VTUNE 0.2 V
   * - Peak pair voltage
     - 1.529 V
     - ff_cold_hv, VTUNE 1.6 V
   * - Tail headroom, least
     - 0.100 V
     - fs_hot_lv, VTUNE 0.2 V
   * - Start-up to 90%, longest
     - 34.4 ns
     - sf_hot_lv, VTUNE 0.2 V
   * - Frequency drift, largest
     - 0.013 %
     - fs_hot_lv at -40 C, VTUNE 1.6 V
   * - Gate line settling (bias bench, schematic)
     - 28.4 ns
     - sf_hot_lv

Every row of the sign-off holds at every crossing.
