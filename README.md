# JiaSurroundRow

JiaSurroundRow is current-mode smoothing and centre-surround IP for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 70 C). It takes one row of 16 photocurrents into a diffusor network and returns, for each pixel, the input minus its local average as a bidirectional current into a load held at 0.6 V. The space constant is set by the ratio of two bias currents, IBR over IBG, through a translinear bias pair, so it does not depend on temperature or threshold voltage. The RANGE pin selects a narrow (1.5 nodes) or a wide (4 nodes) space constant.

This is a first schematic. Every block is sg13_lv transistors, nothing is drawn yet, and every figure below comes from the schematic.

## Block diagram

```
 VDD            VDD                          VDD
  |              |                            |
 photodiode    [output_mirror n]  diode-connected PMOS on Dn, cascoded copy to OUTn
  |              | Dn                         |
 IPHn           vertical (gate VG)          OUTn ---> load at 0.6 V
  |              |                            |
 [input_mirror n]  active NMOS diode, cascoded copy b sinks Nn, copy c sinks OUTn
                ---Nn--- lateral (VR, VRW) ---Nn+1 ...          [diffusor_array]

 IBG, IBR, RANGE, EN --> [bias_gen] --> VG, VR, VRW, VCN, VCP, VSN, VFN
```

The vertical device of node n carries Iv,n, and the lateral current from node n to n+1 is alpha (Iv,n - Iv,n+1). A decay ratio r per node solves r + 1/r = 2 + 1/alpha, and the space constant is -1/ln r. Alpha is the lateral-to-vertical width ratio (9 or 64 unit fingers over 4) times IBR/IBG.

| Block | File | Contents |
|---|---|---|
| input_mirror | circuits/input_mirror.spice | active NMOS diode (follower on the gate line, diode sink of three times the input plus a 150 nA floor), cascoded copy b to Nn, cascoded copy c to OUTn |
| diffusor_array | circuits/diffusor_array.spice | 16 verticals (5 unit fingers under a 20-finger cascode), 15 laterals in a narrow group on VR and a wide group on VRW, dummy end devices (typed out by scripts/make_netlists.py) |
| output_mirror | circuits/output_mirror.spice | diode-connected PMOS on Dn, cascoded PMOS copy to OUTn |
| bias_gen | circuits/bias_gen.spice | bias pair on level VS, VSN level, cascode biases, follower floors, RANGE and EN switching |
| surround_row | circuits/surround_row.spice | the 16 pixels, the array, bias_gen and estimated wire loads (typed out by scripts/make_netlists.py) |

## Pins

| Pin | Range | Function |
|---|---|---|
| VDD, VSS | 1.08 to 1.32 V | supply, substrate at VSS |
| IPH1 to IPH16 | 0 to 300 nA | photocurrent sourced into the pin |
| OUT1 to OUT16 | about -100 to +100 nA | IPHn - Iv,n, positive when the pin sinks current from the 0.6 V load |
| IBG, IBR | 0.5 uA each | bias currents sourced into the pins |
| RANGE | VSS or VDD | 0 narrow, 1 wide |
| EN | VSS or VDD | 1 runs, 0 powers down |

## Results

All figures are from the schematic (every block as transistors, estimated wire loads). They were made by `signoff run signoff/surround_row.toml` on 2026-12-25 at 01:24 UTC, and the sign-off run of `make check` on a clean clone at 01:40 UTC gave the same figures. Both runs cover the benches in benches/ at the corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C). The mismatch rows use 10 fixed-seed samples at tt, and the worst sample is given.

| Row | Limit | tt, schematic | ss_cold, schematic | ff_hot, schematic |
|---|---|---|---|---|
| lambda_narrow (nodes) | 1.275 to 1.725 | 1.480 | 1.506 | 1.428 |
| lambda_wide (nodes) | 3.2 to 4.8 | 3.880 | 3.949 | 3.752 |
| flat_narrow, 1 to 100 nA (%) | 15 | 1.58 | 0.53 | 5.22 |
| flat_wide, 1 to 100 nA (%) | 15 | 1.05 | 0.08 | 4.68 |
| flat_narrow_300n, stretch (%) | 15 | 1.58 | 1.46 | 5.22 |
| flat_wide_300n, stretch (%) | 15 | 1.05 | 0.48 | 4.68 |
| superposition_narrow (% of peak) | 3 | 0.061 | | |
| superposition_wide (% of peak) | 3 | 0.021 | | |
| fpn_narrow, worst of 10 (% of input) | 6 | 4.20 | | |
| fpn_wide, worst of 10 (% of input) | 6 | 4.92 | | |
| settling (us) | 20 | | 11.99 | |
| supply_current (uA) | 18 | 16.14 | | |
| ratio_tracking (%) | 15 | 3.49 | | |
| edge_balance_narrow (% of total input) | 3 | 0.38 | 0.57 | 0.69 |
| edge_balance_wide (% of total input) | 3 | 0.50 | 0.57 | 0.03 |
| stability (degrees, at least) | 45 | 47.0 | 46.7 | 49.9 |
| startup (us) | 200 | 44.2 | 43.9 | 43.4 |

The two model rows (model_narrow, model_wide) are not measured, because the Python model is not built yet. They are listed in signoff/pending, so the run ends in SIGNOFF OPEN, which is not a sign-off. No row of the table comes from an extracted layout yet.

The profile of a 10 nA impulse on node 1 at tt, fitted with the finite 16-node ladder, from the schematic (runs 20261225-013430-narrow-impulse-n1-tt and 20261225-013440-wide-impulse-n1-tt, made by `make bench` and `make fit RUN=last`; the run is named in each title):

![narrow impulse](doc/impulse_narrow_tt.png) ![wide impulse](doc/impulse_wide_tt.png)

Rows not yet met, and every part of the specification not yet built, are listed in signoff/pending, which CI prints.

## Using it

You need ngspice with the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off command, which is a required tool. Two commands cover daily work:

```
make bench RANGE=wide INPUT=impulse NODE=1 CORNER=ss_cold
make check
```

`make bench` runs one operating point or step of the whole row through `signoff sim` into its own folder under runs/. RANGE is narrow or wide, INPUT is impulse, edge, uniform or step, NODE is 1 to 16 and CORNER is tt, ss_cold or ff_hot (defaults narrow, impulse, 1, tt). `make fit RUN=last` fits the newest impulse run, prints lambda and alpha, and writes a PNG of the profile beside it.

`make check` is the CI (.ci/run). It installs the Python packages, checks that the top-level netlist matches its generator, runs the tests with `make test` (pytest on the fit, the ladder and the raw-file reader), then runs `signoff run signoff/surround_row.toml` whole and prints signoff/pending. Only a last line of SIGNOFF PASS from `signoff run` means signed off. OPEN means that every failure is listed as pending, and FAIL means that something failed that is not.

Other targets: `make leakage` rewrites runs/leakage.csv (VGS = 0 drain current of the mirror candidates at ff_hot), `make netlists` types out circuits/surround_row.spice, `make signoff` runs the sign-off alone.

## Documents

- doc/design_review.rst: the design review of the plan, with the fix and the covering run for each case.
- doc/design_notes.md: each design failure met while building the schematic, with its cause and fix.
