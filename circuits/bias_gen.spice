* Bias generator

.subckt bias_gen VDD VSS IBG IBR RANGE EN SMOOTH RAW VRW VCN VCP VFN VSN VPB ENB PREB VCNC CSTR VCPO PSTRB

* enable and range inverters
XENP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRGP RGB RANGE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRGN RGB RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* mode decode
* SMOOTH steers copy c to VDD, RAW steers the PMOS copy to VSS, and both high
* leave OUTn with neither copy
XSMP SMB SMOOTH VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSMN SMB SMOOTH VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSDP SMD SMB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSDN SMD SMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRAP RWB RAW VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRAN RWB RAW VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRBP RWD RWB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRBN RWD RWB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPSP PSTRB RWD VDD VDD sg13_lv_pmos w=2u l=0.13u         ; low in RAW
XPSN PSTRB RWD VSS VSS sg13_lv_nmos w=1u l=0.13u

* bias pair on level VS; IBG carries VG and IBR carries VR
XMG IBG IBG VS VSS sg13_lv_nmos w=130u l=10u ng=130    ; array unit finger: Iv = 15 nA puts a node at VS
XMR IBR IBR VS VSS sg13_lv_nmos w=130u l=10u ng=130    ; matches XMG, so VR - VG = n UT ln(IBR/IBG)

* reference copy of IBG
XGC VPB IBG VS VSS sg13_lv_nmos w=13u l=10u ng=13      ; 50 nA
XPB VPB VPB VDD VDD sg13_lv_pmos w=2u l=2u             ; PMOS reference line, 50 nA a unit

* level VS
XS VS VS VSS VSS sg13_lv_nmos w=0.3u l=4u              ; diode: 0.45 V (ff_hot) to 0.56 V (ss_cold), so copy b keeps its cascode saturated at ff_hot and the vertical keeps 0.15 V at ss_cold

* level VSN, flipped follower
XN3 VRN VRN VSS VSS sg13_lv_nmos w=0.3u l=6u           ; narrow: its VGS at 50 nA less that of XN1 sets VSN
XN3B VRN VPB VDD VDD sg13_lv_pmos w=2u l=2u
XN1 XN VRN VSN VSS sg13_lv_nmos w=8u l=2u ng=2          ; VSN about 0.13 V, which keeps the photodiode pin below 0.88 V at 100 nA at ss_cold
XN1B XN VPB VDD VDD sg13_lv_pmos w=2u l=2u
XN2 VSN XN VSS VSS sg13_lv_nmos w=1u l=0.13u           ; short, so its high threshold keeps XN1 saturated at light load at ff_hot, and still sinks 16 clipped pixels (about 45 uA) at ss_cold

* follower floor, 150 nA in each pixel
XFD VFN VFN VSS VSS sg13_lv_nmos w=2u l=1u            ; the pixel floor XFL is 1.5 times this diode
XFB VFN VPB VDD VDD sg13_lv_pmos w=4u l=2u             ; 100 nA

* NMOS cascode gate: a narrow replica of the pixel cascode at 150 nA
XCN VCN VCN VSN VSS sg13_lv_nmos w=0.3u l=0.5u         ; same L, so the step over VSN tracks the threshold
XCNB1 VCN VPB VDD VDD sg13_lv_pmos w=2u l=2u
XCNB2 VCN VPB VDD VDD sg13_lv_pmos w=2u l=2u
XCNB3 VCN VPB VDD VDD sg13_lv_pmos w=2u l=2u

* PMOS cascode gate: a dense replica, so the copy keeps 0.2 V or more up to 300 nA
XCP VCP VCP VDD VDD sg13_lv_pmos w=0.3u l=2u
XCPB VCP VFN VSS VSS sg13_lv_nmos w=6u l=1u           ; 300 nA, three times the floor diode; off the VS level, which leaves no headroom at ss_cold

* copy c cascode gate: its own replica of VCN, switched to VSS in SMOOTH
* VCN and VCP never switch, because they also gate diode a, copy b and every limit.
XCNR VCNC VCNC VSN VSS sg13_lv_nmos w=0.3u l=0.5u        ; same replica as XCN
XCNRB1 cnf VPB VDD VDD sg13_lv_pmos w=2u l=2u
XCNRB2 cnf VPB VDD VDD sg13_lv_pmos w=2u l=2u
XCNRB3 cnf VPB VDD VDD sg13_lv_pmos w=2u l=2u
XCNRS VCNC SMD cnf VDD sg13_lv_pmos w=1u l=0.13u     ; cuts the feed in SMOOTH
XCNRD VCNC SMD VSS VSS sg13_lv_nmos w=1u l=0.13u     ; parks cascode c at VSS
XOFCC VCNC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* steering cascode gate: a third replica of VCN, switched to VSS unless SMOOTH
* The steering cascode then holds nc where cascode c held it, so copy c's
* drain does not have to be discharged by a dark pixel's own current.
XCSR CSTR CSTR VSN VSS sg13_lv_nmos w=0.3u l=0.5u        ; same replica as XCN
XCSRB csf VPB VDD VDD sg13_lv_pmos w=6u l=2u             ; 150 nA
XCSRS CSTR SMB csf VDD sg13_lv_pmos w=1u l=0.13u        ; feeds the replica in SMOOTH
XCSRD CSTR SMB VSS VSS sg13_lv_nmos w=1u l=0.13u        ; parks the steering cascodes at VSS
XOFCS CSTR ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* PMOS copy cascode gate: its own replica of VCP, switched to VDD in RAW
XCPR VCPO VCPO VDD VDD sg13_lv_pmos w=0.3u l=4u         ; XCP at half its length and half its current, so the same level
XCPRB cpf VFN VSS VSS sg13_lv_nmos w=3u l=1u             ; 150 nA
XCPRS VCPO RWB cpf VSS sg13_lv_nmos w=1u l=0.13u        ; cuts the sink in RAW
XCPRU VCPO RWB VDD VDD sg13_lv_pmos w=1u l=0.13u        ; parks the PMOS cascode at VDD
XOFPO VCPO EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* range switch: VRW follows VR in the wide range
* The switch closes only after the boost window below, so IBR never has to
* charge VRW (825 unit fingers of lateral gate) and VR does not sag.
XRWN IBR SW VRW VSS sg13_lv_nmos w=2u l=0.13u
XRWP IBR SWB VRW VDD sg13_lv_pmos w=2u l=0.13u
XSWP1 SWB RANGE VDD VDD sg13_lv_pmos w=0.3u l=0.13u      ; SWB = not (RANGE and BSTB)
XSWP2 SWB BSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSWN1 SWB RANGE sw1 VSS sg13_lv_nmos w=0.3u l=0.13u
XSWN2 sw1 BSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSWIP SW SWB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSWIN SW SWB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* narrow-range level of VRW
* A follower holds VRW about 0.4 V below VR, where the wide laterals are off,
* and a diode to VSS pulls it there after a change to narrow.
XRWF VDD IBR VRW VSS sg13_lv_nmos w=0.3u l=10u           ; long and narrow: a large VGS at tens of nA, and a few pA at zero VGS in the wide range
XRWD VRW RGB rwk VSS sg13_lv_nmos w=4u l=0.13u
XRWK rwk rwk VSS VSS sg13_lv_nmos w=4u l=0.5u            ; strong well above its level, so VRW leaves VR within about 1 us

* range boost window
* BSTB is low for 5 to 8 us after RANGE rises with EN high, while the boost
* amplifier drives VRW to VR and the range switch is still open.
XBC BW VPB VDD VDD sg13_lv_pmos w=0.5u l=2u              ; a quarter of a reference unit
XBK BW VSS cap_cmim w=10u l=10u                          ; 0.15 pF
XBR1 BW RGB br1 VSS sg13_lv_nmos w=0.3u l=0.13u          ; empties BW while RANGE is low and EN is high
XBR3 br1 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBR2 BW EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u           ; fills BW while EN is low, so no window opens at start-up: its end stopped start-up transients
XBIP BWI BW VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XBIN BWI BW VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBH BW BWI VDD VDD sg13_lv_pmos w=0.3u l=1u               ; pulls BW up once BWI falls, so the window ends in one fast edge
XBJP BWJ BWI VDD VDD sg13_lv_pmos w=0.3u l=0.13u          ; two more stages sharpen the window's end
XBJN BWJ BWI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBKP BWK BWJ VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XBKN BWK BWJ VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBNP1 BSTB RANGE VDD VDD sg13_lv_pmos w=0.3u l=0.13u     ; BSTB = not (RANGE and BWK and EN)
XBNP2 BSTB BWK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XBNP3 BSTB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XBNN1 BSTB RANGE bn1 VSS sg13_lv_nmos w=0.3u l=0.13u
XBNN2 bn1 BWK bn2 VSS sg13_lv_nmos w=0.3u l=0.13u
XBNN3 bn2 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBSP BST BSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XBSN BST BSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* boost amplifier, a symmetrical OTA in unity gain from VR to VRW
* Its output carries four times each input branch, so VRW slews at about 1 V/us.
XOT ot VFN VSS VSS sg13_lv_nmos w=20u l=1u ng=2         ; ten floor diodes; about 3 uA at ss_cold, with 0.2 V more drain than the diode
XOTS ots BST ot VSS sg13_lv_nmos w=2u l=0.13u
XO1 o1 IBR ots VSS sg13_lv_nmos w=8u l=2u                ; input pair, 16 um2 each, for about 1 mV of offset
XO2 o2 VRW ots VSS sg13_lv_nmos w=8u l=2u
XOP1 o1 o1 VDD VDD sg13_lv_pmos w=8u l=2u                ; wide, so the pair keeps its drain headroom at ss_cold
XOP2 o2 o2 VDD VDD sg13_lv_pmos w=8u l=2u
XOP3 VRW o1 VDD VDD sg13_lv_pmos w=32u l=2u ng=4         ; sources 4 I1 into VRW
XOP4 o4 o2 VDD VDD sg13_lv_pmos w=8u l=2u
XON4 o4 o4 VSS VSS sg13_lv_nmos w=2u l=8u                ; long, so the sink copy holds its ratio at 0.8 V of drain
XON5 VRW o4 VSS VSS sg13_lv_nmos w=7.6u l=8u ng=4         ; sinks 4 I2 from VRW, 5% narrow to offset its higher drain voltage
XOU1 o1 BST VDD VDD sg13_lv_pmos w=0.3u l=0.13u          ; hold the amplifier off outside the window
XOU2 o2 BST VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XOD4 o4 BSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XOSU ots BST VDD VDD sg13_lv_pmos w=0.3u l=0.13u           ; and its tail node, so the off amplifier has no weakly held node

* start-up precharge window
* PREB is low from EN rising until the reference line has charged TW past the
* inverter threshold. TW charges only once VPB carries current, so the window
* lasts until the bias lines are up, about 25 to 45 us over the corners.
XTC TW VPB VDD VDD sg13_lv_pmos w=0.5u l=2u             ; a quarter of a reference unit
XTK TW VSS cap_cmim w=20u l=20u                         ; 0.6 pF; a thin-oxide gate would leak about 25 nA at VDD
XTR TW ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u          ; empties TW while EN is low
XTIP TWB TW VDD VDD sg13_lv_pmos w=0.3u l=1u            ; long, so the slow TW edge draws little
XTIN TWB TW VSS VSS sg13_lv_nmos w=0.3u l=1u
XPBP1 PREB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u       ; PREB = not (EN and TWB)
XPBP2 PREB TWB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPBN1 PREB EN pbn VSS sg13_lv_nmos w=0.3u l=0.13u
XPBN2 pbn TWB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* power-down
XOFG IBG ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XOFR IBR ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XOFW VRW ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XOFF VFN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XOFC VCN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XOFP VCP EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* hold the inner bias nodes
* XN is pulled to VDD, not to VSS, so XN2 holds VSN and with it every mirror
* stack of the row at VSS. Without these two, VSN and VPB are set by leakage
* alone, and the EN-low operating point at ss_cold needs ngspice's transient
* fallback. Long PMOS devices leak least here: 22 pA each at ff_hot.
XOFX XN EN VDD VDD sg13_lv_pmos w=0.3u l=2u
XOFB VPB EN VDD VDD sg13_lv_pmos w=0.3u l=2u
.ends
