# Design notes

Each entry is a design failure met while building the first schematic, with its cause and the fix that went in. Figures are from the schematic at the corner named.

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
