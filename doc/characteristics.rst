.. ----------------------------------------------------------------------
.. characteristics.rst   Electrical characteristics, generated
.. ----------------------------------------------------------------------
.. Generated from the run folder build/signoff/iriquad by the command
.. python3 -m iriquad.characteristics build/signoff/iriquad
.. It has no title, so that the datasheet includes it under its own heading.
.. Run the command again rather than editing this file.

The figures below come from the run in ``build/signoff/iriquad`` of 2026-12-23. Min and max are
taken over every corner, tuning point and mismatch sample of a row, and typ is the tt figure at
VTUNE 0.9 V (or the row's only tuning point) without mismatch. A row that runs only at other
corners or only as mismatch samples has no typ. Rows of the qvco, psi, tuning and tank benches
are simulated on the extracted core, those of the shifter, bias and buffer benches on the block
schematics, and those of the model bench come from the Python model. Rows marked pending stand
in the pending list of the sign-off.

The rows of the specification are listed in the table below.

======================  =====================  ======  =======  =======  =======  ======  =========  ======
Row                     Limit                  Unit        Min      Typ      Max  Points  Source     Status
======================  =====================  ======  =======  =======  =======  ======  =========  ======
quadrature_typical      88 to 92               deg       90.07    90.07    90.07       1  extracted
quadrature_corners      88 to 92               deg       89.94    90.07    90.11       4  extracted
tuning_low              at most 2.45           GHz       2.187    2.253    2.294       4  extracted
tuning_high             at least 2.55          GHz       2.609    2.712    2.771       4  extracted
tuning_low_stretch      at most 2.4, stretch   GHz       2.187    2.253    2.294       4  extracted
tuning_high_stretch     at least 2.6, stretch  GHz       2.609    2.712    2.771       4  extracted
resonator_phase         -20 to 20              deg      -2.757  -0.3631    1.055       4  extracted
iq_phase_error          -5 to 5                deg     -0.6802      n/a   0.7700      30  extracted
iq_amplitude_imbalance  -0.5 to 0.5            dB      -0.2440      n/a   0.1133      30  extracted
tank_swing              at least 300           mV        381.6    935.4     1194      12  extracted
startup_time            at most 100            ns        24.97    26.04    36.32      12  extracted
phase_noise             at most -102           dBc/Hz   -114.1   -114.1   -114.1       1  model
phase_noise_stretch     at most -108, stretch  dBc/Hz   -114.1   -114.1   -114.1       1  model
supply_power            at most 25             mW        19.48    19.48    19.48       1  extracted
model_agreement         -1 to 1                deg     -0.6932  -0.6932  -0.6932       1  model
======================  =====================  ======  =======  =======  =======  ======  =========  ======

The project's own rows, from the same run, are listed in the table below.

===========================  =============  ====  ========  ========  ========  ======  =========  =======
Row                          Limit          Unit       Min       Typ       Max  Points  Source     Status
===========================  =============  ====  ========  ========  ========  ======  =========  =======
var_vgs_max                  at most 1.95   V        1.236     1.564     1.735       4  extracted
var_vgs_max_cold             at most 1.95   V        2.027       n/a     2.027       1  extracted  pending
device_voltage               at most 1.95   V        1.065     1.238     1.326      12  extracted
device_voltage_cold          at most 1.95   V        1.373       n/a     1.606       3  extracted
frequency_drift              -0.05 to 0.05  \%    0.001000  0.002183  0.002310       4  extracted
resonator_phase_low_tuning   -20 to 20      deg     -1.216     1.760     2.727       4  extracted
trim_range_low               -20 to 0       deg     -11.91    -9.461    -8.045       4  extracted
trim_range_high              0 to 20        deg      2.165     4.488     5.831       4  extracted
shifter_phase                87 to 93       deg      78.05     78.05     78.05       1  extracted  pending
tuning_centre                0.6 to 1.2     V       0.7818    0.7818    0.7818       1  extracted
tuning_reach                 0.2 to 1.6     V       0.7366    0.7818    0.8447       4  extracted
quadrature_over_tuning       at least 88    deg      89.86     89.90     89.91       4  extracted
quadrature_over_tuning_high  at most 92     deg      90.03     90.08     90.12       4  extracted
startup_after_toggle         at most 100    ns       25.51     25.72     25.72       2  extracted
bias_settling                at most 30     ns       22.37     23.31     26.55       4  schematic
buffer_swing                 at least 400   mV       422.6     480.6     547.0       4  schematic
tank_q                       at least 5              6.040     9.301     10.50       4  extracted
===========================  =============  ====  ========  ========  ========  ======  =========  =======
