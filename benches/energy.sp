energy: read energy a 16-bit word of sram16x16, split by block group, typical corner, 1.2 V
* The split-supply top (benches/sram16x16_split.sp, generated with the product top): VDDA (array,
* replica column, precharge), VDD_DEC (row decoder), VDD_SA (sense and output latches), VDD_CTRL
* (control and registers), VDD_WD (write drivers), each its own source at {vdd}. From a supply
* ramp: write 0xAAAA to address 0 and 0x5555 to address 1, then eight reads alternating 0, 1 (every
* Q toggles). e_*_pj: each pin's energy over reads 3..8 (six 20 ns cycles) divided by six;
* e_read_pj is their sum, what one VDD pin feeding all of them would draw. The bench drivers and
* Q loads run from their own supply vdrv; VREF comes from kref x VDD through the host's 1 kOhm.
.include cells/array.sp
.include benches/sram16x16_split.sp
.param tcyc=20n t0=300n tr=100p kref=0.75
VDDC vddc 0 pwl(0 0 100n {vdd})
VDDD vddd 0 pwl(0 0 100n {vdd})
VDDS vdds 0 pwl(0 0 100n {vdd})
VDDW vddw 0 pwl(0 0 100n {vdd})
VDDA vdda 0 pwl(0 0 100n {vdd})
VDRV vdrv 0 pwl(0 0 100n {vdd})
VCLK s_clk 0 pulse(0 {vdd} {t0} {tr} {tr} {tcyc/2-tr} {tcyc})
* cycles 2, 3 write; 4..11 read
VCE s_ce 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+11.5*tcyc} {vdd} {t0+11.5*tcyc+tr} 0)
VWE s_we 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+3.5*tcyc} {vdd} {t0+3.5*tcyc+tr} 0)
VRET s_ret 0 0
* address 0 in even cycles, 1 in odd ones
VA0 s_a0 0 pulse(0 {vdd} {t0+2.5*tcyc} {tr} {tr} {tcyc-tr} {2*tcyc})
VA1 s_a1 0 0
VA2 s_a2 0 0
VA3 s_a3 0 0
* checkerboard data: bit i = (i odd) xor A0
XDG0 s_d0 s_a0 vdrv 0 sg13g2_buf_1
XDG1 s_d1 s_a0 vdrv 0 sg13g2_inv_1
XDG2 s_d2 s_a0 vdrv 0 sg13g2_buf_1
XDG3 s_d3 s_a0 vdrv 0 sg13g2_inv_1
XDG4 s_d4 s_a0 vdrv 0 sg13g2_buf_1
XDG5 s_d5 s_a0 vdrv 0 sg13g2_inv_1
XDG6 s_d6 s_a0 vdrv 0 sg13g2_buf_1
XDG7 s_d7 s_a0 vdrv 0 sg13g2_inv_1
XDG8 s_d8 s_a0 vdrv 0 sg13g2_buf_1
XDG9 s_d9 s_a0 vdrv 0 sg13g2_inv_1
XDG10 s_d10 s_a0 vdrv 0 sg13g2_buf_1
XDG11 s_d11 s_a0 vdrv 0 sg13g2_inv_1
XDG12 s_d12 s_a0 vdrv 0 sg13g2_buf_1
XDG13 s_d13 s_a0 vdrv 0 sg13g2_inv_1
XDG14 s_d14 s_a0 vdrv 0 sg13g2_buf_1
XDG15 s_d15 s_a0 vdrv 0 sg13g2_inv_1
* input pins through kit buffers, Q loads (as benches/macro_harness.sp, which instantiates the
* single-supply top)
XBCLK CLK s_clk vdrv 0 sg13g2_buf_4
XBCE CE s_ce vdrv 0 sg13g2_buf_1
XBWE WE s_we vdrv 0 sg13g2_buf_1
XBRET RET s_ret vdrv 0 sg13g2_buf_1
XBA0 A0 s_a0 vdrv 0 sg13g2_buf_1
XBA1 A1 s_a1 vdrv 0 sg13g2_buf_1
XBA2 A2 s_a2 vdrv 0 sg13g2_buf_1
XBA3 A3 s_a3 vdrv 0 sg13g2_buf_1
XBD0 D0 s_d0 vdrv 0 sg13g2_buf_1
XBD1 D1 s_d1 vdrv 0 sg13g2_buf_1
XBD2 D2 s_d2 vdrv 0 sg13g2_buf_1
XBD3 D3 s_d3 vdrv 0 sg13g2_buf_1
XBD4 D4 s_d4 vdrv 0 sg13g2_buf_1
XBD5 D5 s_d5 vdrv 0 sg13g2_buf_1
XBD6 D6 s_d6 vdrv 0 sg13g2_buf_1
XBD7 D7 s_d7 vdrv 0 sg13g2_buf_1
XBD8 D8 s_d8 vdrv 0 sg13g2_buf_1
XBD9 D9 s_d9 vdrv 0 sg13g2_buf_1
XBD10 D10 s_d10 vdrv 0 sg13g2_buf_1
XBD11 D11 s_d11 vdrv 0 sg13g2_buf_1
XBD12 D12 s_d12 vdrv 0 sg13g2_buf_1
XBD13 D13 s_d13 vdrv 0 sg13g2_buf_1
XBD14 D14 s_d14 vdrv 0 sg13g2_buf_1
XBD15 D15 s_d15 vdrv 0 sg13g2_buf_1
XLQ0 ql0 Q0 vdrv 0 sg13g2_buf_1
XLQ1 ql1 Q1 vdrv 0 sg13g2_buf_1
XLQ2 ql2 Q2 vdrv 0 sg13g2_buf_1
XLQ3 ql3 Q3 vdrv 0 sg13g2_buf_1
XLQ4 ql4 Q4 vdrv 0 sg13g2_buf_1
XLQ5 ql5 Q5 vdrv 0 sg13g2_buf_1
XLQ6 ql6 Q6 vdrv 0 sg13g2_buf_1
XLQ7 ql7 Q7 vdrv 0 sg13g2_buf_1
XLQ8 ql8 Q8 vdrv 0 sg13g2_buf_1
XLQ9 ql9 Q9 vdrv 0 sg13g2_buf_1
XLQ10 ql10 Q10 vdrv 0 sg13g2_buf_1
XLQ11 ql11 Q11 vdrv 0 sg13g2_buf_1
XLQ12 ql12 Q12 vdrv 0 sg13g2_buf_1
XLQ13 ql13 Q13 vdrv 0 sg13g2_buf_1
XLQ14 ql14 Q14 vdrv 0 sg13g2_buf_1
XLQ15 ql15 Q15 vdrv 0 sg13g2_buf_1
CLQ0 Q0 0 5f
CLQ1 Q1 0 5f
CLQ2 Q2 0 5f
CLQ3 Q3 0 5f
CLQ4 Q4 0 5f
CLQ5 Q5 0 5f
CLQ6 Q6 0 5f
CLQ7 Q7 0 5f
CLQ8 Q8 0 5f
CLQ9 Q9 0 5f
CLQ10 Q10 0 5f
CLQ11 Q11 0 5f
CLQ12 Q12 0 5f
CLQ13 Q13 0 5f
CLQ14 Q14 0 5f
CLQ15 Q15 0 5f
* sense reference from the host: kref x VDD through 1 kOhm (decoupled inside the macro)
VREFS vref_s 0 pwl(0 0 100n {kref*vdd})
RREF vref_s VREF 1k
XDUT CLK CE WE RET A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VREF vddc vddd vdds vddw vdda 0 sram16x16_split
.save v(vddc) i(VDDC) i(VDDD) i(VDDS) i(VDDW) i(VDDA) v(Q0) v(Q1)
.control
set num_threads=1
tran 20p 560n 0 100p
* reads 3..8 are cycles 6..11: t0 + 6 tcyc = 420 ns to t0 + 12 tcyc = 540 ns; every pin sits at
* v(vddc) (one {vdd}); a source's current is negative while it supplies
let pa = -v(vddc)*i(VDDA)
let pd = -v(vddc)*i(VDDD)
let ps = -v(vddc)*i(VDDS)
let pc = -v(vddc)*i(VDDC)
let pw = -v(vddc)*i(VDDW)
let ea = -1
let ed = -1
let es = -1
let ec = -1
let ew = -1
meas tran ea integ pa from=420n to=540n
meas tran ed integ pd from=420n to=540n
meas tran es integ ps from=420n to=540n
meas tran ec integ pc from=420n to=540n
meas tran ew integ pw from=420n to=540n
let e_array_pj = ea/6*1e12
let e_dec_pj = ed/6*1e12
let e_sa_pj = es/6*1e12
let e_ctrl_pj = ec/6*1e12
let e_wd_pj = ew/6*1e12
let e_read_pj = e_array_pj + e_dec_pj + e_sa_pj + e_ctrl_pj + e_wd_pj
* the energy of a read that read wrong is no read energy: check Q0 and Q1 after the last two
* reads (address 0 holds 0xAAAA: Q0 = 0, Q1 = 1; address 1 holds 0x5555: Q0 = 1, Q1 = 0)
let q0a = -1
let q1a = -1
let q0b = -1
let q1b = -1
meas tran q0a find v(Q0) at=519.8n
meas tran q1a find v(Q1) at=519.8n
meas tran q0b find v(Q0) at=539.8n
meas tran q1b find v(Q1) at=539.8n
meas tran vddf find v(vddc) at=539.8n
let reads_ok = (q0a lt vddf/2) and (q0a ge 0) and (q1a gt vddf/2) and (q0b gt vddf/2) and (q1b lt vddf/2) and (q1b ge 0)
* a pin that gave nothing (measure failed) or a wrong read fails the figure
if (reads_ok = 0) or (ea le 0) or (ec le 0) or (es le 0) or (ed le 0)
  let e_read_pj = 1e9
end
echo "reads_ok = $&reads_ok"
echo "e_array_pj = $&e_array_pj"
echo "e_dec_pj = $&e_dec_pj"
echo "e_sa_pj = $&e_sa_pj"
echo "e_ctrl_pj = $&e_ctrl_pj"
echo "e_wd_pj = $&e_wd_pj"
echo "e_read_pj = $&e_read_pj"
.endc
.end
