JiaSurroundRow overload bench
.include ../circuits/surround_row.spice

VDD VDD 0 {vdd}
VMDD VDD VDDROW 0
XDUT VDDROW 0 IPH1 IPH2 IPH3 IPH4 IPH5 IPH6 IPH7 IPH8 IPH9 IPH10 IPH11 IPH12 IPH13 IPH14 IPH15 IPH16 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 OUT16 IBG IBR RANGE EN SMOOTH RAW surround_row

* photodiodes, pixel 8 overdriven and stepping back to 10 nA at 10 us,
* pixels 7 to 10 and 5 to 12 as bright regions
IPD1 VDD IPH1 {background}
CPD1 IPH1 0 200f
IPD2 VDD IPH2 {background}
CPD2 IPH2 0 200f
IPD3 VDD IPH3 {background}
CPD3 IPH3 0 200f
IPD4 VDD IPH4 {background}
CPD4 IPH4 0 200f
IPD5 VDD IPH5 {outer}
CPD5 IPH5 0 200f
IPD6 VDD IPH6 {outer}
CPD6 IPH6 0 200f
IPD7 VDD IPH7 {near}
CPD7 IPH7 0 200f
IPD8 VDD P8 DC {amp} PWL(0 10u 10u 10u 10.01u 10n)
VMP8 P8 IPH8 0
CPD8 IPH8 0 200f
IPD9 VDD IPH9 {near}
CPD9 IPH9 0 200f
IPD10 VDD IPH10 {near}
CPD10 IPH10 0 200f
IPD11 VDD IPH11 {outer}
CPD11 IPH11 0 200f
IPD12 VDD IPH12 {outer}
CPD12 IPH12 0 200f
IPD13 VDD IPH13 {background}
CPD13 IPH13 0 200f
IPD14 VDD IPH14 {background}
CPD14 IPH14 0 200f
IPD15 VDD IPH15 {background}
CPD15 IPH15 0 200f
IPD16 VDD IPH16 {background}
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

* wide range, enabled
VRANGE RANGE_DRV 0 {vdd}
RRANGE RANGE_DRV RANGE 1k
VEN EN_DRV 0 {vdd}
REN EN_DRV EN 1k
VSMOOTH SMOOTH_DRV 0 0
RSMOOTH SMOOTH_DRV SMOOTH 1k
VRAW RAW_DRV 0 0
RRAW RAW_DRV RAW 1k

.param amp=10n near=10n outer=10n background=10n

.control
set appendwrite
* operating points: pixel 8 at each level over a 10 nA row
foreach level 10n 1n 300n 1u 3u 10u
  alterparam amp = $level
  reset
  save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMDD) i(VMP8) i(VDD) v(VDD) v(RANGE) v(IPH1) v(IPH2) v(IPH3) v(IPH4) v(IPH5) v(IPH6) v(IPH7) v(IPH8) v(IPH9) v(IPH10) v(IPH11) v(IPH12) v(IPH13) v(IPH14) v(IPH15) v(IPH16) v(xdut.vsn) v(xdut.vcn) v(xdut.vfn) v(xdut.vcp) v(xdut.xbias.vs) @n.xdut.xin8.xcl.nsg13_lv_pmos[ids] @n.xdut.xin8.xac.nsg13_lv_nmos[ids] @IPD1[current] @IPD2[current] @IPD3[current] @IPD4[current] @IPD5[current] @IPD6[current] @IPD7[current] @IPD8[current] @IPD9[current] @IPD10[current] @IPD11[current] @IPD12[current] @IPD13[current] @IPD14[current] @IPD15[current] @IPD16[current]
  op
  write overload.raw
end

* pixels 7 to 10 at 3 and 10 uA
foreach level 3u 10u
  alterparam amp = $level
  alterparam near = $level
  reset
  save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMDD) i(VMP8) i(VDD) v(VDD) v(RANGE) v(IPH1) v(IPH2) v(IPH3) v(IPH4) v(IPH5) v(IPH6) v(IPH7) v(IPH8) v(IPH9) v(IPH10) v(IPH11) v(IPH12) v(IPH13) v(IPH14) v(IPH15) v(IPH16) v(xdut.vsn) v(xdut.vcn) v(xdut.vfn) v(xdut.vcp) v(xdut.xbias.vs) @n.xdut.xin8.xcl.nsg13_lv_pmos[ids] @n.xdut.xin8.xac.nsg13_lv_nmos[ids] @IPD1[current] @IPD2[current] @IPD3[current] @IPD4[current] @IPD5[current] @IPD6[current] @IPD7[current] @IPD8[current] @IPD9[current] @IPD10[current] @IPD11[current] @IPD12[current] @IPD13[current] @IPD14[current] @IPD15[current] @IPD16[current]
  op
  write overload.raw
end

* pixels 5 to 12 at 3 and 10 uA
foreach level 3u 10u
  alterparam amp = $level
  alterparam near = $level
  alterparam outer = $level
  reset
  save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMDD) i(VMP8) i(VDD) v(VDD) v(RANGE) v(IPH1) v(IPH2) v(IPH3) v(IPH4) v(IPH5) v(IPH6) v(IPH7) v(IPH8) v(IPH9) v(IPH10) v(IPH11) v(IPH12) v(IPH13) v(IPH14) v(IPH15) v(IPH16) v(xdut.vsn) v(xdut.vcn) v(xdut.vfn) v(xdut.vcp) v(xdut.xbias.vs) @n.xdut.xin8.xcl.nsg13_lv_pmos[ids] @n.xdut.xin8.xac.nsg13_lv_nmos[ids] @IPD1[current] @IPD2[current] @IPD3[current] @IPD4[current] @IPD5[current] @IPD6[current] @IPD7[current] @IPD8[current] @IPD9[current] @IPD10[current] @IPD11[current] @IPD12[current] @IPD13[current] @IPD14[current] @IPD15[current] @IPD16[current]
  op
  write overload.raw
end

* every pixel at 1.5, 3 and 10 uA
foreach level 1.5u 3u 10u
  alterparam amp = $level
  alterparam near = $level
  alterparam outer = $level
  alterparam background = $level
  reset
  save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMDD) i(VMP8) i(VDD) v(VDD) v(RANGE) v(IPH1) v(IPH2) v(IPH3) v(IPH4) v(IPH5) v(IPH6) v(IPH7) v(IPH8) v(IPH9) v(IPH10) v(IPH11) v(IPH12) v(IPH13) v(IPH14) v(IPH15) v(IPH16) v(xdut.vsn) v(xdut.vcn) v(xdut.vfn) v(xdut.vcp) v(xdut.xbias.vs) @n.xdut.xin8.xcl.nsg13_lv_pmos[ids] @n.xdut.xin8.xac.nsg13_lv_nmos[ids] @IPD1[current] @IPD2[current] @IPD3[current] @IPD4[current] @IPD5[current] @IPD6[current] @IPD7[current] @IPD8[current] @IPD9[current] @IPD10[current] @IPD11[current] @IPD12[current] @IPD13[current] @IPD14[current] @IPD15[current] @IPD16[current]
  op
  write overload.raw
end

* recovery: pixel 8 from 10 uA back to 10 nA at 10 us
alterparam amp = 10u
alterparam near = 10n
alterparam outer = 10n
alterparam background = 10n
reset
save i(VLOAD1) i(VLOAD2) i(VLOAD3) i(VLOAD4) i(VLOAD5) i(VLOAD6) i(VLOAD7) i(VLOAD8) i(VLOAD9) i(VLOAD10) i(VLOAD11) i(VLOAD12) i(VLOAD13) i(VLOAD14) i(VLOAD15) i(VLOAD16) i(VMDD) i(VMP8) i(VDD) v(VDD) v(RANGE) v(IPH1) v(IPH2) v(IPH3) v(IPH4) v(IPH5) v(IPH6) v(IPH7) v(IPH8) v(IPH9) v(IPH10) v(IPH11) v(IPH12) v(IPH13) v(IPH14) v(IPH15) v(IPH16) v(xdut.vsn) v(xdut.vcn) v(xdut.vfn) v(xdut.vcp) v(xdut.xbias.vs) @n.xdut.xin8.xcl.nsg13_lv_pmos[ids] @n.xdut.xin8.xac.nsg13_lv_nmos[ids] @IPD1[current] @IPD2[current] @IPD3[current] @IPD4[current] @IPD5[current] @IPD6[current] @IPD7[current] @IPD8[current] @IPD9[current] @IPD10[current] @IPD11[current] @IPD12[current] @IPD13[current] @IPD14[current] @IPD15[current] @IPD16[current]
tran 0.1u 130u 0 0.1u
write overload.raw
.endc
.end
