w1r0_col: one column, write 1 -> 0 then read the same row next cycle, with mismatch (F7)
* One data column on transistors (16 bitcells on WBL/WBLB/RBL, wdrv, precharge, sense, outlatch,
* VREF = 0.75 VDD through 1 kOhm on the whole vrefcap), the extracted bitline loads, and the row
* lines, WREN, PRE_N and SAE from kit buffers in the order ctrl makes them. From a supply ramp:
*   c1 write 1 into all 16 rows, c2 write 0 into row 5 (the 1 -> 0 flip of F7), c3 read row 5 ('0',
*   15 cells holding 1 leak into the floating RBL), c4 write 1 into row 5, c5 read row 5 ('1').
* bits_ok (of 2): a read is right when the latch decided that way (OUT or OUTB fell, the other
* stayed high) and Q holds the value at the end of the cycle. margin0_mv: RBL - VREF at SAE's
* 50 % point in the '0' read (-999 when SAE or the decision is not found). Also printed:
* margin0_pre_mv (the same at SAE's 10 % point, before its coupler lifts RBL), margin0_min_mv (the
* least RBL - VREF from SAE's 50 % point to the decision, OUT at VDD/2), margin1_mv (VREF - RBL
* at SAE, '1' read), t_rwl_sae_ns (RWL5 50 % to SAE 50 %, '0' read), t_cs_wwl_ns (CS5 rise to
* WWL5 fall, 50 % points, at the end of the 1 -> 0 write: positive is ctrl's order),
* x_pre_read_mv (row 5's X node just before the '0' read), qb_dip_mv (VDD less row 5's lowest QB
* from the CLK fall of the 1 -> 0 write to the read: the charge MC dumps from QB onto X),
* droop0_mv (RBL 0.1 ns before RWL5's 50 % point less the lowest RBL from there to SAE's 10 %
* point, '0' read: X's charge sharing and the 15 cells' leakage, net of RWL's coupling). Every device is its own instance, so a
* seeded run draws each one's mismatch.

* --- time base: the cycle follows the supply, as in benches/macro_harness.sp (10 / 16 / 24 ns).
*     The edges inside a cycle are ctrl's and rowdec's own, measured at each supply's slowest
*     corner (fs at 1.32 V, ss at 0.9 V: both have the slow NMOS of the gate chain) on their
*     schematics with row 5's load (a throwaway deck of ctrl, rowdec, address registers, the
*     row's 17 cells, the replica line and 16 sense latches and write drivers as load; samples 0;
*     50 % points from the CLK 50 % rise or fall, ns):
*       fs 1.32 V: write PRE_N 0.13, WREN 0.16, CS low 0.57, WWL high 0.76; after CLK fall CS
*         high 0.65, WWL low 0.81, WREN low 0.88, PRE_N low 0.81; read CS low 0.49, RWL high
*         0.66, SAE 1.14, RWL low 1.71, CS high 1.95, after CLK fall PRE_N low 0.21, SAE low 0.73
*       ss 0.9 V: write 0.47, 0.80, 1.73, 2.33; 1.87, 2.47, 2.60, 2.43; read 1.73, 2.22, 4.39,
*         6.39, 7.13; 0.68, 2.37
*       (ff 1.32 V is 0 to 0.2 ns earlier than fs everywhere; its CS-high to WWL-low gap 0.15 ns)
*     The schedule takes the slowest corner at each supply because the deck sees the supply, not
*     the process, as the whole-macro benches pick their cycle; 0.8 V (no row of this bench)
*     scales the 0.9 V edges by 1.5, unmeasured. The source edges below start at those times; each
*     passes a kit buffer, whose delay is nearly alike for all lines (t_cs_wwl_ns prints the gap
*     that the cell sees at the end of the 1 -> 0 write).
.param k={vdd > 1.05 ? 1 : (vdd > 0.85 ? 1.6 : 2.4)} kl={vdd > 0.85 ? 1 : 1.5}
.param tcyc={10n*k} th={tcyc/2} t0=25n tr=100p
* SAE after RWL: the time a cell holding 1 takes to pull its 13 fF bitline from VDDA to the
* replica detector's DC trip (cells/ctrl.sp: 0.72 V at fs 1.32 V 0 C, 0.50 V at ss 0.9 V 0 C),
* measured on this deck with SAE held past the trip (RWL5 50 % to RBL at the trip, samples 0):
* 1.32 V fs 0.222 ns, ff 0.225 ns (to 0.72 V; ff's own trip, 0.80 V, comes sooner); 0.9 V ss
* 0.973 ns, sf 0.782 ns; the slowest corner of each supply, rounded up. ctrl itself raises SAE
* later (RWL to SAE 0.48 ns at fs, 2.17 ns at ss: the detector and its two gates): the bench's
* earlier SAE is harder on the '1' read and changes the '0' read only by the 15 cells' leakage
* over the difference (under 1 mV at ff 85 C); the X charge sharing is done within 0.1 ns of RWL.
.param tsae={vdd > 1.05 ? 0.25n : 1.0n*kl}
* edges from the cycle start (the CLK rise); write end and precharge from the CLK fall (th)
.param tpre={vdd > 1.05 ? 0.15n : 0.47n*kl}        $ PRE_N high: CLK through or3 + buf_8
.param twen={vdd > 1.05 ? 0.30n : 0.80n*kl}        $ WREN high: write register, o21ai, inv_4
.param tdat={twen-0.1n}                              $ D from the data register (clocked on writes only)
.param tcs={vdd > 1.05 ? 0.55n : 1.73n*kl}         $ CS low: ROWEN and the row's NAND3
.param twl={vdd > 1.05 ? 0.75n : 2.30n*kl}         $ WWL / RWL high: WLEN_* and two rowdec stages
.param tcsw={th + (vdd > 1.05 ? 0.65n : 1.87n*kl)}  $ write end: CS high first (ROWEN falls) ...
.param twlw={th + (vdd > 1.05 ? 0.81n : 2.47n*kl)}  $ ... then WWL low (WLEN_W three gates later) ...
.param twenw={th + (vdd > 1.05 ? 0.88n : 2.60n*kl)} $ ... then WREN low (dlygate4sd1, o21ai, inv_4)
.param tprew={th + (vdd > 1.05 ? 0.81n : 2.43n*kl)} $ PRE_N low after a write: ROWEN delayed, CLK low
.param tsaeon={twl+tsae}                             $ read: SAE high
.param trwlr={tsaeon + (vdd > 1.05 ? 0.57n : 2.0n*kl)}  $ RWL low: SAE resets the read register, WLEN_R falls
.param tcsr={trwlr + (vdd > 1.05 ? 0.24n : 0.74n*kl)}   $ CS high: ROWEN a dlygate4sd1 later
.param tprer={th + (vdd > 1.05 ? 0.21n : 0.68n*kl)}     $ PRE_N low: CLK low and the row released
.param tsaeoff={th + (vdd > 1.05 ? 0.73n : 2.37n*kl)}   $ SAE low: RBLR restored past the trip
.param c1={t0} c2={t0+tcyc} c3={t0+2*tcyc} c4={t0+3*tcyc} c5={t0+4*tcyc} tend={t0+5*tcyc}
VT0 t0_ns 0 {t0/1n}
VTC tcyc_ns 0 {tcyc/1n}

* --- supplies from a ramp (state from the transient, never from .op)
VDD vdd 0 pwl(0 0 20n {vdd})
VDDA vdda 0 pwl(0 0 20n {vdd})
VDRV vdrv 0 pwl(0 0 20n {vdd})
* host reference: 0.75 x VDD through 1 kOhm onto the whole vrefcap (one latch on it: its VREF kick
* is 1/16 of the macro's, and the macro's larger kick lowers VREF, which helps a '0' read)
VREFS vrefs 0 pwl(0 0 20n {0.75*vdd})
RREF vrefs VREF 1k
XVC VREF 0 vrefcap

* --- bench sources (100 ps edges) into kit buffers
* row 5: CS low in every cycle c1..c5; WWL high in the writes c1, c2, c4; RWL in the reads c3, c5
VCS5 s_cs5 0 pwl(0 0 20n {vdd}
+ {c1+tcs} {vdd} {c1+tcs+tr} 0 {c1+tcsw} 0 {c1+tcsw+tr} {vdd}
+ {c2+tcs} {vdd} {c2+tcs+tr} 0 {c2+tcsw} 0 {c2+tcsw+tr} {vdd}
+ {c3+tcs} {vdd} {c3+tcs+tr} 0 {c3+tcsr} 0 {c3+tcsr+tr} {vdd}
+ {c4+tcs} {vdd} {c4+tcs+tr} 0 {c4+tcsw} 0 {c4+tcsw+tr} {vdd}
+ {c5+tcs} {vdd} {c5+tcs+tr} 0 {c5+tcsr} 0 {c5+tcsr+tr} {vdd})
VWWL5 s_wwl5 0 pwl(0 0
+ {c1+twl} 0 {c1+twl+tr} {vdd} {c1+twlw} {vdd} {c1+twlw+tr} 0
+ {c2+twl} 0 {c2+twl+tr} {vdd} {c2+twlw} {vdd} {c2+twlw+tr} 0
+ {c4+twl} 0 {c4+twl+tr} {vdd} {c4+twlw} {vdd} {c4+twlw+tr} 0)
VRWL5 s_rwl5 0 pwl(0 0
+ {c3+twl} 0 {c3+twl+tr} {vdd} {c3+trwlr} {vdd} {c3+trwlr+tr} 0
+ {c5+twl} 0 {c5+twl+tr} {vdd} {c5+trwlr} {vdd} {c5+trwlr+tr} 0)
* rows 0..4 and 6..15: written together with row 5 in c1 only, in hold after
VCSO s_cso 0 pwl(0 0 20n {vdd} {c1+tcs} {vdd} {c1+tcs+tr} 0 {c1+tcsw} 0 {c1+tcsw+tr} {vdd})
VWWLO s_wwlo 0 pwl(0 0 {c1+twl} 0 {c1+twl+tr} {vdd} {c1+twlw} {vdd} {c1+twlw+tr} 0)
VRWLO s_rwlo 0 0
* column: data 1 in c1, 0 in c2, 1 in c4; WREN in the writes; PRE_N high from each cycle start
VD s_d 0 pwl(0 0 {c1+tdat} 0 {c1+tdat+tr} {vdd} {c2+tdat} {vdd} {c2+tdat+tr} 0
+ {c4+tdat} 0 {c4+tdat+tr} {vdd})
VWREN s_wren 0 pwl(0 0
+ {c1+twen} 0 {c1+twen+tr} {vdd} {c1+twenw} {vdd} {c1+twenw+tr} 0
+ {c2+twen} 0 {c2+twen+tr} {vdd} {c2+twenw} {vdd} {c2+twenw+tr} 0
+ {c4+twen} 0 {c4+twen+tr} {vdd} {c4+twenw} {vdd} {c4+twenw+tr} 0)
VPRE s_pre 0 pwl(0 0
+ {c1+tpre} 0 {c1+tpre+tr} {vdd} {c1+tprew} {vdd} {c1+tprew+tr} 0
+ {c2+tpre} 0 {c2+tpre+tr} {vdd} {c2+tprew} {vdd} {c2+tprew+tr} 0
+ {c3+tpre} 0 {c3+tpre+tr} {vdd} {c3+tprer} {vdd} {c3+tprer+tr} 0
+ {c4+tpre} 0 {c4+tpre+tr} {vdd} {c4+tprew} {vdd} {c4+tprew+tr} 0
+ {c5+tpre} 0 {c5+tpre+tr} {vdd} {c5+tprer} {vdd} {c5+tprer+tr} 0)
VSAE s_sae 0 pwl(0 0
+ {c3+tsaeon} 0 {c3+tsaeon+tr} {vdd} {c3+tsaeoff} {vdd} {c3+tsaeoff+tr} 0
+ {c5+tsaeon} 0 {c5+tsaeon+tr} {vdd} {c5+tsaeoff} {vdd} {c5+tsaeoff+tr} 0)
XBCS5 CS5 s_cs5 vdrv 0 sg13g2_buf_2       $ about rowdec's CS NAND3 (PMOS 0.6 um)
XBWWL5 WWL5 s_wwl5 vdrv 0 sg13g2_buf_4    $ about rowdec's WWL driver (P 2.4 / N 1 um)
XBRWL5 RWL5 s_rwl5 vdrv 0 sg13g2_buf_4    $ about rowdec's RWL driver (P 2 / N 0.8 um)
XBCSO CSO s_cso vdrv 0 sg13g2_buf_2
XBWWLO WWLO s_wwlo vdrv 0 sg13g2_buf_4
XBRWLO RWLO s_rwlo vdrv 0 sg13g2_buf_1
XBD D s_d vdrv 0 sg13g2_buf_1
XBWREN WREN s_wren vdrv 0 sg13g2_buf_4   $ ctrl's inv_4
XBPRE PRE_N s_pre vdrv 0 sg13g2_buf_1
XBSAE SAE s_sae vdrv 0 sg13g2_buf_4      $ SAE edge a buffer after its source, as RWL's

* --- the column: row 5 on its own lines, the other 15 rows on theirs
XC0  WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC1  WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC2  WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC3  WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC4  WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC5  WBL WBLB RBL WWL5 RWL5 CS5 vdda 0 0 bitcell
XC6  WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC7  WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC8  WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC9  WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC10 WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC11 WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC12 WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC13 WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC14 WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
XC15 WBL WBLB RBL WWLO RWLO CSO vdda 0 0 bitcell
* bitline wire loads of the drawn array, column 0: the sum of every parasitic capacitor on the net
* in build/extracted/array.spice (`signoff extract signoff/array.toml array`, 2026-12-24 16:17,
* layout/array.tcl of this tree), couplings to other nets lumped to VSS
CWBL  WBL  0 15.54f
CWBLB WBLB 0 13.28f
CRBL  RBL  0 12.97f
XPRE PRE_N RBL vdda precharge
XWD D WREN WBL WBLB vdd 0 wdrv
XSA SAE RBL VREF OUT OUTB vdd 0 sense
XOL OUT OUTB Q vdd 0 outlatch
XLQ ql Q vdrv 0 sg13g2_buf_1
CLQ Q 0 5f

* --- row 5's load: the other 16 cells of the row (15 data + replica; bitlines at their precharged
*     and written levels) and the drawn row lines' wire (same extraction: WWL5 30.50 fF, RWL5
*     21.62 fF, CS5 19.72 fF, every parasitic capacitor on the net)
XL1  vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL2  vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL3  vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL4  vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL5  vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL6  vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL7  vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL8  vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL9  vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL10 vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL11 vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL12 vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL13 vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL14 vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XL15 vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 bitcell
XLR  vdda 0 vdda WWL5 RWL5 CS5 vdda 0 0 replica_cell
CWWL5 WWL5 0 30.50f
CRWL5 RWL5 0 21.62f
CCS5  CS5  0 19.72f

.save v(vdd) v(t0_ns) v(tcyc_ns) v(WBL) v(WBLB) v(RBL) v(VREF) v(CS5) v(WWL5) v(RWL5) v(SAE)
+ v(PRE_N) v(WREN) v(OUT) v(OUTB) v(Q) v(xc5.q) v(xc5.qb) v(xc5.x)
.tran 10p {tend} 0 40p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata w1r0_col.txt v(WBL) v(WBLB) v(RBL) v(VREF) v(xc5.q) v(xc5.qb) v(xc5.x) v(CS5) v(WWL5) v(RWL5) v(SAE) v(OUT) v(OUTB) v(Q) v(PRE_N) v(WREN)
let vd = v(vdd)[length(v(vdd))-1]
let vh = vd/2
let tc = v(tcyc_ns)[0]*1e-9
let c3a = v(t0_ns)[0]*1e-9 + 2*tc
let c3b = c3a + tc
let c5a = c3a + 2*tc
let c5b = c5a + tc
let c3q = c3b - 0.2e-9
let c5q = c5b - 0.2e-9
let c3x = c3a + 0.1e-9
* defaults that cannot pass, kept when a measure finds nothing
let tsae0 = -1
let tpre0 = -1
let rblsae = -1
let tdec0 = -1
let mpre = -1
let mmin = -1
let tsae1 = -1
let trwl0 = -1
let trwl1 = -1
let tcsu = -1
let qbmin = -1
let rblpre = -1
let twld = -1
let out0min = 0
let outb0min = 0
let out1min = 0
let outb1min = 0
let q0 = -1
let q1 = -1
let m0 = -1
let m1 = -1
let xpre = -1
* end of the 1 -> 0 write (c2, CLK-low half)
let c2h = c3a - 0.5*tc
meas tran tcsu when v(CS5)=$&vh rise=1 from=$&c2h to=$&c3a
meas tran twld when v(WWL5)=$&vh fall=1 from=$&c2h to=$&c3a
meas tran qbmin min v(xc5.qb) from=$&c2h to=$&c3a
* '0' read (c3)
meas tran trwl0 when v(RWL5)=$&vh rise=1 from=$&c3a to=$&c3b
meas tran tsae0 when v(SAE)=$&vh rise=1 from=$&c3a to=$&c3b
let v10 = 0.1*vd
meas tran tpre0 when v(SAE)=$&v10 rise=1 from=$&c3a to=$&c3b
meas tran tdec0 when v(OUT)=$&vh fall=1 from=$&c3a to=$&c3b
meas tran out0min min v(OUT) from=$&c3a to=$&c3b
meas tran outb0min min v(OUTB) from=$&c3a to=$&c3b
meas tran q0 find v(Q) at=$&c3q
meas tran xpre find v(xc5.x) at=$&c3x
* '1' read (c5)
meas tran trwl1 when v(RWL5)=$&vh rise=1 from=$&c5a to=$&c5b
meas tran tsae1 when v(SAE)=$&vh rise=1 from=$&c5a to=$&c5b
meas tran out1min min v(OUT) from=$&c5a to=$&c5b
meas tran outb1min min v(OUTB) from=$&c5a to=$&c5b
meas tran q1 find v(Q) at=$&c5q
let d0 = v(RBL) - v(VREF)
let d1 = v(VREF) - v(RBL)
if tsae0 gt c3a
  meas tran m0 find d0 at=$&tsae0
end
if tpre0 gt c3a
  meas tran mpre find d0 at=$&tpre0
end
if (trwl0 gt c3a) and (tpre0 gt trwl0)
  let trb = trwl0 - 0.1e-9
  meas tran rblpre find v(RBL) at=$&trb
  meas tran rblsae min v(RBL) from=$&trb to=$&tpre0
end
if (tsae0 gt c3a) and (tdec0 gt tsae0)
  meas tran mmin min d0 from=$&tsae0 to=$&tdec0
end
if tsae1 gt c5a
  meas tran m1 find d1 at=$&tsae1
end
let bits_ok = 0
if (out0min lt vh) and (outb0min gt vh) and (q0 gt -0.5) and (q0 lt vh)
  let bits_ok = bits_ok + 1
end
if (outb1min lt vh) and (out1min gt vh) and (q1 gt vh)
  let bits_ok = bits_ok + 1
end
let margin0_mv = m0*1000
if (tsae0 lt c3a) or (m0 lt -0.9)
  let margin0_mv = -999
end
let margin0_pre_mv = mpre*1000
if (tpre0 lt c3a) or (mpre lt -0.9)
  let margin0_pre_mv = -999
end
let margin0_min_mv = mmin*1000
if (tdec0 lt tsae0) or (mmin lt -0.9)
  let margin0_min_mv = -999
end
let qb_dip_mv = (vd - qbmin)*1000
if qbmin lt -0.5
  let qb_dip_mv = 999
end
let droop0_mv = 999
if (rblpre gt 0) and (tpre0 gt c3a)
  let droop0_mv = (rblpre - rblsae)*1000
end
let margin1_mv = m1*1000
if (tsae1 lt c5a) or (m1 lt -0.9)
  let margin1_mv = -999
end
let t_rwl_sae_ns = (tsae0 - trwl0)*1e9
if (tsae0 lt c3a) or (trwl0 lt c3a)
  let t_rwl_sae_ns = 999
end
let t_cs_wwl_ns = (twld - tcsu)*1e9
if (tcsu lt c2h) or (twld lt c2h)
  let t_cs_wwl_ns = 999
end
let x_pre_read_mv = xpre*1000
echo "bits_ok = $&bits_ok"
echo "margin0_mv = $&margin0_mv"
echo "margin0_pre_mv = $&margin0_pre_mv"
echo "margin0_min_mv = $&margin0_min_mv"
echo "margin1_mv = $&margin1_mv"
echo "t_rwl_sae_ns = $&t_rwl_sae_ns"
echo "t_cs_wwl_ns = $&t_cs_wwl_ns"
echo "x_pre_read_mv = $&x_pre_read_mv"
echo "qb_dip_mv = $&qb_dip_mv"
echo "droop0_mv = $&droop0_mv"
.endc
.end
