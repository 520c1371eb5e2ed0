* Bias generator

.subckt bias_gen VDD VSS IBG IBR RANGE EN VRW VCN VCP VFN VSN VPB ENB PREB

* enable and range inverters
XENP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRGP RGB RANGE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRGN RGB RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u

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

* range switch: VRW follows VR in the wide range
XRWN IBR RANGE VRW VSS sg13_lv_nmos w=2u l=0.13u
XRWP IBR RGB VRW VDD sg13_lv_pmos w=2u l=0.13u
XRWD VRW RGB VSS VSS sg13_lv_nmos w=1u l=0.13u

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
