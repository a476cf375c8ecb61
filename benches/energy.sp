energy: read energy a 16-bit word of sram16x16, worst read of a set, split by block group, typical corner, 1.2 V
* The split-supply top (benches/sram16x16_split.sp, generated with the product top): VDDA (array,
* replica column, precharge), VDD_DEC (row decoder), VDD_SA (sense and output latches), VDD_CTRL
* (control and registers), VDD_WD (write drivers), each its own source at {vdd}.
* Schedule (review B2: the row's figure is the worst read of a set that holds the worst word):
* from a supply ramp, cycle 0 idle; writes: cycle 1 0x0000 to address 0, cycle 2 0xFFFF to
* address 15, cycle 3 0xAAAA to address 2, cycle 4 0x5555 to address 3; reads: cycle 5 address 2,
* 6 address 3, 7 address 2 (half-ones: 8 bitlines discharge, A0 alone moves, every Q toggles),
* 8 address 0 (0x0000 after 0xAAAA), 9 address 15 (0xFFFF after 0x0000, all four address bits
* move: the worst word), 10 address 0 (0x0000 after 0xFFFF, all four move), 11 address 15 again.
* D moves in every read cycle (the data registers see their inputs move; they are not clocked).
* Each read of cycles 6..11 is metered on its own cycle (CLK rise to CLK rise) from every supply
* pin: e_read_pj is the worst single read (the sum of its pins, what one VDD pin feeding all of
* them would draw), e_half_pj the mean of the half-ones reads (cycles 6, 7); the split is printed
* for the worst read (e_*_pj) and for the half-ones (h_*_pj); e_pj_c<k> each read's total (e_ref_pj_c<k> its known answer).
* Time base as every whole-macro bench (benches/macro_harness.sp): t0 = 150 ns, the cycle set by
* the supply (10 ns at 1.2 V), TMAX tcyc/tmaxdiv (50). The bench drivers and Q loads run from their own
* supply vdrv; VREF comes from kref x VDD through the host's 1 kOhm.
* Known answer, checked on every metered cycle: CKREF (100 fF) charged to {vdd} once a cycle from
* its own source through 10 kOhm and discharged through it, metered by the same code over the same
* window: e_ref_pj must be C VDD^2 a cycle (0.144 pJ at 1.2 V) within 5 % in each, or the figure fails.
* A read that read wrong (any of the 16 bits of any read, cycles 5..11, 0.2 ns before the rise
* that ends it), a measure that finds nothing or a pin that gave no energy fails the figure
* (e_read_pj = e_half_pj = 1e9).
.include cells/array.sp
.include benches/sram16x16_split.sp
.param t0=150n tr=100p kref=0.75 tmaxdiv=50 tcyc={vdd > 1.05 ? 10n : (vdd > 0.85 ? 16n : 24n)}
.param cref=100f
VT0 t0_ns 0 {t0/1n}
VTC tcyc_ns 0 {tcyc/1n}
VDDC vddc 0 pwl(0 0 100n {vdd})
VDDD vddd 0 pwl(0 0 100n {vdd})
VDDS vdds 0 pwl(0 0 100n {vdd})
VDDW vddw 0 pwl(0 0 100n {vdd})
VDDA vdda 0 pwl(0 0 100n {vdd})
VDRV vdrv 0 pwl(0 0 100n {vdd})
VCLK s_clk 0 pulse(0 {vdd} {t0} {tr} {tr} {tcyc/2-tr} {tcyc})
* cycle 0 idle; cycles 1..4 write; 5..11 read; inputs change at the CLK fall before their cycle
VCE s_ce 0 pwl(0 0 {t0+0.5*tcyc} 0 {t0+0.5*tcyc+tr} {vdd})
VWE s_we 0 pwl(0 0 {t0+0.5*tcyc} 0 {t0+0.5*tcyc+tr} {vdd} {t0+4.5*tcyc} {vdd} {t0+4.5*tcyc+tr} 0)
VRET s_ret 0 0
* address by cycle 1..11: 0 15 2 3 2 3 2 0 15 0 15
VA0 s_a0 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+2.5*tcyc} {vdd} {t0+2.5*tcyc+tr} 0 {t0+3.5*tcyc} 0 {t0+3.5*tcyc+tr} {vdd} {t0+4.5*tcyc} {vdd} {t0+4.5*tcyc+tr} 0 {t0+5.5*tcyc} 0 {t0+5.5*tcyc+tr} {vdd} {t0+6.5*tcyc} {vdd} {t0+6.5*tcyc+tr} 0 {t0+8.5*tcyc} 0 {t0+8.5*tcyc+tr} {vdd} {t0+9.5*tcyc} {vdd} {t0+9.5*tcyc+tr} 0 {t0+10.5*tcyc} 0 {t0+10.5*tcyc+tr} {vdd})
VA1 s_a1 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+7.5*tcyc} {vdd} {t0+7.5*tcyc+tr} 0 {t0+8.5*tcyc} 0 {t0+8.5*tcyc+tr} {vdd} {t0+9.5*tcyc} {vdd} {t0+9.5*tcyc+tr} 0 {t0+10.5*tcyc} 0 {t0+10.5*tcyc+tr} {vdd})
VA2 s_a2 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+2.5*tcyc} {vdd} {t0+2.5*tcyc+tr} 0 {t0+8.5*tcyc} 0 {t0+8.5*tcyc+tr} {vdd} {t0+9.5*tcyc} {vdd} {t0+9.5*tcyc+tr} 0 {t0+10.5*tcyc} 0 {t0+10.5*tcyc+tr} {vdd})
VA3 s_a3 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+2.5*tcyc} {vdd} {t0+2.5*tcyc+tr} 0 {t0+8.5*tcyc} 0 {t0+8.5*tcyc+tr} {vdd} {t0+9.5*tcyc} {vdd} {t0+9.5*tcyc+tr} 0 {t0+10.5*tcyc} 0 {t0+10.5*tcyc+tr} {vdd})
* data by cycle 1..11, even bits (s_de) and odd bits (s_do): writes 0x0000, 0xFFFF, 0xAAAA, 0x5555,
* then every bit moves in each read cycle
VDE s_de 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+2.5*tcyc} {vdd} {t0+2.5*tcyc+tr} 0 {t0+3.5*tcyc} 0 {t0+3.5*tcyc+tr} {vdd} {t0+4.5*tcyc} {vdd} {t0+4.5*tcyc+tr} 0 {t0+5.5*tcyc} 0 {t0+5.5*tcyc+tr} {vdd} {t0+6.5*tcyc} {vdd} {t0+6.5*tcyc+tr} 0 {t0+7.5*tcyc} 0 {t0+7.5*tcyc+tr} {vdd} {t0+8.5*tcyc} {vdd} {t0+8.5*tcyc+tr} 0 {t0+9.5*tcyc} 0 {t0+9.5*tcyc+tr} {vdd} {t0+10.5*tcyc} {vdd} {t0+10.5*tcyc+tr} 0)
VDO s_do 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+3.5*tcyc} {vdd} {t0+3.5*tcyc+tr} 0 {t0+4.5*tcyc} 0 {t0+4.5*tcyc+tr} {vdd} {t0+5.5*tcyc} {vdd} {t0+5.5*tcyc+tr} 0 {t0+6.5*tcyc} 0 {t0+6.5*tcyc+tr} {vdd} {t0+8.5*tcyc} {vdd} {t0+8.5*tcyc+tr} 0 {t0+9.5*tcyc} 0 {t0+9.5*tcyc+tr} {vdd} {t0+10.5*tcyc} {vdd} {t0+10.5*tcyc+tr} 0)
XDG0 s_d0 s_de vdrv 0 sg13g2_buf_1
XDG1 s_d1 s_do vdrv 0 sg13g2_buf_1
XDG2 s_d2 s_de vdrv 0 sg13g2_buf_1
XDG3 s_d3 s_do vdrv 0 sg13g2_buf_1
XDG4 s_d4 s_de vdrv 0 sg13g2_buf_1
XDG5 s_d5 s_do vdrv 0 sg13g2_buf_1
XDG6 s_d6 s_de vdrv 0 sg13g2_buf_1
XDG7 s_d7 s_do vdrv 0 sg13g2_buf_1
XDG8 s_d8 s_de vdrv 0 sg13g2_buf_1
XDG9 s_d9 s_do vdrv 0 sg13g2_buf_1
XDG10 s_d10 s_de vdrv 0 sg13g2_buf_1
XDG11 s_d11 s_do vdrv 0 sg13g2_buf_1
XDG12 s_d12 s_de vdrv 0 sg13g2_buf_1
XDG13 s_d13 s_do vdrv 0 sg13g2_buf_1
XDG14 s_d14 s_de vdrv 0 sg13g2_buf_1
XDG15 s_d15 s_do vdrv 0 sg13g2_buf_1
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
* known answer for the energy code: a 100 fF load switched once a cycle from its own source
* (10 ps edges against RC = 1 ns, so nearly all the charge moves at the full source voltage)
VREFE s_ref 0 pulse(0 {vdd} {t0} 10p 10p {tcyc/2-10p} {tcyc})
RREFE s_ref n_ref 10k
CKREF n_ref 0 {cref}
VCREF cref_ff 0 {cref/1f}
.save v(vddc) v(t0_ns) v(tcyc_ns) v(cref_ff) i(VDDC) i(VDDD) i(VDDS) i(VDDW) i(VDDA) i(VREFE) v(s_ref)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
.tran 10p {t0+12*tcyc} 0 {tcyc/tmaxdiv}
.control
set num_threads=1
run
* every pin sits at v(vddc) (one {vdd}); a source's current is negative while it supplies
let tc = v(tcyc_ns)[0]*1e-9
let t0 = v(t0_ns)[0]*1e-9
let pa = -v(vddc)*i(VDDA)
let pd = -v(vddc)*i(VDDD)
let ps = -v(vddc)*i(VDDS)
let pc = -v(vddc)*i(VDDC)
let pw = -v(vddc)*i(VDDW)
let pr = -v(s_ref)*i(VREFE)
let vddf = v(vddc)[length(v(vddc))-1]
let e_ref_want_pj = v(cref_ff)[0]*1e-15*vddf*vddf*1e12
* expected word of each read cycle (bit i = floor(w / 2^i) mod 2)
let xw = vector(12)*0
let xw[5] = 43690
let xw[6] = 21845
let xw[7] = 43690
let xw[8] = 0
let xw[9] = 65535
let xw[10] = 0
let xw[11] = 65535
* read-back: every bit of every read, 0.2 ns before the rise that ends its cycle; a Q that a
* measure cannot find stays at -999 and fails (a low Q a few uV under 0 V is a right 0)
let bits_ok = 0
foreach k 5 6 7 8 9 10 11
  let tq = t0 + ($k + 1)*tc - 0.2n
  let w = xw[$k]
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = -999
    meas tran q find v(Q$i) at=$&tq
    let want = floor(w/2^$i) - 2*floor(w/2^($i+1))
    let ok = (q gt -0.1) and ((want = 1 and q gt vddf/2) or (want = 0 and q lt vddf/2))
    let bits_ok = bits_ok + ok
  end
end
let reads_ok = (bits_ok = 112)
* each read of cycles 6..11 on its own cycle: every pin, the known answer
let ref_ok = 1
let pins_ok = 1
let e_read_pj = -1
let wk = -1
let e_array_pj = -1
let e_dec_pj = -1
let e_sa_pj = -1
let e_ctrl_pj = -1
let e_wd_pj = -1
foreach k 6 7 8 9 10 11
  let tw0 = t0 + $k*tc
  let tw1 = t0 + ($k + 1)*tc
  let ea = -1
  let ed = -1
  let es = -1
  let ec = -1
  let ew = -1
  let er = -1
  meas tran ea integ pa from=$&tw0 to=$&tw1
  meas tran ed integ pd from=$&tw0 to=$&tw1
  meas tran es integ ps from=$&tw0 to=$&tw1
  meas tran ec integ pc from=$&tw0 to=$&tw1
  meas tran ew integ pw from=$&tw0 to=$&tw1
  meas tran er integ pr from=$&tw0 to=$&tw1
  let ca$k = ea*1e12
  let cd$k = ed*1e12
  let cs$k = es*1e12
  let cc$k = ec*1e12
  let cw$k = ew*1e12
  let e_pj_c$k = (ea + ed + es + ec + ew)*1e12
  let e_ref_pj_c$k = er*1e12
  let ref_ok = ref_ok and (e_ref_pj_c$k gt 0.95*e_ref_want_pj) and (e_ref_pj_c$k lt 1.05*e_ref_want_pj)
  let pins_ok = pins_ok and (ea gt 0) and (ec gt 0) and (es gt 0) and (ed gt 0) and (ew gt -1e-14)
  if e_pj_c$k gt e_read_pj
    let e_read_pj = e_pj_c$k
    let wk = $k
    let e_array_pj = ca$k
    let e_dec_pj = cd$k
    let e_sa_pj = cs$k
    let e_ctrl_pj = cc$k
    let e_wd_pj = cw$k
  end
end
* half-ones: the mean of cycles 6 (0x5555 after 0xAAAA) and 7 (0xAAAA after 0x5555)
let e_half_pj = (e_pj_c6 + e_pj_c7)/2
let h_array_pj = (ca6 + ca7)/2
let h_dec_pj = (cd6 + cd7)/2
let h_sa_pj = (cs6 + cs7)/2
let h_ctrl_pj = (cc6 + cc7)/2
let h_wd_pj = (cw6 + cw7)/2
let worst_cycle = wk
* a pin that gave nothing (measure failed), a wrong read or a wrong known answer fails the figures
if (reads_ok = 0) or (ref_ok = 0) or (pins_ok = 0) or (wk lt 6)
  let e_read_pj = 1e9
  let e_half_pj = 1e9
end
echo "bits_ok = $&bits_ok"
echo "reads_ok = $&reads_ok"
echo "ref_ok = $&ref_ok"
echo "e_ref_want_pj = $&e_ref_want_pj"
foreach k 6 7 8 9 10 11
  let er_k = e_ref_pj_c$k
  let e_k = e_pj_c$k
  echo "e_ref_pj_c$k = $&er_k"
  echo "e_pj_c$k = $&e_k"
end
echo "worst_cycle = $&worst_cycle"
echo "e_array_pj = $&e_array_pj"
echo "e_dec_pj = $&e_dec_pj"
echo "e_sa_pj = $&e_sa_pj"
echo "e_ctrl_pj = $&e_ctrl_pj"
echo "e_wd_pj = $&e_wd_pj"
echo "h_array_pj = $&h_array_pj"
echo "h_dec_pj = $&h_dec_pj"
echo "h_sa_pj = $&h_sa_pj"
echo "h_ctrl_pj = $&h_ctrl_pj"
echo "h_wd_pj = $&h_wd_pj"
echo "e_half_pj = $&e_half_pj"
echo "e_read_pj = $&e_read_pj"
.endc
.end
