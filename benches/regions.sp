JiaSurroundRow regions bench
.include ../circuits/surround_row.spice

VDD VDD 0 {vdd}
VMDD VDD VDDROW 0
XDUT VDDROW 0 IPH1 IPH2 IPH3 IPH4 IPH5 IPH6 IPH7 IPH8 IPH9 IPH10 IPH11 IPH12 IPH13 IPH14 IPH15 IPH16 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 OUT16 IBG IBR RANGE EN SMOOTH RAW surround_row

* photodiodes on their group's level
* Each photodiode is its current source and 200 fF with its junction to VDD,
* which conducts once the pin rises about half a volt above VDD.
* The junction moves no figure of the healthy row, whose pins stay below VDD.
BPD1 VDD IPH1 I = 1u * v(BACK)
CPD1 IPH1 0 200f
DPD1 IPH1 VDD photodiode
BPD2 VDD IPH2 I = 1u * v(BACK)
CPD2 IPH2 0 200f
DPD2 IPH2 VDD photodiode
BPD3 VDD IPH3 I = 1u * v(BACK)
CPD3 IPH3 0 200f
DPD3 IPH3 VDD photodiode
BPD4 VDD IPH4 I = 1u * v(BACK)
CPD4 IPH4 0 200f
DPD4 IPH4 VDD photodiode
BPD5 VDD IPH5 I = 1u * v(OUTER)
CPD5 IPH5 0 200f
DPD5 IPH5 VDD photodiode
BPD6 VDD IPH6 I = 1u * v(OUTER)
CPD6 IPH6 0 200f
DPD6 IPH6 VDD photodiode
BPD7 VDD IPH7 I = 1u * v(NEAR)
CPD7 IPH7 0 200f
DPD7 IPH7 VDD photodiode
BPD8 VDD IPH8 I = 1u * v(NEAR)
CPD8 IPH8 0 200f
DPD8 IPH8 VDD photodiode
BPD9 VDD IPH9 I = 1u * v(NEAR)
CPD9 IPH9 0 200f
DPD9 IPH9 VDD photodiode
BPD10 VDD IPH10 I = 1u * v(NEAR)
CPD10 IPH10 0 200f
DPD10 IPH10 VDD photodiode
BPD11 VDD IPH11 I = 1u * v(OUTER)
CPD11 IPH11 0 200f
DPD11 IPH11 VDD photodiode
BPD12 VDD IPH12 I = 1u * v(OUTER)
CPD12 IPH12 0 200f
DPD12 IPH12 VDD photodiode
BPD13 VDD IPH13 I = 1u * v(BACK)
CPD13 IPH13 0 200f
DPD13 IPH13 VDD photodiode
BPD14 VDD IPH14 I = 1u * v(BACK)
CPD14 IPH14 0 200f
DPD14 IPH14 VDD photodiode
BPD15 VDD IPH15 I = 1u * v(BACK)
CPD15 IPH15 0 200f
DPD15 IPH15 VDD photodiode
BPD16 VDD IPH16 I = 1u * v(BACK)
CPD16 IPH16 0 200f
DPD16 IPH16 VDD photodiode
.model photodiode D(is=1f cjo=0)

* group levels in uA along the sweep path
* Pixels 7 to 10 are NEAR, pixels 5, 6, 11 and 12 OUTER and the rest BACK.
* The DC sweep walks from the 10 nA row (point 1) to pixels 7 to 10 at 3 and
* 10 uA (12, 16), pixels 5 to 12 at 10 and 3 uA (30, 34) and every pixel at
* 1.5, 3 and 10 uA (45, 48, 52). Each rising input passes the clip in small
* steps, so every operating point starts from the one before instead of from
* scratch. The post finds its points by the metered currents and reads each
* from a second solve at the same inputs, because the first solve after a
* long step can leave a pin up to 0.1 mV from the solution.
VPATH PATH 0 0
BNEAR NEAR 0 V = pwl(v(PATH), 0,0.01, 1,0.01, 2,0.03, 3,0.1, 4,0.3, 5,0.4, 6,0.5, 7,0.6, 8,0.8,
+ 9,1, 10,2, 11,3, 12,3, 13,5, 14,7, 15,10, 30,10, 31,7, 32,5, 33,3, 34,3, 35,1.5, 45,1.5, 46,2,
+ 47,3, 48,3, 49,5, 50,7, 51,10, 52,10)
BOUTER OUTER 0 V = pwl(v(PATH), 0,0.01, 16,0.01, 17,0.03, 18,0.1, 19,0.3, 20,0.4, 21,0.5, 22,0.6,
+ 23,0.8, 24,1, 25,2, 26,3, 27,5, 28,7, 29,10, 30,10, 31,7, 32,5, 33,3, 34,3, 35,1.5, 45,1.5, 46,2,
+ 47,3, 48,3, 49,5, 50,7, 51,10, 52,10)
BBACK BACK 0 V = pwl(v(PATH), 0,0.01, 35,0.01, 36,0.03, 37,0.1, 38,0.3, 39,0.4, 40,0.5, 41,0.6,
+ 42,0.8, 43,1, 44,1.5, 45,1.5, 46,2, 47,3, 48,3, 49,5, 50,7, 51,10, 52,10)

* loads at 0.6 V
VLOAD1 OUT1 0 0.6
VLOAD2 OUT2 0 0.6
VLOAD3 OUT3 0 0.6
VLOAD4 OUT4 0 0.6
VLOAD5 OUT5 0 0.6
VLOAD6 OUT6 0 0.6
VLOAD7 OUT7 0 0.6
VLOAD8 OUT8 0 0.6
VLOAD9 OUT9 0 0.6
VLOAD10 OUT10 0 0.6
VLOAD11 OUT11 0 0.6
VLOAD12 OUT12 0 0.6
VLOAD13 OUT13 0 0.6
VLOAD14 OUT14 0 0.6
VLOAD15 OUT15 0 0.6
VLOAD16 OUT16 0 0.6

* bias currents
IBG VDD IBG 0.5u
CBG IBG 0 200f
IBR VDD IBR 0.5u
CBR IBR 0 200f

* wide range, enabled
VRANGE RANGE_DRV 0 {vdd}
RRANGE RANGE_DRV RANGE 1k
VEN EN_DRV 0 {vdd}
REN EN_DRV EN 1k
VSMOOTH SMOOTH_DRV 0 0
RSMOOTH SMOOTH_DRV SMOOTH 1k
VRAW RAW_DRV 0 0
RRAW RAW_DRV RAW 1k

.control
* operating points: bright regions and the flooded row over a 10 nA row
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) @BPD1[i] @BPD2[i] @BPD3[i] @BPD4[i] @BPD5[i] @BPD6[i] @BPD7[i] @BPD8[i] @BPD9[i] @BPD10[i] @BPD11[i] @BPD12[i] @BPD13[i] @BPD14[i] @BPD15[i] @BPD16[i] v(VDD) v(RANGE) v(IPH1) v(IPH2) v(IPH3) v(IPH4) v(IPH5) v(IPH6) v(IPH7) v(IPH8) v(IPH9) v(IPH10) v(IPH11) v(IPH12) v(IPH13) v(IPH14) v(IPH15) v(IPH16) v(xdut.vsn) i(VMDD) @n.xdut.xin8.xac.nsg13_lv_nmos[ids]
dc VPATH 0 52 1
write regions.raw
.endc
.end
