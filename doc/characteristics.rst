.. ----------------------------------------------------------------------
.. characteristics.rst   Electrical characteristics, generated
.. ----------------------------------------------------------------------
.. Generated from the run folder build/signoff/iriquad by the command
.. python3 -m iriquad.characteristics build/signoff/iriquad
.. It has no title, so that the datasheet includes it under its own heading.
.. Run the command again rather than editing this file.

The figures below come from the run in ``build/signoff/iriquad`` of 2026-12-24. Min and max are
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
quadrature_typical      88 to 92               deg       90.05    90.05    90.05       1  extracted
quadrature_corners      88 to 92               deg       90.02    90.05    90.06       4  extracted
tuning_low              at most 2.45           GHz       2.161    2.244    2.295       4  extracted
tuning_high             at least 2.55          GHz       2.593    2.695    2.763       4  extracted
tuning_low_stretch      at most 2.4, stretch   GHz       2.161    2.244    2.295       4  extracted
tuning_high_stretch     at least 2.6, stretch  GHz       2.593    2.695    2.763       4  extracted
resonator_phase         -20 to 20              deg      0.8206    4.093    4.884       4  extracted
iq_phase_error          -5 to 5                deg     -0.3911      n/a   0.4924      30  extracted
iq_amplitude_imbalance  -0.5 to 0.5            dB      -0.2204      n/a   0.1520      30  extracted
tank_swing              at least 300           mV        351.7    865.9     1058      12  extracted
startup_time            at most 100            ns        26.48    27.03    39.45      12  extracted
phase_noise             at most -102           dBc/Hz   -114.6   -114.6   -114.6       1  model
phase_noise_stretch     at most -108, stretch  dBc/Hz   -114.6   -114.6   -114.6       1  model
supply_power            at most 25             mW        20.62    20.62    20.62       1  extracted
model_agreement         -1 to 1                deg     -0.2497  -0.2497  -0.2497       1  model
======================  =====================  ======  =======  =======  =======  ======  =========  ======

The project's own rows, from the same run, are listed in the table below.

===========================  =============  =====  =========  =========  =======  ======  =========  ======
Row                          Limit          Unit         Min        Typ      Max  Points  Source     Status
===========================  =============  =====  =========  =========  =======  ======  =========  ======
var_vgs_max                  at most 1.95   V          1.363      1.421    1.538       4  extracted
var_vgs_max_cold             at most 1.95   V          1.568        n/a    1.568       1  extracted
device_voltage               at most 1.95   V         0.9445     0.9988    1.216      12  extracted
device_voltage_cold          at most 1.95   V          1.228        n/a    1.529       3  extracted
frequency_drift              -0.05 to 0.05  \%     -0.007398  -0.004005  0.01727       4  extracted
resonator_phase_low_tuning   -20 to 20      deg        1.425      4.358    4.678       4  extracted
trim_range_low               -20 to 0       deg       -10.78     -8.328   -6.240       4  extracted
trim_range_high              0 to 20        deg        4.485      9.613    9.735       4  extracted
shifter_phase                87 to 93       deg        90.61      90.61    90.61       1  extracted
supply_pushing               -150 to 150    MHz/V     -78.20     -78.20   -78.20       1  extracted
tail_headroom                at least 0     V         0.1483     0.1949   0.2197      12  extracted
tuning_centre                0.6 to 1.2     V         0.7260     0.7260   0.7260       1  extracted
tuning_reach                 0.2 to 1.6     V         0.6486     0.7260   0.9629       4  extracted
quadrature_over_tuning       at least 88    deg        90.00      90.00    90.01       4  extracted
quadrature_over_tuning_high  at most 92     deg        90.17      90.20    90.21       4  extracted
startup_after_toggle         at most 100    ns         26.15      26.15    26.49       2  extracted
bias_settling                at most 30     ns         23.88      25.05    28.57       4  schematic
buffer_swing                 at least 400   mV         422.6      480.6    547.0       4  schematic
tank_q                       at least 5                6.040      9.301    10.50       4  extracted
===========================  =============  =====  =========  =========  =======  ======  =========  ======
