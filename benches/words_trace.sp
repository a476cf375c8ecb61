words_trace: the distinct-word schedule of benches/words.sp cut after its fourth read, internal nodes saved
* The same sources, harness and full array as words.sp (cycles 2..17 write word(a), 18..21 read
* addresses 0..3), stopped at the end of cycle 21. At each read's SAE rise (50 %) it prints RBL of
* one '0' column and one '1' column, VREF, RBLR and the time of SAE after CLK, and Q after the read.
* Integrator and tolerance are the deck's: run it as committed (trap) and as a copy with gear.
.include cells/array.sp
.include cells/sram16x16.sp
.include benches/macro_harness.sp
.param tcyc=20n t0=300n tr=100p
VDD vdd 0 pwl(0 0 100n {vdd})
VDDA vdda 0 pwl(0 0 100n {vdd})
VDRV vdrv 0 pwl(0 0 100n {vdd})
VCLK s_clk 0 pulse(0 {vdd} {t0} {tr} {tr} {tcyc/2-tr} {tcyc})
VCE s_ce 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+65.5*tcyc} {vdd} {t0+65.5*tcyc+tr} 0)
VWE s_we 0 pulse(0 {vdd} {t0+1.5*tcyc} {tr} {tr} {16*tcyc-tr} {32*tcyc})
VRET s_ret 0 0
VA0 s_a0 0 pulse(0 {vdd} {t0+2.5*tcyc} {tr} {tr} {tcyc-tr} {2*tcyc})
VA1 s_a1 0 pulse(0 {vdd} {t0+3.5*tcyc} {tr} {tr} {2*tcyc-tr} {4*tcyc})
VA2 s_a2 0 pulse(0 {vdd} {t0+5.5*tcyc} {tr} {tr} {4*tcyc-tr} {8*tcyc})
VA3 s_a3 0 pulse(0 {vdd} {t0+9.5*tcyc} {tr} {tr} {8*tcyc-tr} {16*tcyc})
VPH s_ph 0 pwl(0 0 {t0+33.5*tcyc} 0 {t0+33.5*tcyc+tr} {vdd})
XDG0 s_d0 s_a0 s_ph vdrv 0 sg13g2_xor2_1
XDG1 s_d1 s_a1 s_ph vdrv 0 sg13g2_xor2_1
XDG2 s_d2 s_a2 s_ph vdrv 0 sg13g2_xor2_1
XDG3 s_d3 s_a3 s_ph vdrv 0 sg13g2_xor2_1
XDG4 s_d4 s_a0 s_ph vdrv 0 sg13g2_xnor2_1
XDG5 s_d5 s_a1 s_ph vdrv 0 sg13g2_xnor2_1
XDG6 s_d6 s_a2 s_ph vdrv 0 sg13g2_xnor2_1
XDG7 s_d7 s_a3 s_ph vdrv 0 sg13g2_xnor2_1
XDG8 s_d8 s_a0 s_ph vdrv 0 sg13g2_xor2_1
XDG9 s_d9 s_a1 s_ph vdrv 0 sg13g2_xor2_1
XDG10 s_d10 s_a2 s_ph vdrv 0 sg13g2_xor2_1
XDG11 s_d11 s_a3 s_ph vdrv 0 sg13g2_xor2_1
XDG12 s_d12 s_a0 s_ph vdrv 0 sg13g2_xnor2_1
XDG13 s_d13 s_a1 s_ph vdrv 0 sg13g2_xnor2_1
XDG14 s_d14 s_a2 s_ph vdrv 0 sg13g2_xnor2_1
XDG15 s_d15 s_a3 s_ph vdrv 0 sg13g2_xnor2_1
.save v(vdd) v(CLK) v(VREF) v(Q0) v(Q2) v(Q4) v(Q6) v(Q15)
+ v(xdut.SAE) v(xdut.RBLR) v(xdut.PRE_N) v(xdut.ROWEN) v(xdut.WLEN_R)
+ v(xdut.RBL0) v(xdut.RBL2) v(xdut.RBL4) v(xdut.RBL6) v(xdut.RBL15)
+ v(xdut.RWL0) v(xdut.RWL1) v(xdut.RWL2) v(xdut.RWL3) v(xdut.RWL15) v(xdut.CS0) v(xdut.CS15)
+ v(xdut.OUT0) v(xdut.OUTB0) v(xdut.OUT4) v(xdut.OUTB4) v(xdut.VSSA)
+ v(xdut.xsa0.dp) v(xdut.xsa0.dn) v(xdut.xsa0.cs)
+ v(xdut.xarr.xr0c0.x) v(xdut.xarr.xr0c4.x)
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 740n 0 20p
wrdata trace.txt v(vdd) v(CLK) v(VREF) v(xdut.SAE) v(xdut.RBLR) v(xdut.PRE_N) v(xdut.RBL0) v(xdut.RBL2) v(xdut.RBL4) v(xdut.RBL6) v(xdut.RBL15) v(xdut.RWL0) v(xdut.RWL3) v(xdut.RWL15) v(xdut.CS0) v(xdut.OUT0) v(xdut.OUTB0) v(xdut.OUT4) v(xdut.OUTB4) v(Q0) v(Q4) v(xdut.xsa0.dp) v(xdut.xsa0.dn) v(xdut.xsa0.cs) v(xdut.xarr.xr0c0.x) v(xdut.VSSA)
* reads of cycles 18 (address 0: 0xF0F0, bit 0 '0', bit 4 '1') and 21 (address 3: 0xC3C3, bit 2 '0', bit 0 '1')
meas tran tsae18 when v(xdut.SAE)=0.6 rise=1 from=660n to=680n
meas tran tsae21 when v(xdut.SAE)=0.6 rise=1 from=720n to=740n
meas tran rbl0_18 find v(xdut.RBL0) when v(xdut.SAE)=0.6 rise=1 from=660n to=680n
meas tran rbl4_18 find v(xdut.RBL4) when v(xdut.SAE)=0.6 rise=1 from=660n to=680n
meas tran vref_18 find v(VREF) when v(xdut.SAE)=0.6 rise=1 from=660n to=680n
meas tran rblr_18 find v(xdut.RBLR) when v(xdut.SAE)=0.6 rise=1 from=660n to=680n
meas tran rbl2_21 find v(xdut.RBL2) when v(xdut.SAE)=0.6 rise=1 from=720n to=740n
meas tran rbl0_21 find v(xdut.RBL0) when v(xdut.SAE)=0.6 rise=1 from=720n to=740n
meas tran vref_21 find v(VREF) when v(xdut.SAE)=0.6 rise=1 from=720n to=740n
meas tran q0_18 find v(Q0) at=679.8n
meas tran q4_18 find v(Q4) at=679.8n
meas tran q2_21 find v(Q2) at=739.8n
meas tran q0_21 find v(Q0) at=739.8n
let t_sae18_ns = (tsae18 - 660n)*1e9
let t_sae21_ns = (tsae21 - 720n)*1e9
echo "t_sae18_ns = $&t_sae18_ns"
echo "t_sae21_ns = $&t_sae21_ns"
.endc
.end
