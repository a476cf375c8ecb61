rettrip: retention round trip of sram16x16: write, RET and 0.7 V, read back
* From a supply ramp: 16 writes of the checkerboard at the corner's supply, an idle cycle, CLK
* stopped, RET high, VDD = VDDA ramped to 0.7 V at 1 V/us (the interface's limit), held thold,
* ramped back, RET low, two idle cycles, 16 reads. bits_ok (of 256): Q before each next rise
* (tools/readback.tcl rettrip, first read cycle from the column v(rd0_cyc)). thold is 3 us: at
* ff 85 C the array source settles with a time constant of 0.85 us (retention bench, review A3),
* so its lift is within 3 % of its end within the hold; a longer hold adds CPU time (the step is
* at most tcyc/50 throughout, as in every whole-macro bench) and no new state.
.include cells/array.sp
.include cells/sram16x16.sp
.include benches/macro_harness.sp
.param tret=0.7 thold=3u tramp={(vdd-tret)*1u} tdown={t0+20*tcyc}
* the clock is stopped for nstop whole cycles (19 .. 18 + nstop) that hold the excursion and RET's
* fall, with nstop chosen so that the reads start at address 0: rd0 = 21 + nstop = 2 mod 16
.param nmin={ceil((2*tramp+thold+100n)/tcyc)+2}
.param nstop={16*ceil((nmin-13)/16)+13}
.param rd0={21+nstop}
VRD0 rd0_cyc 0 {rd0}
* supplies: ramp up, then the retention excursion; the bench drivers follow VDD
VDD vdd 0 pwl(0 0 100n {vdd} {tdown} {vdd} {tdown+tramp} {tret} {tdown+tramp+thold} {tret} {tdown+2*tramp+thold} {vdd})
VDDA vdda 0 pwl(0 0 100n {vdd} {tdown} {vdd} {tdown+tramp} {tret} {tdown+tramp+thold} {tret} {tdown+2*tramp+thold} {vdd})
VDRV vdrv 0 pwl(0 0 100n {vdd} {tdown} {vdd} {tdown+tramp} {tret} {tdown+tramp+thold} {tret} {tdown+2*tramp+thold} {vdd})
* cycle n starts at CLK rise t0 + n tcyc; the clock is stopped (low) over cycles 19 .. 18 + nstop
VCK s_ck 0 pulse(0 {vdd} {t0} {tr} {tr} {tcyc/2-tr} {tcyc})
VCKEN s_cken 0 pwl(0 {vdd} {t0+18.75*tcyc} {vdd} {t0+18.75*tcyc+tr} 0 {t0+(18.75+nstop)*tcyc} 0 {t0+(18.75+nstop)*tcyc+tr} {vdd})
XCKG s_clk s_ck s_cken vdrv 0 sg13g2_and2_1
* CE: writes in cycles 2..17, reads in rd0 .. rd0 + 15; WE: writes
VCE s_ce 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+17.5*tcyc} {vdd} {t0+17.5*tcyc+tr} 0
+ {t0+(rd0-0.5)*tcyc} 0 {t0+(rd0-0.5)*tcyc+tr} {vdd} {t0+(rd0+15.5)*tcyc} {vdd} {t0+(rd0+15.5)*tcyc+tr} 0)
VWE s_we 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+17.5*tcyc} {vdd} {t0+17.5*tcyc+tr} 0)
* RET: high one cycle after the idle CLK rise of cycle 18, low 100 ns after the supply is back
VRET s_ret 0 pwl(0 0 {t0+19*tcyc} 0 {t0+19*tcyc+tr} {vdd} {tdown+2*tramp+thold+100n} {vdd} {tdown+2*tramp+thold+100n+tr} 0)
* address = (n - 2) mod 16 (cycles 2..17 and rd0 .. rd0 + 15 both start at address 0)
VA0 s_a0 0 pulse(0 {vdd} {t0+2.5*tcyc} {tr} {tr} {tcyc-tr} {2*tcyc})
VA1 s_a1 0 pulse(0 {vdd} {t0+3.5*tcyc} {tr} {tr} {2*tcyc-tr} {4*tcyc})
VA2 s_a2 0 pulse(0 {vdd} {t0+5.5*tcyc} {tr} {tr} {4*tcyc-tr} {8*tcyc})
VA3 s_a3 0 pulse(0 {vdd} {t0+9.5*tcyc} {tr} {tr} {8*tcyc-tr} {16*tcyc})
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
.save v(vdd) v(t0_ns) v(tcyc_ns) v(rd0_cyc) v(xdut.vssa) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15)
.tran 50p {t0+(rd0+16)*tcyc} 0 {tcyc/50}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* the array source's highest level, reached in the hold (its lift; 0 V in operation)
meas tran vssa_max_v max v(xdut.vssa)
wrdata q.txt v(vdd) v(t0_ns) v(tcyc_ns) v(rd0_cyc) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
* bits_ok is counted from q.txt by tools/readback.tcl rettrip (the bench's post script)
.endc
.end
