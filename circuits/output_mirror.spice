* Output mirror

.subckt output_mirror D OUT VCP VDD VSS

* PMOS diode on Dn and cascoded copy
* The pair is long, W/L near 0.25, so the diode keeps about 5.5 UT of VSD at 1 nA
* at ff_hot and its copy runs within 0.5% of it. At 100 nA at ss_cold its VSG of
* 0.48 V still leaves the vertical 0.1 V below Dn.
XP D D VDD VDD sg13_lv_pmos w=3.5u l=13.7u             ; diode, carries Iv,n; 48 um2 for matching
XPC pc D VDD VDD sg13_lv_pmos w=3.5u l=13.7u           ; copy to OUTn
XPCC OUT VCP pc VDD sg13_lv_pmos w=3u l=0.5u           ; cascode copy, narrow: its junctions leak about 2 pA per um of width into OUTn at ff_hot
.ends
