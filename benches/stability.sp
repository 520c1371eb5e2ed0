JiaSurroundRow stability bench

* The output mirror is a plain diode-connected PMOS with no active loop, so
* only the active-diode loop of the input mirror has a phase margin to check.

VDD VDD 0 {vdd}

* bias generator and its lines, as at the top level
XBIAS VDD 0 IBG IBR RANGE EN SMOOTH RAW VRW VCN VCP VFN VSN VPB ENB PREB VCNC CSTR VCPO PSTRB bias_gen
IBG VDD IBG 0.5u
CBG IBG 0 200f
IBR VDD IBR 0.5u
CBR IBR 0 200f
VRANGE RANGE_DRV 0 0
RRANGE RANGE_DRV RANGE 1k
VEN EN_DRV 0 {vdd}
REN EN_DRV EN 1k
VSMOOTH SMOOTH_DRV 0 0
RSMOOTH SMOOTH_DRV SMOOTH 1k
VRAW RAW_DRV 0 0
RRAW RAW_DRV RAW 1k
CWVCN VCN 0 500f
CWVFN VFN 0 500f
CWVSN VSN 0 500f
CWVPB VPB 0 500f
CWVCP VCP 0 500f
CWENB ENB 0 500f
CWVCNC VCNC 0 500f
CWCSTR CSTR 0 500f

* input mirror under test, follower gate split from the photodiode node
XIN IN FG N OUT VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPD VDD IN {current}
CPD IN 0 200f
CWI IN 0 20f
CWN N 0 10f
CWO OUT 0 20f

* diffusor node held at its working level, output into the 0.6 V load
VN N 0 0.5
VLOAD OUT 0 0.6

* Middlebrook probe: series voltage and shunt current injection at the break
VPROBE FG IN DC 0 AC 0
IPROBE 0 IN DC 0 AC 0

* the other 15 pixels of the row, which load VSN
* Their photodiode capacitors include the 20 fF pin wire.
XC2 IC2 IC2 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC2 VDD IC2 {background}
CPC2 IC2 0 220f
XC3 IC3 IC3 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC3 VDD IC3 {background}
CPC3 IC3 0 220f
XC4 IC4 IC4 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC4 VDD IC4 {background}
CPC4 IC4 0 220f
XC5 IC5 IC5 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC5 VDD IC5 {background}
CPC5 IC5 0 220f
XC6 IC6 IC6 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC6 VDD IC6 {background}
CPC6 IC6 0 220f
XC7 IC7 IC7 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC7 VDD IC7 {background}
CPC7 IC7 0 220f
XC8 IC8 IC8 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC8 VDD IC8 {background}
CPC8 IC8 0 220f
XC9 IC9 IC9 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC9 VDD IC9 {background}
CPC9 IC9 0 220f
XC10 IC10 IC10 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC10 VDD IC10 {background}
CPC10 IC10 0 220f
XC11 IC11 IC11 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC11 VDD IC11 {background}
CPC11 IC11 0 220f
XC12 IC12 IC12 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC12 VDD IC12 {background}
CPC12 IC12 0 220f
XC13 IC13 IC13 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC13 VDD IC13 {background}
CPC13 IC13 0 220f
XC14 IC14 IC14 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC14 VDD IC14 {background}
CPC14 IC14 0 220f
XC15 IC15 IC15 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC15 VDD IC15 {background}
CPC15 IC15 0 220f
XC16 IC16 IC16 NC OC VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD 0 input_mirror
IPC16 VDD IC16 {background}
CPC16 IC16 0 220f
VNC NC 0 0.5
VLOADC OC 0 0.6

.param current=1n background=1n

.control
save v(IN) v(FG) i(VPROBE)
set appendwrite

* uniform row, then one lit pixel in a dark row
* The dark pixels carry 10 pA of photodiode dark current. At exactly zero their
* input nodes are set by leakage alone and the operating point often fails.
foreach row 1 0
  foreach level 1n 3n 10n 20n 50n 100n 300n
    alterparam current = $level
    if $row eq 1
      alterparam background = $level
    else
      alterparam background = 10p
    end
    reset
    alter @VPROBE[acmag] = 1
    ac dec 20 1 1g
    write stability.raw
    alter @VPROBE[acmag] = 0
    alter @IPROBE[acmag] = 1
    ac dec 20 1 1g
    write stability.raw
  end
end

* one pixel overdriven in a dark row, so the clamp loop is in
* Step the clamp levels with alter and no reset, so that each operating point
* starts from the last: a fresh solve at 3 uA at ss_cold fell back to a
* transient with the pixel extracted.
alterparam background = 10p
reset
foreach level 1u 3u 10u
  alter IPD dc = $level
  alter @VPROBE[acmag] = 1
  ac dec 20 1 1g
  write stability.raw
  alter @VPROBE[acmag] = 0
  alter @IPROBE[acmag] = 1
  ac dec 20 1 1g
  write stability.raw
  alter @IPROBE[acmag] = 0
end
.endc
.end
