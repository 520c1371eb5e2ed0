JiaSurroundRow pin change bench
.include ../circuits/surround_row.spice

VDD VDD 0 {vdd}
XDUT VDD 0 IPH1 IPH2 IPH3 IPH4 IPH5 IPH6 IPH7 IPH8 IPH9 IPH10 IPH11 IPH12 IPH13 IPH14 IPH15 IPH16 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 OUT16 IBG IBR RANGE EN SMOOTH RAW surround_row

* photodiodes: the edge, with pixels 1 to 4 dark and pixel 12 at 300 nA
IPD1 VDD IPH1 0
CPD1 IPH1 0 200f
IPD2 VDD IPH2 0
CPD2 IPH2 0 200f
IPD3 VDD IPH3 0
CPD3 IPH3 0 200f
IPD4 VDD IPH4 0
CPD4 IPH4 0 200f
IPD5 VDD IPH5 2n
CPD5 IPH5 0 200f
IPD6 VDD IPH6 2n
CPD6 IPH6 0 200f
IPD7 VDD IPH7 2n
CPD7 IPH7 0 200f
IPD8 VDD IPH8 2n
CPD8 IPH8 0 200f
IPD9 VDD IPH9 10n
CPD9 IPH9 0 200f
IPD10 VDD IPH10 10n
CPD10 IPH10 0 200f
IPD11 VDD IPH11 10n
CPD11 IPH11 0 200f
IPD12 VDD IPH12 300n
CPD12 IPH12 0 200f
IPD13 VDD IPH13 10n
CPD13 IPH13 0 200f
IPD14 VDD IPH14 10n
CPD14 IPH14 0 200f
IPD15 VDD IPH15 10n
CPD15 IPH15 0 200f
IPD16 VDD IPH16 10n
CPD16 IPH16 0 200f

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

* pin changes through 1 kOhm with 10 ns edges, 60 us apart
* RANGE narrow to wide at 20 us and back at 80 us, SMOOTH on at 140 us and off at 200 us,
* RAW on at 260 us and off at 320 us
VRANGE RANGE_DRV 0 PWL(0 0 20u 0 20.01u {vdd} 80u {vdd} 80.01u 0)
RRANGE RANGE_DRV RANGE 1k
VEN EN_DRV 0 {vdd}
REN EN_DRV EN 1k
VSMOOTH SMOOTH_DRV 0 PWL(0 0 140u 0 140.01u {vdd} 200u {vdd} 200.01u 0)
RSMOOTH SMOOTH_DRV SMOOTH 1k
VRAW RAW_DRV 0 PWL(0 0 260u 0 260.01u {vdd} 320u {vdd} 320.01u 0)
RRAW RAW_DRV RAW 1k

.control
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) v(RANGE) v(SMOOTH) v(RAW) v(VDD) @n.xdut.xin1.xcl.nsg13_lv_pmos[ids] @n.xdut.xin2.xcl.nsg13_lv_pmos[ids] @n.xdut.xin3.xcl.nsg13_lv_pmos[ids] @n.xdut.xin4.xcl.nsg13_lv_pmos[ids] @n.xdut.xin5.xcl.nsg13_lv_pmos[ids] @n.xdut.xin6.xcl.nsg13_lv_pmos[ids] @n.xdut.xin7.xcl.nsg13_lv_pmos[ids] @n.xdut.xin8.xcl.nsg13_lv_pmos[ids] @n.xdut.xin9.xcl.nsg13_lv_pmos[ids] @n.xdut.xin10.xcl.nsg13_lv_pmos[ids] @n.xdut.xin11.xcl.nsg13_lv_pmos[ids] @n.xdut.xin12.xcl.nsg13_lv_pmos[ids] @n.xdut.xin13.xcl.nsg13_lv_pmos[ids] @n.xdut.xin14.xcl.nsg13_lv_pmos[ids] @n.xdut.xin15.xcl.nsg13_lv_pmos[ids] @n.xdut.xin16.xcl.nsg13_lv_pmos[ids]
* Use a 0.1 us step: with 0.2 us ngspice stopped on a time step too small where the
* range boost window ends (at tt).
tran 0.1u 380u 0 0.1u
write pin_change.raw
.endc
.end
