retention_macro: retention current of the whole sram16x16 macro, both supply pins, settled
* The whole macro (real decoder, control, registers, sense and output latches; the extracted array
* through the configuration) from a supply ramp to vw = max(0.9 V, vdd): four clocked writes
* (rows 0..3, 0xAAAA and 0x5555: both values in every column), then the retention sequence of the
* README (review N7): an idle cycle (CE low for one CLK rise), CLK stopped low, VDD = VDDA ramped to
* vdd at 1 V/us, then RET high, held thold. Figures, averaged over the last tavg of the hold: i_periphery_na (the
* VDD pin: decoder, control, registers, write drivers, sense and output latches), i_array_na (the
* VDDA pin: array, replica column, precharge), i_macro_na (both); each current's change from the
* window before it (*_slope_pct_us) and VSSA's (vssa_slope_mv_us) say whether the hold has settled.
* Time base as every whole-macro bench (benches/macro_harness.sp): t0 = 150 ns, the cycle set by
* the supply parameter vdd. At vdd = 0.7 V that is the 24 ns cycle of 0.8 V; the writes run at
* vw = 0.9 V, whose own cycle is 16 ns, so they have more room than at their supply's point.
* Step: TMAX tcyc, with the step pacer of benches/rettrip.sp holding the clocked window (power-up,
* writes, idle cycle) and 50 ns either side of RET's rise near tcyc/50; elsewhere the clock is
* stopped and the step grows to TMAX.
* Known answer, checked in every run: RKREF (7 MOhm) from its own source on VDD's waveform, metered
* by the same code over the same windows: 100 nA at 0.7 V (vdd / 7 MOhm) within 2 %, else the
* figures fail. A run that ends short, a measure that fails, a current or VSSA still moving
* (over 1 %/us, 1 mV/us), a written cell lost, a CS line below 0.8 vdd or a WWL/RWL above 0.1 V
* in the hold fail the figures (1e9).
.include cells/array.sp
.include cells/sram16x16.sp
.include benches/macro_harness.sp
.param vw={max(0.9, vdd)} thold=10u tavg=1u
* the clock runs cycles 0..6 (writes 2..5, idle 6); the ramp starts where cycle 7 would start and
* takes (vw - vdd) x 1 us; RET rises a cycle after the ramp's end; the hold is counted from RET
.param tdown={t0+7*tcyc} tramp={max((vw-vdd)*1u, 10n)} tret={tdown+tramp+tcyc}
.param ths={tret} tstop={tret+thold}
VDD vdd 0 pwl(0 0 100n {vw} {tdown} {vw} {tdown+tramp} {vdd})
VDDA vdda 0 pwl(0 0 100n {vw} {tdown} {vw} {tdown+tramp} {vdd})
VDRV vdrv 0 pwl(0 0 100n {vw} {tdown} {vw} {tdown+tramp} {vdd})
* known answer: a 7 MOhm load on VDD's waveform, its own source
VKREF vkref 0 pwl(0 0 100n {vw} {tdown} {vw} {tdown+tramp} {vdd})
RKREF vkref 0 7meg
* bench sources (into the harness's kit buffers on vdrv); all parked low from the idle cycle on
VCLK s_clk 0 pulse(0 {vw} {t0} {tr} {tr} {tcyc/2-tr} {tcyc} 7)
VCE s_ce 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vw} {t0+5.5*tcyc} {vw} {t0+5.5*tcyc+tr} 0)
VWE s_we 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vw} {t0+5.5*tcyc} {vw} {t0+5.5*tcyc+tr} 0)
VRET s_ret 0 pwl(0 0 {tret} 0 {tret+tr} {vdd})
* address n - 2 in cycles 2..5: A0 high in cycles 3 and 5, A1 in 4 and 5
VA0 s_a0 0 pulse(0 {vw} {t0+2.5*tcyc} {tr} {tr} {tcyc-tr} {2*tcyc} 2)
VA1 s_a1 0 pwl(0 0 {t0+3.5*tcyc} 0 {t0+3.5*tcyc+tr} {vw} {t0+5.5*tcyc} {vw} {t0+5.5*tcyc+tr} 0)
VA2 s_a2 0 0
VA3 s_a3 0 0
* data: bit i = (i odd) xor A0 (row 0 0xAAAA, row 1 0x5555, row 2 0xAAAA, row 3 0x5555)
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
* step pacer (no connection to the macro), as benches/rettrip.sp: gate x sin and gate x cos of
* 2 pi 8/tcyc t on 1 pF each hold the step near tcyc/50 while the gate is 1 (to the ramp's start,
* and 50 ns either side of RET's rise)
.param fpace={8/tcyc}
VPG pgate 0 pwl(0 1 {tdown} 1 {tdown+2n} 0 {tret-50n} 0 {tret-48n} 1 {tret+50n} 1 {tret+52n} 0)
BPACES paces 0 V = v(pgate)*sin(6.283185307*{fpace}*time)
CPACES paces 0 1p
BPACEC pacec 0 V = v(pgate)*cos(6.283185307*{fpace}*time)
CPACEC pacec 0 1p
* the windows, as columns for the control block (braces are not expanded there)
VTHS ths_ns 0 {ths/1n}
VTST tstop_ns 0 {tstop/1n}
VTAV tavg_ns 0 {tavg/1n}
VTVD vdd_set 0 {vdd}
.save i(VDD) i(VDDA) i(VKREF) v(vdd) v(ths_ns) v(tstop_ns) v(tavg_ns) v(vdd_set) v(xdut.vssa) v(xdut.rblr) v(xdut.rbl0) v(xdut.rbl1) v(xdut.xctrl.det) v(xdut.sae) v(xdut.pre_n) v(xdut.wren) v(xdut.xarr.xr0c0_q) v(xdut.xarr.xr0c1_q) v(xdut.xarr.xr0c14_q) v(xdut.xarr.xr0c15_q) v(xdut.xarr.xr1c0_q) v(xdut.xarr.xr1c1_q) v(xdut.xarr.xr1c14_q) v(xdut.xarr.xr1c15_q) v(xdut.xarr.xr2c0_q) v(xdut.xarr.xr2c1_q) v(xdut.xarr.xr2c14_q) v(xdut.xarr.xr2c15_q) v(xdut.xarr.xr3c0_q) v(xdut.xarr.xr3c1_q) v(xdut.xarr.xr3c14_q) v(xdut.xarr.xr3c15_q)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.cs0) v(xdut.cs1) v(xdut.cs2) v(xdut.cs3) v(xdut.cs4) v(xdut.cs5) v(xdut.cs6) v(xdut.cs7) v(xdut.cs8) v(xdut.cs9) v(xdut.cs10) v(xdut.cs11) v(xdut.cs12) v(xdut.cs13) v(xdut.cs14) v(xdut.cs15)
.tran 50p {tstop} 0 {tcyc}
.control
set num_threads=1
run
let ok = 1
let ths = v(ths_ns)[0]*1n
let tstop = v(tstop_ns)[0]*1n
let tavg = v(tavg_ns)[0]*1n
let vset = v(vdd_set)[0]
let npt = length(time)
let tend = time[npt-1]
if tend lt (tstop - 1e-9)
  echo "retention_macro: transient stopped at $&tend s"
  let ok = 0
end
* finds at the hold's end read 1 ns before it (tstop as printed can round past the last point)
let tfin = tstop - 1e-9
let tb = tstop - tavg
let ta = tstop - 2*tavg
* supply pins, the last window and the one before it (A, as the sources report: negative = drawn)
let ip2 = -1
let ip1 = -1
let ia2 = -1
let ia1 = -1
let ik2 = -1
let ik1 = -1
let vs1 = -1
let vs2 = -1
let vend = -1
meas tran ip2 avg i(VDD) from=$&tb to=$&tstop
meas tran ip1 avg i(VDD) from=$&ta to=$&tb
meas tran ia2 avg i(VDDA) from=$&tb to=$&tstop
meas tran ia1 avg i(VDDA) from=$&ta to=$&tb
meas tran ik2 avg i(VKREF) from=$&tb to=$&tstop
meas tran ik1 avg i(VKREF) from=$&ta to=$&tb
meas tran vs1 find v(xdut.vssa) at=$&tb
meas tran vs2 find v(xdut.vssa) at=$&tfin
meas tran vend find v(vdd) at=$&tfin
* diagnostics: the floating read bitlines (precharge off) and the replica detector's output
let rblr_v = -1
let rbl0_v = -1
let rbl1_v = -1
let det_v = -1
meas tran rblr_v find v(xdut.rblr) at=$&tfin
meas tran rbl0_v find v(xdut.rbl0) at=$&tfin
meas tran rbl1_v find v(xdut.rbl1) at=$&tfin
meas tran det_v find v(xdut.xctrl.det) at=$&tfin
* nA drawn from each pin; change a us relative to the last window
let ip = -ip2*1e9
let ia = -ia2*1e9
let im = ip + ia
let ik = -ik2*1e9
let sp = (ip1 - ip2)/tavg*1e-6/abs(ip2)*100
let sa = (ia1 - ia2)/tavg*1e-6/abs(ia2)*100
let sm = ((ip1 + ia1) - (ip2 + ia2))/tavg*1e-6/abs(ip2 + ia2)*100
let sk = (ik1 - ik2)/tavg*1e-6/abs(ik2)*100
let svs = (vs2 - vs1)/tavg*1e-6*1e3
* known answer: the 7 MOhm load draws vdd / 7 MOhm, flat over both windows
let ikref = vset/7e6*1e9
if (abs(ik/ikref - 1) gt 0.02) or (abs(sk) gt 0.1)
  echo "retention_macro: known answer failed: $&ik nA against $&ikref nA"
  let ok = 0
end
if (ip le 0) or (ia le 0) or (abs(vend - vset) gt 0.005)
  echo "retention_macro: a pin draws no current or the supply is not at vdd"
  let ok = 0
end
let settled = (abs(sp) le 1) and (abs(sa) le 1) and (abs(sm) le 1) and (abs(svs) le 1)
if settled eq 0
  echo "retention_macro: not settled at the end of the hold"
  let ok = 0
end
* wordlines and CS through the hold (from the ramp's end); a measure that finds nothing leaves
* 1e9 (a wordline) or -1e9 (a CS line), which fails the check below
let wlmax = -1
let csmin = 1e9
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let m = 1e9
  meas tran m max v(xdut.wwl$i) from=$&ths to=$&tstop
  if m gt wlmax
    let wlmax = m
  end
  let m = 1e9
  meas tran m max v(xdut.rwl$i) from=$&ths to=$&tstop
  if m gt wlmax
    let wlmax = m
  end
  let m = -1e9
  meas tran m min v(xdut.cs$i) from=$&ths to=$&tstop
  if m lt csmin
    let csmin = m
  end
end
if (wlmax gt 0.1) or (wlmax lt -0.2) or (csmin lt 0.8*vset)
  echo "retention_macro: a wordline rose or a CS line fell in the hold"
  let ok = 0
end
* the written cells (rows 0 and 2: 0xAAAA, rows 1 and 3: 0x5555) at the hold's end: a 1 above
* VSSA + 0.8 (VDD - VSSA), a 0 below VSSA + 0.2 (VDD - VSSA)
let hold_ok = 1
let hi = vs2 + 0.8*(vend - vs2)
let lo = vs2 + 0.2*(vend - vs2)
foreach n xr0c1_q xr0c15_q xr1c0_q xr1c14_q xr2c1_q xr2c15_q xr3c0_q xr3c14_q
  let qc = -1
  meas tran qc find v(xdut.xarr.$n) at=$&tfin
  let hold_ok = hold_ok and (qc gt hi)
end
foreach n xr0c0_q xr0c14_q xr1c1_q xr1c15_q xr2c0_q xr2c14_q xr3c1_q xr3c15_q
  let qc = -1
  meas tran qc find v(xdut.xarr.$n) at=$&tfin
  let hold_ok = hold_ok and (qc lt lo) and (qc gt -0.2)
end
if hold_ok eq 0
  echo "retention_macro: a written cell lost its state"
  let ok = 0
end
echo "rblr_v = $&rblr_v"
echo "rbl0_v = $&rbl0_v"
echo "rbl1_v = $&rbl1_v"
echo "det_v = $&det_v"
echo "i_ref_na = $&ik"
echo "vssa_v = $&vs2"
echo "vssa_slope_mv_us = $&svs"
echo "wl_max_v = $&wlmax"
echo "cs_min_v = $&csmin"
echo "ret_hold_ok = $&hold_ok"
echo "i_periphery_slope_pct_us = $&sp"
echo "i_array_slope_pct_us = $&sa"
echo "i_macro_slope_pct_us = $&sm"
if ok eq 0
  let ip = 1e9
  let ia = 1e9
  let im = 1e9
end
echo "i_periphery_na = $&ip"
echo "i_array_na = $&ia"
echo "i_macro_na = $&im"
.endc
.end
