# Corners and crossings

Made on 2026-12-25 at 13:23 UTC by `make corners (python3 scripts/corners.py)`, view extracted diffusor array (Magic, capacitance only, one device per finger) where a bench holds it, other blocks schematic, 25 runs in 19.2 min. Each run is one `signoff sim` of a bench at one corner (tt at 1.2 V and 27 C, ss_cold at 1.08 V and 0 C, ff_hot at 1.32 V and 70 C). The crossings are ff_hot at 1.08 V (fast and hot at low supply) and ss_cold at 1.32 V (slow and cold at high supply). The design has no kit passives, so the crossing of passives against transistors does not apply.

Runs that crashed or gave no value: 0 of 25.

## Figures

Each figure is given with its limit from signoff/surround_row.limits.toml, where the row has one. A stretch row gates nothing.

| Row | Figure | Limit | tt | ss_cold | ff_hot | ff_hot at 1.08 V | ss_cold at 1.32 V |
|---|---|---|---|---|---|---|---|
| lambda_narrow (nodes) | impulse.lambda_narrow | 1.275 to 1.725 | 1.492 MET | 1.517 MET | 1.442 MET | 1.457 MET | 1.489 MET |
| lambda_wide (nodes) | impulse.lambda_wide | 3.2 to 4.8 | 3.913 MET | 3.979 MET | 3.775 MET | 3.818 MET | 3.905 MET |
| flat_narrow (%) | range.flat_narrow_pct | at most 15 | 0.3851 MET | 0.4130 MET | 3.936 MET | 4.639 MET | 0.2207 MET |
| flat_wide (%) | range.flat_wide_pct | at most 15 | 0.4616 MET | 0.1914 MET | 4.557 MET | 5.013 MET | 0.1685 MET |
| flat_narrow_300n (%) | range.flat_narrow_300n_pct | at most 15 | 0.3851 MET (stretch) | 1.151 MET (stretch) | 4.175 MET (stretch) | 4.639 MET (stretch) | 0.2207 MET (stretch) |
| flat_wide_300n (%) | range.flat_wide_300n_pct | at most 15 | 0.4616 MET (stretch) | 0.3432 MET (stretch) | 4.557 MET (stretch) | 5.013 MET (stretch) | 0.4387 MET (stretch) |
| pin_max_v | range.pin_max_v | none | 0.6986 | 0.8599 | 0.5177 | 0.5208 | 0.8577 |
| edge_balance_narrow (% of total input) | edge.sum_error_narrow_pct | at most 3 | 0.004149 MET | 0.1293 MET | 0.6633 MET | 0.4685 MET | 0.05274 MET |
| edge_balance_wide (% of total input) | edge.sum_error_wide_pct | at most 3 | 0.1550 MET | 0.1630 MET | 0.02698 MET | 0.2149 MET | 0.09101 MET |
| pin_max_v | edge.pin_max_v | none | 0.5053 | 0.6923 | 0.2965 | 0.2926 | 0.6959 |
| stability (degrees) | stability.phase_margin_deg | at least 45 | 52.24 MET | 51.85 MET | 53.61 MET | 53.64 MET | 47.87 MET |
| stability_clamp (dB) | stability.clamp_gain_margin_db | at least 6 | 11.93 MET | 13.95 MET | 10.51 MET | 8.853 MET | 14.72 MET |
| startup (us) | startup.time_us | at most 200 | 59.54 MET | 86.06 MET | 42.34 MET | 43.37 MET | 81.45 MET |

## Transient fallbacks

Each cell counts the lines "Transient op started" in the run's run.log, which ngspice prints when it finds no DC operating point and takes one from a transient instead. The gmin and source stepping attempts and the failed steppings are counted in parentheses.

| Bench | tt | ss_cold | ff_hot | ff_hot at 1.08 V | ss_cold at 1.32 V |
|---|---|---|---|---|---|
| impulse | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) | 0 (gmin 4, source 0, failed 0) |
| range | 0 (gmin 18, source 0, failed 0) | 0 (gmin 18, source 0, failed 0) | 0 (gmin 18, source 0, failed 0) | 0 (gmin 18, source 0, failed 0) | 0 (gmin 18, source 0, failed 0) |
| edge | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) | 0 (gmin 2, source 0, failed 0) |
| stability | 0 (gmin 34, source 0, failed 0) | 0 (gmin 34, source 0, failed 0) | 0 (gmin 34, source 0, failed 0) | 0 (gmin 34, source 0, failed 0) | 0 (gmin 34, source 0, failed 0) |
| startup | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) | 0 (gmin 1, source 0, failed 0) |
