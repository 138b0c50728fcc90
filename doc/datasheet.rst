.. ----------------------------------------------------------------------
.. datasheet.rst   iriquad quadrature LC VCO datasheet
.. ----------------------------------------------------------------------

==========================================================
iriquad: 2.5 GHz quadrature LC VCO in SKY130, datasheet
==========================================================

1 Description
=============

iriquad is a quadrature LC VCO for the clock of a 5 Gb/s half-rate clock and
data recovery in an optical-link receiver. It delivers I and Q clocks over
2.45 to 2.55 GHz from two NMOS cross-coupled LC stages. The stages are coupled
through capacitively degenerated phase shifters of about 90 degrees each, so
both tanks run near zero resonator phase shift, where the coupled pair's
effective Q is highest ("Analysis and Design of an Optimally Coupled 5-GHz
Quadrature LC Oscillator", sections III and IV). The core (both stages and
both shifters) is drawn as hard IP, 226.8 by 115.8 um. The coils are outside
the core, and the bias block and the output buffers are delivered as
schematics. The core's schematic netlists carry no layout capacitance and
oscillate about 14% above the extracted core (2.97 GHz at tt, design notes,
section 20.4, against 2.606 GHz at VTUNE 0.9 V, section 4.1), so the IP is
simulated with the extracted core (``make layout``). The bias filters its
reference's noise with a 27 kHz gate-line low-pass and keeps start-up fast
through an enable sequence (section 4.3).

The main figures are listed in the table below. Each names its source:
``extracted`` is the drawn core, extracted by Magic with capacitance only,
between the schematics of the coils, bias and buffers; ``schematic`` is a
block's schematic; ``model`` is the Python model of section 2.3. The run is
the sign-off run of section 2.2 (``signoff run signoff/iriquad.toml`` of the
quiet-bias design, 2026-12-23) unless another is named.

.. list-table:: Main figures
   :header-rows: 1
   :widths: 34 22 26 18

   * - Parameter
     - Value
     - Condition
     - Source
   * - Tuning range
     - 2.244 to 2.695 GHz
     - tt, VTUNE 0.2 to 1.6 V
     - extracted
   * - Tuning range, worst corner
     - 2.295 to 2.593 GHz
     - ff_hot low end, ss_hot high end
     - extracted
   * - Phase noise at 1 MHz
     - -114.6 dBc/Hz
     - tt, VTUNE 0.9 V, every path counted
     - model
   * - I/Q phase error
     - 0.49 deg worst
     - tt, 30 mismatch samples, code 10
     - extracted
   * - Amplitude imbalance
     - 0.22 dB worst
     - tt, 30 mismatch samples
     - extracted
   * - Tank swing
     - 864 mV peak differential
     - tt, VTUNE 0.9 V (352 mV worst)
     - extracted
   * - Supply power
     - 20.62 mW
     - tt, 1.8 V, VTUNE 0.9 V
     - extracted
   * - Start-up to 90% swing
     - within 39.5 ns
     - from the EN edge, every corner
     - extracted
   * - Frequency against IREF
     - -370 MHz per unit dI/I
     - tt, static, VTUNE 0.9 V, mostly through the centre tap
     - extracted
   * - Supply pushing
     - -68 and -78 MHz/V
     - tt, 1.80 to 1.89 V and 1.71 to 1.80 V
     - extracted

1.1 Block diagram
-----------------

Each block is one SPICE subcircuit in ``netlist/``. The I-to-Q shifter is wired
straight and the Q-to-I shifter crossed, which gives the ring its inversion
and makes I lead Q by 90 degrees.

::

                         VTUNE to the varactors of both stages
  coil I == IP,IN == lc_stage I ---> pshift I->Q (straight) ---> QP,QN == lc_stage Q == coil Q
                         ^                                                  |
                         +---------- pshift Q->I (crossed) <----------------+
  IP,IN ---> cml_buf ---> OUT_IP, OUT_IN          QP,QN ---> cml_buf ---> OUT_QP, OUT_QN
  IREF, EN, CPL_EN ---> bias ---> VB (stage and buffer tails), VBC (shifter tails)
  IREF, CPL_EN, TRIM1, TRIM0 ---> shifter_bias ---> VBG (shifter gates), TRIM1B, TRIM0B
  TRIM1, TRIM0, TRIM1B, TRIM0B ---> direct-path tail gates   qvco_core = both stages and shifters
  IREF, EN ---> ct_feed (native follower from VDD) ---> CT, both coil centre taps

1.2 Pins
--------

The pins of the top level ``iriquad`` are listed in the table below. The drawn
core ``qvco_core`` has the pins IP, IN, QP, QN, VTUNE, VB, VBC, VBG, TRIM1,
TRIM0, TRIM1B, TRIM0B and VSS, labelled on metal at its edges.

.. list-table:: Pins
   :header-rows: 1
   :widths: 20 14 66

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - VTUNE
     - input
     - tuning voltage, 0.2 to 1.6 V, from the loop filter
   * - IREF
     - input
     - 100 uA reference current into the bias diode
   * - EN
     - input
     - high enables the oscillator, low turns every tail off
   * - CPL_EN
     - input
     - low turns the shifter tails off (free-running test mode)
   * - TRIM1, TRIM0
     - input
     - direct-path trim of both shifters, mid code 10
   * - OUT_IP, OUT_IN
     - output
     - I clock, differential, into the half-rate sampler's clock input
   * - OUT_QP, OUT_QN
     - output
     - Q clock, lagging I by 90 degrees

2 Specifications
================

2.1 Operating conditions
------------------------

The conditions under which the figures hold are listed in the table below.
The sign-off corners combine them as tt (1.8 V, 27 C), ss_cold (slow, 1.71 V,
-40 C), ss_hot (slow, 1.71 V, 85 C, high resistance and capacitance) and
ff_hot (fast, 1.89 V, 85 C, low resistance and capacitance).

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 34 30 36

   * - Parameter
     - Range
     - Note
   * - Supply VDD
     - 1.71 to 1.89 V
     - through 0.5 ohm of package and grid in the testbenches
   * - Temperature
     - -40 to 85 C
     -
   * - IREF
     - 100 uA
     - from a source of 1 Mohm output resistance, present at least 2 us before EN rises
   * - VTUNE
     - 0.2 to 1.6 V
     - through 1 kohm, 20 pF of loop filter at the pin
   * - EN, CPL_EN, TRIM1, TRIM0
     - 0 or VDD, static
     - through 1 kohm in the testbenches
   * - Coils
     - 2 x 1.5 nH a tank, Q 10 at 2.5 GHz and 27 C
     - centre-tapped, outside the core, loss in kit met5
   * - Load of each output
     - four nfet_01v8 gates (W 2 um, L 0.15 um) a side and 20 fF
     - the half-rate sampler's clock input

2.2 Electrical characteristics
------------------------------

.. include:: characteristics.rst

2.3 Model
---------

The phase noise is an estimate of the Python model (``iriquad/model.py``),
because ngspice has no periodic noise analysis and its devices are silent in
transient. It has two parts, which add as powers. The white part near the
carrier is Leeson's formula with the coupled Q of "Trade-Off Between
Phase-Noise and Signal Quadrature in Unilaterally Coupled Oscillators",
equation 10, and a noise factor from ``.noise`` of each block at its operating
point on the extracted core (the tank with its coil and route, the pair at
balance, the shifters, and the tail near twice the frequency). The
low-frequency part is the noise of every tail current, of the gate line, of
VBG, of the centre tap with its feed and of the pairs' own flicker, from
``.noise`` of the whole IP at its balanced DC point and of device copies, with
flicker included, turned into frequency by static sensitivities from short
whole-oscillator runs, and L(fm) = S_f(fm) / (2 fm^2). The same bench solves
the two stages' node equations with the admittances taken from the first
harmonic of each tank's own recorded waveform, and compares the I/Q phase
error that 0.5% more capacitance on one tank causes with that of the
transistors. The figures at the four corners are listed in the table below
(``make plots``, ``build/plots/model``, extracted core of commit 432861e,
2026-12-24). Rows ``phase_noise`` and ``model_agreement`` are judged at tt
alone.

.. list-table:: Model bench at the four corners
   :header-rows: 1
   :widths: 12 14 13 13 12 18 18

   * - Corner
     - Phase noise at 1 MHz, total (dBc/Hz)
     - White part (dBc/Hz)
     - Low-frequency part (dBc/Hz)
     - Noise factor (dB)
     - I/Q error, transistors / model (deg)
     - Model less transistors (deg)
   * - tt
     - -114.6
     - -121.4
     - -115.7
     - 8.5
     - -4.45 / +4.56, -/+4.31
     - +0.13 / -0.25
   * - ss_cold
     - -113.8
     - -123.1
     - -114.3
     - 9.0
     - -5.12 / +5.20, -/+4.87
     - +0.25 / -0.34
   * - ss_hot
     - -114.4
     - -115.9
     - -120.0
     - 7.2
     - -4.75 / +4.87, -/+4.43
     - +0.32 / -0.44
   * - ff_hot
     - -113.9
     - -121.1
     - -114.8
     - 8.6
     - -4.18 / +4.28, -/+4.05
     - +0.12 / -0.23

The two figures of each I/Q column are for the capacitor on tank I and on
tank Q. At tt the largest low-frequency sources at 1 MHz are VBG (-121.4
dBc/Hz), each stage tail (-122.4), the gate line (-126.2), each shifter's
direct tails (-126.9) and the centre tap with its feed (-127.8). The stage
pairs' flicker gives -136.8 and the shifter pairs' less than -150.

2.4 Sensitivities
-----------------

The sensitivities of the frequency to the pins and inner nodes, from the model
bench at tt, VTUNE 0.9 V (``signoff run`` of commit 432861e), are listed in the
table below. They set what the user's reference, supply and loop filter may
add.

.. list-table:: Frequency sensitivities at tt
   :header-rows: 1
   :widths: 40 25 35

   * - Source
     - Sensitivity
     - Note
   * - IREF
     - -370 MHz per unit dI/I
     - static, mostly through the centre-tap feed, whose 3.3 kHz filter divides it by about 300 at 1 MHz
   * - Supply VDD
     - -68 MHz/V (up), -78 MHz/V (down)
     - 90 mV steps from 1.80 V; the centre tap moves 0.18 V per volt of supply
   * - Centre tap CT
     - -396 MHz/V
     - inner node
   * - Gate line VB and VBC together
     - -204 MHz/V
     - inner node
   * - Shifter gate bias VBG
     - +17.6 MHz/V
     - inner node
   * - One stage tail's current
     - -12.5 MHz/mA
     - inner node
   * - One shifter main tail's current
     - -0.1 MHz/mA
     - inner node
   * - One shifter's direct-path current
     - +11.7 MHz/mA
     - inner node
   * - Offset on one cross-coupled pair gate
     - -9.2 MHz/V
     - inner node, for the pairs' flicker

The FM check (``make fm-check``) was not repeated with the centre-tap feed. Its
prediction now adds the IREF responses of the gate line, the centre tap and VBG
as phasors; the last run of it, with the landed feed, gave 17.19 kHz against
17.27 kHz predicted.

3 Typical performance curves
============================

Each curve below is drawn by ``make plots`` from the runs it names, into
``doc/plots/``.

.. figure:: plots/tuning.png

   Oscillation frequency against VTUNE at the four corners, mid trim code
   (``signoff sim ... tuning``, ``build/plots/tuning``, extracted core).

.. figure:: plots/phase_noise.png

   Phase noise against offset at the four corners, VTUNE 0.9 V (model bench,
   ``build/plots/model``, model on the extracted core). The solid curve is the
   total, the dashed one the white part and the dotted one the low-frequency FM
   part, whose 1/f^3 slope dominates below about 2 MHz.

.. figure:: plots/mismatch.png

   I/Q phase error against output amplitude imbalance over the 30 fixed-seed
   mismatch samples, tt, VTUNE 0.9 V, code 10 (``signoff sim ... qvco --samples
   30``, ``build/plots/mismatch``, extracted core).

.. figure:: plots/startup.png

   Tank I envelope from the EN edge at the four corners, VTUNE 0.9 V
   (``build/plots/startup``, extracted core).

.. figure:: plots/qvco_outputs.png

   Start-up envelopes of both tanks and the last 1.2 ns of the outputs at tt,
   VTUNE 0.9 V (``make qvco``, extracted core).

.. figure:: plots/qvco_core_layout.png

   The drawn core, 226.8 by 115.8 um, I stage on the left (``layout/plot.py``
   from ``build/gds/qvco_core.gds``).

4 Modes
=======

4.1 Trim codes
--------------

.. include:: modes.rst

4.2 Coupling-off test mode
--------------------------

With CPL_EN low the bias block opens the transmission gate from VB to VBC and
clamps VBC to VSS, so the main and direct-path tails of both shifters are off
while the stage and buffer tails stay on VB, and ``shifter_bias`` pulls VBG to
VSS, so the shifter pairs are off too. The switched-off shifter devices
still couple the tanks, so the two stages lock to each other in phase, in
antiphase or in quadrature. The resonator phase bench therefore takes each
stage's free-running reference in this mode with the other tank held by a
bench resistor of about 10 ohm (``sky130_fd_pr__res_generic_po``, W 20 um,
L 4 um).

4.3 Enable
----------

With EN low the bias block pulls VB and VBC to VSS, so every tail of the
stages, shifters and buffers is off. The reference diode, the centre-tap
feed's reference and ``shifter_bias`` stay on, and the filters of the gate
line and of the centre-tap feed stay charged, so IREF keeps flowing into the
IP while it is disabled. The centre tap then idles above its
running level with only the feed's bleed on it (0.18 to 0.27 V, ``ct_feed`` bench). IREF must be present for at
least 2 us before EN rises, because both filters follow their references
through bypass switches that are closed only while EN is low (and, for the
centre-tap feed, for about 2 us after EN rises). On EN rising the tail gates
charge from the diode directly and settle within 1% within the figures of row
``bias_settling``. The filtered path takes over 45 to 59 ns after the edge and
the direct path opens 18 to 32 ns later. A buffered copy of EN supplies the
charge that the centre-tap follower's gate takes when the tails turn on, so on
the ``ct_feed`` bench, whose load is a static stand-in for the core's tails,
the tap settles within 2 mV in 0.08 to 0.51 us (schematic). In the whole IP
the tap settles more slowly, and after power-up the frequency stays further
from its final value than the 0.05% of row ``frequency_drift`` for a few
hundred nanoseconds after EN. Row ``frequency_drift`` compares the frequency
over the second half of the 150 to 200 ns window of the qvco bench with that
over its first half; it shows that the record has settled, not the drift from
enable.
The oscillator reaches 90% of its swing within the start-up figures of the
electrical characteristics, and after EN has been low for 100 ns within the
figures of row ``startup_after_toggle``. The supply current drawn while
disabled is not simulated.

5 Logic
=======

The oscillator has no logic. EN, CPL_EN, TRIM1 and TRIM0 are static inputs
driven by the user's logic, and nothing in the IP is clocked or stored, so
there is no Verilog model, logic testbench or synthesis flow. The bias block's
enable sequence is two RC ramps and five inverters, analog timing that is
simulated on transistors with the gate line it drives (bias bench at every
corner). Each level of each pin is simulated on transistors: EN by the
start-up, toggle and bias rows, CPL_EN by the free-running runs of the
resonator phase bench, and the four trim codes by the trim-range rows and
section 4.1.

6 Not verified, and open items
==============================

The following were not run or are not covered by any row:

* Phase noise is an estimate from ``.noise`` at the operating point and static
  sensitivities. The pairs' flicker is counted with each device's noise at the
  balanced DC point, not over its switching cycle. It leaves out the buffers'
  tails, and the noise of the sampler load, the supply, IREF's source and the
  VTUNE line, which the sensitivities of section 2.4 cover for the user.
* The model's agreement with the transistors is judged at tt alone. The
  model's resonator phase, the driven run's and the resonator phase bench's
  disagree by a few degrees, and the cause is not found (design review,
  finding L7).
* The shifter pairs leave saturation at the bottom of the receiving tank's
  swing, where they load that tank (design review, finding R-A4). No row
  judges the pairs; row ``tail_headroom`` judges the tails.
* The centre tap follows the supply by 0.13 to 0.45 V/V over the corners
  (``ct_feed`` bench), so the supply pushing outside tt is larger than the
  row's tt figure and is not judged.
* The tuning stretch is missed at its high end (2.593 GHz at ss_hot).
* The I/Q phase error from tank asymmetry and the mismatch rows are judged at
  tt alone.
* The resonator phase bench reads each stage free-running with the other tank
  held by a bench resistor and the centre tap held by the feed's gate line and
  a sink. The coupling-off mode with both stages running, which the user sees,
  locks the two tanks to each other (section 4.2).
* The varactors' gate-contact and poly resistance is not in the kit's model.
* The bias, buffer and centre-tap feed rows are simulated on block schematics
  with estimated wire loads; the bias, the centre-tap feed, the shifter bias
  and the buffers are not drawn; the extraction is capacitance only; antenna,
  density and LEF checks are not run for the core.
* The model's figures at corners other than tt and the FM check come from make
  targets outside CI (``make plot-noise``, ``make fm-check``); the FM check was
  not rerun with the centre-tap feed. ``make bench BENCH=shifter`` and ``make
  bench BENCH=ct_feed`` run benches that no row uses.

No row is pending: ``signoff/pending`` is empty.
