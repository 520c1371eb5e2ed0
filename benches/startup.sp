JiaSurroundRow startup bench
.include ../circuits/surround_row.spice

VDD VDD 0 {vdd}
XDUT VDD 0 IPH1 IPH2 IPH3 IPH4 IPH5 IPH6 IPH7 IPH8 IPH9 IPH10 IPH11 IPH12 IPH13 IPH14 IPH15 IPH16 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 OUT16 IBG IBR RANGE EN SMOOTH RAW surround_row

* photodiodes, 2 nA to 10 nA edge between nodes 8 and 9
IPD1 VDD IPH1 2n
CPD1 IPH1 0 200f
IPD2 VDD IPH2 2n
CPD2 IPH2 0 200f
IPD3 VDD IPH3 2n
CPD3 IPH3 0 200f
IPD4 VDD IPH4 2n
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
IPD12 VDD IPH12 10n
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

* wide range, enable rises at 1 us
VRANGE RANGE_DRV 0 {vdd}
RRANGE RANGE_DRV RANGE 1k
VEN EN_DRV 0 PWL(0 0 1u 0 1.01u {vdd})
REN EN_DRV EN 1k
VSMOOTH SMOOTH_DRV 0 0
RSMOOTH SMOOTH_DRV SMOOTH 1k
VRAW RAW_DRV 0 0
RRAW RAW_DRV RAW 1k

.control
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) v(EN)
* Use the dark start-up bench's 0.2 us step: coarser steps stopped at the edge of a start-up window.
tran 0.1u 400u 0 0.2u
write startup.raw
.endc
.end
