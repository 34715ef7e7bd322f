# Crossings

Each bench below ran on 2026-12-23 with `make crossings` (benches/crossings.py), outside CI, at process, supply and temperature combinations beyond the four sign-off corners. Every bench ran in both bands (BAND low for band 1, high for band 2), and the model bench at tt_cold and ff_cold only. Rows are the specification's and the project's own, judged as `signoff sim` judges them. The runs are kept in build/signoff/crossing-NAME.sim.BENCH.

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
| tt_cold | 1 | extracted core | 7.78196 | 82.035 | 46.9352 | 8.98478 |
| tt_cold | 2 | extracted core | 5.17105 | 82.9753 | 48.4594 | 7.68856 |
| ff_cold | 1 | extracted core | 1.88529 | 73.2197 | 44.177 | 11.3658 |
| ff_cold | 2 | extracted core | 0.105317 | 73.9379 | 46.5458 | 9.65773 |

## startup

| Crossing | Band | Netlist | pulses_before_fast | pulses_after_fast | pulses_before_slow | pulses_after_slow | pulses_before_cycle | pulses_after_cycle | por_held_cycle |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 1 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.999639 |
| tt_cold | 2 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.999637 |
| ff_cold | 1 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.999648 |
| ff_cold | 2 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.999645 |
| ff_hot_low | 1 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.999509 |
| ff_hot_low | 2 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.999508 |
| ss_hot_bcs | 1 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.999597 |
| ss_hot_bcs | 2 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.999595 |
| ff_hot_wcs | 1 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.99953 |
| ff_hot_wcs | 2 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.999528 |
| ss_cold_bcs | 1 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.999635 |
| ss_cold_bcs | 2 | extracted core | 0 | 1 | 0 | 1 | 0 | 1 | 0.999633 |

## pulse

| Crossing | Band | Netlist | vpp | ep_pj | f_lo_ghz | f_hi_ghz | wake_ns | bb_ps | bb_peak_rel | vd_max_v | vdg_max_v | rail_margin_ps | bank_vds_max_v | bank_vdg_max_v | bank_plate_min_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 1 | extracted core | 1.67755 | 1.64589 | 3.70861 | 8.53241 | 0.84594 | 105.801 | 1.00521 | 1.63041 | 1.143 | 215.649 | 1.26986 | 1.19778 | -0.0982419 |
| tt_cold | 2 | extracted core | 1.39882 | 1.37701 | 3.58925 | 7.48722 | 0.86099 | 105.59 | 1.00437 | 1.60835 | 1.1406 | 215.647 | 0.038837 | 1.21803 | -0.0339258 |
| ff_cold | 1 | extracted core | 2.08756 | 2.43444 | 3.92058 | 8.98024 | 0.632089 | 83.221 | 1.0016 | 1.87093 | 1.46992 | 125.321 | 1.53158 | 1.44278 | -0.188972 |
| ff_cold | 2 | extracted core | 1.74494 | 2.04932 | 3.78263 | 7.84869 | 0.645503 | 83.112 | 0.999935 | 1.83682 | 1.45059 | 125.319 | 0.0427094 | 1.34433 | -0.0374134 |
| ff_hot_low | 1 | extracted core | 1.30737 | 0.998377 | 3.88302 | 8.71008 | 0.863941 | 103.008 | 0.988109 | 1.30915 | 0.998257 | 196.034 | 0.949164 | 0.885354 | -0.0904401 |
| ff_hot_low | 2 | extracted core | 1.10938 | 0.8477 | 3.74321 | 7.74527 | 0.877462 | 102.83 | 0.988184 | 1.2969 | 0.998274 | 196.031 | 0.0383827 | 1.09892 | -0.034895 |
| ss_hot_bcs | 1 | extracted core | 0.935022 | 0.522198 | 3.83778 | 8.5033 | 1.25157 | 132.035 | 0.974754 | 1.18723 | 1.02125 | 375.709 | 0.817834 | 0.773926 | 0.0866179 |
| ss_hot_bcs | 2 | extracted core | 0.799996 | 0.45348 | 3.71006 | 7.60521 | 1.26512 | 131.854 | 0.975051 | 1.18544 | 1.02126 | 375.705 | 0.028305 | 1.09597 | -0.0267356 |
| ff_hot_wcs | 1 | extracted core | 1.96137 | 2.27638 | 3.5331 | 8.29675 | 0.682348 | 91.902 | 0.995967 | 1.66012 | 1.31097 | 135.897 | 1.42207 | 1.33554 | -0.187882 |
| ff_hot_wcs | 2 | extracted core | 1.60334 | 1.83596 | 3.40711 | 7.19142 | 0.698825 | 91.774 | 0.994523 | 1.62388 | 1.29314 | 135.896 | 0.0521982 | 1.34912 | -0.0448156 |
| ss_cold_bcs | 1 | extracted core | 1.03086 | 0.628683 | 3.85608 | 8.58753 | 1.24149 | 134.553 | 0.996559 | 1.30987 | 1.037 | 709.31 | 0.918861 | 0.871826 | 0.0962043 |
| ss_cold_bcs | 2 | extracted core | 0.882367 | 0.547394 | 3.73918 | 7.64864 | 1.25576 | 134.33 | 0.996761 | 1.30727 | 1.037 | 709.306 | 0.0272318 | 1.09402 | -0.0252829 |

## standby

| Crossing | Band | Netlist | p0_uw | en_v | vddv_off_mv | vssv_off_mv |
|---|---|---|---|---|---|---|
| tt_cold | 1 | extracted core | 0.0367863 | 1.43848e-08 | 5.23979 | 1.17632 |
| tt_cold | 2 | extracted core | 0.0537925 | 1.43847e-08 | 5.30113 | 1.19887 |
| ff_cold | 1 | extracted core | 0.234476 | 1.37044e-07 | 0.995899 | 0.15438 |
| ff_cold | 2 | extracted core | 0.322456 | 1.37044e-07 | 1.04292 | 0.151423 |
| ff_hot_low | 1 | extracted core | 4.78894 | 9.13261e-06 | 6.62219 | 4.02199 |
| ff_hot_low | 2 | extracted core | 4.00349 | 9.1326e-06 | 6.70465 | 4.07304 |
| ss_hot_bcs | 1 | extracted core | 0.112772 | 1.83653e-07 | 13.1428 | 6.96611 |
| ss_hot_bcs | 2 | extracted core | 0.096489 | 1.83653e-07 | 13.1737 | 7.00247 |
| ff_hot_wcs | 1 | extracted core | 7.34511 | 9.03386e-06 | 5.05803 | 2.65693 |
| ff_hot_wcs | 2 | extracted core | 6.10275 | 9.03386e-06 | 4.9626 | 2.58905 |
| ss_cold_bcs | 1 | extracted core | 0.0150278 | 1.67191e-09 | 10.664 | 2.91157 |
| ss_cold_bcs | 2 | extracted core | 0.0171917 | 1.67194e-09 | 10.6471 | 2.90271 |

## Rows missed

None.

Rows bound to named corners, and stretch rows, printed here for information:

- ff_cold pulse, band 2: row band2_separation missed (7.84869 GHz (at most 7.8)); the row holds at tt only
- ff_hot_wcs standby, band 1: row standby_power missed (7.34511 uW (at most 5)); the row holds at tt only
- ff_hot_wcs standby, band 2: row band2_standby_power missed (6.10275 uW (at most 5)); the row holds at tt only
