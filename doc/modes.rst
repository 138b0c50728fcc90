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
the extracted core, at the four corners, on 2026-12-23, by the command below.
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
     - 2.5275
     - 2.5494
     - 2.5493
     - 1.0019
     - -9.13
     - -9.10
   * - tt
     - 01
     - 2.5438
     - 2.5585
     - 2.5585
     - 1.0019
     - -6.17
     - -6.15
   * - tt
     - 10
     - 2.5600
     - 2.5674
     - 2.5674
     - 1.0019
     - -3.08
     - -3.07
   * - tt
     - 11
     - 2.5761
     - 2.5759
     - 2.5759
     - 1.0019
     - 0.07
     - 0.08
   * - ss_cold
     - 00
     - 2.5421
     - 2.5695
     - 2.5693
     - 1.0005
     - -11.66
     - -11.61
   * - ss_cold
     - 01
     - 2.5556
     - 2.5758
     - 2.5757
     - 1.0005
     - -8.66
     - -8.62
   * - ss_cold
     - 10
     - 2.5688
     - 2.5819
     - 2.5818
     - 1.0004
     - -5.60
     - -5.57
   * - ss_cold
     - 11
     - 2.5818
     - 2.5876
     - 2.5876
     - 1.0004
     - -2.49
     - -2.47
   * - ss_hot
     - 00
     - 2.5001
     - 2.5380
     - 2.5381
     - 1.0018
     - -10.47
     - -10.49
   * - ss_hot
     - 01
     - 2.5164
     - 2.5436
     - 2.5437
     - 1.0018
     - -7.55
     - -7.58
   * - ss_hot
     - 10
     - 2.5320
     - 2.5486
     - 2.5487
     - 1.0017
     - -4.61
     - -4.64
   * - ss_hot
     - 11
     - 2.5470
     - 2.5529
     - 2.5530
     - 1.0017
     - -1.66
     - -1.69
   * - ff_hot
     - 00
     - 2.4909
     - 2.5074
     - 2.5074
     - 1.0013
     - -7.66
     - -7.63
   * - ff_hot
     - 01
     - 2.5063
     - 2.5163
     - 2.5162
     - 1.0015
     - -4.65
     - -4.63
   * - ff_hot
     - 10
     - 2.5219
     - 2.5252
     - 2.5252
     - 1.0017
     - -1.54
     - -1.52
   * - ff_hot
     - 11
     - 2.5376
     - 2.5341
     - 2.5341
     - 1.0018
     - 1.61
     - 1.63

Each code step raises the resonator phase by 2.9 to 3.2 degrees at every
corner, and the two stages agree within 0.05 degree. Code 00 lies below zero
at every corner. Code 11 lies above zero at tt (+0.08 degree) and ff_hot
(+1.63), but reads -2.49 degrees at ss_cold and -1.69 at ss_hot, so
``trim_range_high`` is missed at both slow corners. In every free-running
run the held tank swings less than 0.02% of the measured one, so no run
locks to the other tank.
