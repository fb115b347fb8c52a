<!-- made by tools/crossed_table.py from the runs of `make crossed`; do not edit -->

| Bench | Corner | Figures |
|---|---|---|
| clock_delay | ff_hot_low (ff, 1.08 V, 85 C, bcs passives) | skew_step 0.4177, range 105.99, min_code_step 0.3775 |
| clock_delay | ff_wcs (ff, 1.32 V, 85 C, wcs passives) | skew_step 0.4083, range 105.16, min_code_step 0.3578 |
| clock_delay | ss_bcs (ss, 1.08 V, -20 C, bcs passives) | skew_step 0.37175, range 95.064, min_code_step 0.347 |
| clock_delay | ss_cold_high (ss, 1.32 V, -20 C, wcs passives) | skew_step 0.47975, range 122.15, min_code_step 0.4462 |
| clock_delay | tt_cold (tt, 1.20 V, -20 C) | skew_step 0.4678, range 119.17, min_code_step 0.4381 |
| clock_delay | tt_hot (tt, 1.20 V, 85 C) | skew_step 0.4444, range 112.66, min_code_step 0.4062 |
| detector | ff_hot_low (ff, 1.08 V, 85 C, bcs passives) | gain_mv_ps 2.2481, ripple_mv 0.4023, settle_ns 53 |
| detector | ff_wcs (ff, 1.32 V, 85 C, wcs passives) | gain_mv_ps 2.6947, ripple_mv 0.17292, settle_ns 74 |
| detector | ss_bcs (ss, 1.08 V, -20 C, bcs passives) | gain_mv_ps 2.3044, ripple_mv 0.41123, settle_ns 53 |
| detector | ss_cold_high (ss, 1.32 V, -20 C, wcs passives) | gain_mv_ps 2.7074, ripple_mv 0.18221, settle_ns 73 |
| detector | tt_cold (tt, 1.20 V, -20 C) | gain_mv_ps 2.4787, ripple_mv 0.27396, settle_ns 62 |
| detector | tt_hot (tt, 1.20 V, 85 C) | gain_mv_ps 2.4791, ripple_mv 0.25627, settle_ns 63 |
| fullscale | ff_hot_low (ff, 1.08 V, 85 C, bcs passives) | swing_mvpp 299.29 |
| fullscale | ff_wcs (ff, 1.32 V, 85 C, wcs passives) | swing_mvpp 318.61 |
| fullscale | ss_bcs (ss, 1.08 V, -20 C, bcs passives) | swing_mvpp 278.62 |
| fullscale | ss_cold_high (ss, 1.32 V, -20 C, wcs passives) | swing_mvpp 306.26 |
| fullscale | tt_cold (tt, 1.20 V, -20 C) | swing_mvpp 301.91 |
| fullscale | tt_hot (tt, 1.20 V, 85 C) | swing_mvpp 302.81 |
| gates | ff_hot_low (ff, 1.08 V, 85 C, bcs passives) | edge_ps 31.935, gate_high_v 1.0414 |
| gates | ff_wcs (ff, 1.32 V, 85 C, wcs passives) | edge_ps 24.13, gate_high_v 1.2155 |
| gates | ss_bcs (ss, 1.08 V, -20 C, bcs passives) | edge_ps 44.231, gate_high_v 1.1456 |
| gates | ss_cold_high (ss, 1.32 V, -20 C, wcs passives) | edge_ps 29.181, gate_high_v 1.3385 |
| gates | tt_cold (tt, 1.20 V, -20 C) | edge_ps 29.38, gate_high_v 1.2052 |
| gates | tt_hot (tt, 1.20 V, 85 C) | edge_ps 31.934, gate_high_v 1.1565 |
| linearity | ff_hot_low (ff, 1.08 V, 85 C, bcs passives) | inl_lsb 0.00048357, dnl_lsb 9.0856e-05 |
| linearity | ff_wcs (ff, 1.32 V, 85 C, wcs passives) | inl_lsb 0.00016865, dnl_lsb 1.7231e-05 |
| linearity | ss_bcs (ss, 1.08 V, -20 C, bcs passives) | inl_lsb 0.00089828, dnl_lsb 0.00055684 |
| linearity | ss_cold_high (ss, 1.32 V, -20 C, wcs passives) | inl_lsb 0.0001336, dnl_lsb 2.1582e-05 |
| linearity | tt_cold (tt, 1.20 V, -20 C) | inl_lsb 0.00045602, dnl_lsb 0.00030306 |
| linearity | tt_hot (tt, 1.20 V, 85 C) | inl_lsb 0.001729, dnl_lsb 0.0016043 |
| strongarm_offset | ff_hot_low (ff, 1.08 V, 85 C, bcs passives) | offset_mv 0.0048828, decision_ps 816.85 |
| strongarm_offset | ff_wcs (ff, 1.32 V, 85 C, wcs passives) | offset_mv 0.0048828, decision_ps 723.95 |
| strongarm_offset | ss_bcs (ss, 1.08 V, -20 C, bcs passives) | offset_mv 0.024414, decision_ps 1550.6 |
| strongarm_offset | ss_cold_high (ss, 1.32 V, -20 C, wcs passives) | offset_mv -0.014648, decision_ps 1301.7 |
| strongarm_offset | tt_cold (tt, 1.20 V, -20 C) | offset_mv 0.03418, decision_ps 975.53 |
| strongarm_offset | tt_hot (tt, 1.20 V, 85 C) | offset_mv -0.0048828, decision_ps 920.67 |
