* Output mirror

.subckt output_mirror D OUT VCPO PSTRB VDD VSS

* PMOS diode on Dn and cascoded copy
* The pair is long, W/L near 0.25, so the diode keeps about 5.5 UT of VSD at 1 nA
* at ff_hot and its copy runs within 0.5% of it. At 100 nA at ss_cold its VSG of
* 0.48 V still leaves the vertical 0.1 V below Dn.
XP D D VDD VDD sg13_lv_pmos w=3.2u l=12.5u             ; diode, carries Iv,n; 40 um2 for matching, which keeps Dn near 215 fF for settling
XPC pc D VDD VDD sg13_lv_pmos w=3.2u l=12.5u           ; copy to OUTn
XPCC OUT VCPO pc VDD sg13_lv_pmos w=3u l=0.5u          ; cascode copy, narrow: its junctions leak about 2 pA per um of width into OUTn at ff_hot
XPS VSS PSTRB pc VDD sg13_lv_pmos w=0.3u l=2u            ; steers the copy to VSS in RAW, so the cascode sees a reverse VGS
.ends
