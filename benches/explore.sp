JiaSurroundRow operating-point bench for make bench
.include ../circuits/surround_row.spice

* input: 0 impulse of amp on node, 1 edge (2 nA on 1 to 8, 10 nA on 9 to 16), 2 uniform amp
.param wide=0 input=0 node=1 amp=10n scale=0

VDD VDD 0 {vdd}
XDUT VDD 0 IPH1 IPH2 IPH3 IPH4 IPH5 IPH6 IPH7 IPH8 IPH9 IPH10 IPH11 IPH12 IPH13 IPH14 IPH15 IPH16 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 OUT16 IBG IBR RANGE EN SMOOTH RAW surround_row

* photodiodes
.param hit1 = {node == 1}
.param in1 = {input == 0 ? scale * hit1 * amp : input == 1 ? scale * 2n : scale * amp}
IPD1 VDD IPH1 {in1}
CPD1 IPH1 0 200f
.param hit2 = {node == 2}
.param in2 = {input == 0 ? scale * hit2 * amp : input == 1 ? scale * 2n : scale * amp}
IPD2 VDD IPH2 {in2}
CPD2 IPH2 0 200f
.param hit3 = {node == 3}
.param in3 = {input == 0 ? scale * hit3 * amp : input == 1 ? scale * 2n : scale * amp}
IPD3 VDD IPH3 {in3}
CPD3 IPH3 0 200f
.param hit4 = {node == 4}
.param in4 = {input == 0 ? scale * hit4 * amp : input == 1 ? scale * 2n : scale * amp}
IPD4 VDD IPH4 {in4}
CPD4 IPH4 0 200f
.param hit5 = {node == 5}
.param in5 = {input == 0 ? scale * hit5 * amp : input == 1 ? scale * 2n : scale * amp}
IPD5 VDD IPH5 {in5}
CPD5 IPH5 0 200f
.param hit6 = {node == 6}
.param in6 = {input == 0 ? scale * hit6 * amp : input == 1 ? scale * 2n : scale * amp}
IPD6 VDD IPH6 {in6}
CPD6 IPH6 0 200f
.param hit7 = {node == 7}
.param in7 = {input == 0 ? scale * hit7 * amp : input == 1 ? scale * 2n : scale * amp}
IPD7 VDD IPH7 {in7}
CPD7 IPH7 0 200f
.param hit8 = {node == 8}
.param in8 = {input == 0 ? scale * hit8 * amp : input == 1 ? scale * 2n : scale * amp}
IPD8 VDD IPH8 {in8}
CPD8 IPH8 0 200f
.param hit9 = {node == 9}
.param in9 = {input == 0 ? scale * hit9 * amp : input == 1 ? scale * 10n : scale * amp}
IPD9 VDD IPH9 {in9}
CPD9 IPH9 0 200f
.param hit10 = {node == 10}
.param in10 = {input == 0 ? scale * hit10 * amp : input == 1 ? scale * 10n : scale * amp}
IPD10 VDD IPH10 {in10}
CPD10 IPH10 0 200f
.param hit11 = {node == 11}
.param in11 = {input == 0 ? scale * hit11 * amp : input == 1 ? scale * 10n : scale * amp}
IPD11 VDD IPH11 {in11}
CPD11 IPH11 0 200f
.param hit12 = {node == 12}
.param in12 = {input == 0 ? scale * hit12 * amp : input == 1 ? scale * 10n : scale * amp}
IPD12 VDD IPH12 {in12}
CPD12 IPH12 0 200f
.param hit13 = {node == 13}
.param in13 = {input == 0 ? scale * hit13 * amp : input == 1 ? scale * 10n : scale * amp}
IPD13 VDD IPH13 {in13}
CPD13 IPH13 0 200f
.param hit14 = {node == 14}
.param in14 = {input == 0 ? scale * hit14 * amp : input == 1 ? scale * 10n : scale * amp}
IPD14 VDD IPH14 {in14}
CPD14 IPH14 0 200f
.param hit15 = {node == 15}
.param in15 = {input == 0 ? scale * hit15 * amp : input == 1 ? scale * 10n : scale * amp}
IPD15 VDD IPH15 {in15}
CPD15 IPH15 0 200f
.param hit16 = {node == 16}
.param in16 = {input == 0 ? scale * hit16 * amp : input == 1 ? scale * 10n : scale * amp}
IPD16 VDD IPH16 {in16}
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

* zero-input run first, then the input
.control
set appendwrite
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) v(IPH1) v(IPH2) v(IPH3) v(IPH4) v(IPH5) v(IPH6) v(IPH7) v(IPH8) v(IPH9) v(IPH10) v(IPH11) v(IPH12) v(IPH13) v(IPH14) v(IPH15) v(IPH16)
op
write explore.raw
alterparam scale=1
reset
op
write explore.raw
.endc
.end
