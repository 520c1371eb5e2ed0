* Small resistor-capacitor deck that writes the raw-file test cases.
* Run from tests/cases:  OMP_NUM_THREADS=1 ngspice -b make_raw.sp
* Known answers:
*   op   : v(div) = 0.5 V (1 V across two equal 1 kOhm resistors)
*   tran : v(cap) = 1 - exp(-t / 1 ms) after a 1 V step (1 kOhm, 1 uF)
*   ac   : v(cap) = 1 / (1 + j 2 pi f 1 ms), corner 159.15 Hz
VIN in 0 DC 1 PWL(0 0 1n 1) AC 1
R1 in div 1k
R2 div 0 1k
R3 in cap 1k
C1 cap 0 1u IC=0
.control
set appendwrite
op
write rc_binary.raw v(div) v(in)
tran 50u 3m 0 50u uic
write rc_binary.raw v(cap) v(in)
ac dec 5 1 100k
write rc_binary.raw v(cap) v(in)
set filetype=ascii
setplot op1
write rc_ascii.raw v(div) v(in)
setplot tran1
write rc_ascii.raw v(cap) v(in)
setplot ac1
write rc_ascii.raw v(cap) v(in)
.endc
.end
