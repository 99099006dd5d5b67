# Crossed corners

Written by records/run_crossings.py on 2026-12-20 at commit 2a82b7b, from
`signoff sim records/crossings.toml BENCH --corner CORNER --samples 0`, with the blocks as configured in
signoff/channel.toml. The corners are defined in records/crossings.toml. A run that gave no
figure is listed as failed.

| Bench | Block | Corner | Figures |
|---|---|---|---|
| loop_preamp | preamp | ss_hot_low_supply | phase_margin_deg = 80.49, phase_margin_deg = 80.11 |
| loop_preamp | preamp | ff_hot_low_supply | phase_margin_deg = 81.28, phase_margin_deg = 83.4 |
| loop_preamp | preamp | ff_cold_cap_high | phase_margin_deg = 80.21, phase_margin_deg = 79.4 |
| loop_preamp | preamp | ss_cold_cap_low | phase_margin_deg = 81.71, phase_margin_deg = 82.24 |
| loop_preamp | preamp | tt_cold | phase_margin_deg = 81, phase_margin_deg = 80.61 |
| loop_preamp | preamp | tt_hot | phase_margin_deg = 80.35, phase_margin_deg = 80.49 |
| loop_shaper | shaper | ss_hot_low_supply | phase_margin_deg = 75.2, phase_margin_deg = 65.27 |
| loop_shaper | shaper | ff_hot_low_supply | phase_margin_deg = 75.06, phase_margin_deg = 64.45 |
| loop_shaper | shaper | ff_cold_cap_high | phase_margin_deg = 72.24, phase_margin_deg = 64.26 |
| loop_shaper | shaper | ss_cold_cap_low | phase_margin_deg = 71.72, phase_margin_deg = 63.12 |
| loop_shaper | shaper | tt_cold | phase_margin_deg = 71.87, phase_margin_deg = 63.6 |
| loop_shaper | shaper | tt_hot | phase_margin_deg = 74.33, phase_margin_deg = 64.09 |
| baseline | buffer | ss_hot_low_supply | baseline_mv = 689.8 |
| baseline | buffer | ff_hot_low_supply | baseline_mv = 722.4 |
| baseline | buffer | ff_cold_cap_high | baseline_mv = 687.8 |
| baseline | buffer | ss_cold_cap_low | baseline_mv = 630.5 |
| baseline | buffer | tt_cold | baseline_mv = 658.8 |
| baseline | buffer | tt_hot | baseline_mv = 718.6 |
| bias_wakeup | biasgen | ss_hot_low_supply | settle_us = 2.981, settle_us = 1.105 |
| bias_wakeup | biasgen | ff_hot_low_supply | settle_us = 0.8351, settle_us = 0.8347 |
| bias_wakeup | biasgen | ff_cold_cap_high | settle_us = 1.176, settle_us = 1.176 |
| bias_wakeup | biasgen | ss_cold_cap_low | settle_us = 0.8811, settle_us = 1.356 |
| bias_wakeup | biasgen | tt_cold | settle_us = 1.006, settle_us = 1.006 |
| bias_wakeup | biasgen | tt_hot | settle_us = 1.048, settle_us = 1.049 |
| loop_replica | replica | ss_hot_low_supply | phase_margin_deg = 111.7, phase_margin_deg = 78.59, phase_margin_deg = 111.8, phase_margin_deg = 81.21 |
| loop_replica | replica | ff_hot_low_supply | phase_margin_deg = 78.54, phase_margin_deg = 72.21, phase_margin_deg = 81.96, phase_margin_deg = 74.97 |
| loop_replica | replica | ff_cold_cap_high | phase_margin_deg = 69.67, phase_margin_deg = 65.24, phase_margin_deg = 75.46, phase_margin_deg = 68.95 |
| loop_replica | replica | ss_cold_cap_low | phase_margin_deg = 75.82, phase_margin_deg = 77.51, phase_margin_deg = 79.62, phase_margin_deg = 85.73 |
| loop_replica | replica | tt_cold | phase_margin_deg = 68.84, phase_margin_deg = 64.8, phase_margin_deg = 74.68, phase_margin_deg = 68.61 |
| loop_replica | replica | tt_hot | phase_margin_deg = 79.3, phase_margin_deg = 73.86, phase_margin_deg = 82.75, phase_margin_deg = 76.59 |
| headroom | replica | ss_hot_low_supply temp=-20 | headroom_mv = 108.1 |
| headroom | replica | ss_hot_low_supply temp=85 | headroom_mv = 24.49 |
| headroom | replica | ff_hot_low_supply temp=-20 | headroom_mv = 241.5 |
| headroom | replica | ff_hot_low_supply temp=85 | headroom_mv = 202.2 |
| headroom | replica | ff_cold_cap_high temp=-20 | headroom_mv = 584.6 |
| headroom | replica | ff_cold_cap_high temp=85 | headroom_mv = 543.4 |
| headroom | replica | ss_cold_cap_low temp=-20 | headroom_mv = 108.1 |
| headroom | replica | ss_cold_cap_low temp=85 | headroom_mv = 24.36 |
| headroom | replica | tt_cold temp=-20 | headroom_mv = 344.7 |
| headroom | replica | tt_cold temp=85 | headroom_mv = 281.5 |
| headroom | replica | tt_hot temp=-20 | headroom_mv = 344.7 |
| headroom | replica | tt_hot temp=85 | headroom_mv = 281.5 |
| pulse_fast | channel | ss_hot_low_supply | peaking_ns = 28.84, gain_mv = 20.71, remainder_pct = 2.139 |
| pulse_fast | channel | ss_hot_low_supply temp=-20 | peaking_ns = 27.84, gain_mv = 21.36, remainder_pct = 2.51 |
| pulse_fast | channel | ss_hot_low_supply temp=85 | peaking_ns = 28.84, gain_mv = 20.71, remainder_pct = 2.139 |
| pulse_fast | channel | ff_hot_low_supply | peaking_ns = 24.44, gain_mv = 26.73, remainder_pct = 2.212 |
| pulse_fast | channel | ff_hot_low_supply temp=-20 | peaking_ns = 23.24, gain_mv = 27.82, remainder_pct = 2.737 |
| pulse_fast | channel | ff_hot_low_supply temp=85 | peaking_ns = 24.44, gain_mv = 26.73, remainder_pct = 2.212 |
| pulse_fast | channel | ff_cold_cap_high | peaking_ns = 25.84, gain_mv = 21.66, remainder_pct = 2.756 |
| pulse_fast | channel | ff_cold_cap_high temp=-20 | peaking_ns = 25.84, gain_mv = 21.66, remainder_pct = 2.756 |
| pulse_fast | channel | ff_cold_cap_high temp=85 | peaking_ns = 27.04, gain_mv = 21.08, remainder_pct = 2.157 |
| pulse_fast | channel | ss_cold_cap_low | peaking_ns = 23.44, gain_mv = 27.85, remainder_pct = 2.605 |
| pulse_fast | channel | ss_cold_cap_low temp=-20 | peaking_ns = 23.44, gain_mv = 27.85, remainder_pct = 2.605 |
| pulse_fast | channel | ss_cold_cap_low temp=85 | peaking_ns = 24.84, gain_mv = 26.9, remainder_pct = 2.207 |
| pulse_fast | channel | tt_cold | peaking_ns = 24.24, gain_mv = 24.52, remainder_pct = 2.654 |
| pulse_fast | channel | tt_cold temp=-20 | peaking_ns = 24.24, gain_mv = 24.52, remainder_pct = 2.654 |
| pulse_fast | channel | tt_cold temp=85 | peaking_ns = 25.44, gain_mv = 23.82, remainder_pct = 2.17 |
| pulse_fast | channel | tt_hot | peaking_ns = 25.44, gain_mv = 23.82, remainder_pct = 2.17 |
| pulse_fast | channel | tt_hot temp=-20 | peaking_ns = 24.24, gain_mv = 24.52, remainder_pct = 2.654 |
| pulse_fast | channel | tt_hot temp=85 | peaking_ns = 25.44, gain_mv = 23.82, remainder_pct = 2.17 |
| pulse_slow | channel | ss_hot_low_supply | peaking_ns = 87.64, gain_mv = 21.82, remainder_pct = 64.39 |
| pulse_slow | channel | ss_hot_low_supply temp=-20 | peaking_ns = 88.84, gain_mv = 22.31, remainder_pct = 65.73 |
| pulse_slow | channel | ss_hot_low_supply temp=85 | peaking_ns = 87.64, gain_mv = 21.82, remainder_pct = 64.39 |
| pulse_slow | channel | ff_hot_low_supply | peaking_ns = 68.64, gain_mv = 28.36, remainder_pct = 50.92 |
| pulse_slow | channel | ff_hot_low_supply temp=-20 | peaking_ns = 68.44, gain_mv = 29.16, remainder_pct = 51.75 |
| pulse_slow | channel | ff_hot_low_supply temp=85 | peaking_ns = 68.64, gain_mv = 28.36, remainder_pct = 50.92 |
| pulse_slow | channel | ff_cold_cap_high | peaking_ns = 82.04, gain_mv = 22.63, remainder_pct = 62.23 |
| pulse_slow | channel | ff_cold_cap_high temp=-20 | peaking_ns = 82.04, gain_mv = 22.63, remainder_pct = 62.23 |
| pulse_slow | channel | ff_cold_cap_high temp=85 | peaking_ns = 82.44, gain_mv = 22.24, remainder_pct = 61.91 |
| pulse_slow | channel | ss_cold_cap_low | peaking_ns = 71.04, gain_mv = 29.17, remainder_pct = 53.63 |
| pulse_slow | channel | ss_cold_cap_low temp=-20 | peaking_ns = 71.04, gain_mv = 29.17, remainder_pct = 53.63 |
| pulse_slow | channel | ss_cold_cap_low temp=85 | peaking_ns = 70.44, gain_mv = 28.45, remainder_pct = 52.29 |
| pulse_slow | channel | tt_cold | peaking_ns = 75.64, gain_mv = 25.64, remainder_pct = 57.85 |
| pulse_slow | channel | tt_cold temp=-20 | peaking_ns = 75.64, gain_mv = 25.64, remainder_pct = 57.85 |
| pulse_slow | channel | tt_cold temp=85 | peaking_ns = 76.24, gain_mv = 25.17, remainder_pct = 57.4 |
| pulse_slow | channel | tt_hot | peaking_ns = 76.24, gain_mv = 25.17, remainder_pct = 57.4 |
| pulse_slow | channel | tt_hot temp=-20 | peaking_ns = 75.64, gain_mv = 25.64, remainder_pct = 57.85 |
| pulse_slow | channel | tt_hot temp=85 | peaking_ns = 76.24, gain_mv = 25.17, remainder_pct = 57.4 |
| enc | channel | ff_hot_low_supply | enc_e = 768.4, slope_e_per_pf = 37.79 |
