# Gain range reach: bias of the core half constant-gm, half external

Written by studies/gain_range/attempts.py half_constant_gm. Each trial holds zt_max_code at the trial limit plus its guard of 1.65 dB at every corner and the gain range, code 15 less code 0, at the trial limit less the zt_min_code limit of 66 dBOhm, besides every other constraint. A trial searches until its first candidate that meets every constraint (at most 200 then 100 generations), so the area below is that candidate's, not the least. Bisection from 66 to 78 dBOhm to 0.25 dB.

| trial | limit dBOhm | held | candidates | first feasible generation | area um2 | supply current mA | least code 15 dBOhm | least range dB | time s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 78 | no | 64667 | none | 4558 | 1.512 | 79.50 | 10.63 | 835 |
| 2 | 66 | no | 64933 | none | 4472 | 1.396 | 70.81 | 1.80 | 917 |

Not even 66 dBOhm was held.

Misses of the best candidate of each trial that was not held:

- 78 dBOhm: the search found no candidate that meets every constraint, and the best misses bandwidth: bw_mhz min 286 missed by 188.5 at ss_hot; gain range: zt_range_db min 12 missed by 1.369 at ss_rc_low; zt_max_code: zt_top_dbohm min 79.65 missed by 0.1502 at ss_rc_low; saturation: dc min 0.05 missed by 0.00183 at cmfb2_pair at ss_cold; zt_min_code: zt_dbohm min 67.65 missed by 0.01473 at ff_cold; phase_margin: pm_deg min 56 missed by 0.1021 at ss_cold.
- 66 dBOhm: the search found no candidate that meets every constraint, and the best misses saturation: dc min 0.05 missed by 0.009965 at cmfb2_pair at ss_cold; gain_monotonic: gain_step_db min 0.1 missed by 6.447e-05 at ff_cold.

## Best candidate at 66 dBOhm, not held

the search found no candidate that meets every constraint, and the best misses saturation: dc min 0.05 missed by 0.009965 at cmfb2_pair at ss_cold; gain_monotonic: gain_step_db min 0.1 missed by 6.447e-05 at ff_cold.

| figure | bound held | least margin | worst at |
|---|---|---|---|
| zt_dbohm | min 67.65 | 0.6427 | ss_rc_low |
| bw_mhz | min 286 | 29.7 | ff_hot |
| pm_deg | min 56 | 0.1852 | ss_cold |
| noise_ua | max 0.25 | 0.09812 | ss_hot |
| idd_ma | max 2.25 | 0.8541 | ss_rc_low |
| gain_step_db | min 0.1 | -6.447e-05 | ff_cold |
| vctrl_margin_v | min 0.125 | 0.03222 | ss_cold |
| cm_pm_deg | min 56 | 0.9971 | sf |
| dc | min 0.05 | -0.009965 | cmfb2_pair at ss_cold |
| zt_top_dbohm | min 67.65 | 3.165 | ss_rc_low |
| zt_range_db | min 0 | 1.799 | ff_cold |

Worst figure at each corner:

| corner | zt_dbohm | bw_mhz | pm_deg | noise_ua | idd_ma | gain_step_db | vctrl_margin_v | cm_pm_deg | zt_top_dbohm | dc_margin_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 69.41 | 454.7 | 63.92 | 0.1336 | 1.162 | 0.1276 | 0.4741 | 59.6 | 72.28 | 0.1263 |
| ss_hot | 69.96 | 409.8 | 61.21 | 0.1519 | 1.101 | 0.1443 | 0.324 | 57.3 | 73.27 | 0.07005 |
| ff_cold | 68.94 | 527.3 | 66.47 | 0.1132 | 1.181 | 0.09994 | 0.6207 | 66.41 | 71.18 | 0.07078 |
| ss_cold | 69.63 | 507.9 | 56.19 | 0.1209 | 0.9663 | 0.1332 | 0.1572 | 66.9 | 73.02 | 0.04003 |
| ff_hot | 68.74 | 315.7 | 75.87 | 0.1456 | 1.289 | 0.1179 | 0.446 | 58.1 | 71.2 | 0.1385 |
| ss_rc_low | 68.29 | 454.2 | 67.42 | 0.149 | 1.396 | 0.118 | 0.3342 | 58.14 | 70.81 | 0.04187 |
| ff_rc_high | 70.53 | 485.2 | 59.26 | 0.1128 | 0.9839 | 0.1217 | 0.5884 | 65.69 | 73.69 | 0.07519 |
| sf | 69.16 | 423.9 | 65.66 | 0.133 | 1.154 | 0.1337 | 0.4321 | 57 | 72.21 | 0.1262 |
| fs | 69.69 | 476.7 | 63.17 | 0.1334 | 1.172 | 0.121 | 0.5187 | 62.79 | 72.36 | 0.1141 |

Gain range at each corner:

| corner | code 0 dBOhm | code 15 dBOhm | range dB |
|---|---|---|---|
| tt | 69.41 | 72.28 | 2.46 |
| ss_hot | 69.96 | 73.27 | 2.87 |
| ff_cold | 68.94 | 71.18 | 1.80 |
| ss_cold | 69.63 | 73.02 | 2.53 |
| ff_hot | 68.74 | 71.20 | 2.24 |
| ss_rc_low | 68.29 | 70.81 | 2.28 |
| ff_rc_high | 70.53 | 73.69 | 2.23 |
| sf | 69.16 | 72.21 | 2.61 |
| fs | 69.69 | 72.36 | 2.28 |

Gain law:

| code | idac uA | zt dBOhm | step dB |
|---|---|---|---|
| 0 | 13.77 | 69.83 |  |
| 1 | 12.97 | 69.96 | 0.128 |
| 2 | 12.17 | 70.09 | 0.131 |
| 3 | 11.37 | 70.22 | 0.135 |
| 4 | 10.57 | 70.36 | 0.139 |
| 5 | 9.77 | 70.50 | 0.143 |
| 6 | 8.97 | 70.65 | 0.148 |
| 7 | 8.17 | 70.80 | 0.152 |
| 8 | 7.37 | 70.96 | 0.158 |
| 9 | 6.57 | 71.12 | 0.164 |
| 10 | 5.77 | 71.29 | 0.171 |
| 11 | 4.97 | 71.47 | 0.178 |
| 12 | 4.17 | 71.66 | 0.186 |
| 13 | 3.37 | 71.86 | 0.196 |
| 14 | 2.57 | 72.06 | 0.208 |
| 15 | 1.77 | 72.28 | 0.221 |

Least step 0.128 dB (code 0 to 1), largest 0.221 dB (code 14 to 15), at tt without the mean photocurrent.

Variables:

| variable | value |
|---|---|
| tia_stage1.pair.l | 0.18 |
| tia_stage1.pair.nf | 14 |
| tia_stage1.tail.nf | 9 |
| tia_stage1.load.nf | 22 |
| tia_stage1.sense.l | 1.77 |
| tia_stage2.pair.l | 0.18 |
| tia_stage2.pair.nf | 13 |
| tia_stage2.tail.nf | 5 |
| tia_stage2.load.nf | 12 |
| tia_stage2.sense.l | 1.57 |
| tia_stage3.pair.l | 0.15 |
| tia_stage3.pair.nf | 16 |
| tia_stage3.tail.nf | 7 |
| tia_stage3.load.nf | 20 |
| tia_stage3.sense.l | 2.86 |
| tia_cmfb.pair.l | 0.5 |
| tia_cmfb.pair.nf | 5 |
| tia_cmfb.tail.nf | 2 |
| tia_cmfb.diode.nf | 3 |
| tia_feedback.leg.l | 0.18 |
| tia_feedback.leg.nf | 5 |
| tia_feedback.replica.nf | 12 |
| tia_feedback.resistor.l | 3.745 |
| tia_feedback.capacitor | 3.655 |
| tia_bias.resistor.l | 19.935 |
| gain_code.i_bleed | 1.77e-06 |
| gain_code.i_unit | 8e-07 |

## Best candidate at 78 dBOhm, not held

the search found no candidate that meets every constraint, and the best misses bandwidth: bw_mhz min 286 missed by 188.5 at ss_hot; gain range: zt_range_db min 12 missed by 1.369 at ss_rc_low; zt_max_code: zt_top_dbohm min 79.65 missed by 0.1502 at ss_rc_low; saturation: dc min 0.05 missed by 0.00183 at cmfb2_pair at ss_cold; zt_min_code: zt_dbohm min 67.65 missed by 0.01473 at ff_cold; phase_margin: pm_deg min 56 missed by 0.1021 at ss_cold.

| figure | bound held | least margin | worst at |
|---|---|---|---|
| zt_dbohm | min 67.65 | -0.01473 | ff_cold |
| bw_mhz | min 286 | -188.5 | ss_hot |
| pm_deg | min 56 | -0.1021 | ss_cold |
| noise_ua | max 0.25 | 0.1042 | ss_hot |
| idd_ma | max 2.25 | 0.7377 | ss_rc_low |
| gain_step_db | min 0.1 | 0.2667 | ss_rc_low |
| vctrl_margin_v | min 0.125 | 0.0014 | ss_cold |
| cm_pm_deg | min 56 | 0.9421 | ff_rc_high |
| dc | min 0.05 | -0.00183 | cmfb2_pair at ss_cold |
| zt_top_dbohm | min 79.65 | -0.1502 | ss_rc_low |
| zt_range_db | min 12 | -1.369 | ss_rc_low |

Worst figure at each corner:

| corner | zt_dbohm | bw_mhz | pm_deg | noise_ua | idd_ma | gain_step_db | vctrl_margin_v | cm_pm_deg | zt_top_dbohm | dc_margin_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 68.28 | 116.1 | 66.34 | 0.1302 | 1.252 | 0.3918 | 0.4279 | 59.91 | 80.96 | 0.1837 |
| ss_hot | 68.79 | 97.49 | 64.15 | 0.1458 | 1.192 | 0.3951 | 0.2885 | 59.57 | 81.85 | 0.07648 |
| ff_cold | 67.64 | 140.2 | 68.6 | 0.116 | 1.274 | 0.3932 | 0.5579 | 60.91 | 79.82 | 0.1016 |
| ss_cold | 67.66 | 117.2 | 55.9 | 0.1249 | 1.049 | 0.4029 | 0.1264 | 58.79 | 81.54 | 0.04817 |
| ff_hot | 68.45 | 102.7 | 77.03 | 0.1374 | 1.387 | 0.3851 | 0.3822 | 63.04 | 80.03 | 0.1415 |
| ss_rc_low | 68.17 | 116.8 | 73.59 | 0.1397 | 1.512 | 0.3667 | 0.3055 | 61.58 | 79.5 | 0.049 |
| ff_rc_high | 68.29 | 116.4 | 57.54 | 0.1175 | 1.063 | 0.421 | 0.5206 | 56.94 | 82.2 | 0.1486 |
| sf | 68.13 | 116.4 | 65.99 | 0.1286 | 1.243 | 0.387 | 0.3979 | 57.65 | 80.93 | 0.1368 |
| fs | 68.49 | 114.6 | 67.38 | 0.1319 | 1.264 | 0.3991 | 0.4587 | 61.91 | 81 | 0.2318 |

Gain range at each corner:

| corner | code 0 dBOhm | code 15 dBOhm | range dB |
|---|---|---|---|
| tt | 68.28 | 80.96 | 11.71 |
| ss_hot | 68.79 | 81.85 | 12.28 |
| ff_cold | 67.64 | 79.82 | 10.81 |
| ss_cold | 67.66 | 81.54 | 12.39 |
| ff_hot | 68.45 | 80.03 | 10.88 |
| ss_rc_low | 68.17 | 79.50 | 10.63 |
| ff_rc_high | 68.29 | 82.20 | 12.24 |
| sf | 68.13 | 80.93 | 11.83 |
| fs | 68.49 | 81.00 | 11.53 |

Gain law:

| code | idac uA | zt dBOhm | step dB |
|---|---|---|---|
| 0 | 22.10 | 69.32 |  |
| 1 | 20.66 | 69.71 | 0.392 |
| 2 | 19.22 | 70.12 | 0.415 |
| 3 | 17.78 | 70.57 | 0.441 |
| 4 | 16.34 | 71.04 | 0.471 |
| 5 | 14.90 | 71.54 | 0.505 |
| 6 | 13.46 | 72.08 | 0.544 |
| 7 | 12.02 | 72.67 | 0.589 |
| 8 | 10.58 | 73.32 | 0.642 |
| 9 | 9.14 | 74.02 | 0.706 |
| 10 | 7.70 | 74.81 | 0.784 |
| 11 | 6.26 | 75.69 | 0.881 |
| 12 | 4.82 | 76.69 | 1.006 |
| 13 | 3.38 | 77.86 | 1.171 |
| 14 | 1.94 | 79.27 | 1.403 |
| 15 | 0.50 | 81.02 | 1.756 |

Least step 0.392 dB (code 0 to 1), largest 1.756 dB (code 14 to 15), at tt without the mean photocurrent.

Variables:

| variable | value |
|---|---|
| tia_stage1.pair.l | 0.15 |
| tia_stage1.pair.nf | 16 |
| tia_stage1.tail.nf | 9 |
| tia_stage1.load.nf | 23 |
| tia_stage1.sense.l | 2.315 |
| tia_stage2.pair.l | 0.15 |
| tia_stage2.pair.nf | 7 |
| tia_stage2.tail.nf | 8 |
| tia_stage2.load.nf | 20 |
| tia_stage2.sense.l | 2.95 |
| tia_stage3.pair.l | 0.15 |
| tia_stage3.pair.nf | 6 |
| tia_stage3.tail.nf | 7 |
| tia_stage3.load.nf | 21 |
| tia_stage3.sense.l | 1.315 |
| tia_cmfb.pair.l | 0.5 |
| tia_cmfb.pair.nf | 2 |
| tia_cmfb.tail.nf | 1 |
| tia_cmfb.diode.nf | 1 |
| tia_feedback.leg.l | 0.25 |
| tia_feedback.leg.nf | 14 |
| tia_feedback.replica.nf | 24 |
| tia_feedback.resistor.l | 11.99 |
| tia_feedback.capacitor | 4.015 |
| tia_bias.resistor.l | 20.665 |
| gain_code.i_bleed | 5e-07 |
| gain_code.i_unit | 1.44e-06 |
