access: read access of sram16x16 from CLK rise, critical address, every bit rising and falling
* From a supply ramp: write 0x0000 to address 15 (the row farthest from the periphery) and 0xFFFF
* to address 14, then six reads alternating 15, 14, so every Q falls and rises (F1).
* t_access_ns: worst CLK 50 % to Q 50 % over reads 2..6; hold_bits_ok: Q right before CLK falls and before the next rise.
.include cells/array.sp
.include cells/sram16x16.sp
.include benches/macro_harness.sp
VDD vdd 0 pwl(0 0 100n {vdd})
VDDA vdda 0 pwl(0 0 100n {vdd})
VDRV vdrv 0 pwl(0 0 100n {vdd})
* cycle n starts at CLK rise t0 + n tcyc; inputs change at the CLK fall before it
VCLK s_clk 0 pulse(0 {vdd} {t0} {tr} {tr} {tcyc/2-tr} {tcyc})
* cycles 2, 3 write; 4..9 read; 0, 1 and 10 idle
VCE s_ce 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+9.5*tcyc} {vdd} {t0+9.5*tcyc+tr} 0)
VWE s_we 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+3.5*tcyc} {vdd} {t0+3.5*tcyc+tr} 0)
VRET s_ret 0 0
* address 15 in even cycles, 14 in odd ones
VA0 s_a0 0 pulse(0 {vdd} {t0+1.5*tcyc} {tr} {tr} {tcyc-tr} {2*tcyc})
VA1 s_a1 0 pwl(0 0 100n {vdd})
VA2 s_a2 0 pwl(0 0 100n {vdd})
VA3 s_a3 0 pwl(0 0 100n {vdd})
* data: 0x0000 to address 15, 0xFFFF to address 14 (every bit the inverse of A0)
XDI s_dd s_a0 vdrv 0 sg13g2_inv_1
XDB0 s_d0 s_dd vdrv 0 sg13g2_buf_1
XDB1 s_d1 s_dd vdrv 0 sg13g2_buf_1
XDB2 s_d2 s_dd vdrv 0 sg13g2_buf_1
XDB3 s_d3 s_dd vdrv 0 sg13g2_buf_1
XDB4 s_d4 s_dd vdrv 0 sg13g2_buf_1
XDB5 s_d5 s_dd vdrv 0 sg13g2_buf_1
XDB6 s_d6 s_dd vdrv 0 sg13g2_buf_1
XDB7 s_d7 s_dd vdrv 0 sg13g2_buf_1
XDB8 s_d8 s_dd vdrv 0 sg13g2_buf_1
XDB9 s_d9 s_dd vdrv 0 sg13g2_buf_1
XDB10 s_d10 s_dd vdrv 0 sg13g2_buf_1
XDB11 s_d11 s_dd vdrv 0 sg13g2_buf_1
XDB12 s_d12 s_dd vdrv 0 sg13g2_buf_1
XDB13 s_d13 s_dd vdrv 0 sg13g2_buf_1
XDB14 s_d14 s_dd vdrv 0 sg13g2_buf_1
XDB15 s_d15 s_dd vdrv 0 sg13g2_buf_1
.save v(vdd) v(t0_ns) v(tcyc_ns) v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15)
.tran 10p {t0+11*tcyc} 0 {tcyc/tmaxdiv}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata q.txt v(vdd) v(t0_ns) v(tcyc_ns) v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
* t_access_ns and hold_bits_ok come from q.txt by tools/readback.tcl access (the bench's post script)
.endc
.end
