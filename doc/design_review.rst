Design review
=============

The plan of JiaSurroundRow was reviewed before design work by reviewers who had no part in it, and further lists of cases were raised later against the same plan. The table keeps each finding with its failing case, its severity, the fix that went into the design (or the reason for none) and the test or run that covers it. Runs named here are made by ``make bench`` or by ``signoff run signoff/surround_row.toml``, on the schematic unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Settling at ss_cold with a 1 nA background did not close in 20 us once the mirror gate areas that matching needs were counted (465 to 940 fF on the input node, 129 to 360 fF on the output gate).
     - high
     - The input mirror is an active diode, so the photodiode node carries its own 200 fF and the follower drives the mirror gates. The output mirror stayed a plain diode (see the design notes), so its gate capacitance sits on Dn.
     - settling row at ss_cold, which also prints the input, diffusor and Dn node capacitances
   * - R2
     - An inversion limit on the vertical forced 150 fF on each diffusor node and let the bias pair drift into moderate inversion, where a bias ratio of 2 moved the narrow lambda by 25%.
     - high
     - No inversion limit on the vertical. The vertical is 5 unit fingers under a 20-finger cascode (4 fingers in effect). The bias pair is 130 unit fingers per side at 0.5 uA.
     - ratio_tracking row; node capacitance from the settling bench
   * - R3
     - A fixed-pattern target of 4.5% fails the 6% row in about one run of four, because each sample's spread of 16 outputs has 15 degrees of freedom.
     - medium
     - Mirror and vertical areas sized for a lower sigma. The input mirror devices are 37 um2 each, the vertical 50 um2 plus its cascode, the PMOS pair 48 um2 each.
     - fpn rows, 10 samples at tt
   * - R4
     - The output PMOS cannot meet both 10 pA of leakage at ff_hot and 0.5 V of VSG at 145 nA at ss_cold, and below its floor a diode-connected PMOS mirrors with reduced gain.
     - medium
     - Still open. The active PMOS diode of the plan was built and could not turn the PMOS off (design notes), so a plain diode with a 6 um by 8 um PMOS is used. Its leakage at ff_hot is 76 pA against the 5 pA bound, recorded in runs/leakage.csv and listed as pending.
     - range rows at ff_hot; scripts/leakage.py
   * - R5
     - The output sign was stated two ways, and no bench would notice an inverted output.
     - medium
     - OUTn = IPHn - Iv,n, positive when the pin sinks current from the load. The fit refuses a profile whose driven output is not positive.
     - tests/test_fit.py (sign-inverted profile refused); impulse bench
   * - R6
     - Without a cascode the PMOS copy carried about 3% too much at ff_hot, so the edge sum failed.
     - medium
     - Cascoded PMOS copy, with its gate from a narrow replica in the bias generator. The NMOS mirror diode is cascoded too, so the drains of the diode and both copies match.
     - edge_balance rows at every corner
   * - R7
     - With bias currents near 145 nA the VR and VRW lines (20 to 30 pF) charged in 150 to 190 us, close to the 200 us start-up row.
     - medium
     - IBG = IBR = 0.5 uA, carried straight by the bias pair diodes that drive the lines.
     - startup row at every corner
   * - S1
     - The output follower's bias, copied through a PMOS on the gate line and an NMOS mirror, is positive feedback and leaves about 17 degrees of margin at mid-range currents, which a check at 1 nA and 300 nA alone would miss.
     - high
     - The positive-feedback copy was never built: the output mirror has no follower, and the input follower's tracking sink is a diode-connected copy on its own gate line, which adds conductance. The sweep the case asks for did find a low margin of another cause: with a sink equal to the mirror diode the gate-line pole sat below the loop crossover (33.5 degrees at tt, dark row at 300 nA). The sink is now three times the mirror diode, in short devices, the follower is wider, and a 150 nA floor keeps the follower above its own leakage at ff_hot (design notes).
     - stability row at every corner, smallest margin over 1, 3, 10, 20, 50, 100 and 300 nA on a uniform row and on one lit pixel in a dark row, loop broken at the follower gate
   * - S2
     - The Python model gives zero fixed pattern for a uniform input whatever the alpha sigma, because no lateral current flows, so it cannot reproduce the fixed pattern.
     - medium
     - The model carries per-pixel gains of copies b and c (with their correlation), of the PMOS copy and of the vertical, and per-segment alpha. The model_fpn bench measures their sigmas on 32 copies of each pixel block and two arrays in every sample, and compares the model's pattern at a uniform 10 nA with the row's in the same sample. The model reads 9.6% (narrow) and 7.1% (wide) below the row, as a mean over 10 samples (sign-off run of 08:07 UTC, extracted array).
     - model_fpn_narrow and model_fpn_wide rows (own, 10 samples at tt, within 15%)

Review of the layout and model plan
-----------------------------------

A second review read the Layout, Model and Run time parts of the plan against the first schematic, the kit's LVS deck and the sign-off command's rules. Cases L6 and L7 were found by trial runs of the first schematic rather than by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The array could not pass the kit's KLayout LVS: the deck drops all-VSS dummies on the layout side only, so schematic dummies leave one device too many, and a ptap1 PCell tie is extracted as a device the schematic lacks.
     - high
     - The array schematic holds no dummy devices. The ties are drawn as plain layers. scripts/make_netlists.py types out a CDL copy of the schematic for the kit's deck.
     - ``make layout`` (layout/kit_lvs.py, the kit's LVS, in CI); lvs in ``signoff run signoff/diffusor_array.toml``
   * - L2
     - A bench on a row without samples gets no mismatch, so model sigmas taken from it would be zero.
     - high
     - The sigmas come from the model_fpn bench, which runs only in sampled runs and refuses a run without a seed. The model refuses a zero sigma when it reads them.
     - model_fpn rows; tests/test_model.py and tests/test_model_mismatch.py
   * - L3
     - The first planned model fault sat in the drawn array, where the extracted netlist never sees a patch to the schematic.
     - high
     - The model fault is the bias pair's IBR diode typed at 65 fingers instead of 130, in the bias generator, which is never drawn. It replaces the planned wide-group fault, which could move no model figure. The transistors' alpha doubles while the model keeps the array's width ratio times IBR/IBG, so the model's space constant is off by 29% (narrow) and 30% (wide) at tt (model bench on a patched copy, extracted array).
     - faults ibr_diode_half_wide and ibr_diode_half_narrow on the model_wide and model_narrow rows, at every corner
   * - L4
     - The run-time estimate rested on the stability bench, which holds no array, while every other bench grows about threefold once each finger is its own device.
     - medium
     - The range and start-up benches were timed at ss_cold on the extracted array with one device per finger (range 234 s against 85 s with each group merged, run beside other simulations). The row signs off on Magic's netlist with one device per finger, because the whole sign-off of the row took 10 to 12 minutes on 8 cores with it, and the merged netlist read about 11% less node capacitance.
     - CI time in the closing record of each run
   * - L5
     - The analog configuration's only row (spread of alpha) could not fail after capacitance-only extraction.
     - medium
     - The row is the interior node capacitance of the drawn array, every vertical at 1 nA, at most 250 fF. Settling at ss_cold grows by about 0.045 us per fF (11.99 us at 135 fF and 14.07 us at 181 fF), so 250 fF keeps it near 17 us against the 20 us row.
     - node_cap row in ``signoff run signoff/diffusor_array.toml``
   * - L6
     - With the array expanded to one device per finger, the range bench at ss_cold lost its operating points at 50 to 300 nA, fell back to a transient and gave a profile of the wrong sign.
     - high
     - Each input node has a small dark-level source, so no node depends on leakage alone, and the benches run without dark current at the project's tolerance. Every bench post refuses a run whose log shows the transient fallback. The fingers of each group share their diffusions in the layout.
     - tests/test_bench_log.py; every bench at every corner in ``signoff run``; the fallback table of runs/corners.md
   * - L7
     - With all 16 inputs equal every output should be zero, but each sank 4.4 to 5.8% of the input at 100 nA and 16 to 21% at 300 nA, because the PMOS copy and, at ff_hot, copy b lost saturation.
     - high
     - A dense VCP replica at 300 nA, a wider PMOS cascode, and VS moved up by about 60 mV (design notes). The row holds 10 and 100 nA at every corner. At 1 nA it misses at ff_hot (5.24%), listed with three attempts. The 300 nA point is a stretch row.
     - uniform_1n, uniform_10n, uniform_100n and uniform_300n rows at every corner

Review of the pixel and overload plan
------------------------------------

A third review read the plan for finishing the pixel (margins, overload, output modes and the drawn pixel) against the as-built schematics and the design notes. The modes and the drawn pixel are later steps, so their cases are listed here without a covering run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - In the SMOOTH and RAW modes the dark level (0.42 to 0.69 nA) stays on every output, and a copy cut off at its cascode gate keeps leaking into OUTn at ff_hot.
     - high
     - Copy c is steered to VDD and the PMOS copy to VSS through a second device beside its cascode, so the cascode left on OUTn holds a reverse VGS of 0.5 V or more. The mode rows judge the gain with the all-dark row subtracted, and the datasheet gives the dark output of each mode (design notes, output modes).
     - smooth_gain and raw_gain at 1, 10 and 100 nA, off_copy_leakage (13.4 pA at ff_hot, limit 50 pA) and both_high_output at every corner; fault smooth_inverted
   * - P2
     - Drawing the pixel cannot win fixed-pattern margin in simulation, because the kit's mismatch is an independent draw per device, and adding area to diode a and copy c grows the gate line.
     - high
     - Gate area moved at a fixed W/L from copy b to diode a and copy c (design notes, fixed pattern of the pixel). The drawn pixel and the array are simulated from their merged extraction, one device per schematic device, so each sample keeps the schematic's draws (design notes, merged extraction of the drawn cells). The common centroid of the stacks and the interdigitated PMOS pair show in silicon, not in simulation.
     - fpn rows on the extracted pixel and array; ``make mismatch SEEDS=20`` before (schematic pixel) and after (extracted pixel), runs/mismatch.txt
   * - P3
     - Per-finger extraction of the pixel would about triple every whole-row bench and overrun CI.
     - high
     - The row is signed off on the merged extraction of the pixel and the array (``make extract``, layout/merge_extracted.py). The range bench and the model bench's array runs reach their points by DC sweeps, which the extracted pixel needed to converge. The range bench at ss_cold takes 28 s on the extracted pixel and merged array, against 218 s on the schematic pixel with the array one device per finger.
     - CI time in the closing record; design notes, merged extraction and operating points with the pixel extracted
   * - P4
     - A narrow PMOS pair for the uniform field at 1 nA takes the vertical out of saturation at 100 nA at ss_cold.
     - medium
     - The pair is sized at W/L 0.26 (3.2 um by 12.5 um), which keeps about 0.1 V across the vertical at 100 nA at ss_cold, and the PMOS cascode is 3 um wide to cut its junction leakage into OUTn (design notes, uniform field at 1 nA at ff_hot).
     - uniform_1n at ff_hot; range and uniform_100n rows at ss_cold
   * - P5
     - An own row of a drawn output mirror on Dn against a limit taken from the settling row cannot fail.
     - medium
     - Each drawn pixel cell has a configuration of kind analog with rows at each corner on its own node: the gate line G of the input mirror within its schematic figure plus 40 fF, and Dn of the output mirror within its schematic figure plus the 5 fF that the row's netlist estimated for Dn. The Dn rows miss under Magic, whose rules count the gates' channel area again as poly (a 'tool:' row in signoff/pending); the same figure less that term is met (design notes, Dn of the drawn output mirror).
     - signoff/input_mirror.toml and signoff/output_mirror.toml
   * - O1
     - No passive clamp fits between the pin at 300 nA (0.93 V at ss_cold) and VDD, and a clamp with gain is a loop on the pin that no row sees.
     - high
     - A limit on the input follower near 1 uA of input, and a clamp from the pin to VSS gated by the follower's drain, with no standing current and off the gate line (design notes, one bright pixel corrupting the row and clamp window at ss_cold).
     - overload_pin at 1, 3 and 10 uA, overload_vsn and overload_containment at every corner; stability row at 1 uA and stability_clamp (gain margin) at 3 and 10 uA; fault limit_left_out
   * - O2
     - A clamp that steals current at 300 nA would pass every binding row.
     - medium
     - The clamp's own branch current is read on the schematic pixel.
     - clamp_leakage_300n and clamp_leakage_1n at every corner
   * - O3
     - A recovery row at 1% of each output's final value asks for 0.1 pA.
     - high
     - Every output within 0.1 nA of its 10 nA operating point by 100 us after the step back.
     - overload_recovery at ss_cold

Review of the pixel as built
----------------------------

A fourth review read the landed pixel (input mirror with its limit and clamp, output mirror, bias generator), the overload and start-up benches and the design notes, and measured each finding with runs of the landed row (wide range, schematic pixel with the extracted array). B5 and B6 came from the review of that landing. B3 and B4 were covered when the output modes were built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A bright region corrupts the row. Each clipped pixel sent about 5 uA into VSN, whose sink took about 20 uA: eight pixels at 10 uA moved VSN by 53 to 100 mV and put a pin at 1.099 V at ss_cold, and a flooded row read 25 to 77% of the clip current on every output.
     - high
     - A short, high-threshold VSN sink that keeps its follower saturated at light load, a clip lowered to 400 to 590 nA, which halves what a clipped pixel sends into VSN, and 8 um input cascodes, which keep the stacks in saturation up to the clip (design notes, bright regions and a flooded row).
     - region_vsn, region_pin, region_containment and flood_uniform at every corner; fault vsn_sink_former
   * - B2
     - A dark pixel starts slowly: after EN rises it refills about 0.3 pF from its dark level alone, and with half the row dark the outputs settled only after 418 us at ss_cold.
     - medium
     - A start-up window from the bias generator precharges every pin from VDD until a timer charged from VPB closes it, with no current into the pin after that (design notes, dark start).
     - startup_dark at every corner; startup
   * - B3
     - A RANGE change from narrow to wide settles in 42 us at ss_cold, because VRW takes its charge from the IBR line.
     - medium
     - The range switch stays open for a 5 to 8 us window after RANGE rises, while an OTA drives VRW to VR from VDD, and closes when VRW is within a few mV of VR. In the narrow range a follower holds VRW 0.4 V below VR instead of at VSS (design notes, RANGE change).
     - range_settling at ss_cold: 19.2 us narrow to wide and 18.1 us back (sign-off run of 00:15 UTC)
   * - B4
     - Mode lines made from VCP or VCN by pass gates would disturb every pixel's limit and cascodes when a mode changes.
     - high
     - VCNC, CSTR and VCPO each come from a replica of its own in bias_gen and switch only between it and its rail. VCN and VCP are not touched by a mode change.
     - mode_settling (4.85 us at ss_cold) and pin_change_clamp (largest clamp current 0.0007 nA through the six changes, limit 0.3 nA)
   * - B5
     - The wider follower lowered the pin, so diode a had no drain headroom at 1 nA at ff_hot, and flat_narrow and flat_wide at ff_hot went from 1.27% and 0.88% to 3.94% and 4.56%.
     - medium
     - Not reached. Three level shifters between the follower and the gate line were tried and each lost the stability row or raised the overload pin, and the clamp's own leakage into the pin holds the rows near 1.5% even with full headroom (design notes, space constant at 1 nA at ff_hot). With the changes of B1 and B2 the rows read 3.52% and 3.88%, and with the tripled dark level of the output modes 1.56% and 1.37% (sign-off run of 00:15 UTC).
     - flat_narrow and flat_wide at ff_hot (limit 15%, met); the 1.5% aim is listed in signoff/pending
   * - B6
     - ``make deps`` installed into the system Python with pip, which a distribution Python refuses (PEP 668), so the README's first command failed on a fresh Debian or Ubuntu machine.
     - medium
     - The make targets create and use a virtual environment in build/venv, and CI puts it first on PATH.
     - ``make bench`` and ``make test`` from a clean clone with an empty HOME and the distribution's python3 (3.13) first on PATH
   * - B7
     - RANGE change time and supply figures omitted their input and mode: a plain edge settles slower after a change to wide; SMOOTH adds about 1.6 uA.
     - low
     - Both documents name the pin-change input and centre-surround mode.
     - documents only

Earlier open items
------------------

- R4 (output PMOS leakage) stays open. The PMOS pair still conducts about 30 pA at VGS = 0 at ff_hot against the 5 pA bound, but the uniform row at 1 nA at ff_hot is now met, because that miss came from drain-voltage error rather than leakage (case P4).
- Dark pixel: a pixel with no light now carries 0.42 to 0.69 nA from its dark-level source, so its input node has a DC level at every corner. runs/dark_pixel.txt records the all-dark operating point and the settling of one pixel that steps from dark to 1 nA and to 10 nA at ss_cold.
- Photodiode pin: at ss_cold the pin sits at 0.85 V at 100 nA and 0.93 V at 300 nA on 1.08 V, so the photodiode keeps more than 0.2 V at 100 nA. The crossing and corner runs of runs/corners.md record the highest pin voltage of the range and edge benches.
