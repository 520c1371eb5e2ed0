# JiaSurroundRow

JiaSurroundRow is current-mode smoothing and centre-surround IP for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 70 C). It takes one row of 16 photocurrents into a diffusor network and returns, for each pixel, the input minus its local average as a bidirectional current into a load held at 0.6 V. The space constant is set by the ratio of two bias currents, IBR over IBG, through a translinear bias pair, so it does not depend on temperature or threshold voltage. The RANGE pin selects a narrow (1.5 nodes) or a wide (4 nodes) space constant. Two more pins select what the outputs carry: SMOOTH gives the smoothed current, the local average itself, and RAW gives a copy of the photocurrent for calibration.

Every block is sg13_lv transistors. The diffusor array and the pixel's input and output mirrors are drawn, pass the kit's DRC and LVS, and are simulated from their extraction in every whole-row bench. The bias generator is a schematic.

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

 IBG, IBR, RANGE, EN, SMOOTH, RAW --> [bias_gen] --> VG, VR, VRW, VCN, VCP, VSN, VFN, VPB, ENB, PREB,
                                                     VCNC, CSTR (copy c), VCPO, PSTRB (PMOS copy)
                          (VCP also sets each pixel's current limit)
```

The vertical device of node n carries Iv,n, and the lateral current from node n to n+1 is alpha (Iv,n - Iv,n+1). A decay ratio r per node solves r + 1/r = 2 + 1/alpha, and the space constant is -1/ln r. Alpha is the lateral-to-vertical width ratio (9 or 64 unit fingers over 4) times IBR/IBG.

| Block | File | Contents |
|---|---|---|
| input_mirror | circuits/input_mirror.spice | active NMOS diode (follower on the gate line, diode sink of 3.2 times the input plus a 150 nA floor), cascoded copy b to Nn, cascoded copy c to OUTn, a dark-level source (1.14, 1.80 and 3.26 nA at ss_cold, tt and ff_hot, model bench of the row's sign-off run of 04:55 UTC, extracted pixel), a steering cascode that takes copy c to VDD in SMOOTH, a power-down sink on the pin, a precharge of the pin while PREB is low after EN rises, and a current limit on the follower with a clamp from the pin to VSS that takes the photocurrent above the clip (386 nA at ss_cold to 566 nA at ff_hot, overload bench of the row's sign-off run of 04:55 UTC, extracted pixel); drawn by layout/draw_input_mirror.py |
| diffusor_array | circuits/diffusor_array.spice | 16 verticals (5 unit fingers under a 20-finger cascode), 15 laterals in a narrow group on VR and a wide group on VRW (typed out by scripts/make_netlists.py, with a CDL copy for the kit's LVS); drawn by layout/draw_array.py |
| output_mirror | circuits/output_mirror.spice | diode-connected PMOS on Dn (3.2 um by 12.5 um), cascoded PMOS copy to OUTn, a steering device that takes the copy to VSS in RAW; drawn by layout/draw_output_mirror.py |
| bias_gen | circuits/bias_gen.spice | bias pair on level VS, VSN level with a sink for a flooded row, PMOS reference line VPB, cascode biases, follower floors, RANGE and EN switching, the start-up window PREB, the mode decode with a replica for each mode line, and the range boost that charges VRW from an amplifier before the range switch closes |
| surround_row | circuits/surround_row.spice | the 16 pixels, the array, bias_gen and estimated wire loads of the routes that no drawn cell holds: 20 fF on each pin to its photodiode and on each output, and 500 fF on each bias line (typed out by scripts/make_netlists.py) |

## Pins

| Pin | Range | Function |
|---|---|---|
| VDD, VSS | 1.08 to 1.32 V | supply, substrate at VSS |
| IPH1 to IPH16 | 0 to 300 nA, up to 10 uA on any number of pixels | photocurrent sourced into the pin; above the clip (386 to 566 nA over the corners) the pixel clips and its clamp sinks the rest to VSS |
| OUT1 to OUT16 | -74.4 to +233 nA over the range bench (node 1 impulses up to 300 nA, every corner, row's sign-off run of 04:55 UTC, extracted pixel and array) | IPHn - Iv,n, positive when the pin sinks current from the 0.6 V load; in SMOOTH -Iv,n, in RAW IPHn plus the dark level |
| IBG, IBR | 0.5 uA each | bias currents sourced into the pins |
| RANGE | VSS or VDD | 0 narrow, 1 wide; with the pin-change input (the edge, pixels 1 to 4 dark, pixel 12 at 300 nA) a change settles in 17.4 us at ss_cold (pin change bench of the row's sign-off run of 04:55 UTC, extracted pixel and array). A plain edge settles more slowly after a change to wide. |
| SMOOTH | VSS or VDD | 1 makes each output source the smoothed current Iv,n |
| RAW | VSS or VDD | 1 makes each output sink its photocurrent copy; with SMOOTH also 1, neither copy is on the output and the pins carry only leakage |
| EN | VSS or VDD | 1 runs, 0 powers down and sinks each photocurrent to VSS; after EN rises every pin is precharged while the start-up window (PREB) is low |

## Layout

The drawn core is the diffusor array and one pixel pair, the input and output mirrors that sit beside each 116 um tile of the array. Each cell is drawn by its own short script in layout/ with the kit's PCells, one call at a time, and every port is labelled on metal in the cell. layout/kit_layout.py holds the kit's layer table and the steps the scripts share.

The array is 2094.5 um by 27.3 um (57,180 um2). Each node has one 116 um tile of nine rows of multi-finger devices: the narrow lateral (9 fingers), the wide lateral (5 rows of 11), the vertical's lower device (5) and its upper device (2 rows of 10). Every finger is the 1 um by 10 um unit of the schematic, and the fingers of each group share their diffusions. A dummy tile with every terminal on VSS closes each end, and the last node's lateral places hold dummies. Gate buses run on Metal3, node and drain straps on Metal2, and the substrate ties are plain Activ, pSD and contacts in a row above and below the devices. The left end of the array:

![diffusor array layout, left end](doc/diffusor_array_layout.png)

The input mirror is 48.6 um by 81.0 um (3,935 um2). The 48 segments of stacks a, b and c (each 24 um by 0.13 um in four fingers, 16 to a stack) lie in eight rows in the order A B C C B A, with a dummy segment at both ends of every row and a tie column beside it, and each stack runs up the rows on Metal2 and Metal3, so its 16 segments share one centroid. The follower sink is a ninth row of five segments between dummies, and the gate line G runs on Metal1 along each row. The cascodes sit below the stacks, the follower and the floor sink beside them, and the clamp, the current limit, the precharge device and the dark-level pair share one n-well with its tie. The bias lines run along the bottom on Metal2. The output mirror is 80.2 um by 9.2 um (738 um2). Its pair lies in one row in the order dummy, XP, XPC, XPC, XP, dummy, each device in two 1.6 um fingers, in one n-well with its tie 3 um below the pair, and Dn has no metal: poly bridges join the four gates, and each diode's drain strip runs up onto its bridge. XPCC and XPS sit above the copy's drain. Note that the kit's mismatch is an independent draw per device, so the common centroid and the interdigitated pair show in silicon and not in simulation. The pixel pair, output mirror above:

![pixel pair layout](doc/pixel_layout.png)

The pins of the pixel cells sit where their wires are, not yet on the cell edges. They will be placed when the whole row is assembled.

`make layout` draws build/gds/diffusor_array.gds, input_mirror.gds and output_mirror.gds and runs the kit's own KLayout LVS on each against its CDL copy in circuits/. `make rules` measures rule LU.b and the wide-metal spacing rules with layout/kit_rules.py, and finds no violation (every N+ area lies within 20 um of a tie; the output mirror has no N+ area outside its n-well, so LU.b does not apply there). Note that the kit's KLayout deck does not flag a gap between two lines that are both wide (it measures with shielding), which layout/kit_rules.py does. `make extract` writes Magic's netlist of each cell (one device per finger) to build/extracted/ and its merged form (one device per schematic device, with Magic's capacitors and junctions) to build/merged/, which the row's sign-off simulates.

## Results

The sign-off runs of 2026-12-26 made every figure below and the output range of the pin table: `signoff run signoff/surround_row.toml` (started 04:55 UTC), `signoff run signoff/diffusor_array.toml` (04:54 UTC), `signoff run signoff/output_mirror.toml` and `signoff run signoff/input_mirror.toml` (both 05:19 UTC). doc/datasheet.md gives the same figures with the view and run of each, and the plots; it is written from a rerun of the four configurations (started 14:24 and 14:25 UTC) that gave every figure of these runs again. In the row's runs the diffusor array and both pixel cells are simulated from their merged extraction (Magic, capacitance only, one device per schematic device with the junctions Magic measured), and bias_gen is a schematic with estimated wire loads on its lines. signoff labels such rows "met on the schematic", because not every block is extracted. The cells' own runs simulate Magic's netlist, one device per finger. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C). The mismatch rows use 10 fixed-seed samples at tt, and the worst sample is given. The limits of the pixel cells' rows are each corner's schematic figure plus the wire load that the extraction replaces.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lambda_narrow (nodes) | 1.275 to 1.725 | 1.49 | 1.52 | 1.46 |
| lambda_wide (nodes) | 3.2 to 4.8 | 3.91 | 3.98 | 3.78 |
| flat_narrow, 1 to 100 nA (%) | 15 | 0.356 | 0.580 | 1.34 |
| flat_wide, 1 to 100 nA (%) | 15 | 0.0988 | 0.184 | 1.15 |
| flat_narrow_300n, stretch (%) | 15 | 0.541 | 1.71 | 1.97 |
| flat_wide_300n, stretch (%) | 15 | 0.0988 | 0.405 | 1.60 |
| superposition_narrow (% of peak) | 3 | 0.0108 |  |  |
| superposition_wide (% of peak) | 3 | 0.00441 |  |  |
| fpn_narrow, worst of 10 (% of input) | 6 | 4.59 |  |  |
| fpn_wide, worst of 10 (% of input) | 6 | 5.14 |  |  |
| settling (us) | 20 |  | 12.6 |  |
| supply_current (uA) | 18 | 17.4 |  |  |
| ratio_tracking (%) | 15 | 2.67 |  |  |
| edge_balance_narrow (% of total input) | 3 | 0.103 | 0.247 | 0.469 |
| edge_balance_wide (% of total input) | 3 | 0.213 | 0.268 | 0.0563 |
| stability (degrees, at least) | 45 | 62.9 | 63.4 | 62.3 |
| startup (us) | 200 | 57.9 | 70.5 | 36.8 |
| startup_dark, half the row dark (us) | 200 | 61.1 | 68.4 | 39.3 |
| uniform_1n (% of input) | 3 | 0.236 | 0.185 | 1.23 |
| uniform_10n (% of input) | 3 | 0.242 | 0.326 | 0.171 |
| uniform_100n (% of input) | 3 | 0.893 | 0.995 | 1.08 |
| uniform_300n, stretch (% of input) | 3 | 2.01 | 2.07 | 2.90 |
| model_narrow, model against transistors (%) | 5 | 0.00847 | 0.211 | 0.0667 |
| model_wide, model against transistors (%) | 5 | 0.244 | 0.0294 | 1.57 |
| model_fpn_narrow, mean of 10 (% of the row's spread) | -15 to 15 | 6.86 |  |  |
| model_fpn_wide, mean of 10 (% of the row's spread) | -15 to 15 | 5.11 |  |  |
| overload_pin, pixel 8 at 1, 3 and 10 uA (% of VDD) | 100 | 75.2 | 95.5 | 57.3 |
| overload_vsn, pixel 8 at 10 uA (mV) | 20 | 1.56 | 1.13 | 2.07 |
| overload_containment, 10 uA against 3 uA (%) | 10 | 0.00827 | 0.0102 | 0.00821 |
| overload_recovery (us) | 100 |  | 12.0 |  |
| stability_clamp, gain margin at 1, 3 and 10 uA (dB, at least) | 6 | 12.3 | 16.2 | 9.10 |
| clamp_leakage_300n (pA) | 300 | 0.00789 | 0.881 | < 0.001 |
| clamp_leakage_1n (pA) | 10 | < 0.001 | < 0.001 | < 0.001 |
| region_vsn, 4 or 8 pixels or every pixel at 10 uA (mV) | 20 | 7.08 | 5.53 | 9.11 |
| region_pin, every region and flooded point (% of VDD) | 100 | 75.6 | 95.9 | 57.8 |
| region_containment, 10 uA against 3 uA (%) | 10 | 0.00838 | 0.0110 | 0.00817 |
| flood_uniform, every pixel at 1.5, 3 and 10 uA (% of the clip current) | 10 | 3.49 | 2.96 | 5.87 |
| smooth_lambda_narrow (nodes) | 1.275 to 1.725 | 1.49 | 1.52 | 1.48 |
| smooth_lambda_wide (nodes) | 3.2 to 4.8 | 3.91 | 3.98 | 3.81 |
| smooth_gain_1n (% of input) | 3 | 0.157 | 0.192 | 1.99 |
| smooth_gain_10n (% of input) | 3 | 0.223 | 0.405 | 1.19 |
| smooth_gain_100n (% of input) | 3 | 0.982 | 1.20 | 0.986 |
| raw_gain_1n (% of input) | 3 | 0.0366 | 0.0687 | 1.69 |
| raw_gain_10n (% of input) | 3 | 0.00691 | 0.0853 | 0.874 |
| raw_gain_100n (% of input) | 3 | 0.0904 | 0.201 | 0.108 |
| off_copy_leakage (pA) | 50 | 0.819 | 0.113 | 10.4 |
| both_high_output, SMOOTH and RAW high (pA) | 50 | 0.0146 | 0.0188 | 3.00 |
| mode_settling, SMOOTH or RAW change (us) | 20 |  | 7.00 |  |
| range_settling, RANGE change (us) | 20 |  | 17.4 |  |
| pin_change_clamp, through the pin changes (nA) | 0.3 |  | 0.00346 |  |
| node_cap, drawn array alone (fF) | 250 | 218 | 221 | 215 |
| gate_cap, input mirror's gate line as Magic extracts it (fF) | schematic + 40 | 570 | 581 | 559 |
| gate_cap_net, the same less the channel area Magic counts twice (fF) | schematic + 40 | 556 | 567 | 544 |
| d_cap, output mirror's Dn as Magic extracts it (fF) | schematic + 5 | 193 | 188 | 202 |
| d_cap_net, the same less the channel area Magic counts twice (fF) | schematic + 5 | 186 | 182 | 195 |

The row's run and the array's run end in SIGNOFF PASS: the row meets all 47 of its rows and catches all 6 of its planted faults, and the array's DRC (the kit's KLayout deck) finds nothing, its LVS matches and its planted fault (a missing lateral contact) is caught. The pixel cells' runs pass DRC and LVS and end in SIGNOFF OPEN. The kit's Magic rules count every gate's channel area again as poly over the well or substrate (87.433 aF/um2), on top of the gate capacitance that the transistor model carries, so the rows that read a node as Magic extracts it carry that term: d_cap misses at every corner by about 6 fF and gate_cap at ss_cold by 1 fF. These rows stand in signoff/pending with a 'tool:' reason, and the net rows, which take the term off, are met. The output mirror's planted fault (its n-well tie left out) is caught by LVS. Of the row's planted faults, range_inverted (RANGE decoded inverted) is caught by lambda_narrow, the bias pair's IBR diode at 65 fingers by model_wide and model_narrow, vsn_sink_former (the VSN sink back at its former 2 um by 2 um) by region_vsn, smooth_inverted (SMOOTH decoded inverted) by smooth_gain_10n, and limit_left_out (the follower's drain on VDD, so the current limit and the clamp never act) by overload_vsn. Because the input mirror is drawn, limit_left_out changes its draw script with its schematic, and the fault run rebuilds the extraction. The uniform, model_fpn, overload, region, flood, stability_clamp, clamp_leakage, startup_dark and mode rows (smooth_lambda, smooth_gain, raw_gain, off_copy_leakage, both_high_output, mode_settling, range_settling, pin_change_clamp) and the cells' node rows are the project's own. With all 16 inputs equal every output must stay within 3% of the input, and the model's fixed pattern must stay within 15% of the row's. With one pixel overdriven to 10 uA over a 10 nA row its pin must stay below VDD, VSN within 20 mV and every other output within 10% of its value at 3 uA, while the clamp may take at most 0.3 nA at 300 nA and 10 pA at 1 nA. With pixels 7 to 10 or 5 to 12 at 3 and 10 uA, or every pixel at 1.5, 3 and 10 uA, every pin must stay below VDD, VSN within 20 mV, the outputs outside a region within 10% (or 1 nA) of their values at 3 uA, and a flooded row must read as a uniform field, every output within 10% of the clip current. With pixels 1 to 8 dark and 9 to 16 at 10 nA every output must settle within 80 pA by 200 us after EN rises. In SMOOTH and RAW the smoothed space constant must stay within the lambda rows' limits and each output, less the all-dark row, within 3% of the input at 1, 10 and 100 nA, while the copy steered off an output may carry at most 50 pA into it. After any change of RANGE, SMOOTH or RAW at ss_cold, with the edge input, pixels 1 to 4 dark and pixel 12 at 300 nA, every output must settle within 1% of the edge height by 20 us, and no clamp may carry more than 0.3 nA. The supply_current row counts the testbench's whole VDD source, photocurrents and bias currents included, in the centre-surround mode (SMOOTH and RAW low). In that mode the row's own VDD pin draws 14.8 uA enabled and 0.018 uA with EN low (tt, supply bench of the row's run, extracted array and pixel). With SMOOTH high, copy c is drawn from VDD instead of from the loads, which adds about the summed photocurrent (1.6 uA at 100 nA an input) to both enabled figures. The testbench source then comes to about 19.0 uA (an estimate: the row's 17.4 uA above, extracted pixel and array, plus the summed photocurrent), above the 18 uA of the supply_current row, which is judged in the centre-surround mode.

The records under runs/ were rerun on the extracted pixel and array, with bias_gen as a schematic (2026-12-26). runs/corners.md (`make corners`, 05:18 UTC) repeats the space constant, range, edge, stability and start-up benches at each corner and at the two crossings (ff_hot at 1.08 V, ss_cold at 1.32 V), with the highest photodiode pin voltage and the count of transient fallbacks of each run; all 25 runs gave their figures, and every row is met. runs/mismatch.txt holds the fixed pattern over 20 samples (mean 3.75% narrow and 3.95% wide, worst 5.24% and 5.20%, made at 05:16 UTC by `make mismatch SEEDS=20`), against a mean of 3.56% and 3.81% and a worst of 4.43% and 4.65% on the schematic pixel with the array one device per finger (2026-12-25, 19:48 UTC). runs/dark_pixel.txt (`make dark`, 05:27 UTC) gives the settling of one pixel that steps from dark, 24.8 us to 1 nA and 16.2 us to 10 nA at ss_cold. runs/leakage.csv (`make leakage`) gives the leakage of the mirror devices at VGS = 0 at ff_hot.

The profile of a 10 nA impulse on node 1 at tt, fitted with the finite 16-node ladder, from the first schematic (runs 20261225-013430-narrow-impulse-n1-tt and 20261225-013440-wide-impulse-n1-tt, made by `make bench` and `make fit RUN=last`; the run is named in each title):

![narrow impulse](doc/impulse_narrow_tt.png) ![wide impulse](doc/impulse_wide_tt.png)

Rows not yet met, and every part of the specification not yet built, are listed in signoff/pending, which CI prints.

## Model

surround/model.py is the row in equations. Pixel n sinks b (In + Idark) from its diffusor node and c (In + Idark) from its output pin. The array solves the tridiagonal system (diag(v) + alpha L) u = b (I + Idark), each vertical carries Iv,n = v,n u,n, and the output pin sinks OUTn = c (In + Idark) - p Iv,n. Each segment's alpha is its width ratio times IBR/IBG, so the model follows the bias ratio that you set and not the transistors' own.

The model has the row's three output modes. With SMOOTH and RAW low the pin carries the centre-surround output above, plus each pixel's dark output offset Dn. With RAW high it sinks c (In + Idark) alone, and with SMOOTH high it sources the smoothed current, OUTn = -p Iv,n. With both pins high the row carries neither copy on its outputs, which the model does not cover, so it refuses that choice. The dark output offset is the transistors' output with every input at zero less the model's own, and it is added in the centre-surround mode only, because the model knows the transistors' dark row in that mode alone. Note that the transistors' offset shrinks as the input rises, most in the wide range, while the model holds it at every input.

Its parameters come from block runs at the same corner, made by the model bench of the sign-off. The array alone with VR = VG gives each segment's width ratio (2.14 to 2.15 narrow and 15.25 to 15.28 wide at tt, merged extraction of the array, in the sign-off run of 04:55 UTC, against 9/4 and 64/4 drawn). One pixel's input and output mirrors give the gains b, c and p and the dark-level current, the zero-input points of the bench's own impulse run give the dark output offset, and a .noise run of the whole row at a uniform 10 nA gives each output's current noise density. The same bench fits the transistors' 10 nA end-node impulse, and the model_narrow and model_wide rows hold the model's space constant within 5% of it. The model_fpn bench runs only in the 10 mismatch samples at tt. In each sample it measures the sigmas of the pixel gains, the verticals and the segments on 32 copies of each pixel block and two arrays, and compares the model's fixed pattern at a uniform 10 nA with the row's. Noise figures of the model are estimates from .noise.

## Using it

You need ngspice and KLayout with the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 or newer with its venv module, and `signoff`, the project's sign-off command, which is a required tool. The daily commands are:

```
make layout
make bench RANGE=wide INPUT=impulse NODE=1 CORNER=ss_cold VIEW=extracted
make fit RUN=last
make corners; make mismatch SEEDS=20
make model RANGE=narrow INPUT=edge NOISE=1
make datasheet
make check
```

On a fresh machine `make bench` and `make test` do their own set-up. Like every target that runs Python, they first make a virtual environment in build/venv with the python3 on your PATH (once, then reused) and install the packages the project imports into it (numpy, scipy, matplotlib, pytest, klayout), as CI does, so a distribution Python that refuses pip installs will do. Every Python step runs from that environment, and make puts build/venv/bin first on PATH for the bench scripts that signoff calls. To run a script or `signoff` by hand, put build/venv/bin first on your own PATH. The targets stop with a message when ngspice, signoff, klayout or $PDK_ROOT is missing, and they run with an empty or unset HOME.

`make layout` draws the three cells and runs the kit's LVS on each, `make rules` measures the kit rules on them, and `make extract` writes their extracted and merged netlists, which the row's sign-off needs.

`make bench` runs one operating point or step of the whole row through `signoff sim` into its own folder under runs/. RANGE is narrow or wide, INPUT is impulse, edge, uniform or step, NODE is 1 to 16, CORNER is tt, ss_cold or ff_hot, and VIEW is schematic or extracted (defaults narrow, impulse, 1, tt, schematic). VIEW=extracted needs `make layout extract` first. Bad parameters stop with a message before anything runs. `make fit RUN=last` fits the newest impulse run, prints lambda and alpha, and writes a PNG of the profile beside it.

`make model` runs the model alone from the parameters of the last model block run at CORNER (the sign-off's, or its own under build/model/, whichever is newer), and makes that block run first if there is none. It prints the outputs and the space constant and writes a PNG to build/model/. INPUT is impulse, edge (2 nA on nodes 1 to 8, 10 nA on nodes 9 to 16), uniform (10 nA) or step (NODE from 1 nA to 10 nA over 1 nA, shown as the change of the outputs, because the model is static). NOISE=1 adds one seeded draw of readout noise in a 10 kHz bandwidth from the .noise densities, SEED sets the draw, and MISMATCH=1 draws the pixel gains and segment alphas from the sigmas of the last sign-off's model_fpn run. MODE is surround, smooth or raw (default surround), and NOISE=1 needs MODE=surround, because the .noise densities are those of the centre-surround output. Bad parameters or a garbled parameter file stop with a message.

`make datasheet` writes doc/datasheet.md and its plots in doc/datasheet/ from the last sign-off runs in build/signoff/, the model parameters of those runs and runs/mismatch.txt. It stops when any of them is missing.

`make corners` runs the impulse, range, edge, stability and start-up benches at every corner and crossing and writes runs/corners.md. `make mismatch SEEDS=20` runs the fixed-pattern bench on 20 fixed-seed samples at tt and writes runs/mismatch.txt. `make dark` writes runs/dark_pixel.txt. Each record names its run and view, and keeps failures.

`make check` is the CI (.ci/run). It makes the Python environment with `make deps`, checks that the netlists match their generator, draws the three cells, runs the kit's LVS and rule script on them and extracts them, runs the tests with `make test`, then runs `signoff run` whole on signoff/diffusor_array.toml, signoff/input_mirror.toml, signoff/output_mirror.toml and signoff/surround_row.toml, runs `make model` and the datasheet script (into build/datasheet/) on those runs, and prints signoff/pending. Only a last line of SIGNOFF PASS from `signoff run` means signed off. OPEN means that every failure is listed as pending, and FAIL means that something failed that is not.

Other targets: `make leakage` rewrites runs/leakage.csv (VGS = 0 drain current of the mirror candidates at ff_hot), `make netlists` types out the generated netlists and the CDL copies, `make signoff` runs the four sign-offs alone.

## Documents

- doc/datasheet.md: the datasheet, generated by `make datasheet`, with every figure's view and run.
- doc/design_review.rst: the design review of the plan, of the layout and model plan and of the pixel and overload plan, with the fix and the covering run for each case.
- doc/design_notes.md: each design failure met while building the row, with its cause and fix.
