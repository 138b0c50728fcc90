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
tuning_high             at least 2.55          GHz       2.609    2.711    2.770       4  extracted
tuning_low_stretch      at most 2.4, stretch   GHz       2.187    2.253    2.294       4  extracted
tuning_high_stretch     at least 2.6, stretch  GHz       2.609    2.711    2.770       4  extracted
resonator_phase         -20 to 20              deg      -2.497  0.03968    1.578       4  extracted
iq_phase_error          -5 to 5                deg     -0.4499      n/a   0.8035      30  extracted
iq_amplitude_imbalance  -0.5 to 0.5            dB      -0.1893      n/a   0.1174      30  extracted
tank_swing              at least 300           mV        383.7    942.9     1204      12  extracted
startup_time            at most 100            ns        20.81    22.07    29.47      12  extracted
phase_noise             at most -102           dBc/Hz   -122.8   -122.8   -122.8       1  model
phase_noise_stretch     at most -108, stretch  dBc/Hz   -122.8   -122.8   -122.8       1  model
supply_power            at most 25             mW        19.65    19.65    19.65       1  extracted
model_agreement         -1 to 1                deg     -0.7895  -0.7895  -0.7895       1  model
======================  =====================  ======  =======  =======  =======  ======  =========  ======

The project's own rows, from the same run, are listed in the table below.

===========================  =============  ====  =========  ========  ========  ======  =========  =======
Row                          Limit          Unit        Min       Typ       Max  Points  Source     Status
===========================  =============  ====  =========  ========  ========  ======  =========  =======
var_vgs_max                  at most 1.95   V         1.234     1.563     1.735       4  extracted
var_vgs_max_cold             at most 1.95   V         2.030       n/a     2.030       1  extracted  pending
device_voltage               at most 1.95   V         1.066     1.242     1.332      12  extracted
device_voltage_cold          at most 1.95   V         1.389       n/a     1.621       3  extracted
frequency_drift              -0.05 to 0.05  \%    0.0009370  0.001733  0.001821       4  extracted
resonator_phase_low_tuning   -20 to 20      deg      -1.145     1.809     2.784       4  extracted
trim_range_low               -20 to 0       deg      -11.69    -9.180    -7.679       4  extracted
trim_range_high              0 to 20        deg       2.439     4.917     6.409       4  extracted
shifter_phase                87 to 93       deg       112.3     123.2     129.9       4  schematic  pending
tuning_centre                0.6 to 1.2     V        0.7797    0.7797    0.7797       1  extracted
tuning_reach                 0.2 to 1.6     V        0.7349    0.7797    0.8421       4  extracted
quadrature_over_tuning       at least 88    deg       89.86     89.90     89.91       4  extracted
quadrature_over_tuning_high  at most 92     deg       90.03     90.08     90.12       4  extracted
bias_settling                at most 30     ns        17.69     17.69     20.32       4  schematic
buffer_swing                 at least 400   mV        422.9     481.0     547.6       4  schematic
tank_q                       at least 5               6.040     9.301     10.50       4  extracted
===========================  =============  ====  =========  ========  ========  ======  =========  =======
