Design review
=============

The plan of JiaSurroundRow was reviewed before design work by reviewers who had no part in it, and a second list of cases was raised later against the same plan. The table keeps each finding with its failing case, its severity, the fix that went into the design (or the reason for none) and the test or run that covers it. Runs named here are made by ``make bench`` or by ``signoff run signoff/surround_row.toml``, on the schematic unless stated.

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
     - Mirror and vertical areas sized for a lower sigma. The input mirror devices are 37 um2 each, the vertical 50 um2 plus its cascode, the PMOS pair 16 um2 each.
     - fpn rows, 10 samples at tt
   * - R4
     - The output PMOS cannot meet both 10 pA of leakage at ff_hot and 0.5 V of VSG at 145 nA at ss_cold, and below its floor a diode-connected PMOS mirrors with reduced gain.
     - medium
     - Still open. The active PMOS diode of the plan was built and could not turn the PMOS off (design notes), so a plain diode with a 4 um by 4 um PMOS is used. Its leakage at ff_hot is 93 pA against the 5 pA bound, recorded in runs/leakage.csv and listed as pending.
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
     - Not built yet. The model must carry per-pixel sigmas of the input copies, the verticals and the output mirrors, taken from block runs, and compare its uniform 10 nA pattern with the fpn bench at tt. The rule is listed with the model in signoff/pending.
     - pending (model)
