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
the extracted core, at tt and ss_hot, on 2026-12-23, by the command below.
Its runs are in ``build/modes``, one folder for each corner and code (for
example ``tt_trim0_1.0_trim1_0.0_vtune_0.9`` for code 01). The command exits
with status 1, because it also holds rows ``trim_range_low`` and
``trim_range_high`` to every code, which is expected.

::

    signoff sim signoff/iriquad.toml psi --corner tt,ss_hot --at trim1=0,1 --at trim0=0,1 \
        --at vtune=0.9 --samples 0 -j 3 --out build/modes

The coupled frequency, the free-running frequency and the resonator phase
of each code are listed in the table below, for the stage whose resonator
phase is the larger in magnitude. The free-running frequency is the one
the bench reports, interpolated to the coupled swing and scaled by the
load ratio, which is listed as well. Codes 00, 10 and 11 give the same
figures in the sign-off run of the same day (``signoff run
signoff/iriquad.toml``, rows ``trim_range_low``, ``resonator_phase`` and
``trim_range_high``).

.. list-table:: Resonator phase against trim code, VTUNE 0.9 V, extracted core
   :header-rows: 1
   :widths: 12 10 16 16 12 16 18

   * - Corner
     - Code
     - Coupled (GHz)
     - Free-running (GHz)
     - Load ratio
     - Resonator phase (deg)
     - Stage
   * - tt
     - 00
     - 2.5275
     - 2.5530
     - 1.0076
     - -10.58
     - Q
   * - tt
     - 01
     - 2.5438
     - 2.5522
     - 1.0037
     - -3.52
     - Q
   * - tt
     - 10
     - 2.5600
     - 2.5505
     - 0.9998
     - 4.00
     - I
   * - tt
     - 11
     - 2.5761
     - 2.5694
     - 0.9958
     - 2.80
     - Q
   * - ss_hot
     - 00
     - 2.5001
     - 2.5669
     - 1.0142
     - -17.86
     - Q
   * - ss_hot
     - 01
     - 2.5164
     - 2.5615
     - 1.0096
     - -12.31
     - Q
   * - ss_hot
     - 10
     - 2.5320
     - 2.5558
     - 1.0052
     - -6.58
     - I
   * - ss_hot
     - 11
     - 2.5470
     - 2.5496
     - 1.0008
     - -0.73
     - I

At ss_hot the code moves the resonator phase in even steps of 5.5 to 5.9
degrees, and code 11 stays 0.73 degrees short of zero, so
``trim_range_high`` stands in the pending list. At tt code 11 reads below
code 10. In the records of these runs the two tanks of the free-running
runs are still locked to each other through the switched-off shifters.
At tt the probe run (IREF 150 uA) and the lower bracketing run lock with
I and Q 180 degrees apart at codes 00 to 10, and the upper bracketing run
locks at 90 degrees. At code 11 the probe run locks at -90 degrees
instead, and it is one of the two runs between which the free-running
frequency is interpolated. The figure of code 11 at tt is therefore taken
against a reference in another locking mode, and its step from code 10
should not be read as the step of the trim. At ss_hot every free-running
run locks at 180 degrees. This weakness of the bench is described in the
iriquad design notes, section 15.
