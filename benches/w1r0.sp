w1r0: write 1 -> 0, then read the same row in the next cycle (F7)
* From a supply ramp, at address 5: write 0xFFFF, write 0x0000 (every cell flips 1 -> 0, the case
* that dumps QB's charge on X if CS rises late), read; write 0xFFFF, read; write 0x0000, read.
* bits_ok (of 48): Q before each next rise after the three reads (tools/readback.tcl w1r0).
* Then a write of 0xFFFF and an idle cycle (CE low, WE still high): idle_wl_max_v, the highest
* WWL5/RWL5 in the idle cycle, shows no access repeats (review case R2).
.include cells/array.sp
.include cells/sram16x16.sp
.include benches/macro_harness.sp
VDD vdd 0 pwl(0 0 100n {vdd})
VDDA vdda 0 pwl(0 0 100n {vdd})
VDRV vdrv 0 pwl(0 0 100n {vdd})
* cycle n starts at CLK rise t0 + n tcyc; inputs change at the CLK fall before it
VCLK s_clk 0 pulse(0 {vdd} {t0} {tr} {tr} {tcyc/2-tr} {tcyc})
* cycles 2..9 active: W 0xFFFF, W 0x0000, R, W 0xFFFF, R, W 0x0000, R, W 0xFFFF, all at
* address 5; cycle 10 idle with WE high
VCE s_ce 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+9.5*tcyc} {vdd} {t0+9.5*tcyc+tr} 0)
VWE s_we 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+3.5*tcyc} {vdd} {t0+3.5*tcyc+tr} 0 {t0+4.5*tcyc} 0 {t0+4.5*tcyc+tr} {vdd} {t0+5.5*tcyc} {vdd} {t0+5.5*tcyc+tr} 0 {t0+6.5*tcyc} 0 {t0+6.5*tcyc+tr} {vdd} {t0+7.5*tcyc} {vdd} {t0+7.5*tcyc+tr} 0 {t0+8.5*tcyc} 0 {t0+8.5*tcyc+tr} {vdd} {t0+10.5*tcyc} {vdd} {t0+10.5*tcyc+tr} 0)
VRET s_ret 0 0
VA0 s_a0 0 pwl(0 0 100n {vdd})
VA1 s_a1 0 0
VA2 s_a2 0 pwl(0 0 100n {vdd})
VA3 s_a3 0 0
* data: 0xFFFF in cycles 2, 5 and 9, 0x0000 otherwise
VDS s_dd 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+2.5*tcyc} {vdd} {t0+2.5*tcyc+tr} 0 {t0+4.5*tcyc} 0 {t0+4.5*tcyc+tr} {vdd} {t0+5.5*tcyc} {vdd} {t0+5.5*tcyc+tr} 0 {t0+8.5*tcyc} 0 {t0+8.5*tcyc+tr} {vdd} {t0+9.5*tcyc} {vdd} {t0+9.5*tcyc+tr} 0)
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
.save v(xdut.wwl5) v(xdut.rwl5) v(vdd) v(t0_ns) v(tcyc_ns) v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15)
.tran 10p {t0+12*tcyc} 0 {tcyc/tmaxdiv}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* the idle cycle 10 runs from t0 + 10 tcyc = 500 ns to 520 ns
* cycle 10, the idle cycle: from t0 + 10 tcyc to t0 + 11 tcyc (the deck's time base)
let t_idle0 = (v(t0_ns)[0] + 10*v(tcyc_ns)[0])*1e-9
let t_idle1 = (v(t0_ns)[0] + 11*v(tcyc_ns)[0])*1e-9
meas tran idle_wwl_max max v(xdut.wwl5) from=$&t_idle0 to=$&t_idle1
meas tran idle_rwl_max max v(xdut.rwl5) from=$&t_idle0 to=$&t_idle1
let idle_wl_max_v = idle_wwl_max
if idle_rwl_max gt idle_wwl_max
  let idle_wl_max_v = idle_rwl_max
end
echo "idle_wl_max_v = $&idle_wl_max_v"
wrdata q.txt v(vdd) v(t0_ns) v(tcyc_ns) v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
* bits_ok comes from q.txt by tools/readback.tcl w1r0 (the bench's post script)
.endc
.end
