JiaSurroundRow output mode bench
.include ../circuits/surround_row.spice

VDD VDD 0 {vdd}
XDUT VDD 0 IPH1 IPH2 IPH3 IPH4 IPH5 IPH6 IPH7 IPH8 IPH9 IPH10 IPH11 IPH12 IPH13 IPH14 IPH15 IPH16 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 OUT16 IBG IBR RANGE EN SMOOTH RAW surround_row

* photodiodes, metered together by VMPD; pixel 1 carries the impulse
VMPD VDD PDS 0
IPD1 PDS IPH1 {amp+imp}
CPD1 IPH1 0 200f
IPD2 PDS IPH2 {amp}
CPD2 IPH2 0 200f
IPD3 PDS IPH3 {amp}
CPD3 IPH3 0 200f
IPD4 PDS IPH4 {amp}
CPD4 IPH4 0 200f
IPD5 PDS IPH5 {amp}
CPD5 IPH5 0 200f
IPD6 PDS IPH6 {amp}
CPD6 IPH6 0 200f
IPD7 PDS IPH7 {amp}
CPD7 IPH7 0 200f
IPD8 PDS IPH8 {amp}
CPD8 IPH8 0 200f
IPD9 PDS IPH9 {amp}
CPD9 IPH9 0 200f
IPD10 PDS IPH10 {amp}
CPD10 IPH10 0 200f
IPD11 PDS IPH11 {amp}
CPD11 IPH11 0 200f
IPD12 PDS IPH12 {amp}
CPD12 IPH12 0 200f
IPD13 PDS IPH13 {amp}
CPD13 IPH13 0 200f
IPD14 PDS IPH14 {amp}
CPD14 IPH14 0 200f
IPD15 PDS IPH15 {amp}
CPD15 IPH15 0 200f
IPD16 PDS IPH16 {amp}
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

* range, enable and mode pins through 1 kOhm
VRANGE RANGE_DRV 0 {wide*vdd}
RRANGE RANGE_DRV RANGE 1k
VEN EN_DRV 0 {vdd}
REN EN_DRV EN 1k
VSMOOTH SMOOTH_DRV 0 {smooth*vdd}
RSMOOTH SMOOTH_DRV SMOOTH 1k
VRAW RAW_DRV 0 {raw*vdd}
RRAW RAW_DRV RAW 1k

.param wide=0 smooth=1 raw=0 amp=0 imp=0

.control
set appendwrite

* SMOOTH: all-dark row and the 10 nA end-node impulse, narrow then wide
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMPD) v(RANGE) v(VDD) v(SMOOTH) v(RAW) @n.xdut.xin1.xcc.nsg13_lv_nmos[ide] @n.xdut.xin2.xcc.nsg13_lv_nmos[ide] @n.xdut.xin3.xcc.nsg13_lv_nmos[ide] @n.xdut.xin4.xcc.nsg13_lv_nmos[ide] @n.xdut.xin5.xcc.nsg13_lv_nmos[ide] @n.xdut.xin6.xcc.nsg13_lv_nmos[ide] @n.xdut.xin7.xcc.nsg13_lv_nmos[ide] @n.xdut.xin8.xcc.nsg13_lv_nmos[ide] @n.xdut.xin9.xcc.nsg13_lv_nmos[ide] @n.xdut.xin10.xcc.nsg13_lv_nmos[ide] @n.xdut.xin11.xcc.nsg13_lv_nmos[ide] @n.xdut.xin12.xcc.nsg13_lv_nmos[ide] @n.xdut.xin13.xcc.nsg13_lv_nmos[ide] @n.xdut.xin14.xcc.nsg13_lv_nmos[ide] @n.xdut.xin15.xcc.nsg13_lv_nmos[ide] @n.xdut.xin16.xcc.nsg13_lv_nmos[ide] @n.xdut.xout1.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout2.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout3.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout4.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout5.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout6.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout7.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout8.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout9.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout10.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout11.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout12.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout13.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout14.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout15.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout16.xpcc.nsg13_lv_pmos[ide]
op
write modes.raw
alterparam imp=10n
reset
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMPD) v(RANGE) v(VDD) v(SMOOTH) v(RAW) @n.xdut.xin1.xcc.nsg13_lv_nmos[ide] @n.xdut.xin2.xcc.nsg13_lv_nmos[ide] @n.xdut.xin3.xcc.nsg13_lv_nmos[ide] @n.xdut.xin4.xcc.nsg13_lv_nmos[ide] @n.xdut.xin5.xcc.nsg13_lv_nmos[ide] @n.xdut.xin6.xcc.nsg13_lv_nmos[ide] @n.xdut.xin7.xcc.nsg13_lv_nmos[ide] @n.xdut.xin8.xcc.nsg13_lv_nmos[ide] @n.xdut.xin9.xcc.nsg13_lv_nmos[ide] @n.xdut.xin10.xcc.nsg13_lv_nmos[ide] @n.xdut.xin11.xcc.nsg13_lv_nmos[ide] @n.xdut.xin12.xcc.nsg13_lv_nmos[ide] @n.xdut.xin13.xcc.nsg13_lv_nmos[ide] @n.xdut.xin14.xcc.nsg13_lv_nmos[ide] @n.xdut.xin15.xcc.nsg13_lv_nmos[ide] @n.xdut.xin16.xcc.nsg13_lv_nmos[ide] @n.xdut.xout1.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout2.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout3.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout4.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout5.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout6.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout7.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout8.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout9.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout10.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout11.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout12.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout13.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout14.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout15.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout16.xpcc.nsg13_lv_pmos[ide]
op
write modes.raw
alterparam imp=0
alterparam wide=1
reset
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMPD) v(RANGE) v(VDD) v(SMOOTH) v(RAW) @n.xdut.xin1.xcc.nsg13_lv_nmos[ide] @n.xdut.xin2.xcc.nsg13_lv_nmos[ide] @n.xdut.xin3.xcc.nsg13_lv_nmos[ide] @n.xdut.xin4.xcc.nsg13_lv_nmos[ide] @n.xdut.xin5.xcc.nsg13_lv_nmos[ide] @n.xdut.xin6.xcc.nsg13_lv_nmos[ide] @n.xdut.xin7.xcc.nsg13_lv_nmos[ide] @n.xdut.xin8.xcc.nsg13_lv_nmos[ide] @n.xdut.xin9.xcc.nsg13_lv_nmos[ide] @n.xdut.xin10.xcc.nsg13_lv_nmos[ide] @n.xdut.xin11.xcc.nsg13_lv_nmos[ide] @n.xdut.xin12.xcc.nsg13_lv_nmos[ide] @n.xdut.xin13.xcc.nsg13_lv_nmos[ide] @n.xdut.xin14.xcc.nsg13_lv_nmos[ide] @n.xdut.xin15.xcc.nsg13_lv_nmos[ide] @n.xdut.xin16.xcc.nsg13_lv_nmos[ide] @n.xdut.xout1.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout2.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout3.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout4.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout5.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout6.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout7.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout8.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout9.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout10.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout11.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout12.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout13.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout14.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout15.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout16.xpcc.nsg13_lv_pmos[ide]
op
write modes.raw
alterparam imp=10n
reset
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMPD) v(RANGE) v(VDD) v(SMOOTH) v(RAW) @n.xdut.xin1.xcc.nsg13_lv_nmos[ide] @n.xdut.xin2.xcc.nsg13_lv_nmos[ide] @n.xdut.xin3.xcc.nsg13_lv_nmos[ide] @n.xdut.xin4.xcc.nsg13_lv_nmos[ide] @n.xdut.xin5.xcc.nsg13_lv_nmos[ide] @n.xdut.xin6.xcc.nsg13_lv_nmos[ide] @n.xdut.xin7.xcc.nsg13_lv_nmos[ide] @n.xdut.xin8.xcc.nsg13_lv_nmos[ide] @n.xdut.xin9.xcc.nsg13_lv_nmos[ide] @n.xdut.xin10.xcc.nsg13_lv_nmos[ide] @n.xdut.xin11.xcc.nsg13_lv_nmos[ide] @n.xdut.xin12.xcc.nsg13_lv_nmos[ide] @n.xdut.xin13.xcc.nsg13_lv_nmos[ide] @n.xdut.xin14.xcc.nsg13_lv_nmos[ide] @n.xdut.xin15.xcc.nsg13_lv_nmos[ide] @n.xdut.xin16.xcc.nsg13_lv_nmos[ide] @n.xdut.xout1.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout2.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout3.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout4.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout5.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout6.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout7.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout8.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout9.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout10.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout11.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout12.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout13.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout14.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout15.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout16.xpcc.nsg13_lv_pmos[ide]
op
write modes.raw

* SMOOTH: uniform row, wide
alterparam imp=0
foreach amplitude 1n 10n 100n
  alterparam amp=$amplitude
  reset
  save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMPD) v(RANGE) v(VDD) v(SMOOTH) v(RAW) @n.xdut.xin1.xcc.nsg13_lv_nmos[ide] @n.xdut.xin2.xcc.nsg13_lv_nmos[ide] @n.xdut.xin3.xcc.nsg13_lv_nmos[ide] @n.xdut.xin4.xcc.nsg13_lv_nmos[ide] @n.xdut.xin5.xcc.nsg13_lv_nmos[ide] @n.xdut.xin6.xcc.nsg13_lv_nmos[ide] @n.xdut.xin7.xcc.nsg13_lv_nmos[ide] @n.xdut.xin8.xcc.nsg13_lv_nmos[ide] @n.xdut.xin9.xcc.nsg13_lv_nmos[ide] @n.xdut.xin10.xcc.nsg13_lv_nmos[ide] @n.xdut.xin11.xcc.nsg13_lv_nmos[ide] @n.xdut.xin12.xcc.nsg13_lv_nmos[ide] @n.xdut.xin13.xcc.nsg13_lv_nmos[ide] @n.xdut.xin14.xcc.nsg13_lv_nmos[ide] @n.xdut.xin15.xcc.nsg13_lv_nmos[ide] @n.xdut.xin16.xcc.nsg13_lv_nmos[ide] @n.xdut.xout1.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout2.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout3.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout4.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout5.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout6.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout7.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout8.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout9.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout10.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout11.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout12.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout13.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout14.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout15.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout16.xpcc.nsg13_lv_pmos[ide]
  op
  write modes.raw
end

* RAW: all-dark row, then the uniform row, wide
alterparam amp=0
alterparam smooth=0
alterparam raw=1
reset
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMPD) v(RANGE) v(VDD) v(SMOOTH) v(RAW) @n.xdut.xin1.xcc.nsg13_lv_nmos[ide] @n.xdut.xin2.xcc.nsg13_lv_nmos[ide] @n.xdut.xin3.xcc.nsg13_lv_nmos[ide] @n.xdut.xin4.xcc.nsg13_lv_nmos[ide] @n.xdut.xin5.xcc.nsg13_lv_nmos[ide] @n.xdut.xin6.xcc.nsg13_lv_nmos[ide] @n.xdut.xin7.xcc.nsg13_lv_nmos[ide] @n.xdut.xin8.xcc.nsg13_lv_nmos[ide] @n.xdut.xin9.xcc.nsg13_lv_nmos[ide] @n.xdut.xin10.xcc.nsg13_lv_nmos[ide] @n.xdut.xin11.xcc.nsg13_lv_nmos[ide] @n.xdut.xin12.xcc.nsg13_lv_nmos[ide] @n.xdut.xin13.xcc.nsg13_lv_nmos[ide] @n.xdut.xin14.xcc.nsg13_lv_nmos[ide] @n.xdut.xin15.xcc.nsg13_lv_nmos[ide] @n.xdut.xin16.xcc.nsg13_lv_nmos[ide] @n.xdut.xout1.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout2.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout3.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout4.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout5.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout6.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout7.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout8.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout9.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout10.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout11.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout12.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout13.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout14.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout15.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout16.xpcc.nsg13_lv_pmos[ide]
op
write modes.raw
foreach amplitude 1n 10n 100n
  alterparam amp=$amplitude
  reset
  save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMPD) v(RANGE) v(VDD) v(SMOOTH) v(RAW) @n.xdut.xin1.xcc.nsg13_lv_nmos[ide] @n.xdut.xin2.xcc.nsg13_lv_nmos[ide] @n.xdut.xin3.xcc.nsg13_lv_nmos[ide] @n.xdut.xin4.xcc.nsg13_lv_nmos[ide] @n.xdut.xin5.xcc.nsg13_lv_nmos[ide] @n.xdut.xin6.xcc.nsg13_lv_nmos[ide] @n.xdut.xin7.xcc.nsg13_lv_nmos[ide] @n.xdut.xin8.xcc.nsg13_lv_nmos[ide] @n.xdut.xin9.xcc.nsg13_lv_nmos[ide] @n.xdut.xin10.xcc.nsg13_lv_nmos[ide] @n.xdut.xin11.xcc.nsg13_lv_nmos[ide] @n.xdut.xin12.xcc.nsg13_lv_nmos[ide] @n.xdut.xin13.xcc.nsg13_lv_nmos[ide] @n.xdut.xin14.xcc.nsg13_lv_nmos[ide] @n.xdut.xin15.xcc.nsg13_lv_nmos[ide] @n.xdut.xin16.xcc.nsg13_lv_nmos[ide] @n.xdut.xout1.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout2.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout3.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout4.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout5.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout6.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout7.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout8.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout9.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout10.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout11.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout12.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout13.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout14.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout15.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout16.xpcc.nsg13_lv_pmos[ide]
  op
  write modes.raw
end

* SMOOTH and RAW both high: neither copy on OUTn, uniform 10 nA
alterparam amp=10n
alterparam smooth=1
reset
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMPD) v(RANGE) v(VDD) v(SMOOTH) v(RAW) @n.xdut.xin1.xcc.nsg13_lv_nmos[ide] @n.xdut.xin2.xcc.nsg13_lv_nmos[ide] @n.xdut.xin3.xcc.nsg13_lv_nmos[ide] @n.xdut.xin4.xcc.nsg13_lv_nmos[ide] @n.xdut.xin5.xcc.nsg13_lv_nmos[ide] @n.xdut.xin6.xcc.nsg13_lv_nmos[ide] @n.xdut.xin7.xcc.nsg13_lv_nmos[ide] @n.xdut.xin8.xcc.nsg13_lv_nmos[ide] @n.xdut.xin9.xcc.nsg13_lv_nmos[ide] @n.xdut.xin10.xcc.nsg13_lv_nmos[ide] @n.xdut.xin11.xcc.nsg13_lv_nmos[ide] @n.xdut.xin12.xcc.nsg13_lv_nmos[ide] @n.xdut.xin13.xcc.nsg13_lv_nmos[ide] @n.xdut.xin14.xcc.nsg13_lv_nmos[ide] @n.xdut.xin15.xcc.nsg13_lv_nmos[ide] @n.xdut.xin16.xcc.nsg13_lv_nmos[ide] @n.xdut.xout1.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout2.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout3.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout4.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout5.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout6.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout7.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout8.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout9.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout10.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout11.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout12.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout13.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout14.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout15.xpcc.nsg13_lv_pmos[ide] @n.xdut.xout16.xpcc.nsg13_lv_pmos[ide]
op
write modes.raw
.endc
.end
