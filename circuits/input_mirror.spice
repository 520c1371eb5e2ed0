* Input mirror

* Sixteen 0.13 um segments in series keep the short-channel threshold over
* 2.08 um of length, so the leakage at VGS = 0 stays low.
.subckt input_stack D G S B
XM1 D G n1 B sg13_lv_nmos w=24u l=0.13u ng=4
XM2 n1 G n2 B sg13_lv_nmos w=24u l=0.13u ng=4
XM3 n2 G n3 B sg13_lv_nmos w=24u l=0.13u ng=4
XM4 n3 G n4 B sg13_lv_nmos w=24u l=0.13u ng=4
XM5 n4 G n5 B sg13_lv_nmos w=24u l=0.13u ng=4
XM6 n5 G n6 B sg13_lv_nmos w=24u l=0.13u ng=4
XM7 n6 G n7 B sg13_lv_nmos w=24u l=0.13u ng=4
XM8 n7 G n8 B sg13_lv_nmos w=24u l=0.13u ng=4
XM9 n8 G n9 B sg13_lv_nmos w=24u l=0.13u ng=4
XM10 n9 G n10 B sg13_lv_nmos w=24u l=0.13u ng=4
XM11 n10 G n11 B sg13_lv_nmos w=24u l=0.13u ng=4
XM12 n11 G n12 B sg13_lv_nmos w=24u l=0.13u ng=4
XM13 n12 G n13 B sg13_lv_nmos w=24u l=0.13u ng=4
XM14 n13 G n14 B sg13_lv_nmos w=24u l=0.13u ng=4
XM15 n14 G n15 B sg13_lv_nmos w=24u l=0.13u ng=4
XM16 n15 G S B sg13_lv_nmos w=24u l=0.13u ng=4
.ends

* Follower sink: five of the same segments, so 3.2 times the current of the
* sixteen-segment stack at the same gate drive.
.subckt follower_sink D G S B
XM1 D G n1 B sg13_lv_nmos w=24u l=0.13u ng=4
XM2 n1 G n2 B sg13_lv_nmos w=24u l=0.13u ng=4
XM3 n2 G n3 B sg13_lv_nmos w=24u l=0.13u ng=4
XM4 n3 G n4 B sg13_lv_nmos w=24u l=0.13u ng=4
XM5 n4 G S B sg13_lv_nmos w=24u l=0.13u ng=4
.ends

.subckt input_mirror IN FG N OUT VCN VFN VSN VPB VCP ENB PREB VCNC CSTR VDD VSS

* follower from the photodiode node to the gate line
XMF FD FG G VSS sg13_lv_nmos w=16u l=0.75u              ; gate FG joins IN at the top level; wide and short at 12 um2, so the pin sits low and stays below VDD at the limit

* current limit and anti-blooming clamp
* The limit starves the follower at the clip. Its drain FD then falls
* from VDD toward the gate line, and the clamp, which sits with its gate above
* the pin until then, drains the excess photocurrent.
XLM FD VCP VDD VDD sg13_lv_pmos w=0.9u l=2u            ; 1.6 uA (ss_cold) to 2.3 uA (ff_hot) of follower, so the input clips at about 390 to 570 nA, where the copies keep their headroom
XCL IN FD VSS VDD sg13_lv_pmos w=60u l=0.13u ng=12     ; wide and short, so 10 uA keeps the pin 55 mV below VDD at ss_cold; the pin on the inner diffusions for less input capacitance; to VSS, so VSN never carries the excess
XFDO FD ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u         ; holds FD at VSS with EN low, when VCP turns the limit off

* gate-line sinks
XK G G VSN VSS follower_sink                           ; diode sink, k = 3.2 copy of a: lifts the gate-line pole above the loop crossover (stability); a diode adds conductance, no positive feedback
XFL G VFN VSS VSS sg13_lv_nmos w=3u l=1u               ; floor to VSS, 150 nA: lets G fall below VSN at zero input, and holds the follower well above the 9 nA it leaks at zero VGS at ff_hot

* dark level
* A pixel with no light still carries about 1 to 2 nA from this source, so its input
* and diffusor nodes have a defined level and settle within the pin change rows. It
* adds equally to every pixel and cancels in the centre-surround output.
XDK1 dk VPB VDD VDD sg13_lv_pmos w=0.3u l=6.5u          ; two in series: 1/43 of the 50 nA reference unit, so a dark node settles in the range change row
XDK2 IN VPB dk VDD sg13_lv_pmos w=0.3u l=6.5u
XDKO dk ENB IN VSS sg13_lv_nmos w=0.3u l=0.13u           ; ties dk to the pin with EN low, when VPB turns both devices off and dk would float

* diffusor node with EN low
* With EN low every device on N is off, and the operating point at ss_cold came
* from ngspice's transient fallback. XNO ties N to the pin, which the power-down
* sink holds at VSS.
XNO N ENB IN VSS sg13_lv_nmos w=0.3u l=0.13u            ; source on the pin: 0.2 V of reverse VGS at ff_hot with EN high, 0.7 pA

* power-down sink
* With EN low the photocurrent is dumped to VSS, so the pin, the follower and the
* mirror gates stay low instead of the pin charging above VDD with the copies on.
XPD1 IN ENB pd1 VSS sg13_lv_nmos w=0.3u l=0.13u         ; three short segments: 39 pA off at ff_hot
XPD2 pd1 ENB pd2 VSS sg13_lv_nmos w=0.3u l=0.13u
XPD3 pd2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* start-up precharge
* While PREB is low, for 25 to 45 us after EN rises, the pin is
* charged from VDD, so a dark pixel does not refill 0.3 pF from its dark level.
XPR IN PREB VDD VDD sg13_lv_pmos w=0.3u l=10u           ; narrow and long: near the clip current when on, little junction on the pin

* mirror devices, sources on the raised level VSN
XAC IN VCN na VSS sg13_lv_nmos w=8u l=0.5u             ; cascode a, matches the drains of a, b and c; wide, so its VGS stays well below the replica's and the stacks keep their VDS up to the clip
XA na G VSN VSS input_stack                            ; diode a, 50 um2: at 37 um2 (twelve segments) one fixed-pattern sample of ten read 6.4% on the drawn pixel
XB nb G VSN VSS input_stack                            ; copy b, sinks IPHn from the diffusor node
XBC N VCN nb VSS sg13_lv_nmos w=8u l=0.5u              ; cascode b
XC nc G VSN VSS input_stack                            ; copy c, sinks IPHn from OUTn
XCC OUT VCNC nc VSS sg13_lv_nmos w=8u l=0.5u           ; cascode c, on its own line, parked at VSS in SMOOTH
XCS VDD CSTR nc VSS sg13_lv_nmos w=8u l=0.5u             ; steers copy c to VDD in SMOOTH and holds nc where cascode c held it

.ends
