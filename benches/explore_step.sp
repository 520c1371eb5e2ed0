JiaSurroundRow step bench for make bench (INPUT=step)
.include ../circuits/surround_row.spice

* every pixel sits at 1 nA; pixel {node} steps to amp at 10 us
.param wide=0 node=1 amp=10n

VDD VDD 0 {vdd}
XDUT VDD 0 IPH1 IPH2 IPH3 IPH4 IPH5 IPH6 IPH7 IPH8 IPH9 IPH10 IPH11 IPH12 IPH13 IPH14 IPH15 IPH16 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 OUT16 IBG IBR RANGE EN SMOOTH RAW surround_row

* photodiodes
.param top1 = {node == 1 ? amp : 1n}
IPD1 VDD IPH1 PWL(0 1n 10u 1n 10.01u {top1})
CPD1 IPH1 0 200f
.param top2 = {node == 2 ? amp : 1n}
IPD2 VDD IPH2 PWL(0 1n 10u 1n 10.01u {top2})
CPD2 IPH2 0 200f
.param top3 = {node == 3 ? amp : 1n}
IPD3 VDD IPH3 PWL(0 1n 10u 1n 10.01u {top3})
CPD3 IPH3 0 200f
.param top4 = {node == 4 ? amp : 1n}
IPD4 VDD IPH4 PWL(0 1n 10u 1n 10.01u {top4})
CPD4 IPH4 0 200f
.param top5 = {node == 5 ? amp : 1n}
IPD5 VDD IPH5 PWL(0 1n 10u 1n 10.01u {top5})
CPD5 IPH5 0 200f
.param top6 = {node == 6 ? amp : 1n}
IPD6 VDD IPH6 PWL(0 1n 10u 1n 10.01u {top6})
CPD6 IPH6 0 200f
.param top7 = {node == 7 ? amp : 1n}
IPD7 VDD IPH7 PWL(0 1n 10u 1n 10.01u {top7})
CPD7 IPH7 0 200f
.param top8 = {node == 8 ? amp : 1n}
IPD8 VDD IPH8 PWL(0 1n 10u 1n 10.01u {top8})
CPD8 IPH8 0 200f
.param top9 = {node == 9 ? amp : 1n}
IPD9 VDD IPH9 PWL(0 1n 10u 1n 10.01u {top9})
CPD9 IPH9 0 200f
.param top10 = {node == 10 ? amp : 1n}
IPD10 VDD IPH10 PWL(0 1n 10u 1n 10.01u {top10})
CPD10 IPH10 0 200f
.param top11 = {node == 11 ? amp : 1n}
IPD11 VDD IPH11 PWL(0 1n 10u 1n 10.01u {top11})
CPD11 IPH11 0 200f
.param top12 = {node == 12 ? amp : 1n}
IPD12 VDD IPH12 PWL(0 1n 10u 1n 10.01u {top12})
CPD12 IPH12 0 200f
.param top13 = {node == 13 ? amp : 1n}
IPD13 VDD IPH13 PWL(0 1n 10u 1n 10.01u {top13})
CPD13 IPH13 0 200f
.param top14 = {node == 14 ? amp : 1n}
IPD14 VDD IPH14 PWL(0 1n 10u 1n 10.01u {top14})
CPD14 IPH14 0 200f
.param top15 = {node == 15 ? amp : 1n}
IPD15 VDD IPH15 PWL(0 1n 10u 1n 10.01u {top15})
CPD15 IPH15 0 200f
.param top16 = {node == 16 ? amp : 1n}
IPD16 VDD IPH16 PWL(0 1n 10u 1n 10.01u {top16})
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

* range and enable through 1 kOhm
VRANGE RANGE_DRV 0 {wide*vdd}
RRANGE RANGE_DRV RANGE 1k
VEN EN_DRV 0 {vdd}
REN EN_DRV EN 1k
VSMOOTH SMOOTH_DRV 0 0
RSMOOTH SMOOTH_DRV SMOOTH 1k
VRAW RAW_DRV 0 0
RRAW RAW_DRV RAW 1k

.control
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16)
tran 0.1u 130u 0 0.1u
write explore_step.raw
.endc
.end
