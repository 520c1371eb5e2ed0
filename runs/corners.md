# Corners and crossings

Made on 2026-12-25 at 03:37 UTC by `make corners (python3 scripts/corners.py)`, view schematic, 25 runs in 11.8 min. Each run is one `signoff sim` of a bench at one corner (tt at 1.2 V and 27 C, ss_cold at 1.08 V and 0 C, ff_hot at 1.32 V and 70 C). The crossings are ff_hot at 1.08 V (fast and hot at low supply) and ss_cold at 1.32 V (slow and cold at high supply). The design has no kit passives, so the crossing of passives against transistors does not apply.

Runs that crashed or gave no value: 0 of 25.

## Figures

Each figure is given with its limit from signoff/surround_row.limits.toml, where the row has one. A stretch row gates nothing.

| Row | Figure | Limit | tt | ss_cold | ff_hot | ff_hot at 1.08 V | ss_cold at 1.32 V |
|---|---|---|---|---|---|---|---|
| lambda_narrow (nodes) | impulse.lambda_narrow | 1.275 to 1.725 | 1.480 MET | 1.506 MET | 1.428 MET | 1.442 MET | 1.482 MET |
| lambda_wide (nodes) | impulse.lambda_wide | 3.2 to 4.8 | 3.880 MET | 3.949 MET | 3.752 MET | 3.789 MET | 3.886 MET |
| flat_narrow (%) | range.flat_narrow_pct | at most 15 | 1.585 MET | 0.5346 MET | 5.216 MET | 5.760 MET | 0.5338 MET |
| flat_wide (%) | range.flat_wide_pct | at most 15 | 1.053 MET | 0.07755 MET | 4.693 MET | 5.263 MET | 0.07883 MET |
| flat_narrow_300n (%) | range.flat_narrow_300n_pct | at most 15 | 1.585 MET (stretch) | 1.459 MET (stretch) | 5.216 MET (stretch) | 5.760 MET (stretch) | 1.301 MET (stretch) |
| flat_wide_300n (%) | range.flat_wide_300n_pct | at most 15 | 1.053 MET (stretch) | 0.4839 MET (stretch) | 4.693 MET (stretch) | 5.263 MET (stretch) | 0.2652 MET (stretch) |
| edge_balance_narrow (% of total input) | edge.sum_error_narrow_pct | at most 3 | 0.3844 MET | 0.5706 MET | 0.6870 MET | 0.3912 MET | 0.5212 MET |
| edge_balance_wide (% of total input) | edge.sum_error_wide_pct | at most 3 | 0.5044 MET | 0.5718 MET | 0.02839 MET | 0.2562 MET | 0.5264 MET |
| stability (degrees) | stability.phase_margin_deg | at least 45 | 47.03 MET | 46.72 MET | 49.94 MET | 49.03 MET | 48.15 MET |
| startup (us) | startup.time_us | at most 200 | 44.20 MET | 95.01 MET | 43.36 MET | 42.04 MET | 45.95 MET |

## Transient fallbacks

Each cell counts the lines "Transient op started" in the run's run.log, which ngspice prints when it finds no DC operating point and takes one from a transient instead. The gmin and source stepping attempts and the failed steppings are counted in parentheses.

| Bench | tt | ss_cold | ff_hot | ff_hot at 1.08 V | ss_cold at 1.32 V |
|---|---|---|---|---|---|
| impulse | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) |
| range | 0 (gmin 20, source 2, failed 4) | 0 (gmin 22, source 4, failed 8) | 0 (gmin 18, source 0, failed 0) | 0 (gmin 19, source 1, failed 2) | 0 (gmin 20, source 2, failed 4) |
| edge | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) |
| stability | 0 (gmin 32, source 4, failed 8) | 0 (gmin 34, source 6, failed 12) | 0 (gmin 32, source 4, failed 8) | 0 (gmin 30, source 2, failed 4) | 0 (gmin 34, source 6, failed 12) |
| startup | 0 (gmin 1, source 0, failed 0) | 1 (gmin 2, source 1, failed 3) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) |
