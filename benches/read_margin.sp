read_margin: read margin of one column of sram16x16 with mismatch ('1' and '0' reads, detector trip, VREF ratio)
* One data column (read cell in row 15 + 15 cells holding the other value), NREP replica columns on
* RBLR (one replica cell a row, 16 rows), precharge, footer, write driver, the sense latch with its
* output latch, 15 more sense latches on the shared VREF (their RBL at the other value: worst VREF
* kick), the real ctrl (replica detector -> SAE) and the row decoder. Every device is its
* own instance, so a seeded run draws each one's mismatch. Sequence from a supply ramp:
*   cycle 1 write all 16 cells 0, cycle 2 write row 15 to 1, cycle 3 read ('1' read);
*   cycle 4 write all 16 cells 1, cycle 5 write row 15 to 0 (1 -> 0 just before its read, F7), cycle 6 read ('0' read).
* margin1_mv: min of VREF - RBL between SAE 50 % and the latch's decision (OUTB at VDD/2), less the
* latch's 4-sigma offset vos4_mv (benches/sense.sp with mismatch); margin0_mv: min of RBL - VREF in
* the same window of the '0' read (15 leaking '1' cells, X charge shared from the just-flipped cell,
* kickback), less vos4_mv; read_margin_mv is the smaller. A wrong decision or a measure that finds
* nothing prints -999. Also: t_sae_ns (CLK 50 % to SAE 50 %, '1' read), rblr_trip_mv (RBLR when the
* detector's output crosses VDD/2), dv1_mv (VDD - RBL at the '1' decision).
.param kref=0.75
.param tcyc=20n t0=40n tr=100p
* wire loads as in cells/array.sp (schematic estimates, scaled by the kit's cap corner): bitlines 0.796 fF a cell x 16 rows,
* row lines 0.973 fF a cell x (16 + NREP) cells
.param cbl='12.74f*cap_cpara' cwl='0.973f*17*cap_cpara'

VDD vdd 0 pwl(0 0 20n {vdd})
VDDA vdda 0 pwl(0 0 20n {vdd})
VDRV vdrv 0 pwl(0 0 20n {vdd})
* host reference: kref x VDD through 1 kOhm onto the macro's decoupling
VREFS vrefs 0 pwl(0 0 20n {kref*vdd})
RREF vrefs VREF 1k
XVC VREF 0 vrefcap

* --- bench inputs through kit buffers (real edges); cycle n starts at t0 + n tcyc
VCLK s_clk 0 pulse(0 {vdd} {t0} {tr} {tr} {tcyc/2-tr} {tcyc})
* CE high in cycles 1..6; WE high in 1, 2, 4, 5
VCE s_ce 0 pwl(0 0 {t0+0.5*tcyc} 0 {t0+0.5*tcyc+tr} {vdd} {t0+6.5*tcyc} {vdd} {t0+6.5*tcyc+tr} 0)
VWE s_we 0 pwl(0 0 {t0+0.5*tcyc} 0 {t0+0.5*tcyc+tr} {vdd} {t0+2.5*tcyc} {vdd} {t0+2.5*tcyc+tr} 0
+ {t0+3.5*tcyc} 0 {t0+3.5*tcyc+tr} {vdd} {t0+5.5*tcyc} {vdd} {t0+5.5*tcyc+tr} 0)
* data: 0 in cycle 1, 1 in cycles 2 and 4, 0 in cycle 5
VD s_d 0 pwl(0 0 {t0+1.5*tcyc} 0 {t0+1.5*tcyc+tr} {vdd} {t0+4.5*tcyc} {vdd} {t0+4.5*tcyc+tr} 0)
* rows 0..14 are written only in cycles 1 and 4: CS low, WWL high, CS high, WWL low, all inside CLK high
VCSO s_cso 0 pwl(0 {vdd} {t0+tcyc+1n} {vdd} {t0+tcyc+1n+tr} 0 {t0+tcyc+8.5n} 0 {t0+tcyc+8.5n+tr} {vdd}
+ {t0+4*tcyc+1n} {vdd} {t0+4*tcyc+1n+tr} 0 {t0+4*tcyc+8.5n} 0 {t0+4*tcyc+8.5n+tr} {vdd})
VWWO s_wwo 0 pwl(0 0 {t0+tcyc+2n} 0 {t0+tcyc+2n+tr} {vdd} {t0+tcyc+9n} {vdd} {t0+tcyc+9n+tr} 0
+ {t0+4*tcyc+2n} 0 {t0+4*tcyc+2n+tr} {vdd} {t0+4*tcyc+9n} {vdd} {t0+4*tcyc+9n+tr} 0)
* the other 15 sense latches: their bitlines low (reading 1) up to cycle 3, high (reading 0) after
VOB s_ob 0 pwl(0 0 {t0+3.5*tcyc} 0 {t0+3.5*tcyc+tr} {vdd})
XBCLK CLK s_clk vdrv 0 sg13g2_buf_4
XBCE CE s_ce vdrv 0 sg13g2_buf_1
XBWE WE s_we vdrv 0 sg13g2_buf_1
XBD D s_d vdrv 0 sg13g2_buf_1
XBCSO CSO s_cso vdrv 0 sg13g2_buf_4
XBWWO WWLO s_wwo vdrv 0 sg13g2_buf_4
XBOB RBLOTH s_ob vdrv 0 sg13g2_buf_4

* --- control (as in the macro) and the row decoder (row 15 selected)
XCTRL CLK CE WE 0 RBLR PRE_N ROWEN WLEN_R WLEN_W WREN SAE CKD CKA RET_N vdd 0 ctrl
* the whole decoder with its address at 15 (its other rows' lines are left unloaded)
XDEC vdd vdd vdd vdd ROWEN WLEN_R WLEN_W 0
+ nw0 nw1 nw2 nw3 nw4 nw5 nw6 nw7 nw8 nw9 nw10 nw11 nw12 nw13 nw14 WWL15
+ nr0 nr1 nr2 nr3 nr4 nr5 nr6 nr7 nr8 nr9 nr10 nr11 nr12 nr13 nr14 RWL15
+ nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 nc8 nc9 nc10 nc11 nc12 nc13 nc14 CS15 vdd 0 rowdec
CCS CS15 0 {cwl}
CRWL RWL15 0 {cwl}
CWWL WWL15 0 {cwl}
* the read row's 15 other data cells: gate load on its lines (bitlines held at the precharged levels)
XL1  vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL2  vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL3  vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL4  vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL5  vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL6  vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL7  vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL8  vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL9  vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL10 vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL11 vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL12 vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL13 vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL14 vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XL15 vdda 0 vdda WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XFOOT RET_N VSSA 0 footer

* --- the data column: read cell in row 15, rows 0..14 on the bench's row lines (RWL low)
XC15 WBL WBLB RBL WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XC0  WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC1  WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC2  WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC3  WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC4  WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC5  WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC6  WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC7  WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC8  WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC9  WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC10 WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC11 WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC12 WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC13 WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
XC14 WBL WBLB RBL WWLO 0 CSO vdda VSSA 0 bitcell
CRBL RBL 0 {cbl}
CWBL WBL 0 {cbl}
CWBLB WBLB 0 {cbl}
XPRE PRE_N RBL vdda precharge
XWD D WREN WBL WBLB vdd 0 wdrv
XSA SAE RBL VREF OUT OUTB vdd 0 sense
XOL OUT OUTB Q vdd 0 outlatch
XLQ ql Q vdrv 0 sg13g2_buf_1
CLQ Q 0 5f

* --- replica column(s): NREP = 1 (tools/gen_array.tcl); one replica cell a row, joined as RBLR
XR15 vdda VSSA RBLR WWL15 RWL15 CS15 vdda VSSA 0 replica_cell
XR0  vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR1  vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR2  vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR3  vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR4  vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR5  vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR6  vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR7  vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR8  vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR9  vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR10 vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR11 vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR12 vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR13 vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
XR14 vdda VSSA RBLR WWLO 0 CSO vdda VSSA 0 replica_cell
CRBLR RBLR 0 {cbl}
XPRER PRE_N RBLR vdda precharge
XSAR 0 RBLR VREF OUTR OUTBR vdd 0 sense

* --- the other 15 sense latches of the row on the shared VREF and SAE
XS1  SAE RBLOTH VREF o1  ob1  vdd 0 sense
XS2  SAE RBLOTH VREF o2  ob2  vdd 0 sense
XS3  SAE RBLOTH VREF o3  ob3  vdd 0 sense
XS4  SAE RBLOTH VREF o4  ob4  vdd 0 sense
XS5  SAE RBLOTH VREF o5  ob5  vdd 0 sense
XS6  SAE RBLOTH VREF o6  ob6  vdd 0 sense
XS7  SAE RBLOTH VREF o7  ob7  vdd 0 sense
XS8  SAE RBLOTH VREF o8  ob8  vdd 0 sense
XS9  SAE RBLOTH VREF o9  ob9  vdd 0 sense
XS10 SAE RBLOTH VREF o10 ob10 vdd 0 sense
XS11 SAE RBLOTH VREF o11 ob11 vdd 0 sense
XS12 SAE RBLOTH VREF o12 ob12 vdd 0 sense
XS13 SAE RBLOTH VREF o13 ob13 vdd 0 sense
XS14 SAE RBLOTH VREF o14 ob14 vdd 0 sense
XS15 SAE RBLOTH VREF o15 ob15 vdd 0 sense
XOL1  o1  ob1  q1  vdd 0 outlatch
XOL2  o2  ob2  q2  vdd 0 outlatch
XOL3  o3  ob3  q3  vdd 0 outlatch
XOL4  o4  ob4  q4  vdd 0 outlatch
XOL5  o5  ob5  q5  vdd 0 outlatch
XOL6  o6  ob6  q6  vdd 0 outlatch
XOL7  o7  ob7  q7  vdd 0 outlatch
XOL8  o8  ob8  q8  vdd 0 outlatch
XOL9  o9  ob9  q9  vdd 0 outlatch
XOL10 o10 ob10 q10 vdd 0 outlatch
XOL11 o11 ob11 q11 vdd 0 outlatch
XOL12 o12 ob12 q12 vdd 0 outlatch
XOL13 o13 ob13 q13 vdd 0 outlatch
XOL14 o14 ob14 q14 vdd 0 outlatch
XOL15 o15 ob15 q15 vdd 0 outlatch

.save v(vdd) v(CLK) v(VREF) v(SAE) v(RBL) v(RBLR) v(OUT) v(OUTB) v(Q) v(RWL15) v(CS15) v(PRE_N)
+ v(xctrl.det) v(xc15.q) v(xc15.x) v(VSSA)
.control
set num_threads=1
* TMAX tcyc/50 (0.4 ns at the bench's 20 ns cycle), the time base's rule of every whole-macro
* bench (benches/macro_harness.sp); runs at 50 ps and 0.2 ns beside it: doc/failures.md
tran 10p 180n 0 0.4n
set wr_singlescale
set wr_vecnames
wrdata rm.txt v(CLK) v(SAE) v(RBL) v(RBLR) v(VREF) v(OUT) v(OUTB) v(RWL15) v(PRE_N) v(xctrl.det)
meas tran vd find v(vdd) at=35n
let vh = vd/2
* the sense latch's 4-sigma input offset (benches/sense.sp, mismatch samples), subtracted from both margins
let vos4_mv = 40
* defaults that cannot pass, kept if a measure finds nothing
let m1 = -1
let m0 = -1
let t3 = 0
let tsae3 = 1
let tdec3 = 0
let tsae6 = 1
let tdec6 = 0
let tclk3 = 0
let wrong3 = 0
let wrong6 = 0
let trip = -1
let q3 = -1
let q6 = -1
let rbl3 = 0
* read 1 (cycle 3: 100..120 ns), read 0 (cycle 6: 160..180 ns)
meas tran tclk3 when v(CLK)=$&vh rise=1 from=99n to=102n
meas tran tsae3 when v(SAE)=$&vh rise=1 from=100n to=118n
meas tran tdec3 when v(OUTB)=$&vh fall=1 from=100n to=119n
meas tran wrong3 min v(OUT) from=100n to=119n
meas tran trip when v(xctrl.det)=$&vh rise=1 from=100n to=118n
meas tran rblr_trip find v(RBLR) at=$&trip
meas tran q3 find v(Q) at=119.8n
meas tran tsae6 when v(SAE)=$&vh rise=1 from=160n to=178n
meas tran tdec6 when v(OUT)=$&vh fall=1 from=160n to=179n
meas tran wrong6 min v(OUTB) from=160n to=179n
meas tran q6 find v(Q) at=179.8n
let d1 = v(VREF) - v(RBL)
let d0 = v(RBL) - v(VREF)
if (tdec3 gt tsae3) and (wrong3 gt vh)
  meas tran m1 min d1 from=$&tsae3 to=$&tdec3
  meas tran rbl3 find v(RBL) at=$&tdec3
end
if (tdec6 gt tsae6) and (wrong6 gt vh)
  meas tran m0 min d0 from=$&tsae6 to=$&tdec6
end
let margin1_mv = m1*1000 - vos4_mv
let margin0_mv = m0*1000 - vos4_mv
if (q3 lt vh) or (m1 lt -0.5)
  let margin1_mv = -999
end
* q6 is -1 when its measure found nothing; a right '0' may sit a few uV under 0 V (trap's ringing)
if (q6 gt vh) or (q6 lt -0.5) or (m0 lt -0.5)
  let margin0_mv = -999
end
let read_margin_mv = margin1_mv
if margin0_mv lt margin1_mv
  let read_margin_mv = margin0_mv
end
let t_sae_ns = (tsae3 - tclk3)*1e9
let rblr_trip_mv = rblr_trip*1000
let dv1_mv = (vd - rbl3)*1000
echo "margin1_mv = $&margin1_mv"
echo "margin0_mv = $&margin0_mv"
echo "read_margin_mv = $&read_margin_mv"
echo "t_sae_ns = $&t_sae_ns"
echo "rblr_trip_mv = $&rblr_trip_mv"
echo "dv1_mv = $&dv1_mv"
.endc
.end
