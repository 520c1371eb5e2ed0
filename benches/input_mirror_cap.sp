JiaSurroundRow input mirror gate line capacitance bench
.include ../circuits/bias_gen.spice

VDD VDD 0 {vdd}

* bias generator: narrow range, EN high, SMOOTH and RAW low
XBIAS VDD 0 IBG IBR RANGE EN SMOOTH RAW VRW VCN VCP VFN VSN VPB ENB PREB VCNC CSTR VCPO PSTRB bias_gen
IBG VDD IBG 0.5u
IBR VDD IBR 0.5u
VRANGE RANGE 0 0
VEN EN 0 {vdd}
VSMOOTH SMOOTH 0 0
VRAW RAW 0 0

* pixel at 10 nA with FG on the pin, precharge off, N and OUT held at 0.6 V
XDUT IN IN N OUT VCN VFN VSN VPB VCP ENB VDD VCNC CSTR VDD 0 input_mirror
IIN VDD IN 10n
VN N 0 0.6
VOUT OUT 0 0.6

* gate line probe, idle in the operating point
IPROBE 0 xdut.g DC 0 AC 0

.control
set appendwrite
save v(in) v(xdut.g) v(xdut.fd) v(vsn) v(vdd)

* operating point
op
write input_mirror_cap.raw

* gate line at 100 MHz
alter @IPROBE[acmag] = 1
ac lin 1 100meg 100meg
write input_mirror_cap.raw
.endc
.end
