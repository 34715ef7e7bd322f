# Crossings

Each bench below ran on 2026-12-22 with `make crossings` (benches/crossings.py), outside CI, at process, supply and temperature combinations beyond the four sign-off corners. Every bench ran in both bands (BAND low for band 1, high for band 2), and the model bench at tt_cold and ff_cold only. Rows are the specification's and the project's own, judged as `signoff sim` judges them. The runs are kept in build/signoff/crossing-NAME.sim.BENCH.

| Crossing | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt_cold | tt | 1.2 | -20 | typ |
| ff_cold | ff | 1.32 | -20 | bcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ss_hot_bcs | ss | 1.08 | 85 | bcs |
| ff_hot_wcs | ff | 1.32 | 85 | wcs |
| ss_cold_bcs | ss | 1.08 | -20 | bcs |

## model

| Crossing | Band | Netlist | ep_err_pct | tau_ps | edge_ps | eff_pct |
|---|---|---|---|---|---|---|
| tt_cold | 1 | extracted core | 7.78185 | 82.0349 | 46.9352 | 8.98544 |
| tt_cold | 2 | extracted core | 5.17097 | 82.9752 | 48.4594 | 7.68918 |
| ff_cold | 1 | extracted core | 1.88528 | 73.2197 | 44.177 | 11.3666 |
| ff_cold | 2 | extracted core | 0.105312 | 73.9379 | 46.5458 | 9.65853 |

## startup

| Crossing | Band | Netlist | pulses_before_fast | pulses_after_fast | pulses_before_slow | pulses_after_slow | pulses_before_cycle | pulses_after_cycle | por_held_cycle |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 1 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.999639 |
| tt_cold | 2 | failed: startup at tt_cold band=1.0: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/crossing-tt_cold.sim.startup/spec/startup/tt_cold_ba, exit 1 | | | | | | | |
| ff_cold | 1 | failed: startup at ff_cold band=0.0: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/crossing-ff_cold.sim.startup/spec/startup/ff_cold_ba, exit 1 | | | | | | | |
| ff_cold | 2 | failed: startup at ff_cold band=1.0: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/crossing-ff_cold.sim.startup/spec/startup/ff_cold_ba, exit 1 | | | | | | | |
| ff_hot_low | 1 | failed: startup at ff_hot_low band=0.0: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/crossing-ff_hot_low.sim.startup/spec/startup/ff_h, exit 1 | | | | | | | |
| ff_hot_low | 2 | failed: startup at ff_hot_low band=1.0: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/crossing-ff_hot_low.sim.startup/spec/startup/ff_h, exit 1 | | | | | | | |
| ss_hot_bcs | 1 | failed: startup at ss_hot_bcs band=0.0: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/crossing-ss_hot_bcs.sim.startup/spec/startup/ss_h, exit 1 | | | | | | | |
| ss_hot_bcs | 2 | failed: startup at ss_hot_bcs band=1.0: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/crossing-ss_hot_bcs.sim.startup/spec/startup/ss_h, exit 1 | | | | | | | |
| ff_hot_wcs | 1 | failed: startup at ff_hot_wcs band=0.0: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/crossing-ff_hot_wcs.sim.startup/spec/startup/ff_h, exit 1 | | | | | | | |
| ff_hot_wcs | 2 | failed: startup at ff_hot_wcs band=1.0: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/crossing-ff_hot_wcs.sim.startup/spec/startup/ff_h, exit 1 | | | | | | | |
| ss_cold_bcs | 1 | failed: startup at ss_cold_bcs band=0.0: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/crossing-ss_cold_bcs.sim.startup/spec/startup/ss, exit 1 | | | | | | | |
| ss_cold_bcs | 2 | failed: startup at ss_cold_bcs band=1.0: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/crossing-ss_cold_bcs.sim.startup/spec/startup/ss, exit 1 | | | | | | | |

## pulse

| Crossing | Band | Netlist | vpp | ep_pj | f_lo_ghz | f_hi_ghz | wake_ns | bb_ps | bb_peak_rel | vd_max_v | vdg_max_v | rail_margin_ps | bank_vds_max_v | bank_vdg_max_v | bank_plate_min_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 1 | extracted core | 1.67755 | 1.64589 | 3.70861 | 8.53242 | 0.84594 | 105.801 | 1.00521 | 1.63041 | 1.143 | 215.649 | 1.26988 | 1.1978 | -0.0982133 |
| tt_cold | 2 | extracted core | 1.39882 | 1.37701 | 3.58925 | 7.48722 | 0.86099 | 105.59 | 1.00437 | 1.60835 | 1.1406 | 215.647 | 0.0388369 | 1.21803 | -0.0339258 |
| ff_cold | 1 | extracted core | 2.08756 | 2.43444 | 3.92058 | 8.98024 | 0.632089 | 83.221 | 1.0016 | 1.87093 | 1.46992 | 125.321 | 1.53158 | 1.44278 | -0.188971 |
| ff_cold | 2 | extracted core | 1.74494 | 2.04932 | 3.78263 | 7.84869 | 0.645503 | 83.112 | 0.999935 | 1.83682 | 1.45059 | 125.319 | 0.0427094 | 1.34433 | -0.0374134 |
| ff_hot_low | 1 | extracted core | 1.30737 | 0.998377 | 3.88302 | 8.71008 | 0.863941 | 103.008 | 0.988109 | 1.30915 | 0.998257 | 196.034 | 0.949164 | 0.885354 | -0.09044 |
| ff_hot_low | 2 | extracted core | 1.10938 | 0.8477 | 3.74321 | 7.74527 | 0.877462 | 102.83 | 0.988184 | 1.2969 | 0.998274 | 196.031 | 0.0383827 | 1.09892 | -0.034895 |
| ss_hot_bcs | 1 | extracted core | 0.935022 | 0.522198 | 3.83778 | 8.5033 | 1.25157 | 132.035 | 0.974754 | 1.18723 | 1.02125 | 375.709 | 0.817836 | 0.773928 | 0.0866211 |
| ss_hot_bcs | 2 | extracted core | 0.799996 | 0.45348 | 3.71006 | 7.60521 | 1.26512 | 131.854 | 0.975051 | 1.18544 | 1.02126 | 375.705 | 0.028305 | 1.09597 | -0.0267356 |
| ff_hot_wcs | 1 | extracted core | 1.96137 | 2.27638 | 3.5331 | 8.29675 | 0.682348 | 91.902 | 0.995967 | 1.66012 | 1.31097 | 135.897 | 1.42207 | 1.33554 | -0.187882 |
| ff_hot_wcs | 2 | extracted core | 1.60334 | 1.83596 | 3.40711 | 7.19142 | 0.698825 | 91.774 | 0.994523 | 1.62388 | 1.29314 | 135.896 | 0.0521982 | 1.34912 | -0.0448156 |
| ss_cold_bcs | 1 | failed: pulse at ss_cold_bcs: the post of bench pulse exited with 1: measure: build/signoff/crossing-ss_cold_bcs.sim.pulse/spec/pulse/ss_cold_bcs/run.log: the operating point fell back to , exit 1 | | | | | | | | | | | | | |
| ss_cold_bcs | 2 | extracted core | 0.882352 | 0.547376 | 3.7392 | 7.64874 | 1.25576 | 134.329 | 0.996751 | 1.30725 | 1.03742 | 709.306 | 0.0272326 | 1.09402 | -0.0252828 |

## standby

| Crossing | Band | Netlist | p0_uw | en_v | vddv_off_mv | vssv_off_mv |
|---|---|---|---|---|---|---|
| tt_cold | 1 | extracted core | 0.0355592 | 1.43847e-08 | 5.23985 | 1.17633 |
| tt_cold | 2 | extracted core | 0.052416 | 1.43846e-08 | 5.30103 | 1.19883 |
| ff_cold | 1 | extracted core | 0.232992 | 1.37044e-07 | 1.01502 | 0.154541 |
| ff_cold | 2 | extracted core | 0.32079 | 1.37044e-07 | 1.04292 | 0.151422 |
| ff_hot_low | 1 | extracted core | 4.78794 | 9.1326e-06 | 6.62231 | 4.02205 |
| ff_hot_low | 2 | extracted core | 4.00238 | 9.1326e-06 | 6.70467 | 4.07305 |
| ss_hot_bcs | 1 | extracted core | 0.111781 | 1.83653e-07 | 13.1428 | 6.96608 |
| ss_hot_bcs | 2 | extracted core | 0.0953777 | 1.83653e-07 | 13.1725 | 7.00167 |
| ff_hot_wcs | 1 | extracted core | 7.34362 | 9.03386e-06 | 5.05803 | 2.65693 |
| ff_hot_wcs | 2 | extracted core | 6.10109 | 9.03386e-06 | 4.9626 | 2.58904 |
| ss_cold_bcs | 1 | failed: standby at ss_cold_bcs: the post of bench standby exited with 1: measure: build/signoff/crossing-ss_cold_bcs.sim.standby/spec/standby/ss_cold_bcs/run.log: the operating point fell , exit 1 | | | | |
| ss_cold_bcs | 2 | extracted core | 0.0160806 | 1.67186e-09 | 10.723 | 2.93532 |

## Rows missed

- tt_cold startup, band 2: run failed
- ff_cold startup, band 1: run failed
- ff_cold startup, band 2: run failed
- ff_hot_low startup, band 1: run failed
- ff_hot_low startup, band 2: run failed
- ss_hot_bcs startup, band 1: run failed
- ss_hot_bcs startup, band 2: run failed
- ff_hot_wcs startup, band 1: run failed
- ff_hot_wcs startup, band 2: run failed
- ss_cold_bcs startup, band 1: run failed
- ss_cold_bcs startup, band 2: run failed
- ss_cold_bcs pulse, band 1: run failed
- ss_cold_bcs standby, band 1: run failed

Rows bound to named corners, and stretch rows, printed here for information:

- ff_cold pulse, band 2: row band2_separation missed (7.84869 GHz (at most 7.8)); the row holds at tt only
- ff_hot_wcs standby, band 1: row standby_power missed (7.34362 uW (at most 5)); the row holds at tt only
- ff_hot_wcs standby, band 2: row band2_standby_power missed (6.10109 uW (at most 5)); the row holds at tt only
