# Corners and crossings

Made on 2026-12-25 at 06:07 UTC by `python3 scripts/corners.py --jobs 5`, view extracted diffusor array (Magic, capacitance only, one device per finger) where a bench holds it, other blocks schematic, 25 runs in 13.2 min. Each run is one `signoff sim` of a bench at one corner (tt at 1.2 V and 27 C, ss_cold at 1.08 V and 0 C, ff_hot at 1.32 V and 70 C). The crossings are ff_hot at 1.08 V (fast and hot at low supply) and ss_cold at 1.32 V (slow and cold at high supply). The design has no kit passives, so the crossing of passives against transistors does not apply.

Runs that crashed or gave no value: 0 of 25.

## Figures

Each figure is given with its limit from signoff/surround_row.limits.toml, where the row has one. A stretch row gates nothing.

| Row | Figure | Limit | tt | ss_cold | ff_hot | ff_hot at 1.08 V | ss_cold at 1.32 V |
|---|---|---|---|---|---|---|---|
| lambda_narrow (nodes) | impulse.lambda_narrow | 1.275 to 1.725 | 1.489 MET | 1.513 MET | 1.461 MET | 1.476 MET | 1.486 MET |
| lambda_wide (nodes) | impulse.lambda_wide | 3.2 to 4.8 | 3.906 MET | 3.967 MET | 3.833 MET | 3.875 MET | 3.895 MET |
| flat_narrow (%) | range.flat_narrow_pct | at most 15 | 0.09875 MET | 0.03745 MET | 1.270 MET | 1.378 MET | 0.1098 MET |
| flat_wide (%) | range.flat_wide_pct | at most 15 | 0.2165 MET | 0.1889 MET | 0.8849 MET | 0.9521 MET | 0.1120 MET |
| flat_narrow_300n (%) | range.flat_narrow_300n_pct | at most 15 | 0.6179 MET (stretch) | 0.5573 MET (stretch) | 1.317 MET (stretch) | 1.378 MET (stretch) | 0.2765 MET (stretch) |
| flat_wide_300n (%) | range.flat_wide_300n_pct | at most 15 | 1.085 MET (stretch) | 0.9390 MET (stretch) | 0.8849 MET (stretch) | 0.9521 MET (stretch) | 0.6527 MET (stretch) |
| pin_max_v | range.pin_max_v | none | 0.7669 | 0.9165 | 0.6000 | 0.6021 | 0.9155 |
| edge_balance_narrow (% of total input) | edge.sum_error_narrow_pct | at most 3 | 0.08539 MET | 0.02658 MET | 1.196 MET | 0.8722 MET | 0.03671 MET |
| edge_balance_wide (% of total input) | edge.sum_error_wide_pct | at most 3 | 0.06973 MET | 0.06833 MET | 0.5024 MET | 0.1836 MET | 0.007025 MET |
| pin_max_v | edge.pin_max_v | none | 0.5650 | 0.7404 | 0.3676 | 0.3635 | 0.7451 |
| stability (degrees) | stability.phase_margin_deg | at least 45 | 49.66 MET | 49.17 MET | 50.86 MET | 50.10 MET | 50.58 MET |
| startup (us) | startup.time_us | at most 200 | 74.44 MET | 92.04 MET | 51.39 MET | 52.16 MET | 90.15 MET |

## Transient fallbacks

Each cell counts the lines "Transient op started" in the run's run.log, which ngspice prints when it finds no DC operating point and takes one from a transient instead. The gmin and source stepping attempts and the failed steppings are counted in parentheses.

| Bench | tt | ss_cold | ff_hot | ff_hot at 1.08 V | ss_cold at 1.32 V |
|---|---|---|---|---|---|
| impulse | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) |
| range | 0 (gmin 18, source 0, failed 0) | 0 (gmin 18, source 0, failed 0) | 0 (gmin 18, source 0, failed 0) | 0 (gmin 18, source 0, failed 0) | 0 (gmin 18, source 0, failed 0) |
| edge | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) |
| stability | 0 (gmin 28, source 0, failed 0) | 0 (gmin 28, source 0, failed 0) | 0 (gmin 28, source 0, failed 0) | 0 (gmin 28, source 0, failed 0) | 0 (gmin 28, source 0, failed 0) |
| startup | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) |
