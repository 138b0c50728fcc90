.. ----------------------------------------------------------------------
.. characteristics.rst   Electrical characteristics, generated
.. ----------------------------------------------------------------------
.. Generated from the run folder build/signoff/iriquad by the command
.. python3 -m iriquad.characteristics build/signoff/iriquad
.. Run the command again rather than editing this file.

Electrical characteristics
==========================

The figures below come from the run in ``build/signoff/iriquad`` of 2026-12-23. Min and max are
taken over every corner, tuning point and mismatch sample of a row, and typ is the tt figure at
VTUNE 0.9 V (or the row's only tuning point) without mismatch. A row that runs only at other
corners or only as mismatch samples has no typ. Rows of the qvco, psi, tuning and tank benches
are simulated on the extracted core, those of the shifter, bias and buffer benches on the block
schematics, and those of the model bench come from the Python model. Rows marked pending stand
in the pending list of the sign-off.

The rows of the specification are listed in the table below.

======================  =====================  ======  =======  =====  ======  ======  =========  =======
Row                     Limit                  Unit        Min    Typ     Max  Points  Source     Status
======================  =====================  ======  =======  =====  ======  ======  =========  =======
quadrature_typical      88 to 92               deg       90.07  90.07   90.07       1  extracted
quadrature_corners      88 to 92               deg       89.94  90.07   90.09       4  extracted
tuning_low              at most 2.45           GHz       2.178  2.246   2.288       4  extracted
tuning_high             at least 2.55          GHz       2.602  2.705   2.763       4  extracted
tuning_low_stretch      at most 2.4, stretch   GHz       2.178  2.246   2.288       4  extracted
tuning_high_stretch     at least 2.6, stretch  GHz       2.602  2.705   2.763       4  extracted
resonator_phase         -20 to 20              deg      -6.580  3.998   5.928       4  extracted
iq_phase_error          -5 to 5                deg     -0.5123    n/a  0.7995      30  extracted
iq_amplitude_imbalance  -0.5 to 0.5            dB      -0.2069    n/a  0.1391      30  extracted
tank_swing              at least 300           mV        383.9  944.7    1221      12  extracted
startup_time            at most 100            ns        20.16  21.31   28.79      12  extracted
phase_noise             at most -102           dBc/Hz      n/a    n/a     n/a       0  model      pending
phase_noise_stretch     at most -108, stretch  dBc/Hz      n/a    n/a     n/a       0  model      pending
supply_power            at most 25             mW        19.01  19.01   19.01       1  extracted
model_agreement         -1 to 1                deg         n/a    n/a     n/a       0  model      pending
======================  =====================  ======  =======  =====  ======  ======  =========  =======

The project's own rows, from the same run, are listed in the table below.

===========================  =============  ====  =========  ========  ========  ======  =========  =======
Row                          Limit          Unit        Min       Typ       Max  Points  Source     Status
===========================  =============  ====  =========  ========  ========  ======  =========  =======
var_vgs_max                  at most 1.95   V         1.249     1.582     1.755       4  extracted
var_vgs_max_cold             at most 1.95   V         2.055       n/a     2.055       1  extracted  pending
device_voltage               at most 1.95   V         1.069     1.251     1.332      12  extracted
device_voltage_cold          at most 1.95   V         1.412       n/a     1.651       3  extracted
frequency_drift              -0.05 to 0.05  \%    0.0009210  0.001706  0.001856       4  extracted
resonator_phase_low_tuning   -20 to 20      deg      -2.446     1.750     4.405       4  extracted
trim_range_low               -20 to 0       deg      -17.86    -10.58    -9.678       4  extracted
trim_range_high              0 to 20        deg     -0.7280     2.798     13.92       4  extracted  pending
shifter_phase                87 to 93       deg       96.79     106.3     111.8       4  schematic  pending
tuning_centre                0.6 to 1.2     V        0.8021    0.8021    0.8021       1  extracted
tuning_reach                 0.2 to 1.6     V        0.7560    0.8021    0.8635       4  extracted
quadrature_over_tuning       at least 88    deg       89.79     89.85     89.89       4  extracted
quadrature_over_tuning_high  at most 92     deg       90.02     90.07     90.10       4  extracted
bias_settling                at most 30     ns        17.69     17.69     20.32       4  schematic
buffer_swing                 at least 400   mV        422.9     481.0     547.6       4  schematic
tank_q                       at least 5               6.040     9.301     10.50       4  extracted
===========================  =============  ====  =========  ========  ========  ======  =========  =======
