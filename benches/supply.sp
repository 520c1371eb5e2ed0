JiaSurroundRow supply bench
.include ../circuits/surround_row.spice

VDD VDD 0 {vdd}
VIP VDD VDDIP 0
XDUT VDDIP 0 IPH1 IPH2 IPH3 IPH4 IPH5 IPH6 IPH7 IPH8 IPH9 IPH10 IPH11 IPH12 IPH13 IPH14 IPH15 IPH16 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15 OUT16 IBG IBR RANGE EN SMOOTH RAW surround_row

* photodiodes from VDD
IPD1 VDD IPH1 100n
CPD1 IPH1 0 200f
IPD2 VDD IPH2 100n
CPD2 IPH2 0 200f
IPD3 VDD IPH3 100n
CPD3 IPH3 0 200f
IPD4 VDD IPH4 100n
CPD4 IPH4 0 200f
IPD5 VDD IPH5 100n
CPD5 IPH5 0 200f
IPD6 VDD IPH6 100n
CPD6 IPH6 0 200f
IPD7 VDD IPH7 100n
CPD7 IPH7 0 200f
IPD8 VDD IPH8 100n
CPD8 IPH8 0 200f
IPD9 VDD IPH9 100n
CPD9 IPH9 0 200f
IPD10 VDD IPH10 100n
CPD10 IPH10 0 200f
IPD11 VDD IPH11 100n
CPD11 IPH11 0 200f
IPD12 VDD IPH12 100n
CPD12 IPH12 0 200f
IPD13 VDD IPH13 100n
CPD13 IPH13 0 200f
IPD14 VDD IPH14 100n
CPD14 IPH14 0 200f
IPD15 VDD IPH15 100n
CPD15 IPH15 0 200f
IPD16 VDD IPH16 100n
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

* bias currents from VDD
IBG VDD IBG 0.5u
CBG IBG 0 200f
IBR VDD IBR 0.5u
CBR IBR 0 200f

* wide range from VDD, enable high from 1 us to 150 us
RRANGE VDD RANGE 1k
VEN EN_DRV 0 PWL(0 0 1u 0 1.01u {vdd} 150u {vdd} 150.01u 0)
REN EN_DRV EN 1k
VSMOOTH SMOOTH_DRV 0 0
RSMOOTH SMOOTH_DRV SMOOTH 1k
VRAW RAW_DRV 0 0
RRAW RAW_DRV RAW 1k

.control
save i(VDD) i(VIP)
* Keep the start-up bench's 50 ns step through both EN edges.
tran 0.1u 300u 0 0.05u

* average the last 40 us in two halves
meas tran idd_early avg i(VDD) from=110u to=130u
meas tran idd_late avg i(VDD) from=130u to=150u

* report only a steady current
let idd_ua = -(idd_early + idd_late) / 2 * 1e6
let drift_pct = abs(idd_late - idd_early) / abs(idd_late) * 100
if drift_pct < 0.1
  print idd_ua
else
  echo supply current still moving: $&drift_pct % between the halves
end

* the row's own VDD pin, enabled and powered down
meas tran ip_on avg i(VIP) from=110u to=150u
meas tran ip_off_early avg i(VIP) from=250u to=275u
meas tran ip_off_late avg i(VIP) from=275u to=300u
let ip_on_ua = ip_on * 1e6
let ip_off_ua = (ip_off_early + ip_off_late) / 2 * 1e6
print ip_on_ua
print ip_off_ua
.endc
.end
