.. ----------------------------------------------------------------------
.. modes.rst   Resonator phase against trim code
.. ----------------------------------------------------------------------

.. Included by the datasheet under its own heading.

TRIM1 and TRIM0 set the direct path of both shifters. TRIM0 switches one
direct unit and TRIM1 switches two, and every unit adds the same current,
so the direct current is linear in the code. Code 10 is the mid code, at
which every row of the sign-off but the trim-range rows is run. A higher
code advances the shifter phase, which raises the coupled frequency and
the resonator phase.

The figures of each code were taken from the psi bench at VTUNE 0.9 V on
the extracted core, at the four corners, on 2026-12-23 (commit 2995358), by the command below.
Its runs are in ``build/psi_codes``, one folder for each corner and code (for
example ``tt_trim0_1.0_trim1_0.0_vtune_0.9`` for code 01). The command exits
with status 1, because it also holds rows ``trim_range_low`` and
``trim_range_high`` to every code, which is expected.

::

    signoff sim signoff/iriquad.toml psi --corner tt,ss_cold,ss_hot,ff_hot \
        --at trim1=0,1 --at trim0=0,1 --at vtune=0.9 --samples 0 -j 3 --out build/psi_codes

The coupled frequency, the free-running frequency of each stage and the
resonator phase of each stage are listed in the table below. The
free-running frequency is the one the bench reports, interpolated to the
coupled swing and scaled by the load ratio. The load ratio of stage Q
equals that of stage I to the four places shown.

.. list-table:: Resonator phase against trim code, VTUNE 0.9 V, extracted core
   :header-rows: 1
   :widths: 11 8 14 14 14 11 14 14

   * - Corner
     - Code
     - Coupled (GHz)
     - Free-running I (GHz)
     - Free-running Q (GHz)
     - Load ratio
     - Resonator phase I (deg)
     - Resonator phase Q (deg)
   * - tt
     - 00
     - 2.5250
     - 2.5470
     - 2.5470
     - 1.0019
     - -9.18
     - -9.15
   * - tt
     - 01
     - 2.5493
     - 2.5605
     - 2.5605
     - 1.0019
     - -4.70
     - -4.68
   * - tt
     - 10
     - 2.5734
     - 2.5734
     - 2.5733
     - 1.0019
     - 0.03
     - 0.04
   * - tt
     - 11
     - 2.5973
     - 2.5855
     - 2.5855
     - 1.0018
     - 4.92
     - 4.91
   * - ss_cold
     - 00
     - 2.5396
     - 2.5670
     - 2.5669
     - 1.0005
     - -11.69
     - -11.64
   * - ss_cold
     - 01
     - 2.5596
     - 2.5763
     - 2.5762
     - 1.0004
     - -7.18
     - -7.14
   * - ss_cold
     - 10
     - 2.5792
     - 2.5851
     - 2.5850
     - 1.0004
     - -2.50
     - -2.47
   * - ss_cold
     - 11
     - 2.5985
     - 2.5928
     - 2.5928
     - 1.0004
     - 2.44
     - 2.44
   * - ss_hot
     - 00
     - 2.4977
     - 2.5355
     - 2.5356
     - 1.0018
     - -10.45
     - -10.47
   * - ss_hot
     - 01
     - 2.5217
     - 2.5436
     - 2.5437
     - 1.0018
     - -6.09
     - -6.12
   * - ss_hot
     - 10
     - 2.5442
     - 2.5503
     - 2.5504
     - 1.0017
     - -1.69
     - -1.72
   * - ss_hot
     - 11
     - 2.5653
     - 2.5558
     - 2.5559
     - 1.0016
     - 2.66
     - 2.63
   * - ff_hot
     - 00
     - 2.4887
     - 2.5053
     - 2.5052
     - 1.0013
     - -7.68
     - -7.66
   * - ff_hot
     - 01
     - 2.5117
     - 2.5185
     - 2.5184
     - 1.0016
     - -3.17
     - -3.14
   * - ff_hot
     - 10
     - 2.5351
     - 2.5318
     - 2.5317
     - 1.0018
     - 1.56
     - 1.58
   * - ff_hot
     - 11
     - 2.5588
     - 2.5450
     - 2.5450
     - 1.0021
     - 6.40
     - 6.41

Each code step raises the resonator phase by 4.4 to 4.9 degrees at every
corner, and the two stages agree within 0.05 degree. Code 00 lies below zero
at every corner and code 11 above it (+2.44 degrees at ss_cold is the least),
so the trim brackets zero resonator phase everywhere. In every free-running
run the held tank swings less than 0.02% of the measured one, so no run locks
to the other tank.
