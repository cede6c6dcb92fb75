Internal mode outside CI
========================

This file is written by ``make internal`` (javal/corners.py), which runs ``signoff sim benches/internal.toml``
for the internal mode's runs that do not fit in CI: the whole internal cycle at the three corners (a
426 us first refresh from the bandgap, 1 ms asleep and a wake, with the sequencer co-simulated), and the
internal trim testbench at tt at 0 and 70 C and on the ten fixed-seed mismatch samples at tt. Each run
gets both trims by the production procedure at 27 C. A row is listed once for each run that judged it.
javal_bandgap is simulated as its schematic and the other blocks as their extractions. A run that
stopped gives no value; build/internal holds each run's log.

=========  ===============================  =============  ==============================
Corner     Row                              Values         Status
=========  ===============================  =============  ==============================
tt         internal_cycle                   0.2745         met on the schematic
slow_cold  internal_cycle                   0.1582         met on the schematic
fast_hot   internal_cycle                   0.4572         met on the schematic
tt         internal_held_error              0.4189, 0.519  met on the schematic
tt         internal_held_error_stretch      0.4189, 0.519  met on the schematic (stretch)
tt         internal_held_error_temperature  0.4189, 0.519  met on the schematic
tt         internal_held_error              0.098          met on the schematic
tt         internal_held_error_stretch      0.098          met on the schematic (stretch)
tt         internal_held_error_temperature  0.4189, 0.519  met on the schematic
tt         internal_held_error_mismatch     none           not measured
=========  ===============================  =============  ==============================
