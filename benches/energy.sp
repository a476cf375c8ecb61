energy: read energy a 16-bit word of sram16x16, typical corner, 1.2 V
* From a supply ramp: write 0xAAAA to address 0 and 0x5555 to address 1, then eight reads
* alternating 0, 1 (every Q toggles). e_read_pj: energy drawn from VDD and VDDA over reads 3..8
* (six 20 ns cycles), divided by six; the bench drivers and loads run from their own supply.
.include cells/array.sp
.include cells/sram16x16.sp
.include benches/macro_harness.sp
.param tcyc=20n t0=300n tr=100p
VDD vdd 0 pwl(0 0 100n {vdd})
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
.save v(vdd) v(vdda) i(VDD) i(VDDA) v(Q0) v(Q1)
.control
set num_threads=1
tran 20p 560n 0 100p
* power from the macro's two supply pins (a source's current is negative while it supplies)
let p_macro = -(v(vdd)*i(VDD) + v(vdda)*i(VDDA))
* reads 3..8 are cycles 6..11: t0 + 6 tcyc = 420 ns to t0 + 12 tcyc = 540 ns
meas tran e_six integ p_macro from=420n to=540n
let e_read_pj = e_six/6*1e12
* the split by pin: VDDA feeds the array, the replica column and the bitline precharge
let p_vdda = -v(vdda)*i(VDDA)
meas tran e_six_a integ p_vdda from=420n to=540n
let e_vdda_pj = e_six_a/6*1e12
let e_vdd_pj = e_read_pj - e_vdda_pj
echo "e_vdda_pj = $&e_vdda_pj"
echo "e_vdd_pj = $&e_vdd_pj"
* the energy of a read that read wrong is no read energy: check Q0 and Q1 after the last two
* reads (address 0 holds 0xAAAA: Q0 = 0, Q1 = 1; address 1 holds 0x5555: Q0 = 1, Q1 = 0)
meas tran q0a find v(Q0) at=519.8n
meas tran q1a find v(Q1) at=519.8n
meas tran q0b find v(Q0) at=539.8n
meas tran q1b find v(Q1) at=539.8n
meas tran vddf find v(vdd) at=539.8n
let reads_ok = (q0a lt vddf/2) and (q1a gt vddf/2) and (q0b gt vddf/2) and (q1b lt vddf/2)
if reads_ok = 0
  let e_read_pj = 1e9
end
echo "reads_ok = $&reads_ok"
echo "e_read_pj = $&e_read_pj"
.endc
.end
