JiaSurroundRow input range bench
.include ../circuits/surround_row.spice

VDD VDD 0 {vdd}
XDUT VDD 0 IPH1 IPH2 IPH3 IPH4 IPH5 IPH6 IPH7 IPH8 IPH9 IPH10 IPH11 IPH12 IPH13 IPH14 IPH15 IPH16 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 OUT16 IBG IBR RANGE EN SMOOTH RAW surround_row

* photodiodes, metered together by VMPD
VMPD VDD PDS 0
IPD1 PDS IPH1 0
CPD1 IPH1 0 200f
IPD2 PDS IPH2 0
CPD2 IPH2 0 200f
IPD3 PDS IPH3 0
CPD3 IPH3 0 200f
IPD4 PDS IPH4 0
CPD4 IPH4 0 200f
IPD5 PDS IPH5 0
CPD5 IPH5 0 200f
IPD6 PDS IPH6 0
CPD6 IPH6 0 200f
IPD7 PDS IPH7 0
CPD7 IPH7 0 200f
IPD8 PDS IPH8 0
CPD8 IPH8 0 200f
IPD9 PDS IPH9 0
CPD9 IPH9 0 200f
IPD10 PDS IPH10 0
CPD10 IPH10 0 200f
IPD11 PDS IPH11 0
CPD11 IPH11 0 200f
IPD12 PDS IPH12 0
CPD12 IPH12 0 200f
IPD13 PDS IPH13 0
CPD13 IPH13 0 200f
IPD14 PDS IPH14 0
CPD14 IPH14 0 200f
IPD15 PDS IPH15 0
CPD15 IPH15 0 200f
IPD16 PDS IPH16 0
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

.param wide=0

.control
* Each range is one DC sweep of the node 1 impulse, so every point starts from
* the one before. Separate operating points with the extracted pixel lost one
* point at ss_cold to ngspice's transient fallback.
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMPD) v(RANGE) v(VDD) v(IPH1) v(IPH2) v(IPH3) v(IPH4) v(IPH5) v(IPH6) v(IPH7) v(IPH8) v(IPH9) v(IPH10) v(IPH11) v(IPH12) v(IPH13) v(IPH14) v(IPH15) v(IPH16) @IPD1[current] @IPD2[current] @IPD3[current] @IPD4[current] @IPD5[current] @IPD6[current] @IPD7[current] @IPD8[current] @IPD9[current] @IPD10[current] @IPD11[current] @IPD12[current] @IPD13[current] @IPD14[current] @IPD15[current] @IPD16[current]
dc IPD1 0 300n 1n
write range.raw
set appendwrite

* wide range; reset forgets the save list
alterparam wide=1
reset
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMPD) v(RANGE) v(VDD) v(IPH1) v(IPH2) v(IPH3) v(IPH4) v(IPH5) v(IPH6) v(IPH7) v(IPH8) v(IPH9) v(IPH10) v(IPH11) v(IPH12) v(IPH13) v(IPH14) v(IPH15) v(IPH16) @IPD1[current] @IPD2[current] @IPD3[current] @IPD4[current] @IPD5[current] @IPD6[current] @IPD7[current] @IPD8[current] @IPD9[current] @IPD10[current] @IPD11[current] @IPD12[current] @IPD13[current] @IPD14[current] @IPD15[current] @IPD16[current]
dc IPD1 0 300n 1n
write range.raw
.endc
.end
