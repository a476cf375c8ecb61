vssa_lift: lift of the array source (VSSA) in retention, the DC crossing of the array's leakage and the footer's current
* Full array (16 x 17, footer inside) with 17 precharge and 16 write drivers; each pattern written from a supply ramp,
* then RET_N low, lines floating, VDD = VDDA = vdd; a source on VSSA steps 20 mV to 0.18 V (ts each): its current, array
* leakage minus switch and clamp, crosses zero at the lift. vssa_lift_v: highest, vssa_lift_low_v: lowest of the patterns;
* a pattern with no crossing, or with a stored state lost, fails both (9 and -1). vssa_lift_drift_*_mv: how far the
* crossing moved between 40-80 % and 80-100 % of its step (floating lines still settling).
* Bench-only step pacers hold the step near 2.4 ns through the power-up and under 0.8 ns through the writes, where
* the run stopped on the extracted array (see the pacers below; doc/failures.md N4). Under the
* configuration's trtol 1 the power-up still stops without them (tt, ss, sf and fs at 0 C, sf at
* 85 C; doc/failures.md, step control), so they stay.
.include cells/array.sp
.param vw={max(0.9, vdd)} ev=0 od=0 ts=5u
* supplies: VDDA (array + precharge), VDDW (write drivers), VDRV (bench drivers only);
* 0 -> vw in 1 us, hold for the writes, vw -> vdd from 1.4 to 1.8 us (at most 0.5 V/us)
VDDA vdda 0 PWL(0 0 1u {vw} 1.4u {vw} 1.8u {vdd})
VDDW vddw 0 PWL(0 0 1u {vw} 1.4u {vw} 1.8u {vdd})
VDRV vdrv 0 PWL(0 0 1u {vw} 1.4u {vw} 1.8u {vdd})
* step pacer (bench only, no connection to the macro). On the extracted array the power-up's currents (pA to
* nA) sit under the error estimate's floor, the step grew to TMAX (50 ns) and ngspice stopped ('timestep too
* small', 0.28 to 0.53 us; doc/failures.md N4). Under trtol 1 trap follows this 1 V sine on 1 pF in about 18
* steps a period: at a period of 14 tpace the step stays near 2.4 ns (at most 4.8 ns) from 0 to 0.8 us, inside
* the steps that ran through below; the gate turns it off over 2 ns and TMAX sets the hold's step.
* tpace = 3 ns: on the short cases (to 1.3 us) 3, 4 and 5 ns ran through at the five lift points that had
* stopped, and every step from 2 to 5 ns at ss 0 C; 3 ns at the five retention points that had stopped;
* 6 and 10 ns still stopped at ss 0 C (0.63, 0.56 us).
.param tpace=3n fpace={1/(14*tpace)}
VPGATE pgate 0 PWL(0 1 0.8u 1 0.802u 0)
BPACE pace 0 V = v(pgate)*sin(6.283185307*fpace*time)
CPACE pace 0 1p
* the same over the two write slots (1.14 to 1.2 us) at 0.5 ns: with the first pacer alone retention tt 55 C
* stopped in the checkerboard's write (1.175 us, as with no pacer); its short case ran through at 0.2, 0.5, 1 ns.
* Period 14 tpace2: under trtol 1 the step stays at most 0.8 ns (the writes themselves hold it near 0.15 ns)
.param tpace2=0.5n
VPGATE2 pgate2 0 PWL(0 0 1.14u 0 1.142u 1 1.2u 1 1.202u 0)
BPACE2 pace2 0 V = v(pgate2)*sin(6.283185307*time/(14*tpace2))
CPACE2 pace2 0 1p
* bench drivers: PWL with 100 ps edges into kit buffers on VDRV (sg13g2_buf_*: output first)
* RET_N (footer gate) high while the states are written, low (retention) from 1.3 us. WREN high and
* PRE_N low (precharge on) until 1.9 us: the drivers hold the lines through the ramp to vdd, so that they
* float from 1.9 us near the levels they settle at (at 0 C a line left at 0.9 V takes ms to settle)
VRETN retn_i 0 PWL(0 0 1u {vw} 1.3u {vw} 1.3001u 0)
XBRETN ret_n retn_i vdrv 0 sg13g2_buf_4
VPRE pre_i 0 PWL(0 0 1.9u 0 1.9001u {vdd})
XBPRE pre_n pre_i vdrv 0 sg13g2_buf_4
VWREN wren_i 0 PWL(0 0 1u {vw} 1.4u {vw} 1.8u {vdd} 1.9u {vdd} 1.9001u 0)
XBWREN wren wren_i vdrv 0 sg13g2_buf_1
* power-up: every WWL high and D = 0 while the supply ramps to 1 us, so each cell comes up holding 0
* (none is left metastable to resolve with the others at a later edge); CS high outside its slot.
* Rows written in two slots, even rows from 1.15 us, odd rows from 1.17 us: CS low +2 ns, WWL high
* +3 ns, CS high +12 ns, WWL low +13 ns (CS high first, F7)
VCSE cse_i 0 PWL(0 0 1u {vw} 1.152u {vw} 1.1521u 0 1.162u 0 1.1621u {vw} 1.4u {vw} 1.8u {vdd})
VCSO cso_i 0 PWL(0 0 1u {vw} 1.172u {vw} 1.1721u 0 1.182u 0 1.1821u {vw} 1.4u {vw} 1.8u {vdd})
VWWLE wwle_i 0 PWL(0 0 1u {vw} 1.0001u 0 1.153u 0 1.1531u {vw} 1.163u {vw} 1.1631u 0)
VWWLO wwlo_i 0 PWL(0 0 1u {vw} 1.0001u 0 1.173u 0 1.1731u {vw} 1.183u {vw} 1.1831u 0)
* RWL: all low (no read in this bench); one buffer a line, as the row decoder drives them
VRWL rwl_i 0 0
XBCS0 cs0 cse_i vdrv 0 sg13g2_buf_1
XBWWL0 wwl0 wwle_i vdrv 0 sg13g2_buf_1
XBRWL0 rwl0 rwl_i vdrv 0 sg13g2_buf_1
XBCS1 cs1 cso_i vdrv 0 sg13g2_buf_1
XBWWL1 wwl1 wwlo_i vdrv 0 sg13g2_buf_1
XBRWL1 rwl1 rwl_i vdrv 0 sg13g2_buf_1
XBCS2 cs2 cse_i vdrv 0 sg13g2_buf_1
XBWWL2 wwl2 wwle_i vdrv 0 sg13g2_buf_1
XBRWL2 rwl2 rwl_i vdrv 0 sg13g2_buf_1
XBCS3 cs3 cso_i vdrv 0 sg13g2_buf_1
XBWWL3 wwl3 wwlo_i vdrv 0 sg13g2_buf_1
XBRWL3 rwl3 rwl_i vdrv 0 sg13g2_buf_1
XBCS4 cs4 cse_i vdrv 0 sg13g2_buf_1
XBWWL4 wwl4 wwle_i vdrv 0 sg13g2_buf_1
XBRWL4 rwl4 rwl_i vdrv 0 sg13g2_buf_1
XBCS5 cs5 cso_i vdrv 0 sg13g2_buf_1
XBWWL5 wwl5 wwlo_i vdrv 0 sg13g2_buf_1
XBRWL5 rwl5 rwl_i vdrv 0 sg13g2_buf_1
XBCS6 cs6 cse_i vdrv 0 sg13g2_buf_1
XBWWL6 wwl6 wwle_i vdrv 0 sg13g2_buf_1
XBRWL6 rwl6 rwl_i vdrv 0 sg13g2_buf_1
XBCS7 cs7 cso_i vdrv 0 sg13g2_buf_1
XBWWL7 wwl7 wwlo_i vdrv 0 sg13g2_buf_1
XBRWL7 rwl7 rwl_i vdrv 0 sg13g2_buf_1
XBCS8 cs8 cse_i vdrv 0 sg13g2_buf_1
XBWWL8 wwl8 wwle_i vdrv 0 sg13g2_buf_1
XBRWL8 rwl8 rwl_i vdrv 0 sg13g2_buf_1
XBCS9 cs9 cso_i vdrv 0 sg13g2_buf_1
XBWWL9 wwl9 wwlo_i vdrv 0 sg13g2_buf_1
XBRWL9 rwl9 rwl_i vdrv 0 sg13g2_buf_1
XBCS10 cs10 cse_i vdrv 0 sg13g2_buf_1
XBWWL10 wwl10 wwle_i vdrv 0 sg13g2_buf_1
XBRWL10 rwl10 rwl_i vdrv 0 sg13g2_buf_1
XBCS11 cs11 cso_i vdrv 0 sg13g2_buf_1
XBWWL11 wwl11 wwlo_i vdrv 0 sg13g2_buf_1
XBRWL11 rwl11 rwl_i vdrv 0 sg13g2_buf_1
XBCS12 cs12 cse_i vdrv 0 sg13g2_buf_1
XBWWL12 wwl12 wwle_i vdrv 0 sg13g2_buf_1
XBRWL12 rwl12 rwl_i vdrv 0 sg13g2_buf_1
XBCS13 cs13 cso_i vdrv 0 sg13g2_buf_1
XBWWL13 wwl13 wwlo_i vdrv 0 sg13g2_buf_1
XBRWL13 rwl13 rwl_i vdrv 0 sg13g2_buf_1
XBCS14 cs14 cse_i vdrv 0 sg13g2_buf_1
XBWWL14 wwl14 wwle_i vdrv 0 sg13g2_buf_1
XBRWL14 rwl14 rwl_i vdrv 0 sg13g2_buf_1
XBCS15 cs15 cso_i vdrv 0 sg13g2_buf_1
XBWWL15 wwl15 wwlo_i vdrv 0 sg13g2_buf_1
XBRWL15 rwl15 rwl_i vdrv 0 sg13g2_buf_1
* data: cell (r, c) holds ev where r + c is even, od where odd (all-0: 0 0, all-1: 1 1, checkerboard: 1 0);
* column c's D is its even-row value in the first slot, its odd-row value in the second
VD0 d0_i 0 PWL(0 0 1.15u 0 1.1501u {ev*vw} 1.17u {ev*vw} 1.1701u {od*vw})
XBD0 d0 d0_i vdrv 0 sg13g2_buf_1
VD1 d1_i 0 PWL(0 0 1.15u 0 1.1501u {od*vw} 1.17u {od*vw} 1.1701u {ev*vw})
XBD1 d1 d1_i vdrv 0 sg13g2_buf_1
VD2 d2_i 0 PWL(0 0 1.15u 0 1.1501u {ev*vw} 1.17u {ev*vw} 1.1701u {od*vw})
XBD2 d2 d2_i vdrv 0 sg13g2_buf_1
VD3 d3_i 0 PWL(0 0 1.15u 0 1.1501u {od*vw} 1.17u {od*vw} 1.1701u {ev*vw})
XBD3 d3 d3_i vdrv 0 sg13g2_buf_1
VD4 d4_i 0 PWL(0 0 1.15u 0 1.1501u {ev*vw} 1.17u {ev*vw} 1.1701u {od*vw})
XBD4 d4 d4_i vdrv 0 sg13g2_buf_1
VD5 d5_i 0 PWL(0 0 1.15u 0 1.1501u {od*vw} 1.17u {od*vw} 1.1701u {ev*vw})
XBD5 d5 d5_i vdrv 0 sg13g2_buf_1
VD6 d6_i 0 PWL(0 0 1.15u 0 1.1501u {ev*vw} 1.17u {ev*vw} 1.1701u {od*vw})
XBD6 d6 d6_i vdrv 0 sg13g2_buf_1
VD7 d7_i 0 PWL(0 0 1.15u 0 1.1501u {od*vw} 1.17u {od*vw} 1.1701u {ev*vw})
XBD7 d7 d7_i vdrv 0 sg13g2_buf_1
VD8 d8_i 0 PWL(0 0 1.15u 0 1.1501u {ev*vw} 1.17u {ev*vw} 1.1701u {od*vw})
XBD8 d8 d8_i vdrv 0 sg13g2_buf_1
VD9 d9_i 0 PWL(0 0 1.15u 0 1.1501u {od*vw} 1.17u {od*vw} 1.1701u {ev*vw})
XBD9 d9 d9_i vdrv 0 sg13g2_buf_1
VD10 d10_i 0 PWL(0 0 1.15u 0 1.1501u {ev*vw} 1.17u {ev*vw} 1.1701u {od*vw})
XBD10 d10 d10_i vdrv 0 sg13g2_buf_1
VD11 d11_i 0 PWL(0 0 1.15u 0 1.1501u {od*vw} 1.17u {od*vw} 1.1701u {ev*vw})
XBD11 d11 d11_i vdrv 0 sg13g2_buf_1
VD12 d12_i 0 PWL(0 0 1.15u 0 1.1501u {ev*vw} 1.17u {ev*vw} 1.1701u {od*vw})
XBD12 d12 d12_i vdrv 0 sg13g2_buf_1
VD13 d13_i 0 PWL(0 0 1.15u 0 1.1501u {od*vw} 1.17u {od*vw} 1.1701u {ev*vw})
XBD13 d13 d13_i vdrv 0 sg13g2_buf_1
VD14 d14_i 0 PWL(0 0 1.15u 0 1.1501u {ev*vw} 1.17u {ev*vw} 1.1701u {od*vw})
XBD14 d14 d14_i vdrv 0 sg13g2_buf_1
VD15 d15_i 0 PWL(0 0 1.15u 0 1.1501u {od*vw} 1.17u {od*vw} 1.1701u {ev*vw})
XBD15 d15 d15_i vdrv 0 sg13g2_buf_1
* the macro's array slice: array, 17 precharge, 16 write drivers
XARR wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13
+ wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11
+ wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9
+ rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblr wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6
+ wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4
+ rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 cs0 cs1 cs2
+ cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 ret_n vdda
+ vssa 0
+ array
XPRE0 pre_n rbl0 vdda precharge
XPRE1 pre_n rbl1 vdda precharge
XPRE2 pre_n rbl2 vdda precharge
XPRE3 pre_n rbl3 vdda precharge
XPRE4 pre_n rbl4 vdda precharge
XPRE5 pre_n rbl5 vdda precharge
XPRE6 pre_n rbl6 vdda precharge
XPRE7 pre_n rbl7 vdda precharge
XPRE8 pre_n rbl8 vdda precharge
XPRE9 pre_n rbl9 vdda precharge
XPRE10 pre_n rbl10 vdda precharge
XPRE11 pre_n rbl11 vdda precharge
XPRE12 pre_n rbl12 vdda precharge
XPRE13 pre_n rbl13 vdda precharge
XPRE14 pre_n rbl14 vdda precharge
XPRE15 pre_n rbl15 vdda precharge
XPRER pre_n rblr vdda precharge
XWD0 d0 wren wbl0 wblb0 vddw 0 wdrv
XWD1 d1 wren wbl1 wblb1 vddw 0 wdrv
XWD2 d2 wren wbl2 wblb2 vddw 0 wdrv
XWD3 d3 wren wbl3 wblb3 vddw 0 wdrv
XWD4 d4 wren wbl4 wblb4 vddw 0 wdrv
XWD5 d5 wren wbl5 wblb5 vddw 0 wdrv
XWD6 d6 wren wbl6 wblb6 vddw 0 wdrv
XWD7 d7 wren wbl7 wblb7 vddw 0 wdrv
XWD8 d8 wren wbl8 wblb8 vddw 0 wdrv
XWD9 d9 wren wbl9 wblb9 vddw 0 wdrv
XWD10 d10 wren wbl10 wblb10 vddw 0 wdrv
XWD11 d11 wren wbl11 wblb11 vddw 0 wdrv
XWD12 d12 wren wbl12 wblb12 vddw 0 wdrv
XWD13 d13 wren wbl13 wblb13 vddw 0 wdrv
XWD14 d14 wren wbl14 wblb14 vddw 0 wdrv
XWD15 d15 wren wbl15 wblb15 vddw 0 wdrv
* VSSA probe: 0 while the states are written and the supply settles (footer on, then off), then 9 steps
* of 20 mV from 2 us, each held ts (10 ns edges); i(VSSAP) = array leakage - (footer + clamp) current.
* 0.18 V is the last step: the rows' bound is 0.15 V, so a lift above 0.18 V fails as no crossing (9),
* the same verdict as a figure; the steps to 0.30 V cost 39 % of the run and decided nothing
VSSAP vssa 0 PWL(0 0 2u 0 {2u+10n} 0.02
+ {2u+1*ts} 0.02 {2u+1*ts+10n} 0.04
+ {2u+2*ts} 0.04 {2u+2*ts+10n} 0.06
+ {2u+3*ts} 0.06 {2u+3*ts+10n} 0.08
+ {2u+4*ts} 0.08 {2u+4*ts+10n} 0.10
+ {2u+5*ts} 0.10 {2u+5*ts+10n} 0.12
+ {2u+6*ts} 0.12 {2u+6*ts+10n} 0.14
+ {2u+7*ts} 0.14 {2u+7*ts+10n} 0.16
+ {2u+8*ts} 0.16 {2u+8*ts+10n} 0.18)
.save i(VSSAP) v(vssa) v(vdda) v(ret_n) v(wbl0) v(wblb0) v(rbl0) v(rbl1) v(xarr.xr0c0.q) v(xarr.xr0c1.q) v(xarr.xr1c0.q) v(xarr.xr1c1.q) v(xarr.xr7c8.q) v(xarr.xr8c8.q) v(xarr.xr15c14.q) v(xarr.xr15c15.q)
.control
set num_threads=1
* step schedule: nst steps of dv, each held tsv (alterparam keeps the deck's PWL in step with it)
let nst = 9
let dv = 0.02
let tsv = 5e-6
alterparam ts = $&tsv
let worst = 0
let least = 1
let found = 1
* pattern all0
alterparam ev=0
alterparam od=0
reset
let tstop = 2e-6 + nst*tsv
tran 1n $&tstop 0 50n
meas tran vend find v(vdda) at=2e-6
let tend = time[length(time)-1]
let lift = -1
let ipr = 0
let icpr = 0
let vpr = 0
let tchk = 0
let lift_e = -1
if tend lt (2e-6 + nst*tsv - 1e-9)
  echo "vssa_lift: all0 transient stopped at $&tend s"
else
  let k = 1
  while k le nst
    let ta = 2e-6 + (k - 0.2)*tsv
    let tb = 2e-6 + k*tsv
    let tc = 2e-6 + (k - 0.6)*tsv
    meas tran ik avg i(VSSAP) from=$&ta to=$&tb
    meas tran ic avg i(VSSAP) from=$&tc to=$&ta
    let vk = k*dv
    let ikn = ik*1e9
    let icn = ic*1e9
    echo "step all0 vssa $&vk V: i_net $&ikn nA (earlier $&icn nA)"
    if k eq 1
      if ik le 0
        echo "vssa_lift: all0 net current not positive at the first step"
        let k = nst
      end
    end
    if (lift lt 0) and (k gt 1) and (ipr gt 0) and (ik le 0)
      let lift = vpr + (vk - vpr)*ipr/(ipr - ik)
      let tchk = tb
      if icpr ne ic
        let lift_e = vpr + (vk - vpr)*icpr/(icpr - ic)
      end
    end
    let ipr = ik
    let icpr = ic
    let vpr = vk
    let k = k + 1
  end
end
let ok = 0
if lift gt 0
  let ok = 1
  meas tran qc find v(xarr.xr0c0.q) at=$&tchk
  let ok = ok and (qc lt 0.5*vend)
  meas tran qc find v(xarr.xr0c1.q) at=$&tchk
  let ok = ok and (qc lt 0.5*vend)
  meas tran qc find v(xarr.xr1c0.q) at=$&tchk
  let ok = ok and (qc lt 0.5*vend)
  meas tran qc find v(xarr.xr1c1.q) at=$&tchk
  let ok = ok and (qc lt 0.5*vend)
  meas tran qc find v(xarr.xr7c8.q) at=$&tchk
  let ok = ok and (qc lt 0.5*vend)
  meas tran qc find v(xarr.xr8c8.q) at=$&tchk
  let ok = ok and (qc lt 0.5*vend)
  meas tran qc find v(xarr.xr15c14.q) at=$&tchk
  let ok = ok and (qc lt 0.5*vend)
  meas tran qc find v(xarr.xr15c15.q) at=$&tchk
  let ok = ok and (qc lt 0.5*vend)
end
if ok eq 0
  let lift = -1
end
echo "vssa_lift_all0_v = $&lift"
let drift = (lift - lift_e)*1000
echo "vssa_lift_drift_all0_mv = $&drift"
echo "lift_hold_ok_all0 = $&ok"
if lift lt 0
  let found = 0
else
  if lift gt worst
    let worst = lift
  end
  if lift lt least
    let least = lift
  end
end
* pattern all1
alterparam ev=1
alterparam od=1
reset
let tstop = 2e-6 + nst*tsv
tran 1n $&tstop 0 50n
meas tran vend find v(vdda) at=2e-6
let tend = time[length(time)-1]
let lift = -1
let ipr = 0
let icpr = 0
let vpr = 0
let tchk = 0
let lift_e = -1
if tend lt (2e-6 + nst*tsv - 1e-9)
  echo "vssa_lift: all1 transient stopped at $&tend s"
else
  let k = 1
  while k le nst
    let ta = 2e-6 + (k - 0.2)*tsv
    let tb = 2e-6 + k*tsv
    let tc = 2e-6 + (k - 0.6)*tsv
    meas tran ik avg i(VSSAP) from=$&ta to=$&tb
    meas tran ic avg i(VSSAP) from=$&tc to=$&ta
    let vk = k*dv
    let ikn = ik*1e9
    let icn = ic*1e9
    echo "step all1 vssa $&vk V: i_net $&ikn nA (earlier $&icn nA)"
    if k eq 1
      if ik le 0
        echo "vssa_lift: all1 net current not positive at the first step"
        let k = nst
      end
    end
    if (lift lt 0) and (k gt 1) and (ipr gt 0) and (ik le 0)
      let lift = vpr + (vk - vpr)*ipr/(ipr - ik)
      let tchk = tb
      if icpr ne ic
        let lift_e = vpr + (vk - vpr)*icpr/(icpr - ic)
      end
    end
    let ipr = ik
    let icpr = ic
    let vpr = vk
    let k = k + 1
  end
end
let ok = 0
if lift gt 0
  let ok = 1
  meas tran qc find v(xarr.xr0c0.q) at=$&tchk
  let ok = ok and (qc gt 0.5*vend)
  meas tran qc find v(xarr.xr0c1.q) at=$&tchk
  let ok = ok and (qc gt 0.5*vend)
  meas tran qc find v(xarr.xr1c0.q) at=$&tchk
  let ok = ok and (qc gt 0.5*vend)
  meas tran qc find v(xarr.xr1c1.q) at=$&tchk
  let ok = ok and (qc gt 0.5*vend)
  meas tran qc find v(xarr.xr7c8.q) at=$&tchk
  let ok = ok and (qc gt 0.5*vend)
  meas tran qc find v(xarr.xr8c8.q) at=$&tchk
  let ok = ok and (qc gt 0.5*vend)
  meas tran qc find v(xarr.xr15c14.q) at=$&tchk
  let ok = ok and (qc gt 0.5*vend)
  meas tran qc find v(xarr.xr15c15.q) at=$&tchk
  let ok = ok and (qc gt 0.5*vend)
end
if ok eq 0
  let lift = -1
end
echo "vssa_lift_all1_v = $&lift"
let drift = (lift - lift_e)*1000
echo "vssa_lift_drift_all1_mv = $&drift"
echo "lift_hold_ok_all1 = $&ok"
if lift lt 0
  let found = 0
else
  if lift gt worst
    let worst = lift
  end
  if lift lt least
    let least = lift
  end
end
* pattern checker
alterparam ev=1
alterparam od=0
reset
let tstop = 2e-6 + nst*tsv
tran 1n $&tstop 0 50n
meas tran vend find v(vdda) at=2e-6
let tend = time[length(time)-1]
let lift = -1
let ipr = 0
let icpr = 0
let vpr = 0
let tchk = 0
let lift_e = -1
if tend lt (2e-6 + nst*tsv - 1e-9)
  echo "vssa_lift: checker transient stopped at $&tend s"
else
  let k = 1
  while k le nst
    let ta = 2e-6 + (k - 0.2)*tsv
    let tb = 2e-6 + k*tsv
    let tc = 2e-6 + (k - 0.6)*tsv
    meas tran ik avg i(VSSAP) from=$&ta to=$&tb
    meas tran ic avg i(VSSAP) from=$&tc to=$&ta
    let vk = k*dv
    let ikn = ik*1e9
    let icn = ic*1e9
    echo "step checker vssa $&vk V: i_net $&ikn nA (earlier $&icn nA)"
    if k eq 1
      if ik le 0
        echo "vssa_lift: checker net current not positive at the first step"
        let k = nst
      end
    end
    if (lift lt 0) and (k gt 1) and (ipr gt 0) and (ik le 0)
      let lift = vpr + (vk - vpr)*ipr/(ipr - ik)
      let tchk = tb
      if icpr ne ic
        let lift_e = vpr + (vk - vpr)*icpr/(icpr - ic)
      end
    end
    let ipr = ik
    let icpr = ic
    let vpr = vk
    let k = k + 1
  end
end
let ok = 0
if lift gt 0
  let ok = 1
  meas tran qc find v(xarr.xr0c0.q) at=$&tchk
  let ok = ok and (qc gt 0.5*vend)
  meas tran qc find v(xarr.xr0c1.q) at=$&tchk
  let ok = ok and (qc lt 0.5*vend)
  meas tran qc find v(xarr.xr1c0.q) at=$&tchk
  let ok = ok and (qc lt 0.5*vend)
  meas tran qc find v(xarr.xr1c1.q) at=$&tchk
  let ok = ok and (qc gt 0.5*vend)
  meas tran qc find v(xarr.xr7c8.q) at=$&tchk
  let ok = ok and (qc lt 0.5*vend)
  meas tran qc find v(xarr.xr8c8.q) at=$&tchk
  let ok = ok and (qc gt 0.5*vend)
  meas tran qc find v(xarr.xr15c14.q) at=$&tchk
  let ok = ok and (qc lt 0.5*vend)
  meas tran qc find v(xarr.xr15c15.q) at=$&tchk
  let ok = ok and (qc gt 0.5*vend)
end
if ok eq 0
  let lift = -1
end
echo "vssa_lift_checker_v = $&lift"
let drift = (lift - lift_e)*1000
echo "vssa_lift_drift_checker_mv = $&drift"
echo "lift_hold_ok_checker = $&ok"
if lift lt 0
  let found = 0
else
  if lift gt worst
    let worst = lift
  end
  if lift lt least
    let least = lift
  end
end
* a crossing not found in any pattern fails both figures
if found eq 0
  let worst = 9
  let least = -1
end
echo "vssa_lift_v = $&worst"
echo "vssa_lift_low_v = $&least"
.endc
.end
