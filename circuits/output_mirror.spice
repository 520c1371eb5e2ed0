* Output mirror

.subckt output_mirror D OUT VCP VDD VSS

* PMOS diode on Dn and cascoded copy
XP D D VDD VDD sg13_lv_pmos w=6u l=8u                  ; diode, carries Iv,n; 48 um2 for matching, and long for less leakage
XPC pc D VDD VDD sg13_lv_pmos w=6u l=8u                ; copy to OUTn
XPCC OUT VCP pc VDD sg13_lv_pmos w=10u l=0.5u          ; cascode copy, wide so its VSG stays small at 300 nA
.ends
