Crossed corners and VREF range
==============================

This file is written by ``make corners`` (javal/corners.py), which runs ``signoff sim benches/crossed.toml``
once for each corner below and tabulates the values and statuses that signoff leaves in each run's
spec folder. It is not part of CI. javal_core is simulated as its extraction and the other three blocks as
schematics, a mix that signoff reports as "met on the schematic". Each crossed corner runs the start-up,
stability, wake, trim transfer and droop testbenches. The VREF corners run the trim testbench with VCM at
VREF + 0.4 V. A row at a VREF corner is still judged against its limit at 1.2 V, so a status there is read
as a figure, not as a verdict.

================  =========================  ====================  =========================  ==============================
Corner            Row                        Limit                 Value                      Status
================  =========================  ====================  =========================  ==============================
slow_hot          wake                       5.0 us                2.84                       met on the schematic
slow_hot          bias_startup               5.0 us                0.2512                     met on the schematic
slow_hot          droop                      0.5 mV/ms             0.07657                    met on the schematic
slow_hot          droop_stretch              0.1 mV/ms             0.07657                    met on the schematic (stretch)
slow_hot          phase_margin               55 deg                77.8165, 74.7766, 68.8958  met on the schematic
slow_hot          trim_step                  0.2375 to 0.2625 mV   0.24857                    met on the schematic
slow_hot          trim_low_end               -16.5 to -15.5 steps  -15.89143                  met on the schematic
slow_hot          trim_high_end              14.5 to 15.5 steps    15.10857                   met on the schematic
slow_hot          trim_monotonic             0                     0.0                        met on the schematic
slow_hot          guard_phase_margin         55 deg                90.1028, 89.8987, 89.5562  met on the schematic
slow_hot          controls_off_without_dvdd  0                     0.0                        met on the schematic
fast_cold         wake                       5.0 us                1.7223                     met on the schematic
fast_cold         bias_startup               5.0 us                0.1946                     met on the schematic
fast_cold         droop                      0.5 mV/ms             0.04777                    met on the schematic
fast_cold         droop_stretch              0.1 mV/ms             0.04777                    met on the schematic (stretch)
fast_cold         phase_margin               55 deg                83.685, 80.0189, 63.5008   met on the schematic
fast_cold         trim_step                  0.2375 to 0.2625 mV   0.24818                    met on the schematic
fast_cold         trim_low_end               -16.5 to -15.5 steps  -15.87298                  met on the schematic
fast_cold         trim_high_end              14.5 to 15.5 steps    15.12702                   met on the schematic
fast_cold         trim_monotonic             0                     0.0                        met on the schematic
fast_cold         guard_phase_margin         55 deg                88.4757, 88.2766, 87.9322  met on the schematic
fast_cold         controls_off_without_dvdd  0                     0.0                        met on the schematic
fast_hot_low      wake                       5.0 us                1.8165                     met on the schematic
fast_hot_low      bias_startup               5.0 us                0.2112                     met on the schematic
fast_hot_low      droop                      0.5 mV/ms             0.04725                    met on the schematic
fast_hot_low      droop_stretch              0.1 mV/ms             0.04725                    met on the schematic (stretch)
fast_hot_low      phase_margin               55 deg                79.5052, 75.875, 63.2848   met on the schematic
fast_hot_low      trim_step                  0.2375 to 0.2625 mV   0.24815                    met on the schematic
fast_hot_low      trim_low_end               -16.5 to -15.5 steps  -15.87298                  met on the schematic
fast_hot_low      trim_high_end              14.5 to 15.5 steps    15.12702                   met on the schematic
fast_hot_low      trim_monotonic             0                     0.0                        met on the schematic
fast_hot_low      guard_phase_margin         55 deg                89.2423, 89.0108, 88.6136  met on the schematic
fast_hot_low      controls_off_without_dvdd  0                     0.0                        met on the schematic
fast_cold_low     wake                       5.0 us                2.3346                     met on the schematic
fast_cold_low     bias_startup               5.0 us                0.2209                     met on the schematic
fast_cold_low     droop                      0.5 mV/ms             0.03229                    met on the schematic
fast_cold_low     droop_stretch              0.1 mV/ms             0.03229                    met on the schematic (stretch)
fast_cold_low     phase_margin               55 deg                81.5883, 77.9288, 64.0058  met on the schematic
fast_cold_low     trim_step                  0.2375 to 0.2625 mV   0.24838                    met on the schematic
fast_cold_low     trim_low_end               -16.5 to -15.5 steps  -15.88468                  met on the schematic
fast_cold_low     trim_high_end              14.5 to 15.5 steps    15.11532                   met on the schematic
fast_cold_low     trim_monotonic             0                     0.0                        met on the schematic
fast_cold_low     guard_phase_margin         55 deg                89.0798, 88.865, 88.4952   met on the schematic
fast_cold_low     controls_off_without_dvdd  0                     0.0                        met on the schematic
sf_cold_high      wake                       5.0 us                2.1642                     met on the schematic
sf_cold_high      bias_startup               5.0 us                0.2118                     met on the schematic
sf_cold_high      droop                      0.5 mV/ms             0.02904                    met on the schematic
sf_cold_high      droop_stretch              0.1 mV/ms             0.02904                    met on the schematic (stretch)
sf_cold_high      phase_margin               55 deg                83.6435, 80.3112, 66.4897  met on the schematic
sf_cold_high      trim_step                  0.2375 to 0.2625 mV   0.24839                    met on the schematic
sf_cold_high      trim_low_end               -16.5 to -15.5 steps  -15.88438                  met on the schematic
sf_cold_high      trim_high_end              14.5 to 15.5 steps    15.11562                   met on the schematic
sf_cold_high      trim_monotonic             0                     0.0                        met on the schematic
sf_cold_high      guard_phase_margin         55 deg                88.7468, 88.5659, 88.2565  met on the schematic
sf_cold_high      controls_off_without_dvdd  0                     0.0                        met on the schematic
fs_hot_low        wake                       5.0 us                2.307                      met on the schematic
fs_hot_low        bias_startup               5.0 us                0.2309                     met on the schematic
fs_hot_low        droop                      0.5 mV/ms             0.02728                    met on the schematic
fs_hot_low        droop_stretch              0.1 mV/ms             0.02728                    met on the schematic (stretch)
fs_hot_low        phase_margin               55 deg                79.2264, 75.8883, 66.2455  met on the schematic
fs_hot_low        trim_step                  0.2375 to 0.2625 mV   0.24838                    met on the schematic
fs_hot_low        trim_low_end               -16.5 to -15.5 steps  -15.88448                  met on the schematic
fs_hot_low        trim_high_end              14.5 to 15.5 steps    15.11552                   met on the schematic
fs_hot_low        trim_monotonic             0                     0.0                        met on the schematic
fs_hot_low        guard_phase_margin         55 deg                89.5598, 89.346, 88.9824   met on the schematic
fs_hot_low        controls_off_without_dvdd  0                     0.0                        met on the schematic
fast_hot_wcs      wake                       5.0 us                2.4267                     met on the schematic
fast_hot_wcs      bias_startup               5.0 us                0.2275                     met on the schematic
fast_hot_wcs      droop                      0.5 mV/ms             0.07615                    met on the schematic
fast_hot_wcs      droop_stretch              0.1 mV/ms             0.07615                    met on the schematic (stretch)
fast_hot_wcs      phase_margin               55 deg                83.6552, 80.723, 70.6178   met on the schematic
fast_hot_wcs      trim_step                  0.2375 to 0.2625 mV   0.24859                    met on the schematic
fast_hot_wcs      trim_low_end               -16.5 to -15.5 steps  -15.89166                  met on the schematic
fast_hot_wcs      trim_high_end              14.5 to 15.5 steps    15.10834                   met on the schematic
fast_hot_wcs      trim_monotonic             0                     0.0                        met on the schematic
fast_hot_wcs      guard_phase_margin         55 deg                88.8178, 88.6584, 88.3896  met on the schematic
fast_hot_wcs      controls_off_without_dvdd  0                     0.0                        met on the schematic
slow_cold_bcs     wake                       5.0 us                2.1654                     met on the schematic
slow_cold_bcs     bias_startup               5.0 us                0.2099                     met on the schematic
slow_cold_bcs     droop                      0.5 mV/ms             0.04729                    met on the schematic
slow_cold_bcs     droop_stretch              0.1 mV/ms             0.04729                    met on the schematic (stretch)
slow_cold_bcs     phase_margin               55 deg                77.8373, 73.9326, 61.1926  met on the schematic
slow_cold_bcs     trim_step                  0.2375 to 0.2625 mV   0.24815                    met on the schematic
slow_cold_bcs     trim_low_end               -16.5 to -15.5 steps  -15.8732                   met on the schematic
slow_cold_bcs     trim_high_end              14.5 to 15.5 steps    15.1268                    met on the schematic
slow_cold_bcs     trim_monotonic             0                     0.0                        met on the schematic
slow_cold_bcs     guard_phase_margin         55 deg                89.7416, 89.4779, 89.0226  met on the schematic
slow_cold_bcs     controls_off_without_dvdd  0                     0.0                        met on the schematic
slow_cold_vref08  held_error                 1.0 mV                0.0085                     met on the schematic
slow_cold_vref20  held_error                 1.0 mV                0.0653                     met on the schematic
fast_hot_vref08   held_error                 1.0 mV                0.008                      met on the schematic
fast_hot_vref20   held_error                 1.0 mV                0.048                      met on the schematic
================  =========================  ====================  =========================  ==============================
