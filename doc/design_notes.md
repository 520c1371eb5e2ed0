# Design notes

Each entry is a design failure met while building the row, with its cause and the fix that went in. Figures are from the view and corner named.

## Active PMOS diode could not turn off

The first output mirror drove the PMOS gate line from Dn through an NMOS source follower, as planned. At a node with no vertical current the PMOS still sourced 4 to 11 nA at tt, so every output carried that offset. The cause is that Dn cannot rise above the PMOS source, and the follower holds the gate line one VGS below Dn. With body effect that VGS is 0.28 to 0.33 V, which leaves the PMOS well on. Lowering the PMOS source level does not help, because Dn follows it down.

The output mirror is now a plain diode-connected PMOS with a cascoded copy. A diode stays saturated down to a few UT of VSG, so its floor is set by its own leakage rather than by a follower's VGS. The output side therefore has no active loop and no follower bias current.

## Vertical current raised by DIBL

With a single 4-finger vertical (1 um by 10 um fingers) the fitted alpha came out at 0.79 times the width ratio (lambda 1.36 narrow, 3.56 wide, tt). The vertical sits at 0.4 to 0.5 V of VDS, and even at L = 10 um its current rose 14% between 0.1 V and 0.25 V of VDS in a single-device run. The laterals work at near-zero VDS, so the ratio moved.

Each vertical is now 5 unit fingers under a 20-finger cascode on the same gate. The lower device keeps about UT ln 5 of VDS at every current, the pair acts as 4 fingers in weak inversion, and the narrow and wide ratios stay 9 and 64 unit fingers. Lambda moved to 1.48 and 3.88 at tt.

## Long NMOS mirrors leak

At ff_hot a 1 um wide lv NMOS at VGS = 0 conducts 0.63 nA at L = 0.13 um but 5.2 nA at L = 0.5 um, because long devices have the lower threshold. A 12-segment stack of 0.13 um devices brings this to about 40 pA per um of width, and taking the mirror sources up to a level VSN of about 0.15 V gives a negative VGS at zero input. The remaining leakage is listed in runs/leakage.csv, which scripts/leakage.py writes.

## Flipped followers stuck in triode

The first VS generator was a flipped voltage follower whose sink transistor was wide. The sink needed only about 0.25 V of gate drive, which is less than VS plus a saturation voltage, so the follower device sat at 0.5 mV of VDS and VS was set by the sink alone. VS is now a plain NMOS diode carrying the bias pair current, which lands at 0.38 to 0.51 V over the corners, inside the headroom window at each. The VSN follower had the same fault at ff_hot and its sink was made weaker (2 um by 2 um), so its follower device stays saturated at light load.

## Input follower loop below 45 degrees

The stability bench breaks the active-diode loop at the follower gate and sweeps the input from 1 to 300 nA. With the follower's tracking sink an equal copy of the mirror diode and a 2 um wide follower, the smallest margin at tt was 33.5 degrees (dark row, 300 nA) and about 41 degrees in mid-range. The cause is the gate line: it carries the diode and its two copies, about six times the input node's capacitance, and its pole came below the loop crossover. The sink is now three times the mirror diode's current in short 0.13 um devices (a third of the area), and the follower is 6 um wide so that it stays near weak inversion at three times 300 nA. The smallest margin went to 49.4 degrees at tt and 48.7 degrees at ss_cold; the supply current went from 8.0 to 11.8 uA, against 18 uA.

## Long follower leaking at ff_hot

The 6 um by 2 um input follower of the fix above passed at tt and ss_cold, but the stability bench at ff_hot stopped with a loop gain of 0.61 at 1 Hz on the uniform row at 1 nA. An operating point there showed the cause: the long follower has the lower threshold and conducts about 9 nA at zero VGS at ff_hot, more than the 5 nA its sink drew at 1 nA of input (three times the input plus a 2 nA floor). The photodiode node sat 27 mV below the gate line and diode a ran at 29 mV of VDS, in triode, where the loop has no gain.

A follower of four 6 um by 0.13 um segments, which keeps the short-channel threshold, cured ff_hot but has about 0.2 V more VGS at ss_cold: the photodiode node reached 1.16 V at 300 nA, above the 1.08 V supply, and the stability bench at ss_cold could not find an operating point. Candidates were then compared at both corners (photodiode node at 300 nA at ss_cold against diode a's VDS at 1 nA at ff_hot). The 2 um follower stays, and the follower floor goes from 2 nA to 150 nA per pixel, so the follower always carries well over its own leakage: diode a now has 118 mV of VDS at 1 nA at ff_hot, and the photodiode node stays at 0.97 V at 300 nA at ss_cold. The floor raised the supply current at tt from 11.8 to 16.1 uA (supply bench, all inputs at 100 nA). That is more than the 2.4 uA of the nominal floors, and the floor current of a single pixel has not been measured yet. The row limit is 18 uA.

## Operating points lost at ss_cold

After the floor change the full sign-off run gave a narrow lambda of 5.9 at ss_cold, and the range bench there refused its profile as wrong in sign. The operating points of both runs had failed gmin and source stepping and came from ngspice's transient fallback, which stops after 10 us, long before a pixel with no input settles. A pixel at exactly zero input has its input node set by leakage alone, and the benches ran at a relative tolerance of 1e-4. The operating-point benches (impulse, range, superposition, ratio sweep, stability and the make bench deck) now give every photodiode 10 pA of dark current and solve at the default tolerance of 1e-3. With both, the range bench converges at every point at ss_cold without the fallback. The transient benches keep 1e-4, because at 1e-3 the EN edge of the supply and start-up transients stopped with a time step too small.

## Uniform field sunk by every output

With every input at the same current each output should be zero, but the first schematic sank 4.4% (tt), 4.6% (ss_cold) and 5.8% (ff_hot) of the input at 100 nA, and 16 to 21% at 300 nA. There were two causes. The PMOS cascode gate VCP came from a replica at 150 nA, so at 100 to 300 nA the PMOS copy kept only 67 to 103 mV and left saturation. At ff_hot the diffusor nodes sat at 0.30 to 0.32 V, because the level VS follows the NMOS threshold down, and the cascode of copy b was left with about 50 mV.

VCP now comes from a dense replica (0.3 um by 2 um at 300 nA), and the PMOS cascode is 10 um wide so that its own VSG stays small. The replica's sink hangs from the floor line VFN and not from VS, because at ss_cold the raised VS left it no headroom. The VS diode is 0.3 um by 4 um, which moves VS to 0.45 V at ff_hot and 0.56 V at ss_cold (from 0.39 V and 0.51 V). The window is narrow: copy b needs the node above about 0.36 V at ff_hot, and the vertical needs its node 0.1 V below Dn at ss_cold. The uniform bench now gives 0.96% (tt), 0.78% (ss_cold) and 1.47% (ff_hot) at 100 nA against 3%, in the sign-off run of 2026-12-25 at 05:44 UTC with the extracted array.

## Uniform field at 1 nA at ff_hot

At 1 nA and ff_hot the uniform row stays unmet. The output PMOS diode there sits only about 0.1 V above the point where its leakage alone would carry the current (design review R4). Its drain is its gate, so it works at about 3 UT of VSD, while the copy has 0.4 V, and the copy carries 4 to 5% more. The input diode's cascode is also short of headroom there, because the photodiode pin sits at only 0.26 V. Three attempts were recorded (schematic, uniform bench, ff_hot):

| Attempt | Change | Largest output at 1 nA |
|---|---|---|
| 1 | cascode biases and VS as in the entry above | 8.0% |
| 2 | output PMOS pair 2 um by 8 um instead of 4 um by 4 um (mirror alone) | 2.9% from the PMOS pair alone, but its VSG at 300 nA at ss_cold rose to 0.55 V, which leaves the vertical 0.06 V, so it was not kept |
| 3 | dark-level source of the entry below (0.9 nA per pixel at ff_hot) | 6.45% (4.40% at 1.08 V) |

With the output pair later enlarged to 6 um by 8 um for matching (see below), the sign-off run gave 5.24%.

A fourth attempt metered every device of pixel 8 at 1 nA at ff_hot (uniform deck, schematic with the extracted array). Of the 51.9 pA on OUT8, 25.2 pA came from the PMOS copy running above its diode, 20.4 pA from the junctions of the 10 um PMOS cascode, which leak about 2 pA per um of width into OUTn at ff_hot, and 8.2 pA from leakage on Dn and the node. Diode a's cascode was not a cause: it has only 2 mV across it, so diode a carries 3% less than copies b and c, but that error is common to both copies and cancels in OUTn. The diode ran at only about 4.3 UT of VSD, and leakage was not the main term. The PMOS pair is now long and narrow at W/L 0.26 (3.2 um by 12.5 um), which gives the diode about 5.5 UT at 1 nA at ff_hot and still leaves the vertical about 0.1 V below Dn at 100 nA at ss_cold, and the PMOS cascode is 3 um wide. The pair's area went from 48 to 40 um2, which brought Dn from 243 to 215 fF and kept the settling row within its earlier margin. A cascode whose gate follows Dn was also tried and not kept, because with its gate on Dn the copy keeps only about UT ln(1 + the width ratio of cascode to copy) of VSD and ran 4 to 5% low. The uniform row at 1 nA at ff_hot is now met (uniform bench, schematic with the extracted array). The price is paid at the stretch point: the largest output at 300 nA at ff_hot rose from 5.04% to about 5.5%, and at 100 nA at ff_hot from 1.47% to 1.81%, still within the 3% of that row.

## Dark pixels without a defined level

The dark-pixel record (`make dark`, schematic) showed that a pixel with no current at all has no DC level at ss_cold: the operating point of an all-dark row fell back to ngspice's transient, and the dark row was still drifting after 3 ms. The benches had hidden this with 10 pA of dark current per photodiode and a relative tolerance of 1e-3. Each input node now has its own small source from VDD, two 0.15 um by 10 um PMOS devices in series on the reference line VPB, which carries 0.24 nA (ss_cold), 0.43 nA (tt) and 0.88 nA (ff_hot). It adds the same current to every pixel, so it cancels in the output. With it, every operating point of the benches converges without dark current and at the project's tolerance of 1e-4, in the sign-off run and in runs/corners.md at every corner and both crossings, and every bench post now refuses a run whose log shows the transient fallback. A pixel stepping from dark to 1 nA at ss_cold then settled in 65 us instead of 362 us (dark-pixel record of 06:02 UTC, extracted array), and it settles in 61 us with the finished pixel (runs/dark_pixel.txt, 14:49 UTC).

## Photodiode pin headroom

At ss_cold the photodiode pin sat at 0.89 V at 100 nA on a 1.08 V supply, leaving less than 0.2 V across the photodiode. VSN is now about 0.13 V instead of 0.16 V (XN1 8 um instead of 16 um wide), which brings the pin to 0.85 V at 100 nA and 0.93 V at 300 nA at ss_cold. A wider input follower gave the same gain but moves the loop that the stability row holds, so it was not taken.

## Power-down under light

With EN low nothing sank the photocurrent, so the ideal photodiode model drove each pin above VDD. The follower then lifted the mirror gates, and the copies drew about 86 uA from the output loads into VSN at ss_cold (start-up bench, operating point before the EN edge). That operating point needed ngspice's transient fallback, and the supply and start-up transients stopped soon after the EN edge with a time step too small. Each input node now has a power-down sink, three 0.3 um by 0.13 um NMOS devices in series on ENB, which dumps the photocurrent to VSS while EN is low. It conducts 39 pA at ff_hot when off (runs/leakage.csv). The supply and start-up benches also give every node 0.1 fF (ngspice's cshunt) and keep a 50 ns step, because at the 10 ns EN edge the sink's inner nodes have no capacitance of their own and ngspice stopped there. Start-up at tt moved from 44 us to about 75 us, because the pins now start from VSS. A later trial without the shunts (signoff sim, start-up at every corner, supply at tt) showed that only the start-up bench at ss_cold still needs them: its EN-low operating point fell back to a transient, because the inner nodes of the off mirror stacks and some bias nodes are then held by leakage alone. The supply bench converged without them, and there they had added about 0.5 nA of shunt current to the 21 nA powered-down figure, so they were taken out of it.

With EN low, the nodes held by leakage alone were XN, VSN and VPB in the bias generator: in the state that ngspice's fallback reached at ss_cold, VSN sat at 0.10 V and VPB at 0.78 V, both still moving. Two PMOS switches on EN now pull XN and VPB to VDD while EN is low. With XN high, XN2 holds VSN, and with it every mirror stack of the row, at VSS. The switches are 0.3 um by 2 um, because in this kit the PMOS leaks least when long (22 pA each at ff_hot with EN high). A first trial with 0.3 um by 0.5 um NMOS switches on VS and VRN as well leaked 1.7 to 2.1 nA into those lines at ff_hot and moved VSN by 1.35 mV, and those two nodes do not need a switch, because they are diode nodes within 20 mV of VSS. The start-up bench now runs without the shunts at every corner with no transient fallback. Start-up became 0.2 to 1.4 us slower, because VPB and XN now start from VDD, and the powered-down current of the row's VDD pin went from 18.3 to 15.0 nA at tt (start-up and supply benches, schematic with the extracted array). With the pixel's clamp and the narrower PMOS pair in, the start-up bench at ss_cold fell back to a transient once more. The node between the two devices of the dark-level source then floated, because VPB at VDD turns both off, and ngspice's fallback left it at 1.23 V, above VDD. A 0.3 um by 0.13 um NMOS on ENB now ties that node to the pin while EN is low. With EN high it is off, and its leakage only adds to the dark level, which cancels in the output. Inside the off pixels a few nodes (N, Dn, and the drains and inner nodes of copies b and c) are still set by leakage, but they converge, and a switch there would sit on the signal path.

## Fixed pattern on the extracted array

On the extracted array, one device per finger, the fixed-pattern rows missed in one sample of ten (6.18% narrow and 6.46% wide at tt, sample 1), where the schematic gave a worst sample near 5.5%. Each finger of the extracted array carries its own mismatch, and the sample mean rose from about 4.1% to about 4.5%. Two fixes went in. The dark-level source was two 0.15 um by 10 um devices, whose spread alone added about 1.6 %2 to the output variance at 10 nA; it is now two 0.3 um by 20 um devices, which carry 0.42 nA (ss_cold), 0.52 nA (tt) and 0.69 nA (ff_hot) from an ideal 50 nA reference in a standalone deck. The output PMOS pair went from 4 um by 4 um to 6 um by 8 um (48 um2 each), which also lowers its leakage at ff_hot from 93 to 76 pA. On the extracted array the worst sample of ten is then 5.48% narrow and 5.83% wide (mean 4.05% and 4.22%), and settling at ss_cold rose from 14.5 to 17.3 us, because the Dn node grew from 89 to 243 fF. A pair of 8 um by 8 um gave 5.70% but 19.3 us, too close to the 20 us row. The margin on the fixed-pattern row stays small. The plan's budget of 4.0% sigma is not met on the extracted array.

## Operating point of the extracted array alone

The node capacitance bench of the drawn array lost its operating point at tt and ss_cold with the extracted array (one device per finger), with ideal 1 nA sinks at each node. Sinks made of long NMOS copies converged but carried about 6 nA at ff_hot. The deck then kept the ideal sinks and shunted every node with 1 TOhm (ngspice's rshunt), which took about 0.6 pA of the 1 nA. Once the fingers of each group shared their diffusions, the operating point converged without the shunt at every corner with the same node capacitance (218.06 fF at tt, 221.08 fF at ss_cold, 215.46 fF at ff_hot, signoff sim of the bench on the extracted array, 15:15 UTC), so the shunt was taken out.

## Model block runs

The first reduction of the array-alone run stepped only the odd nodes, and the segment ratios then alternated by about 0.5% from one segment to the next at ff_hot (2.097, 2.105, 2.097, ...). A segment stepped from its left node does not read the same ratio as one stepped from its right node, because the lateral device's drain-induced barrier lowering depends on which end is raised. Every node is now stepped, so each segment is seen from both ends, and the ratios run smoothly along the row (model bench, every corner).

Each .noise analysis solves its own operating point, which took about ten seconds on the extracted row, so the 32 analyses of one corner took 3.4 minutes. The model bench now solves both ranges' operating points once and starts every .noise analysis from them with .nodeset lines, which brings the whole bench to about 2.5 minutes per corner. Note that the noise input source needs an AC value, or ngspice aborts the analysis and leaves no spectrum.

A plain op in ngspice ran in a loop without end twice on the deck of block copies of the model_fpn bench (samples 6 and 4 of two trials, inside ngspice's own code). That deck now solves one operating point and reaches every other point by a DC sweep of the node rails from there. The row decks of every bench still solve each point from scratch and have not hung, but a hang there would end in signoff's time-out, which fails the run. With the pixel's current limit and clamp in, the first point of that sweep hung once more, in sample 4 of the sign-off run, until signoff's 30 minute time-out. The deck now starts every follower drain at VDD with a .nodeset, which is where the limit holds it below the clamp's onset. With that, sample 8 hung instead, in the sweep after its operating point. The sweep now takes 40 steps between points instead of 20, and every one of the 10 samples then finished in 35 to 150 s (copies decks of the sign-off run, rerun alone).

The model's fixed pattern sits 9.6% (narrow) and 7.1% (wide) below the row's, as a mean over the 10 samples of the model_fpn bench (sign-off run of 08:07 UTC, extracted array). The model takes the sigmas of copies b and c at the total current, so the dark-level source is in them. Effects it does not carry are the node and drain voltage of each pixel acting through its cascodes and the sharing of VSN. They were not measured separately.

## One bright pixel corrupting the row

A trial with pixel 8 overdriven over a 10 nA row (wide range, extracted array, every corner) showed the row clipping gracefully up to 3 uA and breaking at 10 uA. That pixel's follower sink and mirror copies poured about 60 uA into the shared level VSN, which rose from 0.13 V to 0.33 V (ss_cold), 0.43 V (tt) and 0.53 V (ff_hot), and at ff_hot every other output read the same +8 nA. The ideal photodiode drove the pin to about 2 V, about 0.8 V above VDD.

Each pixel now limits the current of its input follower. The follower's drain FD is fed by a PMOS on the VCP line, eight times the bias generator's 300 nA replica, so the input clips near 1 uA. A clamp from the pin to VSS has FD as its gate. While the follower gets its current, FD sits near VDD and the clamp has a reverse VGS, so it draws no standing current. Once the limit starves the follower, FD falls toward the gate line and the clamp drains the excess photocurrent. The clamp goes to VSS, so VSN never carries the excess, and it stays off the gate line. With pixel 8 at 10 uA, VSN now moves by 4 to 8 mV and the other outputs change by less than 0.1% against their values at 3 uA (overload bench, every corner, sign-off run of 14:33 UTC, schematic pixel with the extracted array).

## Clamp window at ss_cold

The first clamp, 4 um by 0.5 um beside the 6 um by 2 um follower, left the pin at 1.119 V at 3 uA at ss_cold, above the 1.08 V supply (operating points of the overload deck, schematic pixel with the extracted array; the trials below are the same). The clamp's gate cannot fall below the gate line, about 0.63 V at ss_cold with diode a at its clip current, so the clamp has only about 0.4 V of VSG there. A wider clamp alone was not enough, because an 80 um by 0.13 um clamp still left the pin at 1.076 V at 10 uA. The follower is now 16 um by 0.75 um, the same 12 um2, which lowers the pin by 35 to 60 mV at every current, and the limit is 2.4 uA instead of 3 uA. A 60 um by 0.13 um clamp then holds the pin at 1.053 V at 10 uA at ss_cold (sign-off run of 14:33 UTC). The pin sits on the clamp's inner diffusions, because its junctions add to the input node (54 fF before the clamp, 81 fF with it, about 0.2 us of settling). The wider follower also raised the smallest phase margin of the stability row from 49.2 to about 54 degrees, and it brought the pin at 300 nA at ss_cold from 0.92 to 0.86 V. It also raised the current of the row's VDD pin at tt by 20 nA (13.98 to 14.00 uA, operating points of the supply bench with either follower), which takes the supply_current row from 16.58 to 16.60 uA. It has a cost at ff_hot. The lower pin leaves diode a less drain voltage at 1 nA, where its cascode was already short of headroom, so the space constant at 1 nA falls about 4% below its 10 nA value: the flat_narrow and flat_wide rows at ff_hot went from 1.27% and 0.88% to 3.9% and 4.6%, against 15% (range bench, with the earlier and with the new output mirror alike). The stability bench's new point at 1 uA, where the follower is not yet starved, is the lowest of the sweep at the crossing ss_cold at 1.32 V (47.9 degrees, runs/corners.md).

## Clamp loop below unity

When the stability bench first swept one pixel at 3 and 10 uA, its post stopped, because the loop gain at the follower gate was below unity at 1 Hz. Above the limit the follower is starved, and the loop through the clamp has a gain of at most 0.38 at any frequency (stability bench at ff_hot, schematic, signoff sim of the first clamp), so it has no phase margin to measure. Those two points are now judged by their gain margin in an own row (at least 6 dB), and the point at 1 uA, where the loop still crosses unity, joins the phase-margin row.

## Fixed pattern of the pixel

Diode a's error is common to copies b and c and reaches the output almost in full, while copy b reaches it only through the smoothing weights, so moving gate area from copy b to diode a and copy c at a fixed W/L should lower the fixed pattern. Three splits of the twelve-segment stacks (37 um2 each) were tried on the schematic with the extracted array, each over 20 fixed-seed samples of the fpn bench at tt and over a second draw of 20. None was kept, for three reasons.

- Finger width. With b at 8 segments of 16 um in four fingers (4 um fingers against 6.5 um in a and c), copy b carried 23% less than copy c at tt and every uniform row read about 25%. At a fixed W/L the kit's model changes the current strongly with finger width (19% less at 4 um than at 6 um), so every stack must keep 6 um fingers.
- Segment count. With equal fingers, a stack of fewer segments still carries more current, because the drain-end segment counts as only about half a segment through its drain-induced barrier lowering. At 9 segments for b against 15 for c the ratio b/c moved by 0.9% at 1 nA, 0.5% at 10 nA and not at all at 100 nA, which no width trim can cancel, and the uniform row at 1 nA at tt rose from 0.04% to 1.6%.
- Stability. Lengthening diode a to 15 segments took the smallest phase margin to 43.2 degrees at tt, below the 45 degree row. Keeping a at 12 segments and moving area only from b to c (split E) cost 0.16 degrees, but lowered the mean fixed pattern by only about 2% (wide) and not at all (narrow).

The stacks therefore stay equal. Over 40 samples the best split lowered the mean by 5 to 8% at most, less than the change of the worst sample between two draws of the same circuit. Note that every device added to the row changes the random draw of the devices after it, so the worst sample of a record moves whenever the netlist changes. Compare records by their means.

## Bright regions and a flooded row

With one overdriven pixel contained, a region of several bright pixels still corrupted the row (overload bench with its region and flood points, wide range, schematic pixel with the extracted array, signoff sim before the change). Four pixels at 10 uA moved VSN by 10 to 20 mV, eight moved it by 53 to 100 mV and put a pin at 1.099 V at ss_cold, and a flooded row moved VSN by 238 to 321 mV, put the pins at up to 1.274 V at ss_cold and read 25% (ss_cold) to 77% (ff_hot) of the clip current on its outputs, where a uniform field reads about zero. There were three causes.

- VSN sink. A clipped pixel sends its limited follower current (through the diode sink XK) and its three mirror copies into VSN, about six times its clip current. XN2 (2 um by 2 um) could take about 20 uA before XN reached VDD. A wider long device is not a cure, because at light load at ff_hot it needs so little gate drive that XN1 leaves saturation (XN at 0.17 V with a 40 um by 2 um XN2 at ss_cold, VSN 8 mV low). XN2 is now a 1 um by 0.13 um device. Its short-channel threshold keeps XN at 0.37 V at light load at ff_hot (0.23 V of VDS for XN1, saturated), and it sinks a flooded row with XN at 0.73 to 0.88 V.
- Clip level. The input clipped at 0.97 to 1.1 uA, where the copies have no headroom left. The limit XLM is now 0.9 um wide instead of 2.4 um, so the follower starves at 1.6 uA (ss_cold) to 2.3 uA (ff_hot) and the input clips at 400 nA (ss_cold), 480 nA (tt) and 590 nA (ff_hot). That also more than halves what a clipped pixel sends into VSN. The clip cannot go much lower, because at ss_cold the follower at 300 nA must stay clear of the limit: the clamp then carries 0.45 pA against the 300 pA of the clamp_leakage_300n row.
- Copy headroom. At the clip every stack ran at 45 to 60 mV of VDS, because the cascodes, at 4 um, came close to the current density of the VCN replica and so close to its VGS. At ff_hot the flood then read 9.3% of the clip current even at a 530 nA clip, with copy b 13% below copy c. The three input cascodes are now 8 um wide, which keeps the stacks in saturation up to the clip: the uniform field at 300 nA at ff_hot went from 5.4% to 2.7% and the flood at ff_hot reads 5.6%.

A diagnostic trial with a 40 um by 2 um XN2 (VSN held) and the old cascodes showed the clip effect alone: the flooded row read 4.1% at ss_cold with a 514 nA clip against 11.4% at the 960 nA clip. The lower clip also lowers the pin at overload (1.025 V at 10 uA at ss_cold, from 1.053 V), because the gate line sits lower when the follower starves. The stability bench's point at 1 uA is now above the clip at every corner, so it is judged with the 3 and 10 uA points by its gain margin.

## Dark start

With EN low the power-down sink and the clamp hold every pin at VSS. After EN rises a dark pixel refills its pin (about 0.3 pF) from its dark level alone, 0.42 nA at ss_cold, so with pixels 1 to 8 dark and 9 to 16 at 10 nA the outputs settled within 80 pA only after 418 us at ss_cold (startup_dark bench, a copy run to 800 us). Every pin is now precharged from VDD through a 0.3 um by 10 um PMOS while the line PREB is low. The bias generator drives PREB low from EN rising until a quarter reference unit from VPB has charged a 0.6 pF MIM capacitor past an inverter threshold, about 25 us (ff_hot) to 45 us (ss_cold) after EN. The pins clip during the window and fall to their operating points after it, which a dark pixel does through diode a in tens of us rather than by charging up on its dark level. The startup_dark figure is now 65 us (tt), 77 us (ss_cold) and 48 us (ff_hot), and the start-up row's edge input settles in 52, 66 and 42 us (from 59.5, 86.1 and 42.3 us). The first trial used an NMOS gate capacitor, whose thin oxide leaks about 25 nA at VDD, as much as the charging current, so TW stopped below the inverter threshold at tt and the window never closed.

The startup_dark deck uses a 0.2 us maximum step. With 1 us, and in one sign-off run with 0.5 us, ngspice stopped on a time step too small where the window closes (46 us at ss_cold, 34 us at tt). A stronger EN inverter did not change this, so it was left at its size. The supply bench keeps its 50 ns step. The start-up bench went to 0.2 us as well when the range boost was added, with its figures unchanged to 0.1 us (signoff sim at every corner, 00:52 UTC) and its runs from 277 to 392 s to 110 to 131 s.

## Operating point with EN low

The lower limit took the EN-low operating point at ss_cold (start-up bench) back to ngspice's transient fallback, although nothing on the follower's drain changes with EN low. A comparison of the two solutions showed the cause in the array: with EN low every device on the diffusor nodes N is off, and N sat at 0 V in one solution and 0.11 V in the other. A limit 1.8 um wide converged and 1.2 um did not, so the margin was small before. Each pixel now has a 0.3 um by 0.13 um NMOS on ENB from N to the pin, which the power-down sink holds at VSS while EN is low. With EN high its source sits on the pin, so it has 0.2 V of reverse VGS at ff_hot and leaks about 0.7 pA from N. Three other ties were tried (EN-low operating point at ss_cold, schematic pixel with the extracted array). A PMOS on EN from N to VSS and an NMOS from N to OUTn left the fallback in place. An NMOS to VSN converged but leaked 3 pA and made the dark output offset at ff_hot about 3 pA larger. A dummy of the pin tie from OUTn to the pin, always off, cancelled the 0.7 pA on the output, but with it two overload points at ss_cold fell back to a transient, so it was taken out. The largest dark output at ff_hot (zero-input operating point, wide range) is therefore 21.58 pA against 20.92 pA before, which signoff/pending lists.

## Space constant at 1 nA at ff_hot

After the input follower went to 16 um by 0.75 um and the clamp to 60 um by 0.13 um, the flat_narrow and flat_wide rows at ff_hot read 3.94% and 4.56%, against 1.27% and 0.88% before. Two causes were metered in pixel 1 of the range deck at 1 nA at ff_hot (schematic pixel with the extracted array, pixel as it stood before the bright-region changes). The wide follower holds the pin only 16 mV above the gate line, at 0.210 V. Diode a's drain sits at the pin, because its cascode has only 0.4 mV across it, while copies b and c sit at 0.353 V. Diode a then carries 11% less than its copies at 1 nA and 1.6% less at 10 nA. The clamp's gate tunneling and source leakage and the follower's gate-drain overlap also feed about 0.42 nA from FD into the pin, and this current falls as the pin rises. A 1 nA step loses 21 pA of it, so diode a sees 97.8% of the step, against 99.2% at 10 nA.

An ideal 0.15 V level between the follower and the gate line, used only for metering, brought the rows to 1.51% and 1.40%. With the clamp also cut to 6 um they read 0.89% and 0.58%, so drain headroom alone cannot reach 1.5%. Three fixes were tried on that pixel (signoff sim, 2026-12-25, 17:30 to 19:16 UTC):

| Attempt | Change | flat_narrow / flat_wide at ff_hot (%) | Pin at 10 uA, ss_cold (V) | Phase margin, ff_hot / ss_cold (deg) |
|---|---|---|---|---|
| 1 | PMOS 10 um by 0.5 um, gate on VSS, between follower source and gate line | 0.98 / 0.59 | 1.068 | -20.7 / 6.3 |
| 2 | XK drains the follower source, gate line fed through an NMOS diode 1 um by 1 um beside a PMOS 40 um by 0.5 um | 1.16 / 0.79 | 1.053 | -0.7 / 36.0 |
| 3 | XK on the gate line, NMOS diode 2 um by 1 um beside the same PMOS | 1.21 / 0.97 | 1.057 | 16.0 / 36.7 |

None was kept. A level that holds the pin still at low light leaves the gate line fed by a current source, whose pole then falls below the loop crossover. A level that keeps the gate line on a diode carries the follower's limit current at overload and adds its drop to the pin. With the bright-region and dark-start changes the rows read 3.52% and 3.88% at ff_hot (sign-off run of 20:19 UTC). The 1.5% aim stays unmet and is listed in signoff/pending. The rows' own limit of 15% is met.

## Planted limit fault without a DC solution at ss_cold

After the bright-region changes the fault limit_left_out (the input follower's drain on VDD, so the limit and the clamp never act) is no longer caught by the sign-off (run of 20:19 UTC). Under the fault a pixel at 10 uA has no path for its photocurrent, the ideal photodiode source drives the pin above VDD, and the overload operating points at 10 uA at ss_cold found no DC solution, while the recovery transient at ff_hot stopped on a time step too small. The overload_vsn row then has no value at those two corners, and at tt it reads 26.2 mV against its 20 mV, so the fault shows but the row is not measured everywhere. The stronger VSN sink also holds VSN far better under the fault than before (26 mV at tt against 155 to 329 mV). The stability bench under the same fault reads a clamp gain margin of -44.2 dB (tt) and -36.7 dB (ff_hot) but also finds no DC solution at ss_cold. The fault is listed in signoff/pending. A photodiode model with its junction to VDD in the overload benches now gives the pin a path at any current, and the fault is caught again (see overload and region benches).

## Output modes

SMOOTH and RAW steer a copy away from OUTn rather than cut it off, so the copy keeps its current and the gate line and the follower loop see no change. Copy c is steered to VDD through a second cascode XCS beside cascode c, and the PMOS copy to VSS through XPS. The cascode left on OUTn then has its gate at its rail and its source pulled past it, so it holds a reverse VGS of 0.5 V or more. Cascode c gets its own gate line VCNC and the PMOS cascode its own VCPO, each from a replica of its own in bias_gen that switches only between the replica and its rail. VCN and VCP never see a mode change.

The first steering cascode was 0.3 um by 0.5 um with its gate on a logic level. In SMOOTH it pulled copy c's drain nc up to about VDD less one VGS, and after SMOOTH fell a dark pixel had to pull nc back down with its own 0.4 nA, so its output took 32.5 us to settle at ss_cold (pin change bench, signoff sim of 22:52 UTC). Cascode c's gate then also saw 0.6 V to its drain, and the off copy leaked 44 pA into OUTn at ff_hot, mostly gate tunnelling. The steering cascode is now as large as cascode c and its gate CSTR comes from a third replica of VCN, so nc stays where cascode c held it. SMOOTH off settles in 5.1 us and the off copy leaks 14 pA at ff_hot (signoff sim runs of 23:14 and 23:26 UTC).

## Mode gain at 1 nA at ff_hot

In RAW and SMOOTH the output carries copy c or p b, and the error of diode a no longer cancels against a copy as it does in the centre-surround output. At ff_hot the wide follower holds the pin only about 85 mV above VSN at 1 nA, so diode a works at about three UT of drain voltage, and its current rises with the drain as the input rises. The copies, whose drains are cascoded, then see about 5.5% less than a 1 nA step (raw_gain_1n 5.54%, smooth_gain_1n 6.03%, signoff sim of 22:49 UTC). Three changes were tried on the RAW points at ff_hot (scratch deck of the modes bench, schematic pixel with the extracted array):

| Attempt | Change | RAW gain error at 1 nA, ff_hot | Other effect |
|---|---|---|---|
| 1 | follower 6 um instead of 16 um | 2.0% | stability_clamp -6.1 dB at ff_hot and -0.8 dB at ss_cold (limit 6 dB) |
| 2 | follower 10 um | 3.3% | stability_clamp 1.7 dB at ff_hot |
| 3 | dark level doubled (the two dark-level devices 10 um long instead of 20 um) | 3.3% | none found |
| 4 | dark level tripled (6.5 um long each) | 2.21% (smooth 2.56%) | kept; it also speeds the dark nodes after a range change |

The pin at overload barely moved with the narrower follower (1.035 V against 1.029 V at ss_cold), because the clamp sets it, but the clamp loop's gain margin did not survive. The larger dark level raises diode a's current, and with it its drain voltage, at every input, so a 1 nA step sees less of the drain effect. The figures of attempt 4 are from the sign-off run of 00:15 UTC. The dark level is now about 1.1 nA (ss_cold) to 1.8 nA (tt) on each output in SMOOTH and RAW, and 3.4 nA at ff_hot with the stacks' leakage, which the mode rows subtract. It also brought the settling row at ss_cold from 17.0 to 13.2 us and startup_dark from 77 to 71 us, while the startup row rose from 66 to 73 us at ss_cold, because the range boost window now also opens at start-up in the wide range.

## RANGE change

Switching to wide hangs the gates of the wide laterals (825 unit fingers, some tens of pF) on the IBR line. The charge came from IBR alone, so VR sagged by about 0.3 V at once, the current of the IBR diode collapsed, the shared level VS fell and pulled the VG line down with it, and IBG then had to refill the verticals' gate line. Narrow to wide settled in 46 us at ss_cold under the pin change bench's input (edge input, pixels 1 to 4 dark, pixel 12 at 300 nA; signoff sim of 22:52 UTC). The attempts, in order (scratch runs of that bench at ss_cold, schematic pixel with the extracted array):

1. A follower from a VG replica charged VRW for a few us after RANGE rose, with a matched sink. At ss_cold VG is 0.815 V, so the follower's gate would need more than VDD, and VRW stopped at 0.72 V. The transient also stopped on a time step too small where the window closed.
2. In the narrow range a follower from VR holds VRW about 0.4 V below VR, where the wide laterals are off, instead of at VSS. Narrow to wide then took 35 us.
3. With that, 2 uA from the reference line charged VRW during the window beside IBR. The switch still connected VRW to VR at once, so VR sagged by charge sharing before any boost current could flow, and nothing was gained.
4. The range switch now stays open during the window, and a symmetrical OTA (tail from ten floor diodes, about 3 uA at ss_cold, output mirrors of four) drives VRW to VR. The switch closes when the window ends, with VRW within a few mV of VR. Narrow to wide settles in 19.5 us (signoff sim of 23:26 UTC).

On the way the OTA's output mirrors first held VRW 38 mV low: their ratio was 1 and 2 instead of 4 (w is the total width over the fingers), and with that fixed the NMOS sink still ran 45% high, from the narrow-width effect between a 2 um diode and an 8 um single-finger copy. The copy is now four fingers as wide as the diode, 5% narrower to offset its higher drain voltage. The window's end stopped the transient on a time step too small in several runs. A follower drain that floated in the wide range was tied to VDD, and a PMOS that pulls the window capacitor up once the window's inverter falls makes the window end in one fast edge. With both, the bench runs through at every corner.

Wide to narrow is set by the dark pixels: a dark node must fall back on the current of its own dark level, and pixel 1 took 29 us with the old dark level and 24 us with the doubled one (signoff sim runs of 23:03 and 23:26 UTC). A four times stronger VRW discharge and the tripled dark level brought it to 18.1 us, and narrow to wide to 19.2 us, in the sign-off run of 00:15 UTC. The margin to the 20 us of the range_settling row is small.

The amplifier's tail node ots was held only by the input pair's leakage while the amplifier was off. With the range fault patched in, the impulse bench's first operating point at ss_cold then fell back to a transient. A PMOS now pulls ots to VDD outside the window, and the operating point converges.

## Overload and region benches

The overload bench held 15 operating points, each solved from scratch, and a recovery transient, and both the fault vsn_sink_former and the fault limit_left_out reran all of it at every corner. It is now two benches: overload (pixel 8 alone, its clamp points and the recovery) and regions (the bright regions and the flooded row). Each reaches its points by one DC sweep of a path source, which steps through the clip in small steps so that each point starts from the one before. A first solve after a long step left the 10 uA pin up to 85 uV from the solution, so each point is read from a second solve at the same input. The healthy pair takes 261 s over the three corners against 768 s before, and the two fault reruns 267 s against 1653 s (signoff sim, 22:12 to 23:10 UTC).

Each photodiode in these two benches now has its junction to VDD (an ngspice diode with 1 fA saturation current and no capacitance of its own), because a real photodiode forward-biases once its pin rises about half a volt above VDD. In the healthy row the pin stays below VDD and no figure moves beyond its last printed digit. Under limit_left_out the pin now has a path at 10 uA, so every corner has an operating point, and overload_vsn reads 26.2 mV (tt), 15.2 mV (ss_cold) and 87.6 mV (ff_hot). The recovery transient steps pixel 8 back after 1 us, because under that fault the 10 uA state is unstable and broke into an oscillation at ff_hot when it was held for 10 us.

## Model modes and dark offset

The model has the three output modes and each corner's dark output offset, read by the model bench from its own impulse run's all-dark points. The offset is held at every input, while the transistors' offset shrinks as the input rises (at ff_hot, wide range, -22 pA dark, about -12 pA at 2 nA and +1 pA at 10 nA), so it improves a seeded noisy edge at ff_hot in the narrow range (largest departure 0.67% of the step against 1.15%) and worsens it in the wide range (0.83% against 0.63%). A level-dependent term would need a second operating point in the model bench and was not added.

The model's fixed pattern was said to sit 8.0% and 9.8% above the row's. A search found no missing term. Given each pixel's own b, c, p and vertical from a copy of the row with meters on the copies, the model reproduces the row's spread within 0.21% in every sample. The node and drain voltages inside the row span only 1.5 mV and 3 mV at a uniform 10 nA, and the sigmas of the row's 320 pixels agree with those of the block copies within sampling error. The figure is the mean over 10 samples of a comparison between an expected spread and one 16-pixel row, and it moves by about 7% from one set of seeds to the next (2.43% and 4.86% with the bench's seeds, -8.55% and -10.03% with seed 2, model_fpn bench at tt, 22:19 and 22:51 UTC). Every device added to the pixel or the bias generator changes the draws, so the figure moves with the circuit as well.

## Planted mode fault without a figure

In the sign-off run of 00:15 UTC the fault smooth_inverted drove every SMOOTH and RAW gain row of the modes bench to about 100%, but the bench's post stopped on the smoothed impulse fit, whose profile under the fault no longer peaks at the driven node, so the run gave no figure at all and the fault counted as not caught. The post now reports the gain, dark and leakage figures before the fit and leaves only the space constant unprinted when the fit fails, which signoff reports as a row without a value. Rerun on that fault's run folder, the post gives smooth_gain_10n 100.3% and raw_gain_10n 100.0%.

In the clean-clone CI run of 00:47 UTC the fault was still not counted, for another reason: at ss_cold the faulted row's narrow impulse point (the bench's second) found no DC solution and fell back to a transient, and the post refused the whole run. The post now judges the log point by point. A point that fell back voids only the figures that use it, and says so, so under the fault at ss_cold the gain rows read about 100% while the smoothed narrow space constant and the off-copy figure in SMOOTH go unreported. In the healthy row every point of the bench converges at every corner.

## Pin changes tried beyond the rows

The pin change rows are judged at ss_cold under the edge input. The same bench was also run at tt and ff_hot, with pixels 5 to 12 at 10 uA, and the dark start with SMOOTH or RAW held high. The figures below are from the drawn pixel (signoff sim in a copy of the project, 05:49 to 05:52 UTC, extracted pixel and array, bias_gen schematic); the scratch decks are not committed.

| Case | Corner | Narrow to wide (us) | Wide to narrow (us) | Slowest mode change (us) |
|---|---|---|---|---|
| edge input | tt | 16.5 | 15.3 | 5.4 |
| edge input | ff_hot | 15.8 | 13.1 | 3.9 |
| pixels 5 to 12 at 10 uA | ss_cold | 34.6 | 16.3 | 7.9 |
| pixels 5 to 12 at 10 uA | ff_hot | 39.4 | 14.6 | 10.0 |

Before the pixel was drawn, the same cases gave 18.3 and 17.0 us narrow to wide with the edge input and 36.4 and 40.5 us with the bright region (schematic pixel, 01:47 to 01:55 UTC). At tt the bench first stopped on a time step too small where the range boost window ends, with its 0.2 us step, although ss_cold and ff_hot ran through. With a 0.1 us step it runs at every corner, so the bench uses 0.1 us. The window's end is therefore still a numerical hazard for a user's own transient of a RANGE change: keep the step at 0.1 us or below there.

With a bright region the change to wide takes about twice the 20 us of the row. The clipped pixels' outputs are several hundred nA, and after the boost the residual error of VR takes longer to fall below 1% of the 8 nA edge on them. The clamps carry the region's excess statically (up to 9.9 uA each). With SMOOTH or RAW held high, the dark start (pixels 1 to 8 dark) settles in 66.1 and 69.5 us at ss_cold and in 38.5 and 39.6 us at ff_hot, against 200 us for the startup_dark row in the centre-surround mode.

## Merged extraction of the drawn cells

Magic extracts one device per finger: 1,360 devices and 242 dummies for the array against its 62 schematic devices, and 188 fingers and 56 dummies for one input mirror against 57. The row is therefore signed off on a merged extraction (layout/merge_extracted.py, `make extract`): the fingers of each schematic device become that device, with its name, its summed width, its finger count as ng and the junction areas and perimeters that Magic measured, and Magic's capacitors are kept as they are. Dummies, whose terminals all sit on one net, are dropped. A finger that matches no schematic device, or a device whose fingers do not add up to its width within 1%, stops the merge. With the schematic pixel and the array merged, the range bench at ss_cold took 76 s against 218 s with one device per finger, and its figures moved by less than 1% of themselves (flat_narrow 0.617% against 0.623%, flat_wide 0.192% against 0.196%, signoff sim at 02:53 UTC). Each merged device draws one mismatch sample, as in the schematic, where one device per finger drew one per finger.

## Operating points of the row with the pixel extracted

With the pixel extracted the range bench at ss_cold lost its narrow 5 nA point to the transient fallback: each `op` of the bench started from scratch, every one needed gmin stepping, and that one failed gmin and source stepping. The model bench's runs of the array alone lost 7 of 34 points at ss_cold in the same way, with the merged array and ideal sinks on every node. Both now reach their points by DC sweeps that start from the all-dark point, the range bench in 1 nA steps from 0 to 300 nA and the model bench in 1 nA steps from the dark row to each node's 10 nA step. Single operating points of the uniform and stability benches and of the model bench's row at ss_cold then still fell back now and then, with the failing point moving whenever a device changed. The row's sign-off now steps gmin by a factor of 2 rather than ngspice's default 10 (option gminfactor), with which those points converged. The stability bench still lost its 3 uA clamp point at ss_cold now and then. It now steps the clamp levels with alter and no reset, so each point starts from the one before, and a second solve at the same level, which had converged where the first fell back, showed that a good starting point is enough. Every point then converges, and the range bench at ss_cold takes 28 s (signoff sim at 03:18 UTC), against 178 s with its separate points.

## Start-up stopped at the end of the boost window

With the pixel extracted, the start-up and dark start-up transients stopped with a time step too small where the range boost window ended, 16 to 24 us after EN rose (ngspice named node ENB). In the wide range the window also opened at start-up, because BW was emptied while EN was low. Tried first, each of which moved the failure to another bench or corner without removing it: a 1 um long inverter for BST (a 1 ns edge instead of 50 ps), the same for the range switch's inverter, a 0.1 us step, gear replaced by trapezoidal integration (the outputs then rang by 0.1 nA), and finer gmin stepping, which changes the starting point. The same decks ran through with the schematic pixel, and with either extracted cell alone, so the failure lies in the numerics of the whole row at the window's end. Its root cause was not found. BW is now filled from VDD while EN is low and emptied only while RANGE is low with EN high, so no window opens at start-up and the boost serves a RANGE change alone. The inverters went back to their minimum length. Start-up got faster at tt and ff_hot, because the boost had held VRW at VR for the window: in the sign-off run of 04:55 UTC the startup row reads 57.9, 70.5 and 36.8 us (tt, ss_cold, ff_hot) and startup_dark 61.1, 68.4 and 39.3 us, against 61.9, 73.4, 53.3 and 55.2, 70.9, 55.1 us before. The window's end stays a numerical hazard in a transient of a RANGE change, which the pin change bench runs at a 0.1 us step.

## Dn of the drawn output mirror

The output mirror's own rows hold Dn's capacitance to the schematic figure plus the 5 fF that the row's netlist estimated for Dn's wiring. The first cut missed them by about 7 fF: Magic put 15.7 fF of wiring on Dn. Of that, 7.0 fF is the channel area of the four gate fingers (80 um2), which the kit's Magic extraction rules count again as poly over the n-well at 87.433 aF/um2, because their poly class includes the transistor types, although their own note says that device capacitances to the substrate are left to the models. About 6 fF is the area and fringe of the gate ends, which any split of the pair into fingers has. Attempts, Dn at tt (signoff sim of bench output_mirror_cap):

| Layout | Dn (fF) |
|---|---|
| first cut, VDD rail 0.5 um below the pair | 194.52 |
| VSS tie and rail 3 um higher | 194.40 |
| n-well grown 3 um below the pair | 194.52 |
| VDD tie and rail 3 um lower | 193.45 |
| also the cascode and XPS 1.2 um higher and the gate bridges 0.13 um wide (kept, with the cascode 0.7 um higher) | 193.38 |

The pair with its bridges alone gives 14.25 fF in Magic, so the rest of the cell adds about 0.25 fF. Rows d_cap_tt, d_cap_ss_cold and d_cap_ff_hot read the extraction as it is and miss by about 6 fF; they are listed in signoff/pending with a 'tool:' reason. Rows d_cap_net_tt, d_cap_net_ss_cold and d_cap_net_ff_hot take the channel-area term (87.433 aF/um2 times the gate area on Dn) off an extracted run and are met with 0.9 to 1.1 fF to spare. A pair ordered XPC XP XP XPC would let one inner diffusion serve Dn, for about 0.8 fF less junction, but would run pc from both ends and add pc junction leakage into OUT; it was not tried. The same rule puts about 11 fF of the input mirror's 125 um2 of stack gate on its gate line G, which the input mirror's rows read as extracted and still meet.

## Fixed pattern on the drawn pixel

With the pixel and the array simulated from their merged extraction, one of the ten fixed-seed samples of the fpn bench read 6.39% (wide) and 5.81% (narrow) against the 6% row, with means of 4.71% and 4.31% (sign-off run of 04:12 UTC). The same ten seeds draw other values in each view, because every view changes the sequence of random draws: with the input mirror as a schematic the worst sample read 5.38%, with the output mirror as a schematic 5.81%, and with the whole row as a schematic 5.14% (signoff sim, 04:31 to 04:47 UTC). The row's figure is the worst of ten, so it has little margin in any view. The model's sigmas (model_fpn bench, ten samples) put most of the spread on the ratio of copy c to diode a (3.0%), while copy b (3.2%) reaches the outputs only through the smoothing. Attempts, each run on the schematic with the ten seeds of the row (worst wide and narrow sample):

| Stacks | Dark level | fpn (%) | smooth and raw gain at 1 nA, ff_hot (%) | Smallest phase margin (degrees) |
|---|---|---|---|---|
| 12 segments of 24 um (before) | 1 | 5.14, 5.25 | 2.56, 2.21 | 62.5 |
| 12 segments of 36 um | 1 | 4.64, 4.76 | 4.55, 4.23 | 51.8 |
| 12 segments of 36 um | 1.5 | 5.02, 5.15 | 3.37, 3.03 | |
| 12 segments of 36 um | 2 | 5.40, 5.53 | 2.64, 2.29 | |
| 16 segments of 24 um, sink of 5 (kept) | 1 | 4.94, 4.67 | 2.26, 1.93 | 55.6 |
| 16 segments of 30 um, sink of 5 | 1 | 4.73, 4.46 | 3.00, 2.67 | 49.3 |

Wider segments leak more at ff_hot, so the mode gains at 1 nA leave their 3% row; a higher dark level brings them back but adds its own current to every copy, and the fixed pattern, a fraction of the input, grows with it. Longer stacks leak less and lower the fixed pattern by about 4%, at 0.28 uA more supply current (17.36 uA at tt against 18) and a lower phase margin. The stacks now have sixteen segments and the follower sink five (3.2 times a stack, so its share of the supply stays near the former 3). In the sign-off run of 04:55 UTC, on the merged extraction, the worst samples read 4.59% (narrow) and 5.14% (wide), with means of 3.51% and 3.82%, the supply current 17.36 uA and the smallest phase margin 62.3 degrees. These draws differ again from those of the twelve-segment row, so part of the change from 6.39% is the draw. The margin of the worst sample stays small.
