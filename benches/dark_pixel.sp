JiaSurroundRow dark pixel bench
.include ../circuits/surround_row.spice

VDD VDD 0 {vdd}
XDUT VDD 0 IPH1 IPH2 IPH3 IPH4 IPH5 IPH6 IPH7 IPH8 IPH9 IPH10 IPH11 IPH12 IPH13 IPH14 IPH15 IPH16 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 OUT16 IBG IBR RANGE EN SMOOTH RAW surround_row

* photodiodes dark, with no dark current, node 8 steps to {step} at 500 us
* The step waits 500 us because the dark row starts from a transient operating
* point at ss_cold and drifts for hundreds of microseconds before it is steady.
IPD1 VDD IPH1 0
CPD1 IPH1 0 200f
IPD2 VDD IPH2 0
CPD2 IPH2 0 200f
IPD3 VDD IPH3 0
CPD3 IPH3 0 200f
IPD4 VDD IPH4 0
CPD4 IPH4 0 200f
IPD5 VDD IPH5 0
CPD5 IPH5 0 200f
IPD6 VDD IPH6 0
CPD6 IPH6 0 200f
IPD7 VDD IPH7 0
CPD7 IPH7 0 200f
IPD9 VDD IPH9 0
CPD9 IPH9 0 200f
IPD10 VDD IPH10 0
CPD10 IPH10 0 200f
IPD11 VDD IPH11 0
CPD11 IPH11 0 200f
IPD12 VDD IPH12 0
CPD12 IPH12 0 200f
IPD13 VDD IPH13 0
CPD13 IPH13 0 200f
IPD14 VDD IPH14 0
CPD14 IPH14 0 200f
IPD15 VDD IPH15 0
CPD15 IPH15 0 200f
IPD16 VDD IPH16 0
CPD16 IPH16 0 200f
IPD8 VDD IPH8 PWL(0 0 500u 0 500.01u {step})
CPD8 IPH8 0 200f

.param step=1n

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
* The echo lines mark each analysis in run.log, so the operating-point notes
* can be told apart by scripts/dark_pixel.py.
echo dark_pixel: all-zero operating point
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) v(IPH8)
op
write dark_pixel.raw
set appendwrite

* step to 1 nA
echo dark_pixel: step to 1 nA
tran 0.2u 1300u 0 0.5u
write dark_pixel.raw

* step to 10 nA (reset reloads the deck and drops the save list)
alterparam step=10n
reset
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) v(IPH8)
echo dark_pixel: step to 10 nA
tran 0.2u 800u 0 0.5u
write dark_pixel.raw
.endc
.end
