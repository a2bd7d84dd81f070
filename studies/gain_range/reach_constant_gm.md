# Gain range reach: constant-gm bias of the core

Written by studies/gain_range/attempts.py constant_gm. Each trial holds zt_max_code at the trial limit plus its guard of 1.65 dB at every corner and the gain range, code 15 less code 0, at the trial limit less the zt_min_code limit of 66 dBOhm, besides every other constraint. A trial searches until its first candidate that meets every constraint (at most 200 then 100 generations), so the area below is that candidate's, not the least. Bisection from 66 to 78 dBOhm to 0.25 dB.

| trial | limit dBOhm | held | candidates | first feasible generation | area um2 | supply current mA | least code 15 dBOhm | least range dB | time s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 78 | no | 64934 | none | 4527 | 2.023 | 79.49 | 10.11 | 746 |
| 2 | 66 | no | 64916 | none | 4672 | 1.793 | 71.25 | 1.92 | 784 |

Not even 66 dBOhm was held.

Misses of the best candidate of each trial that was not held:

- 78 dBOhm: the specification is infeasible for the tool: no candidate of 64934 met saturation (dc min 0.05, best -0.002954). The best candidate also misses gain range: zt_range_db min 12 missed by 1.889 at ss_rc_low; bandwidth: bw_mhz min 286 missed by 142.9 at ss_cold; zt_max_code: zt_top_dbohm min 79.65 missed by 0.1596 at ss_rc_low; zt_min_code: zt_dbohm min 67.65 missed by 0.02299 at ff_cold; phase_margin: pm_deg min 56 missed by 0.1491 at ff_rc_high; cm_loop_margin: cm_pm_deg min 56 missed by 0.1195 at sf.
- 66 dBOhm: the specification is infeasible for the tool: no candidate of 64916 met saturation (dc min 0.05, best 0.008483).

## Best candidate at 66 dBOhm, not held

the specification is infeasible for the tool: no candidate of 64916 met saturation (dc min 0.05, best 0.008483).

| figure | bound held | least margin | worst at |
|---|---|---|---|
| zt_dbohm | min 67.65 | 1.19 | ss_rc_low |
| bw_mhz | min 286 | 12.67 | ss_cold |
| pm_deg | min 56 | 8.594 | ss_rc_low |
| noise_ua | max 0.25 | 0.1144 | ss_hot |
| idd_ma | max 2.25 | 0.4569 | ss_rc_low |
| gain_step_db | min 0.1 | 0.00787 | ff_cold |
| vctrl_margin_v | min 0.125 | 0.08288 | ss_cold |
| cm_pm_deg | min 56 | 0.9226 | ff_hot |
| dc | min 0.05 | -0.05623 | stage3_tail at ss_rc_low |
| zt_top_dbohm | min 67.65 | 3.603 | ss_rc_low |
| zt_range_db | min 0 | 1.916 | ff_cold |

Worst figure at each corner:

| corner | zt_dbohm | bw_mhz | pm_deg | noise_ua | idd_ma | gain_step_db | vctrl_margin_v | cm_pm_deg | zt_top_dbohm | dc_margin_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 69.81 | 418.3 | 66.08 | 0.1207 | 1.288 | 0.1366 | 0.656 | 60.89 | 72.59 | 0.1074 |
| ss_hot | 70.36 | 353.8 | 65 | 0.1356 | 1.218 | 0.155 | 0.5331 | 58.49 | 73.55 | 0.1249 |
| ff_cold | 69.22 | 496.3 | 68.03 | 0.105 | 1.301 | 0.1079 | 0.7766 | 68.46 | 71.46 | 0.03368 |
| ss_cold | 70.21 | 298.7 | 70.11 | 0.1123 | 0.8651 | 0.1256 | 0.2079 | 60.29 | 73.16 | -0.005776 |
| ff_hot | 69.26 | 350.2 | 74.17 | 0.1298 | 1.596 | 0.1261 | 0.5949 | 56.92 | 71.64 | 0.1278 |
| ss_rc_low | 68.84 | 519.5 | 64.59 | 0.1295 | 1.793 | 0.1255 | 0.469 | 57.06 | 71.25 | -0.006229 |
| ff_rc_high | 70.48 | 313.8 | 69.16 | 0.1086 | 0.8836 | 0.1358 | 0.8081 | 69.99 | 73.75 | 0.02391 |
| sf | 69.62 | 381.8 | 68.41 | 0.1216 | 1.278 | 0.1419 | 0.6123 | 58.12 | 72.53 | 0.06002 |
| fs | 69.97 | 431.7 | 65.54 | 0.1202 | 1.302 | 0.1321 | 0.7014 | 64.37 | 72.63 | 0.1055 |

Gain range at each corner:

| corner | code 0 dBOhm | code 15 dBOhm | range dB |
|---|---|---|---|
| tt | 69.81 | 72.59 | 2.53 |
| ss_hot | 70.36 | 73.55 | 2.94 |
| ff_cold | 69.22 | 71.46 | 1.92 |
| ss_cold | 70.21 | 73.16 | 2.26 |
| ff_hot | 69.26 | 71.64 | 2.31 |
| ss_rc_low | 68.84 | 71.25 | 2.31 |
| ff_rc_high | 70.48 | 73.75 | 2.47 |
| sf | 69.62 | 72.53 | 2.65 |
| fs | 69.97 | 72.63 | 2.43 |

Gain law:

| code | idac uA | zt dBOhm | step dB |
|---|---|---|---|
| 0 | 8.80 | 70.06 |  |
| 1 | 8.29 | 70.19 | 0.137 |
| 2 | 7.78 | 70.33 | 0.140 |
| 3 | 7.27 | 70.48 | 0.144 |
| 4 | 6.76 | 70.62 | 0.147 |
| 5 | 6.25 | 70.78 | 0.151 |
| 6 | 5.74 | 70.93 | 0.155 |
| 7 | 5.23 | 71.09 | 0.160 |
| 8 | 4.72 | 71.26 | 0.165 |
| 9 | 4.21 | 71.43 | 0.170 |
| 10 | 3.70 | 71.60 | 0.176 |
| 11 | 3.19 | 71.78 | 0.182 |
| 12 | 2.68 | 71.97 | 0.189 |
| 13 | 2.17 | 72.17 | 0.197 |
| 14 | 1.66 | 72.38 | 0.206 |
| 15 | 1.15 | 72.59 | 0.216 |

Least step 0.137 dB (code 0 to 1), largest 0.216 dB (code 14 to 15), at tt without the mean photocurrent.

Variables:

| variable | value |
|---|---|
| tia_stage1.pair.l | 0.18 |
| tia_stage1.pair.nf | 14 |
| tia_stage1.tail.nf | 14 |
| tia_stage1.load.nf | 23 |
| tia_stage1.sense.l | 1.805 |
| tia_stage2.pair.l | 0.15 |
| tia_stage2.pair.nf | 16 |
| tia_stage2.tail.nf | 5 |
| tia_stage2.load.nf | 8 |
| tia_stage2.sense.l | 1.28 |
| tia_stage3.pair.l | 0.15 |
| tia_stage3.pair.nf | 14 |
| tia_stage3.tail.nf | 5 |
| tia_stage3.load.nf | 17 |
| tia_stage3.sense.l | 3.41 |
| tia_cmfb.pair.l | 0.5 |
| tia_cmfb.pair.nf | 8 |
| tia_cmfb.tail.nf | 2 |
| tia_cmfb.diode.nf | 2 |
| tia_feedback.leg.l | 0.18 |
| tia_feedback.leg.nf | 11 |
| tia_feedback.replica.nf | 23 |
| tia_feedback.resistor.l | 3.885 |
| tia_feedback.capacitor | 3.66 |
| tia_bias.resistor.l | 18.71 |
| gain_code.i_bleed | 1.15e-06 |
| gain_code.i_unit | 5.1e-07 |

## Best candidate at 78 dBOhm, not held

the specification is infeasible for the tool: no candidate of 64934 met saturation (dc min 0.05, best -0.002954). The best candidate also misses gain range: zt_range_db min 12 missed by 1.889 at ss_rc_low; bandwidth: bw_mhz min 286 missed by 142.9 at ss_cold; zt_max_code: zt_top_dbohm min 79.65 missed by 0.1596 at ss_rc_low; zt_min_code: zt_dbohm min 67.65 missed by 0.02299 at ff_cold; phase_margin: pm_deg min 56 missed by 0.1491 at ff_rc_high; cm_loop_margin: cm_pm_deg min 56 missed by 0.1195 at sf.

| figure | bound held | least margin | worst at |
|---|---|---|---|
| zt_dbohm | min 67.65 | -0.02299 | ff_cold |
| bw_mhz | min 286 | -142.9 | ss_cold |
| pm_deg | min 56 | -0.1491 | ff_rc_high |
| noise_ua | max 0.25 | 0.08568 | ss_hot |
| idd_ma | max 2.25 | 0.2268 | ss_rc_low |
| gain_step_db | min 0.1 | 0.2385 | ss_rc_low |
| vctrl_margin_v | min 0.125 | 0.1157 | ss_cold |
| cm_pm_deg | min 56 | -0.1195 | sf |
| dc | min 0.05 | -0.1153 | cmfb3_pair at ss_cold |
| zt_top_dbohm | min 79.65 | -0.1596 | ss_rc_low |
| zt_range_db | min 12 | -1.889 | ss_rc_low |

Worst figure at each corner:

| corner | zt_dbohm | bw_mhz | pm_deg | noise_ua | idd_ma | gain_step_db | vctrl_margin_v | cm_pm_deg | zt_top_dbohm | dc_margin_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 68.48 | 171.8 | 58.52 | 0.1494 | 1.495 | 0.3662 | 0.517 | 58.34 | 80.9 | 0.05512 |
| ss_hot | 69.09 | 145.6 | 57.26 | 0.1643 | 1.408 | 0.3674 | 0.3959 | 57.17 | 81.78 | 0.06411 |
| ff_cold | 67.63 | 200.1 | 60.54 | 0.138 | 1.51 | 0.3705 | 0.6325 | 60.84 | 79.74 | -0.0105 |
| ss_cold | 67.87 | 143.1 | 57.68 | 0.1466 | 1.021 | 0.3801 | 0.2407 | 56.83 | 81.36 | -0.06534 |
| ff_hot | 68.7 | 165.8 | 65.82 | 0.1525 | 1.838 | 0.3567 | 0.4398 | 60.13 | 80.06 | 0.04285 |
| ss_rc_low | 68.5 | 172 | 65.44 | 0.155 | 2.023 | 0.3385 | 0.358 | 61.43 | 79.49 | -0.05258 |
| ff_rc_high | 67.92 | 148 | 55.85 | 0.143 | 1.032 | 0.4034 | 0.6571 | 61.13 | 81.93 | -0.0164 |
| sf | 68.47 | 175.4 | 57.92 | 0.1472 | 1.483 | 0.3602 | 0.4883 | 55.88 | 80.9 | 0.008522 |
| fs | 68.47 | 166.6 | 59.54 | 0.1512 | 1.51 | 0.3753 | 0.545 | 61.27 | 80.91 | 0.1033 |

Gain range at each corner:

| corner | code 0 dBOhm | code 15 dBOhm | range dB |
|---|---|---|---|
| tt | 68.48 | 80.90 | 11.24 |
| ss_hot | 69.09 | 81.78 | 11.70 |
| ff_cold | 67.63 | 79.74 | 10.66 |
| ss_cold | 67.87 | 81.36 | 11.91 |
| ff_hot | 68.70 | 80.06 | 10.46 |
| ss_rc_low | 68.50 | 79.49 | 10.11 |
| ff_rc_high | 67.92 | 81.93 | 12.43 |
| sf | 68.47 | 80.90 | 11.24 |
| fs | 68.47 | 80.91 | 11.27 |

Gain law:

| code | idac uA | zt dBOhm | step dB |
|---|---|---|---|
| 0 | 20.92 | 69.70 |  |
| 1 | 19.56 | 70.06 | 0.366 |
| 2 | 18.20 | 70.45 | 0.389 |
| 3 | 16.84 | 70.87 | 0.414 |
| 4 | 15.48 | 71.31 | 0.442 |
| 5 | 14.12 | 71.78 | 0.475 |
| 6 | 12.76 | 72.30 | 0.513 |
| 7 | 11.40 | 72.85 | 0.557 |
| 8 | 10.04 | 73.46 | 0.609 |
| 9 | 8.68 | 74.13 | 0.672 |
| 10 | 7.32 | 74.88 | 0.748 |
| 11 | 5.96 | 75.73 | 0.844 |
| 12 | 4.60 | 76.70 | 0.968 |
| 13 | 3.24 | 77.83 | 1.134 |
| 14 | 1.88 | 79.20 | 1.370 |
| 15 | 0.52 | 80.94 | 1.742 |

Least step 0.366 dB (code 0 to 1), largest 1.742 dB (code 14 to 15), at tt without the mean photocurrent.

Variables:

| variable | value |
|---|---|
| tia_stage1.pair.l | 0.15 |
| tia_stage1.pair.nf | 8 |
| tia_stage1.tail.nf | 11 |
| tia_stage1.load.nf | 24 |
| tia_stage1.sense.l | 2.84 |
| tia_stage2.pair.l | 0.15 |
| tia_stage2.pair.nf | 5 |
| tia_stage2.tail.nf | 10 |
| tia_stage2.load.nf | 16 |
| tia_stage2.sense.l | 1.995 |
| tia_stage3.pair.l | 0.25 |
| tia_stage3.pair.nf | 8 |
| tia_stage3.tail.nf | 6 |
| tia_stage3.load.nf | 21 |
| tia_stage3.sense.l | 2.29 |
| tia_cmfb.pair.l | 0.75 |
| tia_cmfb.pair.nf | 6 |
| tia_cmfb.tail.nf | 3 |
| tia_cmfb.diode.nf | 3 |
| tia_feedback.leg.l | 0.25 |
| tia_feedback.leg.nf | 9 |
| tia_feedback.replica.nf | 17 |
| tia_feedback.resistor.l | 11.99 |
| tia_feedback.capacitor | 2.55 |
| tia_bias.resistor.l | 16.195 |
| gain_code.i_bleed | 5.2e-07 |
| gain_code.i_unit | 1.36e-06 |
