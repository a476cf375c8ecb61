rettrip: retention round trip of sram16x16: write, RET and 0.7 V, read back
* From a supply ramp: 16 writes of the checkerboard at the corner's supply, an idle cycle, CLK
* stopped, VDD = VDDA ramped to 0.7 V at 1 V/us (the interface's limit), RET high at 0.7 V, held
* thold, RET low, ramped back (the README's order since review N7: the array source's switch goes
* off and on at the retention supply, so that the ramps do not couple the floating VSSA), two idle
* cycles after the clock returns, 16 reads. bits_ok (of
* 256): Q before each next rise (tools/readback.tcl rettrip, first read cycle from the column
* v(rd0_cyc)). thold is 3 us: at
* ff 85 C the array source settles with a time constant of 0.85 us (retention bench, review A3),
* so its lift is within 3 % of its end within the hold. In the order before review N7 (RET high
* before the ramp down) the ramp coupled VSSA below VSS: at tt 27 C it stayed there through the
* hold (vssa_max_v -0.091 V; ff 85 C 0.093 V; runs of 2026-12-25).
* Step: wherever a clock edge or a read happens (power-up, writes, idle cycles, RET's edges, reads:
* every time before the excursion starts, 50 ns either side of each RET edge, and from a cycle and
* 50 ns before the clock returns on) the step is at most about tcyc/50, as in every whole-macro
* bench (doc/failures.md N2); over the rest of the excursion (ramps and hold, clock stopped) it
* grows to tcyc. ngspice keeps one TMAX for a transient and breakpoints
* cut the step after each one to a tenth of their spacing, so TMAX is tcyc and the step pacer below
* holds the clocked windows' step; the deck prints the largest step of both kinds of window
* (step_clocked_max_ns, step_hold_max_ns: just under tcyc/50 and tcyc; runs in doc/failures.md).
* The inputs are parked low while CLK is stopped: their
* edges would be breakpoints all through the excursion.
.include cells/array.sp
.include cells/sram16x16.sp
.include benches/macro_harness.sp
.param tret=0.7 thold=3u tramp={(vdd-tret)*1u} tdown={t0+20*tcyc}
* the clock is stopped for nstop whole cycles (19 .. 18 + nstop) that hold the excursion and at
* least 100 ns at the full supply after it, with nstop chosen so that the reads start at address
* 0: rd0 = 21 + nstop = 2 mod 16 (tools/readback.tcl checks it). RET rises at tretup, a cycle
* after the ramp down has ended, and falls at tretlo, a cycle before the ramp back starts; the
* clock's first idle rise is cycle 19 + nstop (tclk); two idle cycles, then the reads.
.param nmin={ceil((2*tramp+thold+100n)/tcyc)+2}
.param nstop={16*ceil((nmin-13)/16)+13}
.param rd0={21+nstop} tretup={tdown+tramp+tcyc} tretlo={tdown+tramp+thold-tcyc} tclk={t0+(19+nstop)*tcyc}
VRD0 rd0_cyc 0 {rd0}
* supplies: ramp up, then the retention excursion; the bench drivers follow VDD
VDD vdd 0 pwl(0 0 100n {vdd} {tdown} {vdd} {tdown+tramp} {tret} {tdown+tramp+thold} {tret} {tdown+2*tramp+thold} {vdd})
VDDA vdda 0 pwl(0 0 100n {vdd} {tdown} {vdd} {tdown+tramp} {tret} {tdown+tramp+thold} {tret} {tdown+2*tramp+thold} {vdd})
VDRV vdrv 0 pwl(0 0 100n {vdd} {tdown} {vdd} {tdown+tramp} {tret} {tdown+tramp+thold} {tret} {tdown+2*tramp+thold} {vdd})
* cycle n starts at CLK rise t0 + n tcyc; the clock is stopped (low) over cycles 19 .. 18 + nstop
* s_ck: cycles 0 .. 18, then from cycle 19 + nstop on (two pulse trains in series)
VCK s_ck ck_r pulse(0 {vdd} {t0} {tr} {tr} {tcyc/2-tr} {tcyc} 19)
VCKR ck_r 0 pulse(0 {vdd} {t0+(19+nstop)*tcyc} {tr} {tr} {tcyc/2-tr} {tcyc})
VCKEN s_cken 0 pwl(0 {vdd} {t0+18.75*tcyc} {vdd} {t0+18.75*tcyc+tr} 0 {t0+(18.75+nstop)*tcyc} 0 {t0+(18.75+nstop)*tcyc+tr} {vdd})
XCKG s_clk s_ck s_cken vdrv 0 sg13g2_and2_1
* CE: writes in cycles 2..17, reads in rd0 .. rd0 + 15; WE: writes
VCE s_ce 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+17.5*tcyc} {vdd} {t0+17.5*tcyc+tr} 0
+ {t0+(rd0-0.5)*tcyc} 0 {t0+(rd0-0.5)*tcyc+tr} {vdd} {t0+(rd0+15.5)*tcyc} {vdd} {t0+(rd0+15.5)*tcyc+tr} 0)
VWE s_we 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+17.5*tcyc} {vdd} {t0+17.5*tcyc+tr} 0)
* RET: high at 0.7 V (tretup), low at 0.7 V (tretlo); its pad buffer runs from VDRV, which follows
* VDD, so RET's high level is the supply's at the time
VRET s_ret 0 pwl(0 0 {tretup} 0 {tretup+tr} {tret} {tretlo} {tret} {tretlo+tr} 0)
* address = (n - 2) mod 16 in the writes (cycles 2..17) and the reads (rd0 .. rd0 + 15), 0 from
* the writes' end to the reads' start: one train of each bit for the writes, one for the reads
VA0 s_a0 a0_r pulse(0 {vdd} {t0+2.5*tcyc} {tr} {tr} {tcyc-tr} {2*tcyc} 8)
VA0R a0_r 0 pulse(0 {vdd} {t0+(rd0+0.5)*tcyc} {tr} {tr} {tcyc-tr} {2*tcyc})
VA1 s_a1 a1_r pulse(0 {vdd} {t0+3.5*tcyc} {tr} {tr} {2*tcyc-tr} {4*tcyc} 4)
VA1R a1_r 0 pulse(0 {vdd} {t0+(rd0+1.5)*tcyc} {tr} {tr} {2*tcyc-tr} {4*tcyc})
VA2 s_a2 a2_r pulse(0 {vdd} {t0+5.5*tcyc} {tr} {tr} {4*tcyc-tr} {8*tcyc} 2)
VA2R a2_r 0 pulse(0 {vdd} {t0+(rd0+3.5)*tcyc} {tr} {tr} {4*tcyc-tr} {8*tcyc})
VA3 s_a3 a3_r pulse(0 {vdd} {t0+9.5*tcyc} {tr} {tr} {8*tcyc-tr} {16*tcyc} 1)
VA3R a3_r 0 pulse(0 {vdd} {t0+(rd0+7.5)*tcyc} {tr} {tr} {8*tcyc-tr} {16*tcyc})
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
.save v(pgate) v(vdd) v(t0_ns) v(tcyc_ns) v(rd0_cyc) v(tdown_ns) v(tup_ns) v(tend_ns) v(hs_ns) v(he_ns) v(xdut.vssa) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15)
* step pacer (no connection to the macro): gate x sin and gate x cos of 2 pi fpace t, each on
* 1 pF (1 pC, far above chgtol, so the truncation-error control acts on it). Trapezoidal
* integration holds the step where either charge's third derivative is large; the two phases
* keep the bound nearly even over a period. fpace = 4/tcyc: under the configuration's trtol 1 it
* holds the largest clocked step just under tcyc/50 (doc/failures.md). The gate is 1 until the
* excursion starts (tdown), 50 ns either side of each RET edge, and again from tup, a cycle and
* 50 ns before the clock returns, ramped over 2 ns; 0 in between (ramps, hold, idle at the full
* supply), where TMAX = tcyc rules.
.param fpace={4/tcyc} tup={tclk-tcyc-50n}
VPG pgate 0 pwl(0 1 {tdown} 1 {tdown+2n} 0 {tretup-50n} 0 {tretup-48n} 1 {tretup+50n} 1 {tretup+52n} 0
+ {tretlo-50n} 0 {tretlo-48n} 1 {tretlo+50n} 1 {tretlo+52n} 0 {tup} 0 {tup+2n} 1)
BPACES paces 0 V = v(pgate)*sin(6.283185307*{fpace}*time)
CPACES paces 0 1p
BPACEC pacec 0 V = v(pgate)*cos(6.283185307*{fpace}*time)
CPACEC pacec 0 1p
VTD tdown_ns 0 {tdown/1n}
VTU tup_ns 0 {tup/1n}
VTE tend_ns 0 {(t0+(rd0+16)*tcyc)/1n}
VHS hs_ns 0 {tretup/1n}
VHE he_ns 0 {tretlo/1n}
.tran 50p {t0+(rd0+16)*tcyc} 0 {tcyc}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* the array source's highest level with RET high at 0.7 V (its lift; 0 V in operation) and its lowest
* there (RET's fall at 0.7 V pulls it a few mV under VSS: review N7)
let hs = v(hs_ns)[0]*1n
let he = v(he_ns)[0]*1n
meas tran vssa_max_v max v(xdut.vssa) from=$&hs to=$&he
meas tran vssa_min_v min v(xdut.vssa) from=$&hs to=$&he
* largest step in the clocked windows (steps starting where the pacer's gate is fully on) and
* in the rest of the excursion; a transient that ended short gives 1e9 for both
let npt = length(time)
let tb = time[0,npt-2]
let dt = time[1,npt-1] - tb
let pg = v(pgate)
let clocked = pg[0,npt-2] gt 0.999
let step_clocked_max_ns = vecmax(dt*clocked)/1n
let step_hold_max_ns = vecmax(dt*(1-clocked))/1n
if time[npt-1] lt v(tend_ns)[0]*1n*0.9999
  let step_clocked_max_ns = 1e9
  let step_hold_max_ns = 1e9
end
print step_clocked_max_ns
print step_hold_max_ns
wrdata q.txt v(vdd) v(t0_ns) v(tcyc_ns) v(rd0_cyc) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
* bits_ok is counted from q.txt by tools/readback.tcl rettrip (the bench's post script)
.endc
.end
