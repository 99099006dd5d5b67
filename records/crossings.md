# Crossed corners

Written by records/run_crossings.py on 2026-12-20 at commit 7825d79, from
`signoff sim records/crossings.toml BENCH --corner CORNER --samples 0`, with the blocks as configured in
signoff/channel.toml. The corners are defined in records/crossings.toml. A run that gave no
figure is listed as failed.

| Bench | Block | Corner | Figures |
|---|---|---|---|
| loop_preamp | preamp | ss_hot_low_supply | phase_margin_deg = 80.25, phase_margin_deg = 81.59 |
| loop_preamp | preamp | ff_hot_low_supply | phase_margin_deg = 79.66, phase_margin_deg = 84.88 |
| loop_preamp | preamp | ff_cold_cap_high | phase_margin_deg = 80.3, phase_margin_deg = 80.62 |
| loop_preamp | preamp | ss_cold_cap_low | phase_margin_deg = 80.77, phase_margin_deg = 83.45 |
| loop_preamp | preamp | tt_cold | phase_margin_deg = 80.7, phase_margin_deg = 81.82 |
| loop_preamp | preamp | tt_hot | phase_margin_deg = 79.69, phase_margin_deg = 81.93 |
| loop_shaper | shaper | ss_hot_low_supply | phase_margin_deg = 75.42, phase_margin_deg = 65.3 |
| loop_shaper | shaper | ff_hot_low_supply | phase_margin_deg = 75.18, phase_margin_deg = 64.48 |
| loop_shaper | shaper | ff_cold_cap_high | phase_margin_deg = 72.18, phase_margin_deg = 64.25 |
| loop_shaper | shaper | ss_cold_cap_low | phase_margin_deg = 72.14, phase_margin_deg = 63.2 |
| loop_shaper | shaper | tt_cold | phase_margin_deg = 72.05, phase_margin_deg = 63.64 |
| loop_shaper | shaper | tt_hot | phase_margin_deg = 74.36, phase_margin_deg = 64.08 |
| baseline | buffer | ss_hot_low_supply | baseline_mv = 690.2 |
| baseline | buffer | ff_hot_low_supply | baseline_mv = 719.9 |
| baseline | buffer | ff_cold_cap_high | baseline_mv = 685.7 |
| baseline | buffer | ss_cold_cap_low | baseline_mv = 633.6 |
| baseline | buffer | tt_cold | baseline_mv = 658.8 |
| baseline | buffer | tt_hot | baseline_mv = 716 |
| bias_wakeup | biasgen | ss_hot_low_supply | settle_us = 1.488, settle_us = 1.224 |
| bias_wakeup | biasgen | ff_hot_low_supply | settle_us = 1.074, settle_us = 0.9221 |
| bias_wakeup | biasgen | ff_cold_cap_high | settle_us = 1.265, settle_us = 1.267 |
| bias_wakeup | biasgen | ss_cold_cap_low | settle_us = 1.594, settle_us = 1.083 |
| bias_wakeup | biasgen | tt_cold | settle_us = 1.097, settle_us = 1.192 |
| bias_wakeup | biasgen | tt_hot | settle_us = 1.136, settle_us = 1.046 |
| loop_replica | replica | ss_hot_low_supply | phase_margin_deg = 109.1, phase_margin_deg = 62.6, phase_margin_deg = 109.3, phase_margin_deg = 70.41 |
| loop_replica | replica | ff_hot_low_supply | phase_margin_deg = 70.73, phase_margin_deg = 56.47, phase_margin_deg = 76.6, phase_margin_deg = 63.72 |
| loop_replica | replica | ff_cold_cap_high | phase_margin_deg = 52.74, phase_margin_deg = 44.61, phase_margin_deg = 65.02, phase_margin_deg = 54.39 |
| loop_replica | replica | ss_cold_cap_low | phase_margin_deg = 65.58, phase_margin_deg = 51.26, phase_margin_deg = 73.58, phase_margin_deg = 61.46 |
| loop_replica | replica | tt_cold | phase_margin_deg = 52.7, phase_margin_deg = 43.64, phase_margin_deg = 64.83, phase_margin_deg = 53.34 |
| loop_replica | replica | tt_hot | phase_margin_deg = 69.18, phase_margin_deg = 57.8, phase_margin_deg = 76.05, phase_margin_deg = 65.69 |
| headroom | replica | ss_hot_low_supply temp=-20 | headroom_mv = 106.6 |
| headroom | replica | ss_hot_low_supply temp=85 | headroom_mv = 18 |
| headroom | replica | ff_hot_low_supply temp=-20 | headroom_mv = 240.4 |
| headroom | replica | ff_hot_low_supply temp=85 | headroom_mv = 194.9 |
| headroom | replica | ff_cold_cap_high temp=-20 | headroom_mv = 585.8 |
| headroom | replica | ff_cold_cap_high temp=85 | headroom_mv = 555.2 |
| headroom | replica | ss_cold_cap_low temp=-20 | headroom_mv = 105.4 |
| headroom | replica | ss_cold_cap_low temp=85 | headroom_mv = 15.67 |
| headroom | replica | tt_cold temp=-20 | headroom_mv = 343.7 |
| headroom | replica | tt_cold temp=85 | headroom_mv = 277.1 |
| headroom | replica | tt_hot temp=-20 | headroom_mv = 343.7 |
| headroom | replica | tt_hot temp=85 | headroom_mv = 277.1 |
| pulse_fast | channel | ss_hot_low_supply | peaking_ns = 29.24, gain_mv = 21.02, remainder_pct = 2.094 |
| pulse_fast | channel | ss_hot_low_supply temp=-20 | peaking_ns = 28.24, gain_mv = 21.69, remainder_pct = 2.48 |
| pulse_fast | channel | ss_hot_low_supply temp=85 | peaking_ns = 29.24, gain_mv = 21.02, remainder_pct = 2.094 |
| pulse_fast | channel | ff_hot_low_supply | peaking_ns = 25.04, gain_mv = 26.76, remainder_pct = 2.172 |
| pulse_fast | channel | ff_hot_low_supply temp=-20 | peaking_ns = 23.84, gain_mv = 27.9, remainder_pct = 2.713 |
| pulse_fast | channel | ff_hot_low_supply temp=85 | peaking_ns = 25.04, gain_mv = 26.76, remainder_pct = 2.172 |
| pulse_fast | channel | ff_cold_cap_high | peaking_ns = 26.24, gain_mv = 22.07, remainder_pct = 2.714 |
| pulse_fast | channel | ff_cold_cap_high temp=-20 | peaking_ns = 26.24, gain_mv = 22.07, remainder_pct = 2.714 |
| pulse_fast | channel | ff_cold_cap_high temp=85 | peaking_ns = 27.84, gain_mv = 21.53, remainder_pct = 2.164 |
| pulse_fast | channel | ss_cold_cap_low | peaking_ns = 24.24, gain_mv = 27.89, remainder_pct = 2.593 |
| pulse_fast | channel | ss_cold_cap_low temp=-20 | peaking_ns = 24.24, gain_mv = 27.89, remainder_pct = 2.593 |
| pulse_fast | channel | ss_cold_cap_low temp=85 | peaking_ns = 25.64, gain_mv = 26.92, remainder_pct = 2.183 |
| pulse_fast | channel | tt_cold | peaking_ns = 24.84, gain_mv = 24.79, remainder_pct = 2.627 |
| pulse_fast | channel | tt_cold temp=-20 | peaking_ns = 24.84, gain_mv = 24.79, remainder_pct = 2.627 |
| pulse_fast | channel | tt_cold temp=85 | peaking_ns = 26.04, gain_mv = 24.09, remainder_pct = 2.127 |
| pulse_fast | channel | tt_hot | peaking_ns = 26.04, gain_mv = 24.09, remainder_pct = 2.127 |
| pulse_fast | channel | tt_hot temp=-20 | peaking_ns = 24.84, gain_mv = 24.79, remainder_pct = 2.627 |
| pulse_fast | channel | tt_hot temp=85 | peaking_ns = 26.04, gain_mv = 24.09, remainder_pct = 2.127 |
| pulse_slow | channel | ss_hot_low_supply | peaking_ns = 86.84, gain_mv = 22.07, remainder_pct = 63.45 |
| pulse_slow | channel | ss_hot_low_supply temp=-20 | peaking_ns = 88.64, gain_mv = 22.57, remainder_pct = 65.2 |
| pulse_slow | channel | ss_hot_low_supply temp=85 | peaking_ns = 86.84, gain_mv = 22.07, remainder_pct = 63.45 |
| pulse_slow | channel | ff_hot_low_supply | peaking_ns = 68.44, gain_mv = 28.29, remainder_pct = 49.47 |
| pulse_slow | channel | ff_hot_low_supply temp=-20 | peaking_ns = 68.84, gain_mv = 29.12, remainder_pct = 51.35 |
| pulse_slow | channel | ff_hot_low_supply temp=85 | peaking_ns = 68.44, gain_mv = 28.29, remainder_pct = 49.47 |
| pulse_slow | channel | ff_cold_cap_high | peaking_ns = 81.84, gain_mv = 22.93, remainder_pct = 61.66 |
| pulse_slow | channel | ff_cold_cap_high temp=-20 | peaking_ns = 81.84, gain_mv = 22.93, remainder_pct = 61.66 |
| pulse_slow | channel | ff_cold_cap_high temp=85 | peaking_ns = 83.84, gain_mv = 22.54, remainder_pct = 62.19 |
| pulse_slow | channel | ss_cold_cap_low | peaking_ns = 71.64, gain_mv = 29.09, remainder_pct = 53.44 |
| pulse_slow | channel | ss_cold_cap_low temp=-20 | peaking_ns = 71.64, gain_mv = 29.09, remainder_pct = 53.44 |
| pulse_slow | channel | ss_cold_cap_low temp=85 | peaking_ns = 70.44, gain_mv = 28.37, remainder_pct = 51.44 |
| pulse_slow | channel | tt_cold | peaking_ns = 75.84, gain_mv = 25.8, remainder_pct = 57.25 |
| pulse_slow | channel | tt_cold temp=-20 | peaking_ns = 75.84, gain_mv = 25.8, remainder_pct = 57.25 |
| pulse_slow | channel | tt_cold temp=85 | peaking_ns = 76.04, gain_mv = 25.33, remainder_pct = 56.51 |
| pulse_slow | channel | tt_hot | peaking_ns = 76.04, gain_mv = 25.33, remainder_pct = 56.51 |
| pulse_slow | channel | tt_hot temp=-20 | peaking_ns = 75.84, gain_mv = 25.8, remainder_pct = 57.25 |
| pulse_slow | channel | tt_hot temp=85 | peaking_ns = 76.04, gain_mv = 25.33, remainder_pct = 56.51 |
| enc | channel | ff_hot_low_supply | enc_e = 755.5, slope_e_per_pf = 36.73 |
