JiaSurroundRow overload bench
.include ../circuits/surround_row.spice

VDD VDD 0 {vdd}
VMDD VDD VDDROW 0
XDUT VDDROW 0 IPH1 IPH2 IPH3 IPH4 IPH5 IPH6 IPH7 IPH8 IPH9 IPH10 IPH11 IPH12 IPH13 IPH14 IPH15 IPH16 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 OUT16 IBG IBR RANGE EN SMOOTH RAW surround_row

* photodiodes at 10 nA, pixel 8 on the sweep path
* Each photodiode is its current source and 200 fF with its junction to VDD,
* which conducts once the pin rises about half a volt above VDD.
* The junction moves no figure of the healthy row, whose pins stay below VDD.
IPD1 VDD IPH1 10n
CPD1 IPH1 0 200f
DPD1 IPH1 VDD photodiode
IPD2 VDD IPH2 10n
CPD2 IPH2 0 200f
DPD2 IPH2 VDD photodiode
IPD3 VDD IPH3 10n
CPD3 IPH3 0 200f
DPD3 IPH3 VDD photodiode
IPD4 VDD IPH4 10n
CPD4 IPH4 0 200f
DPD4 IPH4 VDD photodiode
IPD5 VDD IPH5 10n
CPD5 IPH5 0 200f
DPD5 IPH5 VDD photodiode
IPD6 VDD IPH6 10n
CPD6 IPH6 0 200f
DPD6 IPH6 VDD photodiode
IPD7 VDD IPH7 10n
CPD7 IPH7 0 200f
DPD7 IPH7 VDD photodiode
BPD8 VDD P8 I = 1u * pwl(v(PATH), 0,0.001, 1,0.001, 2,0.003, 3,0.01, 4,0.01, 5,0.03, 6,0.1, 7,0.2,
+ 8,0.3, 9,0.3, 10,0.4, 11,0.45, 12,0.5, 13,0.55, 14,0.6, 15,0.7, 16,0.8, 17,1, 18,1, 19,1.5, 20,2,
+ 21,3, 22,3, 23,5, 24,7, 25,10, 26,10, 27,0.01)
VMP8 P8 IPH8 0
CPD8 IPH8 0 200f
DPD8 IPH8 VDD photodiode
IPD9 VDD IPH9 10n
CPD9 IPH9 0 200f
DPD9 IPH9 VDD photodiode
IPD10 VDD IPH10 10n
CPD10 IPH10 0 200f
DPD10 IPH10 VDD photodiode
IPD11 VDD IPH11 10n
CPD11 IPH11 0 200f
DPD11 IPH11 VDD photodiode
IPD12 VDD IPH12 10n
CPD12 IPH12 0 200f
DPD12 IPH12 VDD photodiode
IPD13 VDD IPH13 10n
CPD13 IPH13 0 200f
DPD13 IPH13 VDD photodiode
IPD14 VDD IPH14 10n
CPD14 IPH14 0 200f
DPD14 IPH14 VDD photodiode
IPD15 VDD IPH15 10n
CPD15 IPH15 0 200f
DPD15 IPH15 VDD photodiode
IPD16 VDD IPH16 10n
CPD16 IPH16 0 200f
DPD16 IPH16 VDD photodiode
.model photodiode D(is=1f cjo=0)

* sweep path of pixel 8, in uA
* The DC sweep steps pixel 8 from 1 nA to 10 uA and passes the clip in small
* steps, so each operating point starts from the one before instead of from
* scratch. The post finds its points by the metered currents and reads each
* from a second solve at the same input, because the first solve after a long
* step can leave the pin up to 0.1 mV from the solution. The transient starts
* from the 10 uA operating point and steps pixel 8 back to 10 nA (point 27)
* after 1 us. A longer hold adds only run time, and under the planted fault
* limit_left_out it let the unstable 10 uA state break into an oscillation on
* which ngspice stopped at ff_hot.
VPATH PATH 0 DC 26 PWL(0 26 1u 26 1.01u 27)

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
set appendwrite
* operating points: pixel 8 from 1 nA to 10 uA over a 10 nA row
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMP8) @IPD1[current] @IPD2[current] @IPD3[current] @IPD4[current] @IPD5[current] @IPD6[current] @IPD7[current] @IPD9[current] @IPD10[current] @IPD11[current] @IPD12[current] @IPD13[current] @IPD14[current] @IPD15[current] @IPD16[current] v(VDD) v(RANGE) v(IPH8) v(xdut.vsn) i(VMDD) @n.xdut.xin8.xac.nsg13_lv_nmos[ids] @n.xdut.xin8.xcl.nsg13_lv_pmos[ids]
dc VPATH 0 26 1
write overload.raw

* recovery: pixel 8 from 10 uA back to 10 nA at 1 us, only the outputs saved
delete all
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16)
tran 0.1u 121u 0 0.1u
write overload.raw
.endc
.end
