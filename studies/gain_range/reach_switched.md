# Gain range reach: core gain switched by b3

Written by studies/gain_range/attempts.py switched. Each trial holds zt_max_code at the trial limit plus its guard of 1.65 dB at every corner and the gain range, code 15 less code 0, at the trial limit less the zt_min_code limit of 66 dBOhm, besides every other constraint. A trial searches until its first candidate that meets every constraint (at most 200 then 100 generations), so the area below is that candidate's, not the least. Bisection from 66 to 78 dBOhm to 0.25 dB.

| trial | limit dBOhm | held | candidates | first feasible generation | area um2 | supply current mA | least code 15 dBOhm | least range dB | time s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 78 | no | 69600 | none | 4706 | 1.470 | 79.45 | 11.03 | 1066 |
| 2 | 66 | yes | 33176 | 142 | 5088 | 1.536 | 72.02 | 3.00 | 547 |
| 3 | 72 | no | 69777 | none | 4846 | 1.559 | 75.78 | 5.98 | 1309 |
| 4 | 69 | yes | 45936 | 197 | 4767 | 1.606 | 72.69 | 3.71 | 704 |
| 5 | 70.5 | no | 69762 | none | 4868 | 1.880 | 73.60 | 4.50 | 852 |
| 6 | 69.75 | yes | 51495 | 221 | 4663 | 1.586 | 72.14 | 3.84 | 349 |
| 7 | 70.125 | yes | 58427 | 251 | 4775 | 1.543 | 72.45 | 4.32 | 275 |
| 8 | 70.3125 | no | 69754 | none | 4659 | 1.593 | 73.89 | 4.34 | 349 |

Best limit held: 70.125 dBOhm.

Misses of the best candidate of each trial that was not held:

- 78 dBOhm: the search found no candidate that meets every constraint, and the best misses bandwidth: bw_mhz min 286 missed by 162 at ff_hot; gain range: zt_range_db min 12 missed by 0.9704 at ff_cold; zt_max_code: zt_top_dbohm min 79.65 missed by 0.2031 at ss_rc_low; zt_min_code: zt_dbohm min 67.65 missed by 0.1242 at ff_cold; saturation: dc min 0.05 missed by 0.003924 at stage2_tail at ss_hot.
- 72 dBOhm: the search found no candidate that meets every constraint, and the best misses saturation: dc min 0.05 missed by 0.03275 at cmfb2_pair at ss_cold; bandwidth: bw_mhz min 286 missed by 32.45 at ff_hot; gain range: zt_range_db min 6 missed by 0.0185 at ff_cold.
- 70.5 dBOhm: the search found no candidate that meets every constraint, and the best misses saturation: dc min 0.05 missed by 0.02834 at cmfb2_tail at ss_hot; cm_loop_margin: cm_pm_deg min 56 missed by 0.2216 at ff_rc_high; zt_min_code: zt_dbohm min 67.65 missed by 0.004042 at ss_rc_low.
- 70.3125 dBOhm: the search found no candidate that meets every constraint, and the best misses bandwidth: bw_mhz min 286 missed by 0.3689 at ss_rc_low.

## Best feasible trial, limit 70.125 dBOhm

| figure | bound held | least margin | worst at |
|---|---|---|---|
| zt_dbohm | min 67.65 | 0.1091 | ss_rc_low |
| bw_mhz | min 286 | 0.9788 | ff_hot |
| pm_deg | min 56 | 1.425 | ss_cold |
| noise_ua | max 0.25 | 0.08741 | ss_rc_low |
| idd_ma | max 2.25 | 0.7075 | ff_cold |
| gain_step_db | min 0.1 | 0.07719 | ff_rc_high |
| vctrl_margin_v | min 0.125 | 0.01909 | ss_cold |
| cm_pm_deg | min 56 | 0.4465 | sf |
| dc | min 0.05 | 8.913e-05 | stage2_tail at ss_hot |
| zt_top_dbohm | min 71.78 | 0.6796 | ss_rc_low |
| zt_range_db | min 4.125 | 0.1936 | ss_rc_low |

Worst figure at each corner:

| corner | zt_dbohm | bw_mhz | pm_deg | noise_ua | idd_ma | gain_step_db | vctrl_margin_v | cm_pm_deg | zt_top_dbohm | dc_margin_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 68.69 | 389.1 | 69.62 | 0.1423 | 1.507 | 0.2165 | 0.5128 | 59.13 | 74.12 | 0.1308 |
| ss_hot | 69.42 | 330.8 | 67.7 | 0.156 | 1.448 | 0.2238 | 0.3801 | 58.42 | 75.13 | 0.05009 |
| ff_cold | 67.78 | 469.4 | 71.05 | 0.1305 | 1.543 | 0.2074 | 0.6257 | 61.12 | 72.91 | 0.05911 |
| ss_cold | 68.58 | 451.2 | 57.43 | 0.1291 | 1.464 | 0.211 | 0.1441 | 57.84 | 74.84 | 0.05314 |
| ff_hot | 68.14 | 287 | 79.09 | 0.1552 | 1.463 | 0.2064 | 0.5185 | 61.91 | 73.05 | 0.1465 |
| ss_rc_low | 67.76 | 294 | 78.02 | 0.1626 | 1.485 | 0.1939 | 0.4757 | 61 | 72.45 | 0.0989 |
| ff_rc_high | 69.18 | 412 | 59.74 | 0.1241 | 1.526 | 0.1772 | 0.5292 | 58.34 | 75.46 | 0.1589 |
| sf | 68.63 | 393.1 | 69.26 | 0.1401 | 1.497 | 0.2149 | 0.4824 | 56.45 | 74.12 | 0.08368 |
| fs | 68.75 | 379.6 | 70.49 | 0.1443 | 1.52 | 0.2189 | 0.5436 | 62.21 | 74.13 | 0.1792 |

Gain range at each corner:

| corner | code 0 dBOhm | code 15 dBOhm | range dB |
|---|---|---|---|
| tt | 68.69 | 74.12 | 4.77 |
| ss_hot | 69.42 | 75.13 | 5.07 |
| ff_cold | 67.78 | 72.91 | 4.33 |
| ss_cold | 68.58 | 74.84 | 5.09 |
| ff_hot | 68.14 | 73.05 | 4.50 |
| ss_rc_low | 67.76 | 72.45 | 4.32 |
| ff_rc_high | 69.18 | 75.46 | 4.98 |
| sf | 68.63 | 74.12 | 4.81 |
| fs | 68.75 | 74.13 | 4.72 |

Gain law:

| code | idac uA | zt dBOhm | step dB |
|---|---|---|---|
| 0 | 15.05 | 69.36 |  |
| 1 | 14.10 | 69.57 | 0.216 |
| 2 | 13.15 | 69.80 | 0.225 |
| 3 | 12.20 | 70.03 | 0.234 |
| 4 | 11.25 | 70.27 | 0.244 |
| 5 | 10.30 | 70.53 | 0.255 |
| 6 | 9.35 | 70.80 | 0.267 |
| 7 | 8.40 | 71.08 | 0.280 |
| 8 | 7.45 | 71.35 | 0.277 |
| 9 | 6.50 | 71.67 | 0.319 |
| 10 | 5.55 | 72.01 | 0.339 |
| 11 | 4.60 | 72.37 | 0.361 |
| 12 | 3.65 | 72.76 | 0.386 |
| 13 | 2.70 | 73.17 | 0.416 |
| 14 | 1.75 | 73.63 | 0.452 |
| 15 | 0.80 | 74.12 | 0.498 |

Least step 0.216 dB (code 0 to 1), largest 0.498 dB (code 14 to 15), at tt without the mean photocurrent.

Variables:

| variable | value |
|---|---|
| tia_stage1.pair.l | 0.15 |
| tia_stage1.pair.nf | 10 |
| tia_stage1.tail.nf | 11 |
| tia_stage1.load.nf | 24 |
| tia_stage1.sense.l | 1.14 |
| tia_stage2.pair.l | 0.15 |
| tia_stage2.pair.nf | 7 |
| tia_stage2.tail.nf | 12 |
| tia_stage2.load.nf | 23 |
| tia_stage2.sense.l | 1.98 |
| tia_stage3.pair.l | 0.15 |
| tia_stage3.pair.nf | 6 |
| tia_stage3.tail.nf | 7 |
| tia_stage3.load.nf | 24 |
| tia_stage3.sense.l | 2.84 |
| tia_cmfb.pair.l | 0.5 |
| tia_cmfb.pair.nf | 3 |
| tia_cmfb.tail.nf | 2 |
| tia_cmfb.diode.nf | 2 |
| tia_feedback.leg.l | 0.25 |
| tia_feedback.leg.nf | 8 |
| tia_feedback.replica.nf | 19 |
| tia_feedback.resistor.l | 4.68 |
| tia_feedback.capacitor | 4.17 |
| tia_bias.resistor.l | 18.315 |
| gain_code.i_bleed | 8e-07 |
| gain_code.i_unit | 9.5e-07 |
| tia_stage2.sense.extra | 0.705 |
| tia_stage3.sense.extra | 0.74 |

## Best candidate at 70.3125 dBOhm, not held

the search found no candidate that meets every constraint, and the best misses bandwidth: bw_mhz min 286 missed by 0.3689 at ss_rc_low.

| figure | bound held | least margin | worst at |
|---|---|---|---|
| zt_dbohm | min 67.65 | 0.5445 | ss_rc_low |
| bw_mhz | min 286 | -0.3689 | ss_rc_low |
| pm_deg | min 56 | 0.5103 | ss_cold |
| noise_ua | max 0.25 | 0.1081 | ss_rc_low |
| idd_ma | max 2.25 | 0.6573 | ff_cold |
| gain_step_db | min 0.1 | 0.079 | ff_rc_high |
| vctrl_margin_v | min 0.125 | 0.07212 | ss_cold |
| cm_pm_deg | min 56 | 3.963 | ss_cold |
| dc | min 0.05 | 0.00172 | cmfb3_tail at ss_hot |
| zt_top_dbohm | min 71.96 | 1.923 | ss_rc_low |
| zt_range_db | min 4.312 | 0.02877 | ff_cold |

Worst figure at each corner:

| corner | zt_dbohm | bw_mhz | pm_deg | noise_ua | idd_ma | gain_step_db | vctrl_margin_v | cm_pm_deg | zt_top_dbohm | dc_margin_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 69.28 | 403.2 | 69.43 | 0.1241 | 1.558 | 0.2375 | 0.591 | 64.34 | 75.39 | 0.1319 |
| ss_hot | 69.52 | 373.9 | 65.19 | 0.1393 | 1.505 | 0.2516 | 0.4418 | 64.95 | 76.03 | 0.05172 |
| ff_cold | 69.18 | 437.1 | 73.89 | 0.1085 | 1.593 | 0.2125 | 0.7177 | 64.55 | 74.79 | 0.0586 |
| ss_cold | 69.29 | 490.8 | 56.51 | 0.1133 | 1.517 | 0.2282 | 0.1971 | 59.96 | 76.14 | 0.05444 |
| ff_hot | 68.67 | 289.2 | 78.74 | 0.1369 | 1.515 | 0.2341 | 0.6161 | 70.45 | 74.43 | 0.1347 |
| ss_rc_low | 68.19 | 285.6 | 78.06 | 0.1419 | 1.541 | 0.2288 | 0.5494 | 71.37 | 73.89 | 0.09011 |
| ff_rc_high | 70.26 | 424.2 | 62.33 | 0.1057 | 1.575 | 0.179 | 0.6133 | 61.01 | 77.05 | 0.1684 |
| sf | 69.05 | 413.1 | 68.67 | 0.1235 | 1.547 | 0.2404 | 0.547 | 61.75 | 75.28 | 0.08576 |
| fs | 69.48 | 387.9 | 70.67 | 0.1253 | 1.572 | 0.2361 | 0.6362 | 67.22 | 75.47 | 0.1791 |

Gain range at each corner:

| corner | code 0 dBOhm | code 15 dBOhm | range dB |
|---|---|---|---|
| tt | 69.28 | 75.39 | 5.22 |
| ss_hot | 69.52 | 76.03 | 5.72 |
| ff_cold | 69.18 | 74.79 | 4.34 |
| ss_cold | 69.29 | 76.14 | 5.19 |
| ff_hot | 68.67 | 74.43 | 5.23 |
| ss_rc_low | 68.19 | 73.89 | 5.17 |
| ff_rc_high | 70.26 | 77.05 | 4.76 |
| sf | 69.05 | 75.28 | 5.34 |
| fs | 69.48 | 75.47 | 5.12 |

Gain law:

| code | idac uA | zt dBOhm | step dB |
|---|---|---|---|
| 0 | 16.49 | 70.17 |  |
| 1 | 15.61 | 70.41 | 0.238 |
| 2 | 14.73 | 70.65 | 0.247 |
| 3 | 13.85 | 70.91 | 0.257 |
| 4 | 12.97 | 71.18 | 0.268 |
| 5 | 12.09 | 71.46 | 0.280 |
| 6 | 11.21 | 71.75 | 0.293 |
| 7 | 10.33 | 72.06 | 0.308 |
| 8 | 9.45 | 72.38 | 0.315 |
| 9 | 8.57 | 72.72 | 0.347 |
| 10 | 7.69 | 73.09 | 0.369 |
| 11 | 6.81 | 73.48 | 0.393 |
| 12 | 5.93 | 73.91 | 0.421 |
| 13 | 5.05 | 74.36 | 0.453 |
| 14 | 4.17 | 74.85 | 0.491 |
| 15 | 3.29 | 75.39 | 0.537 |

Least step 0.238 dB (code 0 to 1), largest 0.537 dB (code 14 to 15), at tt without the mean photocurrent.

Variables:

| variable | value |
|---|---|
| tia_stage1.pair.l | 0.15 |
| tia_stage1.pair.nf | 16 |
| tia_stage1.tail.nf | 11 |
| tia_stage1.load.nf | 21 |
| tia_stage1.sense.l | 1.87 |
| tia_stage2.pair.l | 0.15 |
| tia_stage2.pair.nf | 4 |
| tia_stage2.tail.nf | 12 |
| tia_stage2.load.nf | 22 |
| tia_stage2.sense.l | 2.04 |
| tia_stage3.pair.l | 0.15 |
| tia_stage3.pair.nf | 6 |
| tia_stage3.tail.nf | 8 |
| tia_stage3.load.nf | 16 |
| tia_stage3.sense.l | 2.005 |
| tia_cmfb.pair.l | 0.75 |
| tia_cmfb.pair.nf | 2 |
| tia_cmfb.tail.nf | 2 |
| tia_cmfb.diode.nf | 1 |
| tia_feedback.leg.l | 0.18 |
| tia_feedback.leg.nf | 9 |
| tia_feedback.replica.nf | 14 |
| tia_feedback.resistor.l | 7.415 |
| tia_feedback.capacitor | 3.345 |
| tia_bias.resistor.l | 20.26 |
| gain_code.i_bleed | 3.29e-06 |
| gain_code.i_unit | 8.8e-07 |
| tia_stage2.sense.extra | 1.165 |
| tia_stage3.sense.extra | 0.545 |

## Best candidate at 78 dBOhm, not held

the search found no candidate that meets every constraint, and the best misses bandwidth: bw_mhz min 286 missed by 162 at ff_hot; gain range: zt_range_db min 12 missed by 0.9704 at ff_cold; zt_max_code: zt_top_dbohm min 79.65 missed by 0.2031 at ss_rc_low; zt_min_code: zt_dbohm min 67.65 missed by 0.1242 at ff_cold; saturation: dc min 0.05 missed by 0.003924 at stage2_tail at ss_hot.

| figure | bound held | least margin | worst at |
|---|---|---|---|
| zt_dbohm | min 67.65 | -0.1242 | ff_cold |
| bw_mhz | min 286 | -162 | ff_hot |
| pm_deg | min 56 | 0.05945 | ss_cold |
| noise_ua | max 0.25 | 0.08967 | ss_hot |
| idd_ma | max 2.25 | 0.7801 | ff_cold |
| gain_step_db | min 0.1 | 0.2668 | ss_rc_low |
| vctrl_margin_v | min 0.125 | 1.939e-05 | ss_cold |
| cm_pm_deg | min 56 | 0.9018 | ff_rc_high |
| dc | min 0.05 | -0.003924 | stage2_tail at ss_hot |
| zt_top_dbohm | min 79.65 | -0.2031 | ss_rc_low |
| zt_range_db | min 12 | -0.9704 | ff_cold |

Worst figure at each corner:

| corner | zt_dbohm | bw_mhz | pm_deg | noise_ua | idd_ma | gain_step_db | vctrl_margin_v | cm_pm_deg | zt_top_dbohm | dc_margin_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 68.25 | 156.4 | 71.62 | 0.1472 | 1.436 | 0.3854 | 0.4881 | 60.51 | 81.04 | 0.1239 |
| ss_hot | 68.81 | 133.2 | 68.45 | 0.1603 | 1.376 | 0.388 | 0.3534 | 60.52 | 81.94 | 0.04608 |
| ff_cold | 67.53 | 187.7 | 74.02 | 0.1359 | 1.47 | 0.3876 | 0.6038 | 61.92 | 79.9 | 0.05528 |
| ss_cold | 68.01 | 174.9 | 56.06 | 0.1387 | 1.392 | 0.3924 | 0.125 | 59.05 | 81.69 | 0.04738 |
| ff_hot | 67.75 | 124 | 81.54 | 0.1506 | 1.394 | 0.3856 | 0.4883 | 63.5 | 80.02 | 0.1387 |
| ss_rc_low | 67.54 | 126.1 | 80.99 | 0.1533 | 1.412 | 0.3668 | 0.4431 | 62.9 | 79.45 | 0.09318 |
| ff_rc_high | 68.62 | 167.9 | 60.31 | 0.1345 | 1.455 | 0.3951 | 0.513 | 56.9 | 82.31 | 0.1505 |
| sf | 68.2 | 157.1 | 71.32 | 0.1455 | 1.427 | 0.3797 | 0.459 | 57.74 | 81.03 | 0.07637 |
| fs | 68.3 | 154 | 72.53 | 0.1487 | 1.448 | 0.3945 | 0.5171 | 63.67 | 81.06 | 0.1729 |

Gain range at each corner:

| corner | code 0 dBOhm | code 15 dBOhm | range dB |
|---|---|---|---|
| tt | 68.25 | 81.04 | 11.82 |
| ss_hot | 68.81 | 81.94 | 12.34 |
| ff_cold | 67.53 | 79.90 | 11.03 |
| ss_cold | 68.01 | 81.69 | 12.08 |
| ff_hot | 67.75 | 80.02 | 11.69 |
| ss_rc_low | 67.54 | 79.45 | 11.36 |
| ff_rc_high | 68.62 | 82.31 | 11.89 |
| sf | 68.20 | 81.03 | 11.84 |
| fs | 68.30 | 81.06 | 11.80 |

Gain law:

| code | idac uA | zt dBOhm | step dB |
|---|---|---|---|
| 0 | 22.71 | 69.28 |  |
| 1 | 21.23 | 69.67 | 0.385 |
| 2 | 19.75 | 70.08 | 0.408 |
| 3 | 18.27 | 70.51 | 0.434 |
| 4 | 16.79 | 70.97 | 0.463 |
| 5 | 15.31 | 71.47 | 0.496 |
| 6 | 13.83 | 72.00 | 0.534 |
| 7 | 12.35 | 72.58 | 0.578 |
| 8 | 10.87 | 73.33 | 0.748 |
| 9 | 9.39 | 74.03 | 0.702 |
| 10 | 7.91 | 74.81 | 0.781 |
| 11 | 6.43 | 75.69 | 0.881 |
| 12 | 4.95 | 76.70 | 1.008 |
| 13 | 3.47 | 77.88 | 1.179 |
| 14 | 1.99 | 79.30 | 1.421 |
| 15 | 0.51 | 81.10 | 1.800 |

Least step 0.385 dB (code 0 to 1), largest 1.800 dB (code 14 to 15), at tt without the mean photocurrent.

Variables:

| variable | value |
|---|---|
| tia_stage1.pair.l | 0.15 |
| tia_stage1.pair.nf | 8 |
| tia_stage1.tail.nf | 9 |
| tia_stage1.load.nf | 20 |
| tia_stage1.sense.l | 2.41 |
| tia_stage2.pair.l | 0.15 |
| tia_stage2.pair.nf | 6 |
| tia_stage2.tail.nf | 12 |
| tia_stage2.load.nf | 22 |
| tia_stage2.sense.l | 1.115 |
| tia_stage3.pair.l | 0.15 |
| tia_stage3.pair.nf | 6 |
| tia_stage3.tail.nf | 7 |
| tia_stage3.load.nf | 22 |
| tia_stage3.sense.l | 1.07 |
| tia_cmfb.pair.l | 0.5 |
| tia_cmfb.pair.nf | 2 |
| tia_cmfb.tail.nf | 2 |
| tia_cmfb.diode.nf | 2 |
| tia_feedback.leg.l | 0.25 |
| tia_feedback.leg.nf | 12 |
| tia_feedback.replica.nf | 23 |
| tia_feedback.resistor.l | 11.995 |
| tia_feedback.capacitor | 3.67 |
| tia_bias.resistor.l | 17.525 |
| gain_code.i_bleed | 5.1e-07 |
| gain_code.i_unit | 1.48e-06 |
| tia_stage2.sense.extra | 2.58 |
| tia_stage3.sense.extra | 0.96 |
