JiaSurroundRow array node capacitance bench

VDD VDD 0 {vdd}
XARR N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 VG VR VRW 0 diffusor_array

* verticals at 1 nA each, drains held near the output mirror's level
IV1 N1 0 1n
VD1 D1 0 0.75
IV2 N2 0 1n
VD2 D2 0 0.75
IV3 N3 0 1n
VD3 D3 0 0.75
IV4 N4 0 1n
VD4 D4 0 0.75
IV5 N5 0 1n
VD5 D5 0 0.75
IV6 N6 0 1n
VD6 D6 0 0.75
IV7 N7 0 1n
VD7 D7 0 0.75
IV8 N8 0 1n
VD8 D8 0 0.75
IV9 N9 0 1n
VD9 D9 0 0.75
IV10 N10 0 1n
VD10 D10 0 0.75
IV11 N11 0 1n
VD11 D11 0 0.75
IV12 N12 0 1n
VD12 D12 0 0.75
IV13 N13 0 1n
VD13 D13 0 0.75
IV14 N14 0 1n
VD14 D14 0 0.75
IV15 N15 0 1n
VD15 D15 0 0.75
IV16 N16 0 1n
VD16 D16 0 0.75

* bias pair on level VS as in the bias generator
IBG VDD VG 0.5u
IBR VDD VRD 0.5u
XMG VG VG VS 0 sg13_lv_nmos w=130u l=10u ng=130
XMR VRD VRD VS 0 sg13_lv_nmos w=130u l=10u ng=130
XS VS VS 0 0 sg13_lv_nmos w=0.3u l=4u

* wide range: VRW follows VR through the range switch
RVRW VRD VRW 1k

* The VR line is fed through RVR, which the VR probe raises to 1 GOhm so that
* the reading is the array's own load on the line and not the diode's.
RVR VRD VR 1

* capacitance probes, idle in the operating point
IPROBE_NODE 0 N8 DC 0 AC 0
IPROBE_VR 0 VR DC 0 AC 0

.control
set appendwrite
save v(N8) v(VR) v(VG) v(VRW) v(VS)

* operating point
op
write array_node_cap.raw

* interior node N8 at 100 MHz
alter @IPROBE_NODE[acmag] = 1
ac lin 1 100meg 100meg
write array_node_cap.raw

* VR line at 100 MHz
alter @IPROBE_NODE[acmag] = 0
alter @IPROBE_VR[acmag] = 1
alter RVR 1e9
ac lin 1 100meg 100meg
write array_node_cap.raw
.endc
.end
