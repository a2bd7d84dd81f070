# Gain range reach: present core, gain range held

Written by studies/gain_range/attempts.py present. Each trial holds zt_max_code at the trial limit plus its guard of 1.65 dB at every corner and the gain range, code 15 less code 0, at the trial limit less the zt_min_code limit of 66 dBOhm, besides every other constraint. A trial searches until its first candidate that meets every constraint (at most 200 then 100 generations), so the area below is that candidate's, not the least. Bisection from 66 to 78 dBOhm to 0.25 dB.

| trial | limit dBOhm | held | candidates | first feasible generation | area um2 | supply current mA | least code 15 dBOhm | least range dB | time s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 78 | no | 64693 | none | 4803 | 1.805 | 79.30 | 10.78 | 734 |
| 2 | 66 | yes | 33480 | 154 | 4647 | 1.789 | 70.71 | 2.26 | 395 |
| 3 | 72 | no | 64899 | none | 4465 | 1.319 | 74.75 | 6.00 | 818 |
| 4 | 69 | no | 64787 | none | 4682 | 1.613 | 71.20 | 3.06 | 902 |
| 5 | 67.5 | yes | 24840 | 114 | 4516 | 1.507 | 71.14 | 2.06 | 356 |
| 6 | 68.25 | yes | 50674 | 234 | 4821 | 1.442 | 70.23 | 2.28 | 486 |
| 7 | 68.625 | yes | 32832 | 151 | 4532 | 1.792 | 70.94 | 2.71 | 293 |
| 8 | 68.8125 | no | 64811 | none | 4780 | 1.766 | 70.72 | 2.82 | 576 |

Best limit held: 68.625 dBOhm.

Misses of the best candidate of each trial that was not held:

- 78 dBOhm: the search found no candidate that meets every constraint, and the best misses bandwidth: bw_mhz min 286 missed by 196.9 at ff_hot; gain range: zt_range_db min 12 missed by 1.221 at ss_rc_low; zt_max_code: zt_top_dbohm min 79.65 missed by 0.3454 at ss_rc_low; saturation: dc min 0.05 missed by 0.02534 at cmfb2_pair at ss_cold; zt_min_code: zt_dbohm min 67.65 missed by 0.1248 at ff_cold.
- 72 dBOhm: the search found no candidate that meets every constraint, and the best misses bandwidth: bw_mhz min 286 missed by 132.4 at ss_rc_low; saturation: dc min 0.05 missed by 0.002077 at cmfb1_pair at ss_cold.
- 69 dBOhm: the search found no candidate that meets every constraint, and the best misses saturation: dc min 0.05 missed by 0.002455 at cmfb1_pair at ss_cold; phase_margin: pm_deg min 56 missed by 0.2215 at ss_cold.
- 68.8125 dBOhm: the search found no candidate that meets every constraint, and the best misses saturation: dc min 0.05 missed by 0.004038 at cmfb3_tail at ss_hot; bandwidth: bw_mhz min 286 missed by 2.369 at ss_rc_low.

## Best feasible trial, limit 68.625 dBOhm

| figure | bound held | least margin | worst at |
|---|---|---|---|
| zt_dbohm | min 67.65 | 0.2674 | ss_rc_low |
| bw_mhz | min 286 | 1.713 | ff_hot |
| pm_deg | min 56 | 1.031 | ss_cold |
| noise_ua | max 0.25 | 0.0826 | ss_rc_low |
| idd_ma | max 2.25 | 0.4578 | ff_cold |
| gain_step_db | min 0.1 | 0.03701 | ss_rc_low |
| vctrl_margin_v | min 0.125 | 0.02822 | ss_cold |
| cm_pm_deg | min 56 | 3.327 | ss_cold |
| dc | min 0.05 | 0.002327 | cmfb1_pair at ss_cold |
| zt_top_dbohm | min 70.28 | 0.666 | ss_rc_low |
| zt_range_db | min 2.625 | 0.08257 | ss_rc_low |

Worst figure at each corner:

| corner | zt_dbohm | bw_mhz | pm_deg | noise_ua | idd_ma | gain_step_db | vctrl_margin_v | cm_pm_deg | zt_top_dbohm | dc_margin_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 69.01 | 401.6 | 71.67 | 0.1504 | 1.751 | 0.1547 | 0.53 | 62.81 | 72.66 | 0.1266 |
| ss_hot | 69.83 | 352.9 | 69.53 | 0.1625 | 1.683 | 0.1612 | 0.3962 | 63.2 | 73.67 | 0.05749 |
| ff_cold | 68.05 | 489.2 | 72.44 | 0.1417 | 1.792 | 0.146 | 0.6396 | 63.3 | 71.49 | 0.0559 |
| ss_cold | 69.09 | 510.2 | 57.03 | 0.1376 | 1.7 | 0.1642 | 0.1532 | 59.33 | 73.42 | 0.05233 |
| ff_hot | 68.35 | 287.7 | 81.55 | 0.1594 | 1.699 | 0.146 | 0.5392 | 67.8 | 71.56 | 0.1347 |
| ss_rc_low | 67.92 | 288.1 | 81 | 0.1674 | 1.728 | 0.137 | 0.4999 | 67.74 | 70.94 | 0.08716 |
| ff_rc_high | 69.7 | 460.2 | 61.27 | 0.1358 | 1.772 | 0.1663 | 0.537 | 60.08 | 74.06 | 0.1621 |
| sf | 68.96 | 402.4 | 71.91 | 0.1493 | 1.738 | 0.154 | 0.4982 | 60.14 | 72.65 | 0.07946 |
| fs | 69.05 | 392.8 | 72.3 | 0.1516 | 1.767 | 0.156 | 0.5619 | 65.81 | 72.67 | 0.1748 |

Gain range at each corner:

| corner | code 0 dBOhm | code 15 dBOhm | range dB |
|---|---|---|---|
| tt | 69.01 | 72.66 | 3.08 |
| ss_hot | 69.83 | 73.67 | 3.28 |
| ff_cold | 68.05 | 71.49 | 2.78 |
| ss_cold | 69.09 | 73.42 | 3.31 |
| ff_hot | 68.35 | 71.56 | 2.85 |
| ss_rc_low | 67.92 | 70.94 | 2.71 |
| ff_rc_high | 69.70 | 74.06 | 3.22 |
| sf | 68.96 | 72.65 | 3.11 |
| fs | 69.05 | 72.67 | 3.06 |

Gain law:

| code | idac uA | zt dBOhm | step dB |
|---|---|---|---|
| 0 | 11.27 | 69.58 |  |
| 1 | 10.61 | 69.73 | 0.155 |
| 2 | 9.95 | 69.89 | 0.160 |
| 3 | 9.29 | 70.06 | 0.165 |
| 4 | 8.63 | 70.23 | 0.171 |
| 5 | 7.97 | 70.40 | 0.177 |
| 6 | 7.31 | 70.59 | 0.183 |
| 7 | 6.65 | 70.78 | 0.190 |
| 8 | 5.99 | 70.98 | 0.198 |
| 9 | 5.33 | 71.18 | 0.206 |
| 10 | 4.67 | 71.40 | 0.216 |
| 11 | 4.01 | 71.62 | 0.226 |
| 12 | 3.35 | 71.86 | 0.238 |
| 13 | 2.69 | 72.11 | 0.251 |
| 14 | 2.03 | 72.38 | 0.266 |
| 15 | 1.37 | 72.66 | 0.283 |

Least step 0.155 dB (code 0 to 1), largest 0.283 dB (code 14 to 15), at tt without the mean photocurrent.

Variables:

| variable | value |
|---|---|
| tia_stage1.pair.l | 0.15 |
| tia_stage1.pair.nf | 6 |
| tia_stage1.tail.nf | 14 |
| tia_stage1.load.nf | 21 |
| tia_stage1.sense.l | 2.935 |
| tia_stage2.pair.l | 0.15 |
| tia_stage2.pair.nf | 6 |
| tia_stage2.tail.nf | 14 |
| tia_stage2.load.nf | 23 |
| tia_stage2.sense.l | 1.15 |
| tia_stage3.pair.l | 0.18 |
| tia_stage3.pair.nf | 7 |
| tia_stage3.tail.nf | 8 |
| tia_stage3.load.nf | 17 |
| tia_stage3.sense.l | 2.04 |
| tia_cmfb.pair.l | 0.5 |
| tia_cmfb.pair.nf | 2 |
| tia_cmfb.tail.nf | 2 |
| tia_cmfb.diode.nf | 1 |
| tia_feedback.leg.l | 0.25 |
| tia_feedback.leg.nf | 6 |
| tia_feedback.replica.nf | 13 |
| tia_feedback.resistor.l | 3.955 |
| tia_feedback.capacitor | 4.145 |
| tia_bias.resistor.l | 19.57 |
| gain_code.i_bleed | 1.37e-06 |
| gain_code.i_unit | 6.6e-07 |

## Best candidate at 68.8125 dBOhm, not held

the search found no candidate that meets every constraint, and the best misses saturation: dc min 0.05 missed by 0.004038 at cmfb3_tail at ss_hot; bandwidth: bw_mhz min 286 missed by 2.369 at ss_rc_low.

| figure | bound held | least margin | worst at |
|---|---|---|---|
| zt_dbohm | min 67.65 | 0.02901 | ss_rc_low |
| bw_mhz | min 286 | -2.369 | ss_rc_low |
| pm_deg | min 56 | 0.639 | ss_cold |
| noise_ua | max 0.25 | 0.09527 | ss_rc_low |
| idd_ma | max 2.25 | 0.4837 | ff_cold |
| gain_step_db | min 0.1 | 0.0498 | ss_rc_low |
| vctrl_margin_v | min 0.125 | 0.04825 | ss_cold |
| cm_pm_deg | min 56 | 1.557 | ss_cold |
| dc | min 0.05 | -0.004038 | cmfb3_tail at ss_hot |
| zt_top_dbohm | min 70.46 | 0.2573 | ss_rc_low |
| zt_range_db | min 2.812 | 0.01056 | ss_rc_low |

Worst figure at each corner:

| corner | zt_dbohm | bw_mhz | pm_deg | noise_ua | idd_ma | gain_step_db | vctrl_margin_v | cm_pm_deg | zt_top_dbohm | dc_margin_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 68.8 | 416.9 | 70.62 | 0.1371 | 1.727 | 0.1665 | 0.5568 | 60.83 | 72.41 | 0.1238 |
| ss_hot | 69.53 | 367.5 | 68.55 | 0.1498 | 1.67 | 0.1744 | 0.426 | 61.64 | 73.35 | 0.04596 |
| ff_cold | 67.92 | 490 | 71.99 | 0.1257 | 1.766 | 0.1544 | 0.6579 | 61.07 | 71.3 | 0.05529 |
| ss_cold | 68.83 | 545.6 | 56.64 | 0.1256 | 1.684 | 0.1748 | 0.1733 | 57.56 | 73.13 | 0.04692 |
| ff_hot | 68.15 | 292.9 | 80.56 | 0.148 | 1.678 | 0.1576 | 0.5685 | 65.86 | 71.34 | 0.1379 |
| ss_rc_low | 67.68 | 283.6 | 80.89 | 0.1547 | 1.704 | 0.1498 | 0.518 | 66.49 | 70.72 | 0.09216 |
| ff_rc_high | 69.47 | 508.1 | 59.97 | 0.1208 | 1.749 | 0.175 | 0.5691 | 57.77 | 73.8 | 0.1507 |
| sf | 68.72 | 427.4 | 69.98 | 0.1352 | 1.716 | 0.1672 | 0.5267 | 58.04 | 72.39 | 0.07645 |
| fs | 68.89 | 401.4 | 71.75 | 0.1385 | 1.742 | 0.166 | 0.5866 | 63.96 | 72.43 | 0.1725 |

Gain range at each corner:

| corner | code 0 dBOhm | code 15 dBOhm | range dB |
|---|---|---|---|
| tt | 68.80 | 72.41 | 3.18 |
| ss_hot | 69.53 | 73.35 | 3.39 |
| ff_cold | 67.92 | 71.30 | 2.83 |
| ss_cold | 68.83 | 73.13 | 3.36 |
| ff_hot | 68.15 | 71.34 | 2.95 |
| ss_rc_low | 67.68 | 70.72 | 2.82 |
| ff_rc_high | 69.47 | 73.80 | 3.28 |
| sf | 68.72 | 72.39 | 3.22 |
| fs | 68.89 | 72.43 | 3.12 |

Gain law:

| code | idac uA | zt dBOhm | step dB |
|---|---|---|---|
| 0 | 9.11 | 69.23 |  |
| 1 | 8.62 | 69.40 | 0.167 |
| 2 | 8.13 | 69.57 | 0.171 |
| 3 | 7.64 | 69.75 | 0.176 |
| 4 | 7.15 | 69.93 | 0.181 |
| 5 | 6.66 | 70.12 | 0.187 |
| 6 | 6.17 | 70.31 | 0.193 |
| 7 | 5.68 | 70.51 | 0.200 |
| 8 | 5.19 | 70.72 | 0.206 |
| 9 | 4.70 | 70.93 | 0.214 |
| 10 | 4.21 | 71.15 | 0.222 |
| 11 | 3.72 | 71.38 | 0.231 |
| 12 | 3.23 | 71.62 | 0.240 |
| 13 | 2.74 | 71.87 | 0.251 |
| 14 | 2.25 | 72.13 | 0.262 |
| 15 | 1.76 | 72.41 | 0.275 |

Least step 0.167 dB (code 0 to 1), largest 0.275 dB (code 14 to 15), at tt without the mean photocurrent.

Variables:

| variable | value |
|---|---|
| tia_stage1.pair.l | 0.15 |
| tia_stage1.pair.nf | 10 |
| tia_stage1.tail.nf | 12 |
| tia_stage1.load.nf | 24 |
| tia_stage1.sense.l | 2 |
| tia_stage2.pair.l | 0.15 |
| tia_stage2.pair.nf | 6 |
| tia_stage2.tail.nf | 11 |
| tia_stage2.load.nf | 22 |
| tia_stage2.sense.l | 1.46 |
| tia_stage3.pair.l | 0.15 |
| tia_stage3.pair.nf | 6 |
| tia_stage3.tail.nf | 11 |
| tia_stage3.load.nf | 22 |
| tia_stage3.sense.l | 1.67 |
| tia_cmfb.pair.l | 0.5 |
| tia_cmfb.pair.nf | 2 |
| tia_cmfb.tail.nf | 3 |
| tia_cmfb.diode.nf | 2 |
| tia_feedback.leg.l | 0.25 |
| tia_feedback.leg.nf | 12 |
| tia_feedback.replica.nf | 19 |
| tia_feedback.resistor.l | 4.08 |
| tia_feedback.capacitor | 3.53 |
| tia_bias.resistor.l | 17.53 |
| gain_code.i_bleed | 1.76e-06 |
| gain_code.i_unit | 4.9e-07 |

## Best candidate at 78 dBOhm, not held

the search found no candidate that meets every constraint, and the best misses bandwidth: bw_mhz min 286 missed by 196.9 at ff_hot; gain range: zt_range_db min 12 missed by 1.221 at ss_rc_low; zt_max_code: zt_top_dbohm min 79.65 missed by 0.3454 at ss_rc_low; saturation: dc min 0.05 missed by 0.02534 at cmfb2_pair at ss_cold; zt_min_code: zt_dbohm min 67.65 missed by 0.1248 at ff_cold.

| figure | bound held | least margin | worst at |
|---|---|---|---|
| zt_dbohm | min 67.65 | -0.1248 | ff_cold |
| bw_mhz | min 286 | -196.9 | ff_hot |
| pm_deg | min 56 | 0.2457 | ss_cold |
| noise_ua | max 0.25 | 0.1164 | ss_rc_low |
| idd_ma | max 2.25 | 0.4451 | ff_cold |
| gain_step_db | min 0.1 | 0.2666 | ss_rc_low |
| vctrl_margin_v | min 0.125 | 0.001715 | ss_cold |
| cm_pm_deg | min 56 | 1.095 | ff_rc_high |
| dc | min 0.05 | -0.02534 | cmfb2_pair at ss_cold |
| zt_top_dbohm | min 79.65 | -0.3454 | ss_rc_low |
| zt_range_db | min 12 | -1.221 | ss_rc_low |

Worst figure at each corner:

| corner | zt_dbohm | bw_mhz | pm_deg | noise_ua | idd_ma | gain_step_db | vctrl_margin_v | cm_pm_deg | zt_top_dbohm | dc_margin_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 68.26 | 109.4 | 72.37 | 0.1205 | 1.764 | 0.3878 | 0.4992 | 60.55 | 80.98 | 0.1042 |
| ss_hot | 68.83 | 92.04 | 69.9 | 0.132 | 1.69 | 0.3895 | 0.3653 | 62.61 | 81.88 | 0.02794 |
| ff_cold | 67.53 | 133.8 | 74.11 | 0.1097 | 1.805 | 0.3911 | 0.6108 | 61.23 | 79.85 | 0.03361 |
| ss_cold | 67.93 | 118.9 | 56.25 | 0.1115 | 1.707 | 0.3954 | 0.1267 | 58.52 | 81.67 | 0.02466 |
| ff_hot | 67.93 | 89.11 | 83.08 | 0.1309 | 1.715 | 0.3864 | 0.5058 | 64.48 | 79.88 | 0.1175 |
| ss_rc_low | 67.85 | 90.87 | 82.91 | 0.1336 | 1.738 | 0.3666 | 0.464 | 64.43 | 79.3 | 0.06573 |
| ff_rc_high | 68.53 | 116.1 | 58.51 | 0.1069 | 1.785 | 0.4129 | 0.5123 | 57.1 | 82.32 | 0.1376 |
| sf | 68.19 | 110 | 72.19 | 0.119 | 1.753 | 0.3822 | 0.4695 | 58.07 | 80.97 | 0.05846 |
| fs | 68.31 | 107.9 | 73.05 | 0.1223 | 1.777 | 0.3968 | 0.5287 | 63.45 | 81 | 0.1511 |

Gain range at each corner:

| corner | code 0 dBOhm | code 15 dBOhm | range dB |
|---|---|---|---|
| tt | 68.26 | 80.98 | 11.71 |
| ss_hot | 68.83 | 81.88 | 12.23 |
| ff_cold | 67.53 | 79.85 | 10.94 |
| ss_cold | 67.93 | 81.67 | 12.14 |
| ff_hot | 67.93 | 79.88 | 11.26 |
| ss_rc_low | 67.85 | 79.30 | 10.78 |
| ff_rc_high | 68.53 | 82.32 | 12.00 |
| sf | 68.19 | 80.97 | 11.76 |
| fs | 68.31 | 81.00 | 11.68 |

Gain law:

| code | idac uA | zt dBOhm | step dB |
|---|---|---|---|
| 0 | 22.40 | 69.33 |  |
| 1 | 20.94 | 69.72 | 0.388 |
| 2 | 19.48 | 70.13 | 0.411 |
| 3 | 18.02 | 70.57 | 0.438 |
| 4 | 16.56 | 71.04 | 0.467 |
| 5 | 15.10 | 71.54 | 0.501 |
| 6 | 13.64 | 72.08 | 0.540 |
| 7 | 12.18 | 72.66 | 0.586 |
| 8 | 10.72 | 73.30 | 0.640 |
| 9 | 9.26 | 74.01 | 0.704 |
| 10 | 7.80 | 74.79 | 0.783 |
| 11 | 6.34 | 75.67 | 0.881 |
| 12 | 4.88 | 76.68 | 1.007 |
| 13 | 3.42 | 77.85 | 1.175 |
| 14 | 1.96 | 79.27 | 1.412 |
| 15 | 0.50 | 81.05 | 1.779 |

Least step 0.388 dB (code 0 to 1), largest 1.779 dB (code 14 to 15), at tt without the mean photocurrent.

Variables:

| variable | value |
|---|---|
| tia_stage1.pair.l | 0.15 |
| tia_stage1.pair.nf | 18 |
| tia_stage1.tail.nf | 13 |
| tia_stage1.load.nf | 24 |
| tia_stage1.sense.l | 1.405 |
| tia_stage2.pair.l | 0.15 |
| tia_stage2.pair.nf | 7 |
| tia_stage2.tail.nf | 12 |
| tia_stage2.load.nf | 21 |
| tia_stage2.sense.l | 2.17 |
| tia_stage3.pair.l | 0.15 |
| tia_stage3.pair.nf | 6 |
| tia_stage3.tail.nf | 8 |
| tia_stage3.load.nf | 22 |
| tia_stage3.sense.l | 1.32 |
| tia_cmfb.pair.l | 1 |
| tia_cmfb.pair.nf | 5 |
| tia_cmfb.tail.nf | 4 |
| tia_cmfb.diode.nf | 3 |
| tia_feedback.leg.l | 0.25 |
| tia_feedback.leg.nf | 13 |
| tia_feedback.replica.nf | 24 |
| tia_feedback.resistor.l | 11.985 |
| tia_feedback.capacitor | 4.685 |
| tia_bias.resistor.l | 19.205 |
| gain_code.i_bleed | 5e-07 |
| gain_code.i_unit | 1.46e-06 |
