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
both shifters) is drawn as hard IP, 198.8 by 109.8 um. The coils are outside
the core, and the bias block and the output buffers are delivered as
schematics.

The main figures are listed in the table below. Each names its source:
``extracted`` is the drawn core, extracted by Magic with capacitance only,
between the schematics of the coils, bias and buffers; ``schematic`` is a
block's schematic; ``model`` is the Python model of section 2.3. The run is
the sign-off run of section 2.2 (``signoff run signoff/iriquad.toml``,
commit 2995358) unless another is named.

.. list-table:: Main figures
   :header-rows: 1
   :widths: 34 22 26 18

   * - Parameter
     - Value
     - Condition
     - Source
   * - Tuning range
     - 2.253 to 2.711 GHz
     - tt, VTUNE 0.2 to 1.6 V
     - extracted
   * - Tuning range, worst corner
     - 2.294 to 2.609 GHz
     - ff_hot low end, ss_hot high end
     - extracted
   * - Phase noise at 1 MHz
     - -122.8 dBc/Hz
     - tt, VTUNE 0.9 V (-117.4 at ss_hot)
     - model
   * - I/Q phase error
     - 0.80 deg worst
     - tt, 30 mismatch samples, code 10
     - extracted
   * - Amplitude imbalance
     - 0.19 dB worst
     - tt, 30 mismatch samples
     - extracted
   * - Tank swing
     - 943 mV peak differential
     - tt, VTUNE 0.9 V (384 mV worst)
     - extracted
   * - Supply power
     - 19.65 mW
     - tt, 1.8 V, VTUNE 0.9 V
     - extracted
   * - Start-up to 90% swing
     - 22.1 ns
     - tt, from the EN edge (29.5 ns worst)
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
  TRIM1, TRIM0 ---> direct paths of both shifters       qvco_core = both stages and shifters
  VDD ---> one shared resistor ---> CT, both coil centre taps

1.2 Pins
--------

The pins of the top level ``iriquad`` are listed in the table below. The drawn
core ``qvco_core`` has the pins IP, IN, QP, QN, VTUNE, VB, VBC, TRIM1, TRIM0 and
VSS, labelled on metal at its edges.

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
     - from a source of 1 Mohm output resistance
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
transient. The model bench runs ``.noise`` of each block at its operating point
on the extracted core (the tank with its coil and route, the pair at balance,
the shifters, and the tail mirror with its reference and filter, read near
twice the frequency) and puts them into Leeson's formula with the coupled Q of
"Trade-Off Between Phase-Noise and Signal Quadrature in Unilaterally Coupled
Oscillators", equation 10. The same bench solves the two stages' node
equations with the admittances taken from the first harmonic of each tank's
own recorded waveform, and compares the I/Q phase error that 0.5% more
capacitance on one tank causes with that of the transistors. The figures at
the four corners are listed in the table below (``make plot-noise``,
``build/plots/model``, extracted core, commit 2995358). Rows ``phase_noise`` and
``model_agreement`` are judged at tt alone.

.. list-table:: Model bench at the four corners
   :header-rows: 1
   :widths: 14 16 14 18 18 20

   * - Corner
     - Phase noise at 1 MHz (dBc/Hz)
     - Noise factor (dB)
     - I/Q error, transistors (deg)
     - I/Q error, model (deg)
     - Model less transistors (deg)
   * - tt
     - -122.8
     - 8.0
     - -3.57 / +3.68
     - -/+4.36
     - -0.79 / +0.68
   * - ss_cold
     - -124.0
     - 8.3
     - -8.74 / +8.88
     - -/+6.44
     - +2.30 / -2.44
   * - ss_hot
     - -117.4
     - 6.6
     - -5.11 / +4.99
     - -/+3.84
     - +1.27 / -1.15
   * - ff_hot
     - -123.4
     - 7.9
     - -3.09 / +3.23
     - -/+3.28
     - -0.18 / +0.05

The two figures of each I/Q column are for the capacitor on tank I and on
tank Q. At tt the noise factor is made of the tank's own noise (1.05 of 4kTG),
the pair (1.06), the two shifters (2.51) and the tail near twice the frequency
(1.67).

3 Typical performance curves
============================

Each curve below is drawn by ``make plots`` from the runs it names, into
``doc/plots/``.

.. figure:: plots/tuning.png

   Oscillation frequency against VTUNE at the four corners, mid trim code
   (``signoff sim ... tuning``, ``build/plots/tuning``, extracted core).

.. figure:: plots/phase_noise.png

   Phase noise against offset at the four corners, VTUNE 0.9 V (model bench,
   ``build/plots/model``, model on the extracted core). The estimate shows the
   white-noise slope alone.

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

   The drawn core, 198.8 by 109.8 um, I stage on the left (``layout/plot.py``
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
while the stage and buffer tails stay on VB. The switched-off shifter devices
still couple the tanks, so the two stages lock to each other in phase, in
antiphase or in quadrature. The resonator phase bench therefore takes each
stage's free-running reference in this mode with the other tank held by a
bench resistor of about 10 ohm (``sky130_fd_pr__res_generic_po``, W 20 um,
L 4 um).

4.3 Enable
----------

With EN low the bias block pulls VB and VBC to VSS and shunts IREF at its
diode, so every tail of the stages, shifters and buffers is off. With EN high
the oscillator reaches 90% of its swing within the start-up figures of the
electrical characteristics. The current drawn while disabled is not simulated.

5 Logic
=======

The oscillator has no logic. EN, CPL_EN, TRIM1 and TRIM0 are static inputs
driven by the user's logic, and nothing in the IP is clocked, stored or
sequenced, so there is no Verilog model, logic testbench or synthesis flow.
Each level of each pin is simulated on transistors instead: EN by the start-up
rows, CPL_EN by the free-running runs of the resonator phase bench, and the
four trim codes by the trim-range rows and section 4.1.

6 Not verified, and open items
==============================

The following were not run or are not covered by any row:

* Phase noise is an estimate from ``.noise`` at the operating point. Flicker
  noise and its up-conversion, the conversion of tail noise near DC into
  frequency through the varactors, and the noise of the buffers, sampler load,
  supply and VTUNE line are left out.
* The model's agreement with the transistors is met at tt on the extracted
  core, but it misses by 2.44 degrees at ss_cold (table above), with the
  earlier direct units it missed by 3.41 degrees on the schematic core, and its amplitude response to
  the asymmetry has the opposite sign to the transistors' (design review,
  findings M2 and M5). The model's resonator phase (-4.25 degrees at tt) and
  the resonator phase bench's (+0.04 degrees) differ by 4.3 degrees (finding
  M3).
* At the oscillator's own swing the shifters' main pairs switch fully (peak
  current 1.04 to 1.14 of the tail, against 0.7 in the plan) and lag 6 to 18
  degrees behind 90. The shifter bench drives them at 0.45 V and misses this.
* The I/Q phase error from tank asymmetry is 8.9 degrees for 0.6% at ss_cold,
  against 3.6 for 0.5% at tt, and the mismatch rows are judged at tt alone.
* The resonator phase bench reads each stage free-running with the other tank
  held by a bench resistor. The coupling-off mode with both stages running,
  which the user sees, locks the two tanks to each other (section 4.2).
* The varactors' gate-contact and poly resistance is not in the kit's model;
  a scratch estimate puts the tank swing margin at ss_hot at 14% with it.
* The bias, buffer and shifter rows are simulated on block schematics; the
  extraction is capacitance only; antenna, density and LEF checks are not run
  for the core.

Every row that is not met stands in ``signoff/pending``, with its best figure
and reason, as listed below.

.. list-table:: Pending rows
   :header-rows: 1
   :widths: 24 18 58

   * - Row
     - Best figure
     - Reason
   * - ``var_vgs_max_cold``
     - 2.030 V (limit 1.95 V)
     - ff at -40 C and 1.89 V, VTUNE 0.2 V. With a fixed tail current the swing
       cannot meet both this and 300 mV at ss_hot; three attempts are recorded
       in the design notes.
   * - ``shifter_phase``
     - 112.3 to 129.9 deg (limit 87 to 93)
     - At a fixed code the phase spreads over 9 to 18 degrees across the
       corners, more than the 6 degrees of the row, and the direct path that the
       trim range needs lifts it by 20 to 40 degrees. The attempts are recorded
       in the design notes (section 17).
