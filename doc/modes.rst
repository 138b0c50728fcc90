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
the extracted core, at the four corners, on 2026-12-24 (commit 432861e), by the command below.
Its runs are in ``build/psi_codes``, one folder for each corner and code (for
example ``tt_trim0_1.0_trim1_0.0_vtune_0.9`` for code 01). The command exits
with status 1, because it also holds rows ``trim_range_low`` and
``trim_range_high`` to every code, which is expected.

::

    signoff sim signoff/iriquad.toml psi --corner tt,ss_cold,ss_hot,ff_hot \
        --at trim1=0,1 --at trim0=0,1 --at vtune=0.9 --samples 0 -j 2 --out build/psi_codes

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
     - 2.5753
     - 2.5956
     - 2.5955
     - 0.9972
     - -8.33
     - -8.27
   * - tt
     - 01
     - 2.5912
     - 2.5960
     - 2.5958
     - 0.9968
     - -1.95
     - -1.90
   * - tt
     - 10
     - 2.6059
     - 2.5961
     - 2.5960
     - 0.9964
     - 4.04
     - 4.09
   * - tt
     - 11
     - 2.6195
     - 2.5961
     - 2.5960
     - 0.9962
     - 9.56
     - 9.61
   * - ss_cold
     - 00
     - 2.5054
     - 2.5302
     - 2.5301
     - 0.9976
     - -10.78
     - -10.72
   * - ss_cold
     - 01
     - 2.5199
     - 2.5299
     - 2.5298
     - 0.9971
     - -4.41
     - -4.35
   * - ss_cold
     - 10
     - 2.5336
     - 2.5293
     - 2.5292
     - 0.9966
     - 1.89
     - 1.94
   * - ss_cold
     - 11
     - 2.5464
     - 2.5282
     - 2.5281
     - 0.9963
     - 7.94
     - 7.98
   * - ss_hot
     - 00
     - 2.4308
     - 2.4594
     - 2.4593
     - 0.9993
     - -7.88
     - -7.85
   * - ss_hot
     - 01
     - 2.4508
     - 2.4627
     - 2.4626
     - 0.9993
     - -3.30
     - -3.26
   * - ss_hot
     - 10
     - 2.4687
     - 2.4658
     - 2.4657
     - 0.9994
     - 0.78
     - 0.82
   * - ss_hot
     - 11
     - 2.4849
     - 2.4688
     - 2.4687
     - 0.9996
     - 4.45
     - 4.48
   * - ff_hot
     - 00
     - 2.6294
     - 2.6432
     - 2.6431
     - 0.9959
     - -6.24
     - -6.18
   * - ff_hot
     - 01
     - 2.6435
     - 2.6446
     - 2.6445
     - 0.9956
     - -0.49
     - -0.44
   * - ff_hot
     - 10
     - 2.6565
     - 2.6458
     - 2.6457
     - 0.9956
     - 4.84
     - 4.88
   * - ff_hot
     - 11
     - 2.6685
     - 2.6469
     - 2.6468
     - 0.9957
     - 9.69
     - 9.74

Each code step raises the resonator phase by 3.7 to 6.4 degrees at every
corner, and the two stages agree within 0.06 degree. Code 00 lies below zero
at every corner (-6.24 degrees at ff_hot is the closest) and code 11 above it
(+4.48 degrees at ss_hot is the least), so the trim brackets zero resonator
phase everywhere. The free-running runs hold the other tank with a bench
resistor and the centre tap at its coupled level.
