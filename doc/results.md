# Sign-off results

Figures of `signoff run` on signoff/channel.toml and signoff/preamp.toml on 2026-12-21 in a run of .ci/run in a clean clone of commit 0c95db7. The channel
rows simulate the extracted preamplifier with the other blocks on their schematics, which signoff
reports as runs on the schematic, and a figure marked e comes from a run that it reports as
extracted. Other runs lists mismatch, the temperature ends and the crossed
corners of records/crossings.md, which is written by its own run. Status is signoff's verdict on
the row. Where a bench prints a figure for each range, the fast range comes first.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Other runs | Status |
|---|---|---|---|---|---|---|---|
| enc_fast | at most 800 | e | 659.3 | 602.8 | 746 | 755.5 (ff_hot_low_supply) | met on the schematic |
| enc_fast_stretch | at most 600 | e | 659.3 |  |  | 755.5 (ff_hot_low_supply) | missed on the schematic (stretch) |
| enc_slope | no limit | e/pF | 30.75 | 27.44 | 36.02 | 36.73 (ff_hot_low_supply) | measured on the schematic (stretch) |
| peaking_fast | at least 20, at most 30 | ns | 25.04 | 28.04 | 23.44 | 29.24 (ss_hot_low_supply), 28.24 (ss_hot_low_supply temp=-20), 29.24 (ss_hot_low_supply temp=85), 25.04 (ff_hot_low_supply), 23.84 (ff_hot_low_supply temp=-20), 25.04 (ff_hot_low_supply temp=85), 26.24 (ff_cold_cap_high), 26.24 (ff_cold_cap_high temp=-20), 27.84 (ff_cold_cap_high temp=85), 24.24 (ss_cold_cap_low), 24.24 (ss_cold_cap_low temp=-20), 25.64 (ss_cold_cap_low temp=85), 24.84 (tt_cold), 24.84 (tt_cold temp=-20), 26.04 (tt_cold temp=85), 26.04 (tt_hot), 24.84 (tt_hot temp=-20), 26.04 (tt_hot temp=85) | met on the schematic |
| peaking_fast_mismatch | at least 20, at most 30 | ns |  |  |  | 24.04 to 26.64, 10 values of mismatch samples at tt | met on the schematic |
| peaking_slow | at least 60, at most 90 | ns | 75.04 | 87.84 | 66.04 | 86.84 (ss_hot_low_supply), 88.64 (ss_hot_low_supply temp=-20), 86.84 (ss_hot_low_supply temp=85), 68.44 (ff_hot_low_supply), 68.84 (ff_hot_low_supply temp=-20), 68.44 (ff_hot_low_supply temp=85), 81.84 (ff_cold_cap_high), 81.84 (ff_cold_cap_high temp=-20), 83.84 (ff_cold_cap_high temp=85), 71.64 (ss_cold_cap_low), 71.64 (ss_cold_cap_low temp=-20), 70.44 (ss_cold_cap_low temp=85), 75.84 (tt_cold), 75.84 (tt_cold temp=-20), 76.04 (tt_cold temp=85), 76.04 (tt_hot), 75.84 (tt_hot temp=-20), 76.04 (tt_hot temp=85) | met on the schematic |
| remainder_fast | at most 25 | % | 2.26 | 2.398 | 2.13 | 2.094 (ss_hot_low_supply), 2.48 (ss_hot_low_supply temp=-20), 2.094 (ss_hot_low_supply temp=85), 2.172 (ff_hot_low_supply), 2.713 (ff_hot_low_supply temp=-20), 2.172 (ff_hot_low_supply temp=85), 2.714 (ff_cold_cap_high), 2.714 (ff_cold_cap_high temp=-20), 2.164 (ff_cold_cap_high temp=85), 2.593 (ss_cold_cap_low), 2.593 (ss_cold_cap_low temp=-20), 2.183 (ss_cold_cap_low temp=85), 2.627 (tt_cold), 2.627 (tt_cold temp=-20), 2.127 (tt_cold temp=85), 2.127 (tt_hot), 2.627 (tt_hot temp=-20), 2.127 (tt_hot temp=85) | met on the schematic |
| remainder_fast_stretch | at most 15 | % | 2.26 | 2.398 | 2.13 | 2.094 (ss_hot_low_supply), 2.48 (ss_hot_low_supply temp=-20), 2.094 (ss_hot_low_supply temp=85), 2.172 (ff_hot_low_supply), 2.713 (ff_hot_low_supply temp=-20), 2.172 (ff_hot_low_supply temp=85), 2.714 (ff_cold_cap_high), 2.714 (ff_cold_cap_high temp=-20), 2.164 (ff_cold_cap_high temp=85), 2.593 (ss_cold_cap_low), 2.593 (ss_cold_cap_low temp=-20), 2.183 (ss_cold_cap_low temp=85), 2.627 (tt_cold), 2.627 (tt_cold temp=-20), 2.127 (tt_cold temp=85), 2.127 (tt_hot), 2.627 (tt_hot temp=-20), 2.127 (tt_hot temp=85) | met on the schematic (stretch) |
| gain_typical | at least 22.5, at most 27.5 | mV/MIP | 23.55 |  |  | 21.02 (ss_hot_low_supply), 21.69 (ss_hot_low_supply temp=-20), 21.02 (ss_hot_low_supply temp=85), 26.76 (ff_hot_low_supply), 27.9 (ff_hot_low_supply temp=-20), 26.76 (ff_hot_low_supply temp=85), 22.07 (ff_cold_cap_high), 22.07 (ff_cold_cap_high temp=-20), 21.53 (ff_cold_cap_high temp=85), 27.89 (ss_cold_cap_low), 27.89 (ss_cold_cap_low temp=-20), 26.92 (ss_cold_cap_low temp=85), 24.79 (tt_cold), 24.79 (tt_cold temp=-20), 24.09 (tt_cold temp=85), 24.09 (tt_hot), 24.79 (tt_hot temp=-20), 24.09 (tt_hot temp=85) | met on the schematic |
| gain | at least 20, at most 30 | mV/MIP | 23.55 | 20.87 | 26.52 | 21.02 (ss_hot_low_supply), 21.69 (ss_hot_low_supply temp=-20), 21.02 (ss_hot_low_supply temp=85), 26.76 (ff_hot_low_supply), 27.9 (ff_hot_low_supply temp=-20), 26.76 (ff_hot_low_supply temp=85), 22.07 (ff_cold_cap_high), 22.07 (ff_cold_cap_high temp=-20), 21.53 (ff_cold_cap_high temp=85), 27.89 (ss_cold_cap_low), 27.89 (ss_cold_cap_low temp=-20), 26.92 (ss_cold_cap_low temp=85), 24.79 (tt_cold), 24.79 (tt_cold temp=-20), 24.09 (tt_cold temp=85), 24.09 (tt_hot), 24.79 (tt_hot temp=-20), 24.09 (tt_hot temp=85) | met on the schematic |
| linearity_fast | at most 5 | % | 0.9 | 0.8946 | 1.041 |  | met on the schematic |
| linearity_slow | at most 5 | % | 1.936 | 4.904 | 1.044 |  | met on the schematic |
| baseline_level | no limit | mV | 683 | 633 | 742.4 | 690.2 (ss_hot_low_supply), 719.9 (ff_hot_low_supply), 685.7 (ff_cold_cap_high), 633.6 (ss_cold_cap_low), 658.8 (tt_cold), 716 (tt_hot) | measured on the schematic (stretch) |
| baseline_offset | no limit | mV |  |  |  | 5.226 (tt, sigma of 20 samples) | measured on the schematic (stretch) |
| wakeup_fast | at most 3 | % | 0.3881 / 0.03763 | 0.1258 / 0.08522 | 0.1988 / 0.07648 |  | met on the schematic |
| wakeup_slow | at most 3 | % | 0.1142 / 0.4457 | 1.216 / 0.5383 | 0.2889 / 0.5583 |  | met on the schematic |
| bias_wakeup | at most 2 | us | 1.429 / 1.43 | 1.673 / 1.674 | 1.22 / 1.222 | 1.488 (ss_hot_low_supply), 1.224 (ss_hot_low_supply), 1.074 (ff_hot_low_supply), 0.9221 (ff_hot_low_supply), 1.265 (ff_cold_cap_high), 1.267 (ff_cold_cap_high), 1.594 (ss_cold_cap_low), 1.083 (ss_cold_cap_low), 1.097 (tt_cold), 1.192 (tt_cold), 1.136 (tt_hot), 1.046 (tt_hot) | met on the schematic |
| power_active | at most 7 | mW | 6.047 |  |  |  | met on the schematic |
| powerdown_current | at most 5 | uA |  |  | 1.211 |  | met on the schematic |
| preamp_phase_margin | at least 45 | deg | 79.98 / 81.38 | 80.86 / 81.3 | 79.49 / 82.81 | 80.25 (ss_hot_low_supply), 81.59 (ss_hot_low_supply), 79.66 (ff_hot_low_supply), 84.88 (ff_hot_low_supply), 80.3 (ff_cold_cap_high), 80.62 (ff_cold_cap_high), 80.77 (ss_cold_cap_low), 83.45 (ss_cold_cap_low), 80.7 (tt_cold), 81.82 (tt_cold), 79.69 (tt_hot), 81.93 (tt_hot) | met on the schematic |
| shaper_phase_margin | at least 45 | deg | 71.94 / 62.85 | 71.96 / 63.23 | 72.18 / 62.36 | 75.42 (ss_hot_low_supply), 65.3 (ss_hot_low_supply), 75.18 (ff_hot_low_supply), 64.48 (ff_hot_low_supply), 72.18 (ff_cold_cap_high), 64.25 (ff_cold_cap_high), 72.14 (ss_cold_cap_low), 63.2 (ss_cold_cap_low), 72.05 (tt_cold), 63.64 (tt_cold), 74.36 (tt_hot), 64.08 (tt_hot) | met on the schematic |
| replica_phase_margin | at least 45 | deg | 60.48 / 56.49 / 70.37 / 65.83 | 68.21 / 62.78 / 75.93 / 73.85 | 65.82 / 59.3 / 72.67 / 66.93 | 109.1 (ss_hot_low_supply), 62.6 (ss_hot_low_supply), 109.3 (ss_hot_low_supply), 70.41 (ss_hot_low_supply), 70.73 (ff_hot_low_supply), 56.47 (ff_hot_low_supply), 76.6 (ff_hot_low_supply), 63.72 (ff_hot_low_supply), 52.74 (ff_cold_cap_high), 44.61 (ff_cold_cap_high), 65.02 (ff_cold_cap_high), 54.39 (ff_cold_cap_high), 65.58 (ss_cold_cap_low), 51.26 (ss_cold_cap_low), 73.58 (ss_cold_cap_low), 61.46 (ss_cold_cap_low), 52.7 (tt_cold), 43.64 (tt_cold), 64.83 (tt_cold), 53.34 (tt_cold), 69.18 (tt_hot), 57.8 (tt_hot), 76.05 (tt_hot), 65.69 (tt_hot) | met on the schematic |
| model_agreement | at most 5 | % |  |  |  |  | not measured, open in signoff/pending |
| peaking_fast_temperature | at least 20, at most 30 | ns |  |  |  | 24.64 (tt temp=-20), 25.84 (tt temp=85), 28.04 (ss_cold temp=-20), 29.04 (ss_cold temp=85), 22.24 (ff_hot temp=-20), 23.44 (ff_hot temp=85), 29.24 (ss_hot_low_supply), 28.24 (ss_hot_low_supply temp=-20), 29.24 (ss_hot_low_supply temp=85), 25.04 (ff_hot_low_supply), 23.84 (ff_hot_low_supply temp=-20), 25.04 (ff_hot_low_supply temp=85), 26.24 (ff_cold_cap_high), 26.24 (ff_cold_cap_high temp=-20), 27.84 (ff_cold_cap_high temp=85), 24.24 (ss_cold_cap_low), 24.24 (ss_cold_cap_low temp=-20), 25.64 (ss_cold_cap_low temp=85), 24.84 (tt_cold), 24.84 (tt_cold temp=-20), 26.04 (tt_cold temp=85), 26.04 (tt_hot), 24.84 (tt_hot temp=-20), 26.04 (tt_hot temp=85) | met on the schematic |
| peaking_slow_temperature | at least 60, at most 90 | ns |  |  |  | 75.04 (tt temp=-20), 75.24 (tt temp=85), 87.84 (ss_cold temp=-20), 86.64 (ss_cold temp=85), 66.04 (ff_hot temp=-20), 66.04 (ff_hot temp=85), 86.84 (ss_hot_low_supply), 88.64 (ss_hot_low_supply temp=-20), 86.84 (ss_hot_low_supply temp=85), 68.44 (ff_hot_low_supply), 68.84 (ff_hot_low_supply temp=-20), 68.44 (ff_hot_low_supply temp=85), 81.84 (ff_cold_cap_high), 81.84 (ff_cold_cap_high temp=-20), 83.84 (ff_cold_cap_high temp=85), 71.64 (ss_cold_cap_low), 71.64 (ss_cold_cap_low temp=-20), 70.44 (ss_cold_cap_low temp=85), 75.84 (tt_cold), 75.84 (tt_cold temp=-20), 76.04 (tt_cold temp=85), 76.04 (tt_hot), 75.84 (tt_hot temp=-20), 76.04 (tt_hot temp=85) | met on the schematic |
| linearity_fast_low_supply | at most 5 | % |  |  |  | 2.876 (ff_hot temp=-20 vdd=1.62), 1.277 (ff_hot temp=85 vdd=1.62) | met on the schematic |
| linearity_slow_low_supply | at most 5 | % |  |  |  | 2.883 (ff_hot temp=-20 vdd=1.62), 1.344 (ff_hot temp=85 vdd=1.62) | met on the schematic |
| vgf_headroom | at least 150 | mV |  |  |  | 343.7 (tt temp=-20), 277.1 (tt temp=85), 106.8 (ss_cold temp=-20), 18 (ss_cold temp=85), 584.4 (ff_hot temp=-20), 537 (ff_hot temp=85), 106.6 (ss_hot_low_supply temp=-20), 18 (ss_hot_low_supply temp=85), 240.4 (ff_hot_low_supply temp=-20), 194.9 (ff_hot_low_supply temp=85), 585.8 (ff_cold_cap_high temp=-20), 555.2 (ff_cold_cap_high temp=85), 105.4 (ss_cold_cap_low temp=-20), 15.67 (ss_cold_cap_low temp=85), 343.7 (tt_cold temp=-20), 277.1 (tt_cold temp=85), 343.7 (tt_hot temp=-20), 277.1 (tt_hot temp=85) | missed on the schematic, open in signoff/pending |
| range_switch | at most 3 | % | 0.4685 / 0.0005566 | 2.352 / 0.04303 | 0.3723 / 0.2239 |  | met on the schematic |
| range_switch_peaking | at most 3 | % | 0.6658 / 0 | 1.135 / 0 | 0.7565 / 0 |  | met on the schematic |
| range_switch_peaking_fast | at least 20, at most 30 | ns | 25.1 | 28.1 | 23.6 |  | met on the schematic |
| range_switch_peaking_slow | at least 60, at most 90 | ns | 75.6 | 89.1 | 65.6 |  | met on the schematic |
| range_switch_window | at least 0.8, at most 1.4 | us | 0.9852 / 0.992 | 1.217 / 1.168 | 0.8287 / 0.8529 |  | met on the schematic |
| power_on_10us | at most 3 | % | 0.4646 / 0.4759 | 0.3162 / 0.1291 | 0.2306 / 5.852 |  | missed on the schematic, open in signoff/pending |
| power_on_1ms | at most 3 | % | 0.6957 / 1.004 | 1.079 / 2.768 | 2.203 / 1.423 |  | met on the schematic |
| wakeup_fast_leakage | at most 3 | % |  |  |  | 0.243 (tt ileak=100n), 0.08593 (tt ileak=100n), 0.2891 (tt ileak=-100n), 0.05217 (tt ileak=-100n), 0.1448 (ss_cold ileak=100n), 0.01768 (ss_cold ileak=100n), 0.02186 (ss_cold ileak=-100n), 0.2581 (ss_cold ileak=-100n), 1.319 (ff_hot ileak=100n), 0.8327 (ff_hot ileak=100n), 0.2127 (ff_hot ileak=-100n), 0.08897 (ff_hot ileak=-100n) | met on the schematic |
| wakeup_slow_leakage | at most 3 | % |  |  |  | 2.667 (tt ileak=100n), 0.1621 (tt ileak=100n), 3.035 (tt ileak=-100n), 3.072 (tt ileak=-100n), 3.015 (ss_cold ileak=100n), 8.305 (ss_cold ileak=100n), 8.108 (ss_cold ileak=-100n), 0.9375 (ss_cold ileak=-100n), 6.043 (ff_hot ileak=100n), 3.557 (ff_hot ileak=100n), 0.2674 (ff_hot ileak=-100n), 1.453 (ff_hot ileak=-100n) | missed on the schematic, open in signoff/pending |
| peaking_fast_wakeup | at least 20, at most 30 | ns | 25.1 | 28.1 | 23.6 |  | met on the schematic |
| peaking_slow_wakeup | at least 60, at most 90 | ns | 75.6 | 89.1 / 88.6 | 65.6 |  | met on the schematic |
| peaking_fast_wakeup_leakage | at least 20, at most 30 | ns |  |  |  | 25.1 (tt ileak=100n), 25.1 (tt ileak=-100n), 28.1 (ss_cold ileak=100n), 28.1 (ss_cold ileak=-100n), 22.1 (ff_hot ileak=100n), 23.6 (ff_hot ileak=-100n) | met on the schematic |
| peaking_slow_wakeup_leakage | at least 60, at most 90 | ns |  |  |  | 72.1 (tt ileak=100n), 73.1 (tt ileak=100n), 65.1 (tt ileak=-100n), 65.6 (ss_cold ileak=100n), 66.1 (ss_cold ileak=100n), 84.6 (ss_cold ileak=-100n), 86.6 (ss_cold ileak=-100n), 42.6 (ff_hot ileak=100n), 43.1 (ff_hot ileak=100n), 53.6 (ff_hot ileak=-100n) | missed on the schematic, open in signoff/pending |
| wakeup_fast_gate_offset | at most 3 | mV | 0.9965 | 0.8105 | 1.7 |  | met on the schematic |
| wakeup_slow_gate_offset | at most 3 | mV | 1.269 | 1.194 | 1.358 |  | met on the schematic |
| wakeup_fast_ff_cold_low_supply | at most 3 | % |  |  |  | 0.0991 (ff_hot temp=-20 vdd=1.62), 0.1658 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| wakeup_slow_ff_cold_low_supply | at most 3 | % |  |  |  | 0.7671 (ff_hot temp=-20 vdd=1.62), 0.8307 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| peaking_fast_wakeup_ff_cold_low_supply | at least 20, at most 30 | ns |  |  |  | 23.6 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| peaking_slow_wakeup_ff_cold_low_supply | at least 60, at most 90 | ns |  |  |  | 68.6 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| range_switch_ff_cold_low_supply | at most 3 | % |  |  |  | 1.045 (ff_hot temp=-20 vdd=1.62), 0.1132 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| range_switch_peaking_fast_ff_cold_low_supply | at least 20, at most 30 | ns |  |  |  | 23.6 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| range_switch_peaking_slow_ff_cold_low_supply | at least 60, at most 90 | ns |  |  |  | 69.1 (ff_hot temp=-20 vdd=1.62) | met on the schematic |
| wakeup_fast_ss_hot | at most 3 | % |  |  |  | 0.06327 (ss_cold temp=85), 0.06418 (ss_cold temp=85) | met on the schematic |
| wakeup_slow_ss_hot | at most 3 | % |  |  |  | 0.7303 (ss_cold temp=85), 0.4221 (ss_cold temp=85) | met on the schematic |
| peaking_fast_wakeup_ss_hot | at least 20, at most 30 | ns |  |  |  | 29.6 (ss_cold temp=85) | met on the schematic |
| peaking_slow_wakeup_ss_hot | at least 60, at most 90 | ns |  |  |  | 86.6 (ss_cold temp=85), 86.1 (ss_cold temp=85) | met on the schematic |
| range_switch_ss_hot | at most 3 | % |  |  |  | 1.542 (ss_cold temp=85), 0.1215 (ss_cold temp=85) | met on the schematic |
| range_switch_peaking_fast_ss_hot | at least 20, at most 30 | ns |  |  |  | 29.1 (ss_cold temp=85) | met on the schematic |
| range_switch_peaking_slow_ss_hot | at least 60, at most 90 | ns |  |  |  | 86.6 (ss_cold temp=85) | met on the schematic |
| wakeup_fast_ss_high_supply | at most 3 | % |  |  |  | 0.06853 (ss_cold temp=-20 vdd=1.98), 0.1341 (ss_cold temp=-20 vdd=1.98), 0.5157 (ss_cold temp=85 vdd=1.98), 0.08744 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| wakeup_slow_ss_high_supply | at most 3 | % |  |  |  | 1.653 (ss_cold temp=-20 vdd=1.98), 0.7031 (ss_cold temp=-20 vdd=1.98), 0.02995 (ss_cold temp=85 vdd=1.98), 0.1266 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| peaking_fast_wakeup_ss_high_supply | at least 20, at most 30 | ns |  |  |  | 26.1 (ss_cold temp=-20 vdd=1.98), 27.1 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| peaking_slow_wakeup_ss_high_supply | at least 60, at most 90 | ns |  |  |  | 83.6 (ss_cold temp=-20 vdd=1.98), 83.6 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| range_switch_ss_high_supply | at most 3 | % |  |  |  | 1.626 (ss_cold temp=-20 vdd=1.98), 0.03134 (ss_cold temp=-20 vdd=1.98), 0.6509 (ss_cold temp=85 vdd=1.98), 0.1867 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| range_switch_peaking_fast_ss_high_supply | at least 20, at most 30 | ns |  |  |  | 26.1 (ss_cold temp=-20 vdd=1.98), 27.1 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| range_switch_peaking_slow_ss_high_supply | at least 60, at most 90 | ns |  |  |  | 83.6 (ss_cold temp=-20 vdd=1.98), 84.1 (ss_cold temp=85 vdd=1.98) | met on the schematic |
| supply_rejection | at least 20 | dB | 34.8 / 28.51 | 17.07 / 6.393 | 33.2 / 24.38 |  | missed on the schematic, open in signoff/pending |
| supply_step | at most 12 | mV | 8.462 / 7.809 | 15.1 / 31.14 | 15.74 / 10.68 |  | missed on the schematic, open in signoff/pending |
| overload_gain | at most 1 | % | 0.06157 / 0.1363 | 0.02571 / 0.1868 | 0.03154 / 0.1455 |  | met on the schematic |
| overload_peaking | at most 1 | % | 0.1517 / 0.09832 | 0.1907 / 0.1676 | 0.04272 / 0.09875 |  | met on the schematic |
| overload_recovery | no limit | us | 9.544 / 4.68 | 10.66 / 4.945 | 8.185 / 4.517 |  | measured on the schematic (stretch) |
| overload_slow_gain | at most 1 | % | 0.1669 / 0.1426 | 0.1633 / 0.2754 | 0.1612 / 2.355 |  | missed on the schematic, open in signoff/pending |
| overload_slow_peaking | at most 1 | % | 0.0462 / 0.03774 | 0.02824 / 0.2668 | 0.06983 / 1.991 |  | missed on the schematic, open in signoff/pending |
| overload_slow_recovery | no limit | us | 43.69 / 11.71 | 49.84 / 11.76 | 32.85 / 11.84 |  | measured on the schematic (stretch) |
| peaking_fast_sigma | at most 0.013 |  |  |  |  | 0.035 (tt, sigma/mean of 10 samples), 0.03335 (ss_cold, sigma/mean of 10 samples) | missed on the schematic, open in signoff/pending |
| peaking_slow_sigma | at most 0.013 |  |  |  |  | 0.05198 (tt, sigma/mean of 10 samples), 0.05725 (ss_cold, sigma/mean of 10 samples) | missed on the schematic, open in signoff/pending |
| bias_wakeup_mismatch | at most 2 | us |  |  |  | 1.364 to 1.493, 20 values of mismatch samples at tt | met on the schematic |
| preamp_phase_margin | at least 45 | deg | 79.99 / 81.4 e | 80.86 / 81.31 e | 79.51 / 82.76 e | 80.25 (ss_hot_low_supply), 81.59 (ss_hot_low_supply), 79.66 (ff_hot_low_supply), 84.88 (ff_hot_low_supply), 80.3 (ff_cold_cap_high), 80.62 (ff_cold_cap_high), 80.77 (ss_cold_cap_low), 83.45 (ss_cold_cap_low), 80.7 (tt_cold), 81.82 (tt_cold), 79.69 (tt_hot), 81.93 (tt_hot) | met |
