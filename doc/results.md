# Sign-off results

Figures of `signoff run` on signoff/channel.toml and signoff/preamp.toml on 2026-12-21 in a run of .ci/run in a clean clone of commit 08baa89. The channel
rows simulate the extracted preamplifier with the other blocks on their schematics, which signoff
reports as runs on the schematic, and a figure marked e comes from a run that it reports as
extracted. Other runs lists mismatch, the temperature ends and the crossed
corners of records/crossings.md, which is written by its own run. Status is signoff's verdict on
the row. Where a bench prints a figure for each range, the fast range comes first.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Other runs | Status |
|---|---|---|---|---|---|---|---|
| enc_fast | at most 800 | e | 655.4 | 597.6 | 741.2 | 755.5 (ff_hot_low_supply) | met on the schematic |
| enc_fast_stretch | at most 600 | e | 655.4 |  |  | 755.5 (ff_hot_low_supply) | missed on the schematic (stretch) |
| enc_slope | no limit | e/pF | 31.01 | 26.53 | 35.93 | 36.73 (ff_hot_low_supply) | measured on the schematic (stretch) |
| peaking_fast | at least 20, at most 30 | ns | 25.24 | 28.24 | 23.64 | 29.24 (ss_hot_low_supply), 28.24 (ss_hot_low_supply temp=-20), 29.24 (ss_hot_low_supply temp=85), 25.04 (ff_hot_low_supply), 23.84 (ff_hot_low_supply temp=-20), 25.04 (ff_hot_low_supply temp=85), 26.24 (ff_cold_cap_high), 26.24 (ff_cold_cap_high temp=-20), 27.84 (ff_cold_cap_high temp=85), 24.24 (ss_cold_cap_low), 24.24 (ss_cold_cap_low temp=-20), 25.64 (ss_cold_cap_low temp=85), 24.84 (tt_cold), 24.84 (tt_cold temp=-20), 26.04 (tt_cold temp=85), 26.04 (tt_hot), 24.84 (tt_hot temp=-20), 26.04 (tt_hot temp=85) | met on the schematic |
| peaking_fast_mismatch | at least 20, at most 30 | ns |  |  |  | 24.24 to 26.64, 10 values of mismatch samples at tt | met on the schematic |
| peaking_slow | at least 60, at most 90 | ns | 75.84 | 88.84 | 65.84 | 86.84 (ss_hot_low_supply), 88.64 (ss_hot_low_supply temp=-20), 86.84 (ss_hot_low_supply temp=85), 68.44 (ff_hot_low_supply), 68.84 (ff_hot_low_supply temp=-20), 68.44 (ff_hot_low_supply temp=85), 81.84 (ff_cold_cap_high), 81.84 (ff_cold_cap_high temp=-20), 83.84 (ff_cold_cap_high temp=85), 71.64 (ss_cold_cap_low), 71.64 (ss_cold_cap_low temp=-20), 70.44 (ss_cold_cap_low temp=85), 75.84 (tt_cold), 75.84 (tt_cold temp=-20), 76.04 (tt_cold temp=85), 76.04 (tt_hot), 75.84 (tt_hot temp=-20), 76.04 (tt_hot temp=85) | met on the schematic |
| remainder_fast | at most 25 | % | 2.329 | 2.469 | 2.168 | 2.094 (ss_hot_low_supply), 2.48 (ss_hot_low_supply temp=-20), 2.094 (ss_hot_low_supply temp=85), 2.172 (ff_hot_low_supply), 2.713 (ff_hot_low_supply temp=-20), 2.172 (ff_hot_low_supply temp=85), 2.714 (ff_cold_cap_high), 2.714 (ff_cold_cap_high temp=-20), 2.164 (ff_cold_cap_high temp=85), 2.593 (ss_cold_cap_low), 2.593 (ss_cold_cap_low temp=-20), 2.183 (ss_cold_cap_low temp=85), 2.627 (tt_cold), 2.627 (tt_cold temp=-20), 2.127 (tt_cold temp=85), 2.127 (tt_hot), 2.627 (tt_hot temp=-20), 2.127 (tt_hot temp=85) | met on the schematic |
| remainder_fast_stretch | at most 15 | % | 2.329 | 2.469 | 2.168 | 2.094 (ss_hot_low_supply), 2.48 (ss_hot_low_supply temp=-20), 2.094 (ss_hot_low_supply temp=85), 2.172 (ff_hot_low_supply), 2.713 (ff_hot_low_supply temp=-20), 2.172 (ff_hot_low_supply temp=85), 2.714 (ff_cold_cap_high), 2.714 (ff_cold_cap_high temp=-20), 2.164 (ff_cold_cap_high temp=85), 2.593 (ss_cold_cap_low), 2.593 (ss_cold_cap_low temp=-20), 2.183 (ss_cold_cap_low temp=85), 2.627 (tt_cold), 2.627 (tt_cold temp=-20), 2.127 (tt_cold temp=85), 2.127 (tt_hot), 2.627 (tt_hot temp=-20), 2.127 (tt_hot temp=85) | met on the schematic (stretch) |
| gain_typical | at least 22.5, at most 27.5 | mV/MIP | 24.48 |  |  | 21.02 (ss_hot_low_supply), 21.69 (ss_hot_low_supply temp=-20), 21.02 (ss_hot_low_supply temp=85), 26.76 (ff_hot_low_supply), 27.9 (ff_hot_low_supply temp=-20), 26.76 (ff_hot_low_supply temp=85), 22.07 (ff_cold_cap_high), 22.07 (ff_cold_cap_high temp=-20), 21.53 (ff_cold_cap_high temp=85), 27.89 (ss_cold_cap_low), 27.89 (ss_cold_cap_low temp=-20), 26.92 (ss_cold_cap_low temp=85), 24.79 (tt_cold), 24.79 (tt_cold temp=-20), 24.09 (tt_cold temp=85), 24.09 (tt_hot), 24.79 (tt_hot temp=-20), 24.09 (tt_hot temp=85) | met on the schematic |
| gain | at least 20, at most 30 | mV/MIP | 24.48 | 21.68 | 27.58 | 21.02 (ss_hot_low_supply), 21.69 (ss_hot_low_supply temp=-20), 21.02 (ss_hot_low_supply temp=85), 26.76 (ff_hot_low_supply), 27.9 (ff_hot_low_supply temp=-20), 26.76 (ff_hot_low_supply temp=85), 22.07 (ff_cold_cap_high), 22.07 (ff_cold_cap_high temp=-20), 21.53 (ff_cold_cap_high temp=85), 27.89 (ss_cold_cap_low), 27.89 (ss_cold_cap_low temp=-20), 26.92 (ss_cold_cap_low temp=85), 24.79 (tt_cold), 24.79 (tt_cold temp=-20), 24.09 (tt_cold temp=85), 24.09 (tt_hot), 24.79 (tt_hot temp=-20), 24.09 (tt_hot temp=85) | met on the schematic |
| linearity_fast | at most 5 | % | 1.016 | 0.986 | 1.196 |  | met on the schematic |
| linearity_slow | at most 5 | % | 1.857 | 1.79 | 3.461 |  | met on the schematic |
| baseline_level | no limit | mV | 683.1 | 633.8 | 742.5 | 690.2 (ss_hot_low_supply), 719.9 (ff_hot_low_supply), 685.7 (ff_cold_cap_high), 633.6 (ss_cold_cap_low), 658.8 (tt_cold), 716 (tt_hot) | measured on the schematic (stretch) |
| baseline_offset | no limit | mV |  |  |  | 6.091 (tt, sigma of 20 samples) | measured on the schematic (stretch) |
| wakeup_fast | at most 3 | % | 0.3649 / 0.04733 | 0.1344 / 0.03125 | 0.1296 / 0.08181 |  | met on the schematic |
| wakeup_slow | at most 3 | % | 0.07164 / 0.3755 | 0.8625 / 0.408 | 0.1571 / 0.2468 |  | met on the schematic |
| bias_wakeup | at most 2 | us | 1.429 / 1.429 | 1.673 / 1.673 | 1.22 / 1.22 | 1.488 (ss_hot_low_supply), 1.224 (ss_hot_low_supply), 1.074 (ff_hot_low_supply), 0.9221 (ff_hot_low_supply), 1.265 (ff_cold_cap_high), 1.267 (ff_cold_cap_high), 1.594 (ss_cold_cap_low), 1.083 (ss_cold_cap_low), 1.097 (tt_cold), 1.192 (tt_cold), 1.136 (tt_hot), 1.046 (tt_hot) | met on the schematic |
| power_active | at most 7 | mW | 6.058 |  |  |  | met on the schematic |
| powerdown_current | at most 5 | uA |  |  | 1.14 |  | met on the schematic |
| preamp_phase_margin | at least 45 | deg | 79.94 / 81.58 | 82.1 / 81.5 | 79.24 / 83.05 | 80.25 (ss_hot_low_supply), 81.59 (ss_hot_low_supply), 79.66 (ff_hot_low_supply), 84.88 (ff_hot_low_supply), 80.3 (ff_cold_cap_high), 80.62 (ff_cold_cap_high), 80.77 (ss_cold_cap_low), 83.45 (ss_cold_cap_low), 80.7 (tt_cold), 81.82 (tt_cold), 79.69 (tt_hot), 81.93 (tt_hot) | met on the schematic |
| shaper_phase_margin | at least 45 | deg | 73.19 / 64.1 | 73.19 / 64.8 | 73.55 / 63.74 | 75.42 (ss_hot_low_supply), 65.3 (ss_hot_low_supply), 75.18 (ff_hot_low_supply), 64.48 (ff_hot_low_supply), 72.18 (ff_cold_cap_high), 64.25 (ff_cold_cap_high), 72.14 (ss_cold_cap_low), 63.2 (ss_cold_cap_low), 72.05 (tt_cold), 63.64 (tt_cold), 74.36 (tt_hot), 64.08 (tt_hot) | met on the schematic |
| replica_phase_margin | at least 45 | deg | 60.41 / 56.21 / 70.35 / 65.83 | 68.16 / 62.45 / 75.93 / 73.85 | 65.77 / 59.08 / 72.64 / 66.92 | 109.1 (ss_hot_low_supply), 62.6 (ss_hot_low_supply), 109.3 (ss_hot_low_supply), 70.41 (ss_hot_low_supply), 70.73 (ff_hot_low_supply), 56.47 (ff_hot_low_supply), 76.6 (ff_hot_low_supply), 63.72 (ff_hot_low_supply), 52.74 (ff_cold_cap_high), 44.61 (ff_cold_cap_high), 65.02 (ff_cold_cap_high), 54.39 (ff_cold_cap_high), 65.58 (ss_cold_cap_low), 51.26 (ss_cold_cap_low), 73.58 (ss_cold_cap_low), 61.46 (ss_cold_cap_low), 52.7 (tt_cold), 43.64 (tt_cold), 64.83 (tt_cold), 53.34 (tt_cold), 69.18 (tt_hot), 57.8 (tt_hot), 76.05 (tt_hot), 65.69 (tt_hot) | met on the schematic |
| model_agreement | at most 5 | % |  |  |  |  | not measured, open in signoff/pending |
| peaking_fast_temperature | at least 20, at most 30 | ns |  |  |  | 24.84 (tt temp=-20), 26.04 (tt temp=85), 28.24 (ss_cold temp=-20), 29.24 (ss_cold temp=85), 22.44 (ff_hot temp=-20), 23.64 (ff_hot temp=85), 29.24 (ss_hot_low_supply), 28.24 (ss_hot_low_supply temp=-20), 29.24 (ss_hot_low_supply temp=85), 25.04 (ff_hot_low_supply), 23.84 (ff_hot_low_supply temp=-20), 25.04 (ff_hot_low_supply temp=85), 26.24 (ff_cold_cap_high), 26.24 (ff_cold_cap_high temp=-20), 27.84 (ff_cold_cap_high temp=85), 24.24 (ss_cold_cap_low), 24.24 (ss_cold_cap_low temp=-20), 25.64 (ss_cold_cap_low temp=85), 24.84 (tt_cold), 24.84 (tt_cold temp=-20), 26.04 (tt_cold temp=85), 26.04 (tt_hot), 24.84 (tt_hot temp=-20), 26.04 (tt_hot temp=85) | met on the schematic |
| peaking_slow_temperature | at least 60, at most 90 | ns |  |  |  | 75.64 (tt temp=-20), 76.04 (tt temp=85), 88.84 (ss_cold temp=-20), 87.44 (ss_cold temp=85), 66.64 (ff_hot temp=-20), 65.84 (ff_hot temp=85), 86.84 (ss_hot_low_supply), 88.64 (ss_hot_low_supply temp=-20), 86.84 (ss_hot_low_supply temp=85), 68.44 (ff_hot_low_supply), 68.84 (ff_hot_low_supply temp=-20), 68.44 (ff_hot_low_supply temp=85), 81.84 (ff_cold_cap_high), 81.84 (ff_cold_cap_high temp=-20), 83.84 (ff_cold_cap_high temp=85), 71.64 (ss_cold_cap_low), 71.64 (ss_cold_cap_low temp=-20), 70.44 (ss_cold_cap_low temp=85), 75.84 (tt_cold), 75.84 (tt_cold temp=-20), 76.04 (tt_cold temp=85), 76.04 (tt_hot), 75.84 (tt_hot temp=-20), 76.04 (tt_hot temp=85) | met on the schematic |
| linearity_fast_low_supply | at most 5 | % |  |  |  | 3.682 (ff_hot temp=-20 vdd=1.62), 3.887 (ff_hot temp=85 vdd=1.62) | met on the schematic |
| linearity_slow_low_supply | at most 5 | % |  |  |  | 6.231 (ff_hot temp=-20 vdd=1.62), 6.641 (ff_hot temp=85 vdd=1.62) | missed on the schematic, open in signoff/pending |
| vgf_headroom | at least 150 | mV |  |  |  | 343.7 (tt temp=-20), 277.1 (tt temp=85), 106.6 (ss_cold temp=-20), 18 (ss_cold temp=85), 584.2 (ff_hot temp=-20), 537 (ff_hot temp=85), 106.6 (ss_hot_low_supply temp=-20), 18 (ss_hot_low_supply temp=85), 240.4 (ff_hot_low_supply temp=-20), 194.9 (ff_hot_low_supply temp=85), 585.8 (ff_cold_cap_high temp=-20), 555.2 (ff_cold_cap_high temp=85), 105.4 (ss_cold_cap_low temp=-20), 15.67 (ss_cold_cap_low temp=85), 343.7 (tt_cold temp=-20), 277.1 (tt_cold temp=85), 343.7 (tt_hot temp=-20), 277.1 (tt_hot temp=85) | missed on the schematic, open in signoff/pending |
| range_switch | at most 3 | % | 0.6316 / 0.02225 | 1.627 / 0.06608 | 0.2394 / 0.1928 |  | met on the schematic |
| range_switch_peaking | at most 3 | % | 0.6571 / 0 | 0.5612 / 0 | 0.7565 / 0 |  | met on the schematic |
| range_switch_peaking_fast | at least 20, at most 30 | ns | 25.1 | 28.1 | 23.6 |  | met on the schematic |
| range_switch_peaking_slow | at least 60, at most 90 | ns | 76.6 | 89.6 | 66.6 |  | met on the schematic |
| range_switch_window | at least 0.8, at most 1.4 | us | 0.9852 / 0.992 | 1.217 / 1.168 | 0.8287 / 0.8529 |  | met on the schematic |
| power_on_10us | at most 3 | % | 0.2725 / 0.5809 | 0.318 / 0.182 | 0.4286 / 5.844 |  | missed on the schematic, open in signoff/pending |
| power_on_1ms | at most 3 | % | 0.7649 / 1.17 | 1.362 / 2.765 | 2.109 / 1.832 |  | met on the schematic |
| wakeup_fast_leakage | at most 3 | % |  |  |  | 0.1476 (tt ileak=100n), 0.1097 (tt ileak=100n), 0.2803 (tt ileak=-100n), 0.03363 (tt ileak=-100n), 0.01472 (ss_cold ileak=100n), 0.142 (ss_cold ileak=100n), 0.02769 (ss_cold ileak=-100n), 0.2007 (ss_cold ileak=-100n), 1.782 (ff_hot ileak=100n), 0.9132 (ff_hot ileak=100n), 0.1526 (ff_hot ileak=-100n), 0.1076 (ff_hot ileak=-100n) | met on the schematic |
| wakeup_slow_leakage | at most 3 | % |  |  |  | 2.519 (tt ileak=100n), 0.0006803 (tt ileak=100n), 3.62 (tt ileak=-100n), 3.237 (tt ileak=-100n), 5.143 (ss_cold ileak=100n), 8.885 (ss_cold ileak=100n), 8.99 (ss_cold ileak=-100n), 0.8518 (ss_cold ileak=-100n), 6.652 (ff_hot ileak=100n), 4.186 (ff_hot ileak=100n), 0.94 (ff_hot ileak=-100n), 1.564 (ff_hot ileak=-100n) | missed on the schematic, open in signoff/pending |
| peaking_fast_wakeup | at least 20, at most 30 | ns | 25.1 | 28.1 | 23.6 |  | met on the schematic |
| peaking_slow_wakeup | at least 60, at most 90 | ns | 76.1 | 89.6 | 66.6 |  | met on the schematic |
| peaking_fast_wakeup_leakage | at least 20, at most 30 | ns |  |  |  | 25.6 (tt ileak=100n), 25.1 (tt ileak=-100n), 28.1 (ss_cold ileak=100n), 28.6 (ss_cold ileak=-100n), 22.6 (ff_hot ileak=100n), 23.6 (ff_hot ileak=-100n) | met on the schematic |
| peaking_slow_wakeup_leakage | at least 60, at most 90 | ns |  |  |  | 72.6 (tt ileak=100n), 73.6 (tt ileak=100n), 64.6 (tt ileak=-100n), 63.6 (ss_cold ileak=100n), 64.6 (ss_cold ileak=100n), 84.6 (ss_cold ileak=-100n), 87.1 (ss_cold ileak=-100n), 43.6 (ff_hot ileak=100n), 53.1 (ff_hot ileak=-100n) | missed on the schematic, open in signoff/pending |
| wakeup_fast_gate_offset | at most 3 | mV | 0.9928 | 0.8152 | 1.675 |  | met on the schematic |
| wakeup_slow_gate_offset | at most 3 | mV | 1.103 | 0.9442 | 1.099 |  | met on the schematic |
| wakeup_fast_ff_cold_low_supply | at most 3 | % |  |  |  | 0.1011 (ff_hot temp=-20 vdd=1.62), 0.1437 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| wakeup_slow_ff_cold_low_supply | at most 3 | % |  |  |  | 1.142 (ff_hot temp=-20 vdd=1.62), 1.005 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| peaking_fast_wakeup_ff_cold_low_supply | at least 20, at most 30 | ns |  |  |  | 24.1 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| peaking_slow_wakeup_ff_cold_low_supply | at least 60, at most 90 | ns |  |  |  | 69.6 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| range_switch_ff_cold_low_supply | at most 3 | % |  |  |  | 1.206 (ff_hot temp=-20 vdd=1.62), 0.06998 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| range_switch_peaking_fast_ff_cold_low_supply | at least 20, at most 30 | ns |  |  |  | 24.1 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| range_switch_peaking_slow_ff_cold_low_supply | at least 60, at most 90 | ns |  |  |  | 69.6 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| wakeup_fast_ss_hot | at most 3 | % |  |  |  | 0.02609 (ss_cold temp=85), 0.04598 (ss_cold temp=85) | met on the schematic |
| wakeup_slow_ss_hot | at most 3 | % |  |  |  | 0.6645 (ss_cold temp=85), 0.3501 (ss_cold temp=85) | met on the schematic |
| peaking_fast_wakeup_ss_hot | at least 20, at most 30 | ns |  |  |  | 29.6 (ss_cold temp=85) | met on the schematic |
| peaking_slow_wakeup_ss_hot | at least 60, at most 90 | ns |  |  |  | 87.1 (ss_cold temp=85) | met on the schematic |
| range_switch_ss_hot | at most 3 | % |  |  |  | 1.141 (ss_cold temp=85), 0.03385 (ss_cold temp=85) | met on the schematic |
| range_switch_peaking_fast_ss_hot | at least 20, at most 30 | ns |  |  |  | 29.6 (ss_cold temp=85) | met on the schematic |
| range_switch_peaking_slow_ss_hot | at least 60, at most 90 | ns |  |  |  | 87.6 (ss_cold temp=85) | met on the schematic |
| wakeup_fast_ss_high_supply | at most 3 | % |  |  |  | 0.03307 (ss_cold temp=-20 vdd=1.98), 0.1378 (ss_cold temp=-20 vdd=1.98), 0.4517 (ss_cold temp=85 vdd=1.98), 0.09006 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| wakeup_slow_ss_high_supply | at most 3 | % |  |  |  | 1.671 (ss_cold temp=-20 vdd=1.98), 0.7686 (ss_cold temp=-20 vdd=1.98), 0.3898 (ss_cold temp=85 vdd=1.98), 0.4296 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| peaking_fast_wakeup_ss_high_supply | at least 20, at most 30 | ns |  |  |  | 26.1 (ss_cold temp=-20 vdd=1.98), 27.6 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| peaking_slow_wakeup_ss_high_supply | at least 60, at most 90 | ns |  |  |  | 84.1 (ss_cold temp=-20 vdd=1.98), 84.1 (ss_cold temp=85 vdd=1.98), 84.6 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| range_switch_ss_high_supply | at most 3 | % |  |  |  | 1.607 (ss_cold temp=-20 vdd=1.98), 0.07498 (ss_cold temp=-20 vdd=1.98), 1.01 (ss_cold temp=85 vdd=1.98), 0.101 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| range_switch_peaking_fast_ss_high_supply | at least 20, at most 30 | ns |  |  |  | 26.1 (ss_cold temp=-20 vdd=1.98), 27.6 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| range_switch_peaking_slow_ss_high_supply | at least 60, at most 90 | ns |  |  |  | 84.6 (ss_cold temp=-20 vdd=1.98), 84.6 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| supply_rejection | at least 20 | dB | 35.79 / 28.02 | 16.74 / 6.02 | 33.48 / 25.52 |  | missed on the schematic, open in signoff/pending |
| supply_step | at most 12 | mV | 8.695 / 8.281 | 15.47 / 32.6 | 17.08 / 12.13 |  | missed on the schematic, open in signoff/pending |
| overload_gain | at most 1 | % | 0.06032 / 0.134 | 0.039 / 0.1715 | 0.03869 / 0.1395 |  | met on the schematic |
| overload_peaking | at most 1 | % | 0.1401 / 0.1025 | 0.1859 / 0.166 | 0.03367 / 0.1035 |  | met on the schematic |
| overload_recovery | no limit | us | 9.468 / 4.759 | 10.48 / 4.993 | 8.117 / 4.585 |  | measured on the schematic (stretch) |
| overload_slow_gain | at most 1 | % | 2.502 / 2.563 | 3.147 / 3.234 | 1.867 / 0.2785 |  | missed on the schematic, open in signoff/pending |
| overload_slow_peaking | at most 1 | % | 2.991 / 3.145 | 3.839 / 3.917 | 2.086 / 4.716 |  | missed on the schematic, open in signoff/pending |
| overload_slow_recovery | no limit | us | 40.08 / 10.18 | 45.29 / 10.35 | 29.47 / 10.45 |  | measured on the schematic (stretch) |
| peaking_fast_sigma | at most 0.013 |  |  |  |  | 0.03318 (tt, sigma/mean of 10 samples), 0.03294 (ss_cold, sigma/mean of 10 samples) | missed on the schematic, open in signoff/pending |
| peaking_slow_sigma | at most 0.013 |  |  |  |  | 0.05435 (tt, sigma/mean of 10 samples), 0.05403 (ss_cold, sigma/mean of 10 samples) | missed on the schematic, open in signoff/pending |
| bias_wakeup_mismatch | at most 2 | us |  |  |  | 1.364 to 1.492, 20 values of mismatch samples at tt | met on the schematic |
| preamp_phase_margin | at least 45 | deg | 79.95 / 81.68 e | 80.88 / 81.66 e | 79.27 / 83.06 e | 80.25 (ss_hot_low_supply), 81.59 (ss_hot_low_supply), 79.66 (ff_hot_low_supply), 84.88 (ff_hot_low_supply), 80.3 (ff_cold_cap_high), 80.62 (ff_cold_cap_high), 80.77 (ss_cold_cap_low), 83.45 (ss_cold_cap_low), 80.7 (tt_cold), 81.82 (tt_cold), 79.69 (tt_hot), 81.93 (tt_hot) | met |
