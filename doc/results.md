# Sign-off results

Figures of `signoff run` on signoff/channel.toml and signoff/preamp.toml on 2026-12-20 in a clean-clone CI run of commit dba42a7. The channel
rows simulate the transistor-level schematic with estimated wire loads. A figure marked e comes
from the extracted preamplifier. Other runs lists mismatch, the temperature ends and the crossed
corners of records/crossings.md, which is written by its own run. Status is signoff's verdict on
the row. Where a bench prints a figure for each range, the fast range comes first.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Other runs | Status |
|---|---|---|---|---|---|---|---|
| enc_fast | at most 800 | e | 667.9 | 608.3 | 754.5 | 768.4 (ff_hot_low_supply) | met on the schematic |
| enc_fast_stretch | at most 600 | e | 667.9 |  |  | 768.4 (ff_hot_low_supply) | missed on the schematic (stretch) |
| enc_slope | no limit | e/pF | 31.72 | 28.09 | 37 | 37.79 (ff_hot_low_supply) | measured on the schematic (stretch) |
| peaking_fast | at least 20, at most 30 | ns | 24.64 | 27.84 | 23.04 | 28.84 (ss_hot_low_supply), 27.84 (ss_hot_low_supply temp=-20), 28.84 (ss_hot_low_supply temp=85), 24.44 (ff_hot_low_supply), 23.24 (ff_hot_low_supply temp=-20), 24.44 (ff_hot_low_supply temp=85), 25.84 (ff_cold_cap_high), 25.84 (ff_cold_cap_high temp=-20), 27.04 (ff_cold_cap_high temp=85), 23.44 (ss_cold_cap_low), 23.44 (ss_cold_cap_low temp=-20), 24.84 (ss_cold_cap_low temp=85), 24.24 (tt_cold), 24.24 (tt_cold temp=-20), 25.44 (tt_cold temp=85), 25.44 (tt_hot), 24.24 (tt_hot temp=-20), 25.44 (tt_hot temp=85) | met on the schematic |
| peaking_fast_mismatch | at least 20, at most 30 | ns |  |  |  | 22.64 to 30.24, 10 values of mismatch samples at tt | missed on the schematic, open in signoff/pending |
| peaking_slow | at least 60, at most 90 | ns | 75.84 | 88.84 | 66.24 | 87.64 (ss_hot_low_supply), 88.84 (ss_hot_low_supply temp=-20), 87.64 (ss_hot_low_supply temp=85), 68.64 (ff_hot_low_supply), 68.44 (ff_hot_low_supply temp=-20), 68.64 (ff_hot_low_supply temp=85), 82.04 (ff_cold_cap_high), 82.04 (ff_cold_cap_high temp=-20), 82.44 (ff_cold_cap_high temp=85), 71.04 (ss_cold_cap_low), 71.04 (ss_cold_cap_low temp=-20), 70.44 (ss_cold_cap_low temp=85), 75.64 (tt_cold), 75.64 (tt_cold temp=-20), 76.24 (tt_cold temp=85), 76.24 (tt_hot), 75.64 (tt_hot temp=-20), 76.24 (tt_hot temp=85) | met on the schematic |
| remainder_fast | at most 25 | % | 2.382 | 2.51 | 2.216 | 2.139 (ss_hot_low_supply), 2.51 (ss_hot_low_supply temp=-20), 2.139 (ss_hot_low_supply temp=85), 2.212 (ff_hot_low_supply), 2.737 (ff_hot_low_supply temp=-20), 2.212 (ff_hot_low_supply temp=85), 2.756 (ff_cold_cap_high), 2.756 (ff_cold_cap_high temp=-20), 2.157 (ff_cold_cap_high temp=85), 2.605 (ss_cold_cap_low), 2.605 (ss_cold_cap_low temp=-20), 2.207 (ss_cold_cap_low temp=85), 2.654 (tt_cold), 2.654 (tt_cold temp=-20), 2.17 (tt_cold temp=85), 2.17 (tt_hot), 2.654 (tt_hot temp=-20), 2.17 (tt_hot temp=85) | met on the schematic |
| remainder_fast_stretch | at most 15 | % | 2.382 | 2.51 | 2.216 | 2.139 (ss_hot_low_supply), 2.51 (ss_hot_low_supply temp=-20), 2.139 (ss_hot_low_supply temp=85), 2.212 (ff_hot_low_supply), 2.737 (ff_hot_low_supply temp=-20), 2.212 (ff_hot_low_supply temp=85), 2.756 (ff_cold_cap_high), 2.756 (ff_cold_cap_high temp=-20), 2.157 (ff_cold_cap_high temp=85), 2.605 (ss_cold_cap_low), 2.605 (ss_cold_cap_low temp=-20), 2.207 (ss_cold_cap_low temp=85), 2.654 (tt_cold), 2.654 (tt_cold temp=-20), 2.17 (tt_cold temp=85), 2.17 (tt_hot), 2.654 (tt_hot temp=-20), 2.17 (tt_hot temp=85) | met on the schematic (stretch) |
| gain_typical | at least 22.5, at most 27.5 | mV/MIP | 24.21 |  |  | 20.71 (ss_hot_low_supply), 21.36 (ss_hot_low_supply temp=-20), 20.71 (ss_hot_low_supply temp=85), 26.73 (ff_hot_low_supply), 27.82 (ff_hot_low_supply temp=-20), 26.73 (ff_hot_low_supply temp=85), 21.66 (ff_cold_cap_high), 21.66 (ff_cold_cap_high temp=-20), 21.08 (ff_cold_cap_high temp=85), 27.85 (ss_cold_cap_low), 27.85 (ss_cold_cap_low temp=-20), 26.9 (ss_cold_cap_low temp=85), 24.52 (tt_cold), 24.52 (tt_cold temp=-20), 23.82 (tt_cold temp=85), 23.82 (tt_hot), 24.52 (tt_hot temp=-20), 23.82 (tt_hot temp=85) | met on the schematic |
| gain | at least 20, at most 30 | mV/MIP | 24.21 | 21.36 | 27.46 | 20.71 (ss_hot_low_supply), 21.36 (ss_hot_low_supply temp=-20), 20.71 (ss_hot_low_supply temp=85), 26.73 (ff_hot_low_supply), 27.82 (ff_hot_low_supply temp=-20), 26.73 (ff_hot_low_supply temp=85), 21.66 (ff_cold_cap_high), 21.66 (ff_cold_cap_high temp=-20), 21.08 (ff_cold_cap_high temp=85), 27.85 (ss_cold_cap_low), 27.85 (ss_cold_cap_low temp=-20), 26.9 (ss_cold_cap_low temp=85), 24.52 (tt_cold), 24.52 (tt_cold temp=-20), 23.82 (tt_cold temp=85), 23.82 (tt_hot), 24.52 (tt_hot temp=-20), 23.82 (tt_hot temp=85) | met on the schematic |
| linearity_fast | at most 5 | % | 0.5203 | 0.6283 | 0.5719 |  | met on the schematic |
| linearity_slow | at most 5 | % | 3.156 | 4.737 | 1.293 |  | met on the schematic |
| baseline_level | no limit | mV | 684.2 | 630.8 | 747.7 | 689.8 (ss_hot_low_supply), 722.4 (ff_hot_low_supply), 687.8 (ff_cold_cap_high), 630.5 (ss_cold_cap_low), 658.8 (tt_cold), 718.6 (tt_hot) | measured on the schematic (stretch) |
| baseline_offset | no limit | mV |  |  |  | 9.849 (tt, sigma of 20 samples) | measured on the schematic (stretch) |
| wakeup_fast | at most 3 | % | 0.2752 | 0.1707 | 0.007782 |  | met on the schematic |
| wakeup_slow | at most 3 | % | 0.575 | 0.3527 | 0.1872 |  | met on the schematic |
| bias_wakeup | at most 2 | us | 1.024 / 1.022 | 1.082 / 1.723 | 0.9888 / 0.9869 | 2.981 (ss_hot_low_supply), 1.105 (ss_hot_low_supply), 0.8351 (ff_hot_low_supply), 0.8347 (ff_hot_low_supply), 1.176 (ff_cold_cap_high), 1.176 (ff_cold_cap_high), 0.8811 (ss_cold_cap_low), 1.356 (ss_cold_cap_low), 1.006 (tt_cold), 1.006 (tt_cold), 1.048 (tt_hot), 1.049 (tt_hot) | met on the schematic |
| power_active | at most 7 | mW | 5.858 |  |  |  | met on the schematic |
| powerdown_current | at most 5 | uA |  |  | 1.145 |  | met on the schematic |
| preamp_phase_margin | at least 45 | deg | 80.36 / 80.24 | 81.06 / 80.31 | 80.49 / 81.64 | 80.49 (ss_hot_low_supply), 80.11 (ss_hot_low_supply), 81.28 (ff_hot_low_supply), 83.4 (ff_hot_low_supply), 80.21 (ff_cold_cap_high), 79.4 (ff_cold_cap_high), 81.71 (ss_cold_cap_low), 82.24 (ss_cold_cap_low), 81 (tt_cold), 80.61 (tt_cold), 80.35 (tt_hot), 80.49 (tt_hot) | met on the schematic |
| shaper_phase_margin | at least 45 | deg | 73.06 / 64.08 | 72.9 / 64.72 | 73.64 / 63.34 | 75.2 (ss_hot_low_supply), 65.27 (ss_hot_low_supply), 75.06 (ff_hot_low_supply), 64.45 (ff_hot_low_supply), 72.24 (ff_cold_cap_high), 64.26 (ff_cold_cap_high), 71.72 (ss_cold_cap_low), 63.12 (ss_cold_cap_low), 71.87 (tt_cold), 63.6 (tt_cold), 74.33 (tt_hot), 64.09 (tt_hot) | met on the schematic |
| replica_phase_margin | at least 45 | deg | 74.4 / 69.64 / 79.03 / 72.87 | 78.06 / 84.24 / 81.65 / 91.73 | 76.36 / 71.72 / 80.33 / 74.5 | 111.7 (ss_hot_low_supply), 78.59 (ss_hot_low_supply), 111.8 (ss_hot_low_supply), 81.21 (ss_hot_low_supply), 78.54 (ff_hot_low_supply), 72.21 (ff_hot_low_supply), 81.96 (ff_hot_low_supply), 74.97 (ff_hot_low_supply), 69.67 (ff_cold_cap_high), 65.24 (ff_cold_cap_high), 75.46 (ff_cold_cap_high), 68.95 (ff_cold_cap_high), 75.82 (ss_cold_cap_low), 77.51 (ss_cold_cap_low), 79.62 (ss_cold_cap_low), 85.73 (ss_cold_cap_low), 68.84 (tt_cold), 64.8 (tt_cold), 74.68 (tt_cold), 68.61 (tt_cold), 79.3 (tt_hot), 73.86 (tt_hot), 82.75 (tt_hot), 76.59 (tt_hot) | met on the schematic |
| model_agreement | at most 5 | % |  |  |  |  | not measured, open in signoff/pending |
| peaking_fast_temperature | at least 20, at most 30 | ns |  |  |  | 24.24 (tt temp=-20), 25.44 (tt temp=85), 27.84 (ss_cold temp=-20), 28.84 (ss_cold temp=85), 21.84 (ff_hot temp=-20), 23.04 (ff_hot temp=85), 28.84 (ss_hot_low_supply), 27.84 (ss_hot_low_supply temp=-20), 28.84 (ss_hot_low_supply temp=85), 24.44 (ff_hot_low_supply), 23.24 (ff_hot_low_supply temp=-20), 24.44 (ff_hot_low_supply temp=85), 25.84 (ff_cold_cap_high), 25.84 (ff_cold_cap_high temp=-20), 27.04 (ff_cold_cap_high temp=85), 23.44 (ss_cold_cap_low), 23.44 (ss_cold_cap_low temp=-20), 24.84 (ss_cold_cap_low temp=85), 24.24 (tt_cold), 24.24 (tt_cold temp=-20), 25.44 (tt_cold temp=85), 25.44 (tt_hot), 24.24 (tt_hot temp=-20), 25.44 (tt_hot temp=85) | met on the schematic |
| peaking_slow_temperature | at least 60, at most 90 | ns |  |  |  | 75.64 (tt temp=-20), 76.24 (tt temp=85), 88.84 (ss_cold temp=-20), 87.64 (ss_cold temp=85), 65.44 (ff_hot temp=-20), 66.24 (ff_hot temp=85), 87.64 (ss_hot_low_supply), 88.84 (ss_hot_low_supply temp=-20), 87.64 (ss_hot_low_supply temp=85), 68.64 (ff_hot_low_supply), 68.44 (ff_hot_low_supply temp=-20), 68.64 (ff_hot_low_supply temp=85), 82.04 (ff_cold_cap_high), 82.04 (ff_cold_cap_high temp=-20), 82.44 (ff_cold_cap_high temp=85), 71.04 (ss_cold_cap_low), 71.04 (ss_cold_cap_low temp=-20), 70.44 (ss_cold_cap_low temp=85), 75.64 (tt_cold), 75.64 (tt_cold temp=-20), 76.24 (tt_cold temp=85), 76.24 (tt_hot), 75.64 (tt_hot temp=-20), 76.24 (tt_hot temp=85) | met on the schematic |
| vgf_headroom | at least 150 | mV |  |  |  | 344.7 (tt temp=-20), 281.5 (tt temp=85), 108.1 (ss_cold temp=-20), 24.49 (ss_cold temp=85), 584.6 (ff_hot temp=-20), 543.3 (ff_hot temp=85), 108.1 (ss_hot_low_supply temp=-20), 24.49 (ss_hot_low_supply temp=85), 241.5 (ff_hot_low_supply temp=-20), 202.2 (ff_hot_low_supply temp=85), 584.6 (ff_cold_cap_high temp=-20), 543.4 (ff_cold_cap_high temp=85), 108.1 (ss_cold_cap_low temp=-20), 24.36 (ss_cold_cap_low temp=85), 344.7 (tt_cold temp=-20), 281.5 (tt_cold temp=85), 344.7 (tt_hot temp=-20), 281.5 (tt_hot temp=85) | missed on the schematic, open in signoff/pending |
| range_switch | at most 3 | % | 0.08866 / 0.004705 | 0.03181 / 0.0293 | 0.04479 / 0.01386 |  | met on the schematic |
| range_switch_peaking | at most 3 | % | 1.681e-12 / 5.166e-12 | 0 / 4.604e-12 | 6.506e-13 / 3.667e-12 |  | met on the schematic |
| range_switch_window | at least 0.8, at most 1.4 | us | 1.004 / 1.011 | 1.131 / 1.083 | 0.9545 / 0.9789 |  | met on the schematic |
| power_on_10us | at most 3 | % | 0.02993 | 0.02868 | 0.8454 |  | met on the schematic |
| power_on_1ms | at most 3 | % | 0.1592 | 0.0938 | 0.2523 |  | met on the schematic |
| wakeup_fast_leakage | at most 3 | % |  |  |  | 0.2725 (tt ileak=100n), 0.2734 (tt ileak=-100n), 0.1692 (ss_cold ileak=100n), 0.1814 (ss_cold ileak=-100n), 0.009875 (ff_hot ileak=100n), 0.02823 (ff_hot ileak=-100n) | met on the schematic |
| wakeup_slow_leakage | at most 3 | % |  |  |  | 0.9358 (tt ileak=100n), 0.3405 (tt ileak=-100n), 220.5 (ss_cold ileak=100n), 51.9 (ss_cold ileak=-100n), 0.3058 (ff_hot ileak=100n), 0.4782 (ff_hot ileak=-100n) | missed on the schematic, open in signoff/pending |
| supply_rejection | at least 20 | dB | 30.94 / 24.66 | 18.34 / 6.961 | 25.18 / 15.61 |  | missed on the schematic, open in signoff/pending |
| supply_step | at most 12 | mV | 10.55 / 10.58 | 10.23 / 32.25 | 22.27 / 18.15 |  | missed on the schematic, open in signoff/pending |
| overload_gain | at most 1 | % | 0.09399 / 3.354 | 0.1811 / 0.3149 | 0.03343 / 20.92 |  | missed on the schematic, open in signoff/pending |
| overload_peaking | at most 1 | % | 0.01517 / 1.786 | 0.01797 / 0.1954 | 0.02795 / 11.06 |  | missed on the schematic, open in signoff/pending |
| overload_recovery | no limit | us | 9.537 / 4.776 | 10.55 / 5.023 | 8.355 / 4.723 |  | measured on the schematic (stretch) |
| peaking_fast_sigma | at most 0.013 |  |  |  |  | 0.08934 (tt, sigma/mean of 10 samples), 0.09785 (ss_cold, sigma/mean of 10 samples) | missed on the schematic, open in signoff/pending |
| peaking_slow_sigma | at most 0.013 |  |  |  |  | 0.1367 (tt, sigma/mean of 10 samples), 0.1464 (ss_cold, sigma/mean of 10 samples) | missed on the schematic, open in signoff/pending |
| bias_wakeup_mismatch | at most 2 |  |  |  |  | 2.289 to 8.583, 20 values of mismatch samples at tt | missed on the schematic, open in signoff/pending |
| preamp_phase_margin | at least 45 | deg | 80.05 / 79.36 e | 80.46 / 79.48 e | 80.55 / 80.7 e | 80.49 (ss_hot_low_supply), 80.11 (ss_hot_low_supply), 81.28 (ff_hot_low_supply), 83.4 (ff_hot_low_supply), 80.21 (ff_cold_cap_high), 79.4 (ff_cold_cap_high), 81.71 (ss_cold_cap_low), 82.24 (ss_cold_cap_low), 81 (tt_cold), 80.61 (tt_cold), 80.35 (tt_hot), 80.49 (tt_hot) | met |
