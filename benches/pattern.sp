pattern: checkerboard and inverse through the whole sram16x16 macro, full array
* From a supply ramp, two idle cycles, then 16 writes of 0xAAAA (even address) / 0x5555 (odd),
* 16 reads, 16 writes of the inverse and 16 reads; CLK 50 % duty, the cycle set by the supply
* (time base in benches/macro_harness.sp).
* Q is sampled 0.2 ns before each next CLK rise; bits_ok (tools/readback.tcl checker) counts the
* 512 bits read back right; a run that stops short or loses a column reads -1.
.include cells/array.sp
.include cells/sram16x16.sp
.include benches/macro_harness.sp
VDD vdd 0 pwl(0 0 100n {vdd})
VDDA vdda 0 pwl(0 0 100n {vdd})
VDRV vdrv 0 pwl(0 0 100n {vdd})
* cycle n starts at CLK rise t0 + n tcyc; inputs change at the CLK fall before it
VCLK s_clk 0 pulse(0 {vdd} {t0} {tr} {tr} {tcyc/2-tr} {tcyc})
* CE, as every input, changes at a CLK fall (a quarter cycle later only while the step control of
* N2 stopped there; with trtol 1 the CLK-fall edge reads 512 at tt 1.2 V: doc/failures.md, step control)
VCE s_ce 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+65.5*tcyc} {vdd} {t0+65.5*tcyc+tr} 0)
VWE s_we 0 pulse(0 {vdd} {t0+1.5*tcyc} {tr} {tr} {16*tcyc-tr} {32*tcyc})
VRET s_ret 0 0
* address = (n - 2) mod 16 in cycles 2..65
VA0 s_a0 0 pulse(0 {vdd} {t0+2.5*tcyc} {tr} {tr} {tcyc-tr} {2*tcyc})
VA1 s_a1 0 pulse(0 {vdd} {t0+3.5*tcyc} {tr} {tr} {2*tcyc-tr} {4*tcyc})
VA2 s_a2 0 pulse(0 {vdd} {t0+5.5*tcyc} {tr} {tr} {4*tcyc-tr} {8*tcyc})
VA3 s_a3 0 pulse(0 {vdd} {t0+9.5*tcyc} {tr} {tr} {8*tcyc-tr} {16*tcyc})
* phase: 0 for the checkerboard (cycles 2..33), 1 for its inverse (34..65)
VPH s_ph 0 pwl(0 0 {t0+33.5*tcyc} 0 {t0+33.5*tcyc+tr} {vdd})
* data bit i = (i odd) xor A0 xor phase, made by kit gates from the sources
XDG0 s_d0 s_a0 s_ph vdrv 0 sg13g2_xor2_1
XDG1 s_d1 s_a0 s_ph vdrv 0 sg13g2_xnor2_1
XDG2 s_d2 s_a0 s_ph vdrv 0 sg13g2_xor2_1
XDG3 s_d3 s_a0 s_ph vdrv 0 sg13g2_xnor2_1
XDG4 s_d4 s_a0 s_ph vdrv 0 sg13g2_xor2_1
XDG5 s_d5 s_a0 s_ph vdrv 0 sg13g2_xnor2_1
XDG6 s_d6 s_a0 s_ph vdrv 0 sg13g2_xor2_1
XDG7 s_d7 s_a0 s_ph vdrv 0 sg13g2_xnor2_1
XDG8 s_d8 s_a0 s_ph vdrv 0 sg13g2_xor2_1
XDG9 s_d9 s_a0 s_ph vdrv 0 sg13g2_xnor2_1
XDG10 s_d10 s_a0 s_ph vdrv 0 sg13g2_xor2_1
XDG11 s_d11 s_a0 s_ph vdrv 0 sg13g2_xnor2_1
XDG12 s_d12 s_a0 s_ph vdrv 0 sg13g2_xor2_1
XDG13 s_d13 s_a0 s_ph vdrv 0 sg13g2_xnor2_1
XDG14 s_d14 s_a0 s_ph vdrv 0 sg13g2_xor2_1
XDG15 s_d15 s_a0 s_ph vdrv 0 sg13g2_xnor2_1
.save v(vdd) v(t0_ns) v(tcyc_ns) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15)
.tran 50p {t0+66*tcyc} 0 {tcyc/tmaxdiv}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata q.txt v(vdd) v(t0_ns) v(tcyc_ns) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
* bits_ok is counted from q.txt by tools/readback.tcl checker (the bench's post script)
.endc
.end
