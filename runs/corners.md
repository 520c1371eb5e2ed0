# Corners and crossings

Made on 2026-12-25 at 19:54 UTC by `make corners (python3 scripts/corners.py)`, view extracted diffusor array (Magic, capacitance only, one device per finger) where a bench holds it, other blocks schematic, 25 runs in 22.3 min. Each run is one `signoff sim` of a bench at one corner (tt at 1.2 V and 27 C, ss_cold at 1.08 V and 0 C, ff_hot at 1.32 V and 70 C). The crossings are ff_hot at 1.08 V (fast and hot at low supply) and ss_cold at 1.32 V (slow and cold at high supply). The design has no kit passives, so the crossing of passives against transistors does not apply.

Runs that crashed or gave no value: 0 of 25.

## Figures

Each figure is given with its limit from signoff/surround_row.limits.toml, where the row has one. A stretch row gates nothing.

| Row | Figure | Limit | tt | ss_cold | ff_hot | ff_hot at 1.08 V | ss_cold at 1.32 V |
|---|---|---|---|---|---|---|---|
| lambda_narrow (nodes) | impulse.lambda_narrow | 1.275 to 1.725 | 1.492 MET | 1.518 MET | 1.447 MET | 1.463 MET | 1.490 MET |
| lambda_wide (nodes) | impulse.lambda_wide | 3.2 to 4.8 | 3.911 MET | 3.980 MET | 3.791 MET | 3.833 MET | 3.904 MET |
| flat_narrow (%) | range.flat_narrow_pct | at most 15 | 0.4144 MET | 0.5868 MET | 3.521 MET | 3.971 MET | 0.3423 MET |
| flat_wide (%) | range.flat_wide_pct | at most 15 | 0.4909 MET | 0.1635 MET | 3.884 MET | 4.304 MET | 0.2584 MET |
| flat_narrow_300n (%) | range.flat_narrow_300n_pct | at most 15 | 0.6330 MET (stretch) | 1.854 MET (stretch) | 3.521 MET (stretch) | 3.971 MET (stretch) | 0.6295 MET (stretch) |
| flat_wide_300n (%) | range.flat_wide_300n_pct | at most 15 | 0.4909 MET (stretch) | 0.4275 MET (stretch) | 3.884 MET (stretch) | 4.304 MET (stretch) | 0.2584 MET (stretch) |
| pin_max_v | range.pin_max_v | none | 0.7024 | 0.8671 | 0.5176 | 0.5208 | 0.8633 |
| edge_balance_narrow (% of total input) | edge.sum_error_narrow_pct | at most 3 | 0.02036 MET | 0.1249 MET | 0.7179 MET | 0.5306 MET | 0.04952 MET |
| edge_balance_wide (% of total input) | edge.sum_error_wide_pct | at most 3 | 0.1305 MET | 0.1584 MET | 0.02524 MET | 0.1559 MET | 0.08673 MET |
| pin_max_v | edge.pin_max_v | none | 0.5113 | 0.6985 | 0.3039 | 0.3001 | 0.7020 |
| stability (degrees) | stability.phase_margin_deg | at least 45 | 62.55 MET | 63.15 MET | 62.24 MET | 62.69 MET | 62.67 MET |
| stability_clamp (dB) | stability.clamp_gain_margin_db | at least 6 | 12.63 MET | 16.54 MET | 9.192 MET | 8.239 MET | 16.91 MET |
| startup (us) | startup.time_us | at most 200 | 52.00 MET | 66.31 MET | 41.90 MET | 41.65 MET | 63.20 MET |

## Transient fallbacks

Each cell counts the lines "Transient op started" in the run's run.log, which ngspice prints when it finds no DC operating point and takes one from a transient instead. The gmin and source stepping attempts and the failed steppings are counted in parentheses.

| Bench | tt | ss_cold | ff_hot | ff_hot at 1.08 V | ss_cold at 1.32 V |
|---|---|---|---|---|---|
| impulse | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) |
| range | 0 (gmin 18, source 0, failed 0) | 0 (gmin 18, source 0, failed 0) | 0 (gmin 18, source 0, failed 0) | 0 (gmin 18, source 0, failed 0) | 0 (gmin 18, source 0, failed 0) |
| edge | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) |
| stability | 0 (gmin 34, source 0, failed 0) | 0 (gmin 34, source 0, failed 0) | 0 (gmin 34, source 0, failed 0) | 0 (gmin 34, source 0, failed 0) | 0 (gmin 34, source 0, failed 0) |
| startup | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) |
