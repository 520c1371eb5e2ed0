# Corners and crossings

Made on 2026-12-26 at 05:18 UTC by `make corners (python3 scripts/corners.py)`, view extracted diffusor_array, input_mirror, output_mirror; schematic bias_gen, 25 runs in 8.4 min. Each run is one `signoff sim` of a bench at one corner (tt at 1.2 V and 27 C, ss_cold at 1.08 V and 0 C, ff_hot at 1.32 V and 70 C). The crossings are ff_hot at 1.08 V (fast and hot at low supply) and ss_cold at 1.32 V (slow and cold at high supply). The design has no kit passives, so the crossing of passives against transistors does not apply.

Runs that crashed or gave no value: 0 of 25.

## Figures

Each figure is given with its limit from signoff/surround_row.limits.toml, where the row has one. A stretch row gates nothing.

| Row | Figure | Limit | tt | ss_cold | ff_hot | ff_hot at 1.08 V | ss_cold at 1.32 V |
|---|---|---|---|---|---|---|---|
| lambda_narrow (nodes) | impulse.lambda_narrow | 1.275 to 1.725 | 1.493 MET | 1.518 MET | 1.464 MET | 1.480 MET | 1.490 MET |
| lambda_wide (nodes) | impulse.lambda_wide | 3.2 to 4.8 | 3.909 MET | 3.980 MET | 3.783 MET | 3.824 MET | 3.906 MET |
| flat_narrow (%) | range.flat_narrow_pct | at most 15 | 0.3560 MET | 0.5799 MET | 1.342 MET | 1.441 MET | 0.3689 MET |
| flat_wide (%) | range.flat_wide_pct | at most 15 | 0.09883 MET | 0.1839 MET | 1.153 MET | 1.233 MET | 0.1240 MET |
| flat_narrow_300n (%) | range.flat_narrow_300n_pct | at most 15 | 0.5410 MET (stretch) | 1.706 MET (stretch) | 1.966 MET (stretch) | 2.061 MET (stretch) | 0.6446 MET (stretch) |
| flat_wide_300n (%) | range.flat_wide_300n_pct | at most 15 | 0.09883 MET (stretch) | 0.4053 MET (stretch) | 1.602 MET (stretch) | 1.675 MET (stretch) | 0.1969 MET (stretch) |
| pin_max_v | range.pin_max_v | none | 0.7162 | 0.8788 | 0.5339 | 0.5374 | 0.8747 |
| edge_balance_narrow (% of total input) | edge.sum_error_narrow_pct | at most 3 | 0.1033 MET | 0.2470 MET | 0.4690 MET | 0.2890 MET | 0.1706 MET |
| edge_balance_wide (% of total input) | edge.sum_error_wide_pct | at most 3 | 0.2127 MET | 0.2684 MET | 0.05627 MET | 0.2281 MET | 0.1959 MET |
| pin_max_v | edge.pin_max_v | none | 0.5289 | 0.7117 | 0.3264 | 0.3223 | 0.7156 |
| stability (degrees) | stability.phase_margin_deg | at least 45 | 62.86 MET | 63.39 MET | 62.29 MET | 62.66 MET | 63.03 MET |
| stability_clamp (dB) | stability.clamp_gain_margin_db | at least 6 | 12.33 MET | 16.17 MET | 9.096 MET | 7.919 MET | 16.88 MET |
| startup (us) | startup.time_us | at most 200 | 57.91 MET | 70.54 MET | 36.76 MET | 36.18 MET | 69.71 MET |

## Transient fallbacks

Each cell counts the lines "Transient op started" in the run's run.log, which ngspice prints when it finds no DC operating point and takes one from a transient instead. The gmin and source stepping attempts and the failed steppings are counted in parentheses.

| Bench | tt | ss_cold | ff_hot | ff_hot at 1.08 V | ss_cold at 1.32 V |
|---|---|---|---|---|---|
| impulse | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) |
| range | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) |
| edge | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) |
| stability | 0 (gmin 34, source 0, failed 0) | 0 (gmin 34, source 0, failed 0) | 0 (gmin 34, source 0, failed 0) | 0 (gmin 34, source 0, failed 0) | 0 (gmin 34, source 0, failed 0) |
| startup | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) |
