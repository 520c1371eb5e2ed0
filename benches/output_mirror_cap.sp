JiaSurroundRow output mirror Dn capacitance bench
.include ../circuits/bias_gen.spice

VDD VDD 0 {vdd}
XDUT D OUT VCPO PSTRB VDD 0 output_mirror

* bias generator: narrow range, enabled, neither SMOOTH nor RAW
XBIAS VDD 0 IBG IBR RANGE EN SMOOTH RAW VRW VCN VCP VFN VSN VPB ENB PREB VCNC CSTR VCPO PSTRB bias_gen
IBG VDD IBG 0.5u
IBR VDD IBR 0.5u
VRANGE RANGE 0 0
VEN EN 0 {vdd}
VSMOOTH SMOOTH 0 0
VRAW RAW 0 0

* vertical at 1 nA, output held at 0.6 V
IV D 0 1n
VOUT OUT 0 0.6

* capacitance probe, idle in the operating point
IPROBE 0 D DC 0 AC 0

.control
set appendwrite
save v(D) v(VCPO) v(PSTRB)

* operating point
op
write output_mirror_cap.raw

* Dn at 100 MHz
alter @IPROBE[acmag] = 1
ac lin 1 100meg 100meg
write output_mirror_cap.raw
.endc
.end
