hold_q: Q of sram16x16 held through a clock stopped in either phase and through RET's fall (review B1)
* Four data columns and the replica column with their precharge, write drivers, sense and output
* latches, the real ctrl and row decoder (row 15), 12 more sense latches on SAE and VREF, the wire
* loads of benches/read_margin.sp. Column contents make every stop able to flip a Q: c1 holds '1'
* in row 15 over 15 '0' (its RBL stays up), c2 '0' over 15 '1' (its RBL droops as RBLR does),
* c3 '1' over '1', c4 '0' over '0'; c8 writes the complement into row 15, c10 writes it back.
* Cycles (20 ns, CLK rise tcN): c1 write all rows, c2 write row 15, c3 read, c4 idle with CLK
* held high thold (idle stop); c5 read, c6 idle with CLK high: RET high at +2 ns for tret, falls
* with CLK still high, CLK falls taft later (ret case); c7 idle; c8 write row 15; c9 read with CLK
* held high thold (read stop); c10 write row 15 with CLK held high thold (write stop); c11 read,
* then CLK held low thold (low stop); c12 idle, ending the low stop.
* A flip: Q of a column past VDD/2 away from the value written before its read, at any time point
* from the read's end (CLK rise + 9.5 ns) to 1 ns before the CLK rise that ends the case; a
* measure that finds nothing, or a case the transient did not reach, counts as a flip. q_flips_clk_stop = flips of the idle, read, write and low stops
* (of 16 column-cases); q_flips_ret_fall = flips of the ret case (of 4). Diagnostics: rblr_*_v
* (RBLR at the end of each high stop and at RET's fall), sae_*_max_v (SAE's highest level in each
* stop after the read's own SAE). TMAX is tcyc/2 (the stops); the configuration's step control
* sets the step in the clocked cycles.
.param kref=0.75
.param tcyc=20n t0=40n tr=100p
* stops: 10 us of CLK high (review B1: RBLR falls about 0.26 V/us at ff 1.32 V 85 C, so the
* detector trips about 2 us in); RET held 4 us (precharge off, the footer off: RBLR droops only
* about 0.15 V at ff), then CLK high 3 us more, past the detector's trip with RET low
.param thold=10u tret=4u taft=3u
.param tc1={t0+tcyc} tc2={t0+2*tcyc} tc3={t0+3*tcyc} tc4={t0+4*tcyc}
.param tc5={tc4+tcyc+thold} tc6={tc5+tcyc} tc7={tc6+tcyc+tret+taft} tc8={tc7+tcyc}
.param tc9={tc8+tcyc} tc10={tc9+tcyc+thold} tc11={tc10+tcyc+thold} tc12={tc11+tcyc+thold}
.param tend={tc12+tcyc}
.param tretf={tc6+2n+tret}
* wire loads as in benches/read_margin.sp (schematic estimates, scaled by the kit's cap corner)
.param cbl='12.74f*cap_cpara' cwl='0.973f*17*cap_cpara'

VDD vdd 0 pwl(0 0 20n {vdd})
VDDA vdda 0 pwl(0 0 20n {vdd})
VDRV vdrv 0 pwl(0 0 20n {vdd})
VREFS vrefs 0 pwl(0 0 20n {kref*vdd})
RREF vrefs VREF 1k
XVC VREF 0 vrefcap

* --- bench inputs through kit buffers (real edges); inputs move 5 ns before a CLK rise
* CLK: rises at tcN; falls tcyc/2 later, or after the stop (c4, c6, c9, c10); c11's low phase
* lasts thold + tcyc/2
VCLK s_clk 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+tcyc/2} {vdd} {t0+tcyc/2+tr} 0
+ {tc1} 0 {tc1+tr} {vdd} {tc1+tcyc/2} {vdd} {tc1+tcyc/2+tr} 0
+ {tc2} 0 {tc2+tr} {vdd} {tc2+tcyc/2} {vdd} {tc2+tcyc/2+tr} 0
+ {tc3} 0 {tc3+tr} {vdd} {tc3+tcyc/2} {vdd} {tc3+tcyc/2+tr} 0
+ {tc4} 0 {tc4+tr} {vdd} {tc4+tcyc/2+thold} {vdd} {tc4+tcyc/2+thold+tr} 0
+ {tc5} 0 {tc5+tr} {vdd} {tc5+tcyc/2} {vdd} {tc5+tcyc/2+tr} 0
+ {tc6} 0 {tc6+tr} {vdd} {tc6+tcyc/2+tret+taft} {vdd} {tc6+tcyc/2+tret+taft+tr} 0
+ {tc7} 0 {tc7+tr} {vdd} {tc7+tcyc/2} {vdd} {tc7+tcyc/2+tr} 0
+ {tc8} 0 {tc8+tr} {vdd} {tc8+tcyc/2} {vdd} {tc8+tcyc/2+tr} 0
+ {tc9} 0 {tc9+tr} {vdd} {tc9+tcyc/2+thold} {vdd} {tc9+tcyc/2+thold+tr} 0
+ {tc10} 0 {tc10+tr} {vdd} {tc10+tcyc/2+thold} {vdd} {tc10+tcyc/2+thold+tr} 0
+ {tc11} 0 {tc11+tr} {vdd} {tc11+tcyc/2} {vdd} {tc11+tcyc/2+tr} 0
+ {tc12} 0 {tc12+tr} {vdd} {tc12+tcyc/2} {vdd} {tc12+tcyc/2+tr} 0)
* CE in c1..c3, c5, c8..c11; WE in c1, c2, c8, c10
VCE s_ce 0 pwl(0 0 {tc1-5n} 0 {tc1-5n+tr} {vdd} {tc4-5n} {vdd} {tc4-5n+tr} 0
+ {tc5-5n} 0 {tc5-5n+tr} {vdd} {tc6-5n} {vdd} {tc6-5n+tr} 0
+ {tc8-5n} 0 {tc8-5n+tr} {vdd} {tc12-5n} {vdd} {tc12-5n+tr} 0)
VWE s_we 0 pwl(0 0 {tc1-5n} 0 {tc1-5n+tr} {vdd} {tc3-5n} {vdd} {tc3-5n+tr} 0
+ {tc8-5n} 0 {tc8-5n+tr} {vdd} {tc9-5n} {vdd} {tc9-5n+tr} 0
+ {tc10-5n} 0 {tc10-5n+tr} {vdd} {tc11-5n} {vdd} {tc11-5n+tr} 0)
* RET: high 2 ns after c6's CLK rise (CE low), low tret later with CLK still high
VRET s_ret 0 pwl(0 0 {tc6+2n} 0 {tc6+2n+tr} {vdd} {tretf} {vdd} {tretf+tr} 0)
* data, c1 / c2 / c8 / c10: D1 0 1 0 1, D3 1 1 0 1; D2 = not D1, D4 = not D3
VD1 s_d1 0 pwl(0 0 {tc2-5n} 0 {tc2-5n+tr} {vdd} {tc8-5n} {vdd} {tc8-5n+tr} 0 {tc10-5n} 0 {tc10-5n+tr} {vdd})
VD3 s_d3 0 pwl(0 0 {tc1-5n} 0 {tc1-5n+tr} {vdd} {tc8-5n} {vdd} {tc8-5n+tr} 0 {tc10-5n} 0 {tc10-5n+tr} {vdd})
* rows 0..14 are written in c1 only: CS low, WWL high, CS high, WWL low, all inside CLK high
VCSO s_cso 0 pwl(0 {vdd} {tc1+1n} {vdd} {tc1+1n+tr} 0 {tc1+8.5n} 0 {tc1+8.5n+tr} {vdd})
VWWO s_wwo 0 pwl(0 0 {tc1+2n} 0 {tc1+2n+tr} {vdd} {tc1+9n} {vdd} {tc1+9n+tr} 0)
XBCLK CLK s_clk vdrv 0 sg13g2_buf_4
XBCE CE s_ce vdrv 0 sg13g2_buf_1
XBWE WE s_we vdrv 0 sg13g2_buf_1
XBRET RET s_ret vdrv 0 sg13g2_buf_1
XBD1 D1 s_d1 vdrv 0 sg13g2_buf_1
XBD2 D2 s_d1 vdrv 0 sg13g2_inv_1
XBD3 D3 s_d3 vdrv 0 sg13g2_buf_1
XBD4 D4 s_d3 vdrv 0 sg13g2_inv_1
XBCSO CSO s_cso vdrv 0 sg13g2_buf_4
XBWWO WWLO s_wwo vdrv 0 sg13g2_buf_4

* --- control (as in the macro) and the row decoder (row 15 selected)
XCTRL CLK CE WE RET RBLR PRE_N ROWEN WLEN_R WLEN_W WREN SAE CKD CKA RET_N vdd 0 ctrl
XDEC vdd vdd vdd vdd ROWEN WLEN_R WLEN_W RET
+ nw0 nw1 nw2 nw3 nw4 nw5 nw6 nw7 nw8 nw9 nw10 nw11 nw12 nw13 nw14 WWL15
+ nr0 nr1 nr2 nr3 nr4 nr5 nr6 nr7 nr8 nr9 nr10 nr11 nr12 nr13 nr14 RWL15
+ nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 nc8 nc9 nc10 nc11 nc12 nc13 nc14 CS15 vdd 0 rowdec
CCS CS15 0 {cwl}
CRWL RWL15 0 {cwl}
CWWL WWL15 0 {cwl}
* the read row's 12 other data cells: gate load on its lines (bitlines held at the precharged levels)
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
XFOOT RET_N VSSA 0 footer

* --- data columns c1..c4: row 15 on the decoder's lines, rows 0..14 on the bench's (RWL low)
XC1R15 WBL1 WBLB1 RBL1 WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XC1R0  WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R1  WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R2  WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R3  WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R4  WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R5  WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R6  WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R7  WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R8  WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R9  WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R10 WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R11 WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R12 WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R13 WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC1R14 WBL1 WBLB1 RBL1 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R15 WBL2 WBLB2 RBL2 WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XC2R0  WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R1  WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R2  WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R3  WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R4  WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R5  WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R6  WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R7  WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R8  WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R9  WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R10 WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R11 WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R12 WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R13 WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC2R14 WBL2 WBLB2 RBL2 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R15 WBL3 WBLB3 RBL3 WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XC3R0  WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R1  WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R2  WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R3  WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R4  WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R5  WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R6  WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R7  WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R8  WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R9  WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R10 WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R11 WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R12 WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R13 WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC3R14 WBL3 WBLB3 RBL3 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R15 WBL4 WBLB4 RBL4 WWL15 RWL15 CS15 vdda VSSA 0 bitcell
XC4R0  WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R1  WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R2  WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R3  WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R4  WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R5  WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R6  WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R7  WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R8  WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R9  WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R10 WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R11 WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R12 WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R13 WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
XC4R14 WBL4 WBLB4 RBL4 WWLO 0 CSO vdda VSSA 0 bitcell
CRBL1 RBL1 0 {cbl}
CRBL2 RBL2 0 {cbl}
CRBL3 RBL3 0 {cbl}
CRBL4 RBL4 0 {cbl}
CWBL1 WBL1 0 {cbl}
CWBL2 WBL2 0 {cbl}
CWBL3 WBL3 0 {cbl}
CWBL4 WBL4 0 {cbl}
CWBLB1 WBLB1 0 {cbl}
CWBLB2 WBLB2 0 {cbl}
CWBLB3 WBLB3 0 {cbl}
CWBLB4 WBLB4 0 {cbl}
XPRE1 PRE_N RBL1 vdda precharge
XPRE2 PRE_N RBL2 vdda precharge
XPRE3 PRE_N RBL3 vdda precharge
XPRE4 PRE_N RBL4 vdda precharge
XWD1 D1 WREN WBL1 WBLB1 vdd 0 wdrv
XWD2 D2 WREN WBL2 WBLB2 vdd 0 wdrv
XWD3 D3 WREN WBL3 WBLB3 vdd 0 wdrv
XWD4 D4 WREN WBL4 WBLB4 vdd 0 wdrv
XSA1 SAE RBL1 VREF OUT1 OUTB1 vdd 0 sense
XSA2 SAE RBL2 VREF OUT2 OUTB2 vdd 0 sense
XSA3 SAE RBL3 VREF OUT3 OUTB3 vdd 0 sense
XSA4 SAE RBL4 VREF OUT4 OUTB4 vdd 0 sense
XOL1 OUT1 OUTB1 Q1 vdd 0 outlatch
XOL2 OUT2 OUTB2 Q2 vdd 0 outlatch
XOL3 OUT3 OUTB3 Q3 vdd 0 outlatch
XOL4 OUT4 OUTB4 Q4 vdd 0 outlatch
XLQ1 ql1 Q1 vdrv 0 sg13g2_buf_1
XLQ2 ql2 Q2 vdrv 0 sg13g2_buf_1
XLQ3 ql3 Q3 vdrv 0 sg13g2_buf_1
XLQ4 ql4 Q4 vdrv 0 sg13g2_buf_1
CLQ1 Q1 0 5f
CLQ2 Q2 0 5f
CLQ3 Q3 0 5f
CLQ4 Q4 0 5f

* --- replica column (NREP = 1): one replica cell a row, joined as RBLR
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

* --- the row's other 12 sense latches and output latches: SAE's and VREF's load
XS5  SAE vdda VREF o5  ob5  vdd 0 sense
XS6  SAE vdda VREF o6  ob6  vdd 0 sense
XS7  SAE vdda VREF o7  ob7  vdd 0 sense
XS8  SAE vdda VREF o8  ob8  vdd 0 sense
XS9  SAE vdda VREF o9  ob9  vdd 0 sense
XS10 SAE vdda VREF o10 ob10 vdd 0 sense
XS11 SAE vdda VREF o11 ob11 vdd 0 sense
XS12 SAE vdda VREF o12 ob12 vdd 0 sense
XS13 SAE vdda VREF o13 ob13 vdd 0 sense
XS14 SAE vdda VREF o14 ob14 vdd 0 sense
XS15 SAE vdda VREF o15 ob15 vdd 0 sense
XS16 SAE vdda VREF o16 ob16 vdd 0 sense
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
XOL16 o16 ob16 q16 vdd 0 outlatch

* --- times for the .control block (ns): each case's window (ws .. we) and its data write (tw)
VW1 ws_idle 0 {(tc3+9.5n)/1n}
VW2 we_idle 0 {(tc5-1n)/1n}
VW3 tw_idle 0 {(tc2+1n)/1n}
VW4 ws_ret 0 {(tc5+9.5n)/1n}
VW5 we_ret 0 {(tc7-1n)/1n}
VW6 tw_ret 0 {(tc2+1n)/1n}
VW7 ws_read 0 {(tc9+9.5n)/1n}
VW8 we_read 0 {(tc10-1n)/1n}
VW9 tw_read 0 {(tc8+1n)/1n}
VW10 ws_write 0 {(tc10-1n)/1n}
VW11 we_write 0 {(tc11-1n)/1n}
VW12 tw_write 0 {(tc8+1n)/1n}
VW13 ws_low 0 {(tc11+9.5n)/1n}
VW14 we_low 0 {(tc12-1n)/1n}
VW15 tw_low 0 {(tc10+1n)/1n}
VW16 t_retf 0 {tretf/1n}
VW17 t_end 0 {tend/1n}

.save v(vdd) v(CLK) v(RET) v(SAE) v(RBLR) v(PRE_N) v(xctrl.det) v(VSSA) v(VREF)
+ v(D1) v(D2) v(D3) v(D4) v(Q1) v(Q2) v(Q3) v(Q4) v(RBL1) v(RBL2) v(RBL3) v(RBL4)
+ v(OUT3) v(OUTB3)
+ v(ws_idle) v(we_idle) v(tw_idle) v(ws_ret) v(we_ret) v(tw_ret) v(ws_read) v(we_read) v(tw_read)
+ v(ws_write) v(we_write) v(tw_write) v(ws_low) v(we_low) v(tw_low) v(t_retf) v(t_end)
* step pacer over the power-up (no connection to the macro; as benches/rettrip.sp): gate x sin and
* gate x cos of 2 pi fpace t, each on 1 pF, hold the step near tcyc/50 from 0 to t0 (the supply
* ramp and VREF's settling) and let TMAX rule after it. With the periphery's RET-gated rails
* (ctrl, rowdec) a 2 ns step crossed an event of the ramp at ss 0.9 V 0 C and the run stopped at
* 13.3 ns ('timestep too small', node vref, 2026-12-26); the same 16 ns cut deck with a 0.2 ns
* step limit ran through, as did the deck with a 100 ns ramp.
.param fpace={8/tcyc}
VPG pgate 0 pwl(0 1 {t0} 1 {t0+2n} 0)
BPACES paces 0 V = v(pgate)*sin(6.283185307*{fpace}*time)
CPACES paces 0 1p
BPACEC pacec 0 V = v(pgate)*cos(6.283185307*{fpace}*time)
CPACEC pacec 0 1p
* TMAX tcyc/2 (10 ns) over the stops; the pacer above holds the power-up's step and the
* configuration's step control the clocked cycles' edges (doc/failures.md, step control)
.param tmaxdiv=2
.tran 50p {tend} 0 {tcyc/tmaxdiv}
.control
set num_threads=1
run
let vd = v(vdd)[length(v(vdd))-1]
let vh = vd/2
let tlast = time[length(time)-1]
* each case, each column: D at the case's write gives the value read; Q must stay on that side of
* VDD/2 at every time point of the window (min and max over the points in it, no interpolation).
* A flip also: D not found (dx stays -1), a window with fewer than two points or past the end of
* the transient (a run that stopped short fails every case it did not reach)
foreach kase idle ret read write low
  let ws = v(ws_$kase)[0]*1n
  let we = v(we_$kase)[0]*1n
  let tw = v(tw_$kase)[0]*1n
  let win = (time ge ws) and (time le we)
  let nwin = mean(win)*length(win)
  let nf = 0
  foreach col 1 2 3 4
    let dx = -1
    meas tran dx find v(D$col) at=$&tw
    let qmin = vecmin(v(Q$col)*win + 99*(1 - win))
    let qmax = vecmax(v(Q$col)*win - 99*(1 - win))
    let bad = 1
    if (dx gt vh) and (qmin gt vh)
      let bad = 0
    end
    if (dx gt -0.1) and (dx lt vh) and (qmax lt vh)
      let bad = 0
    end
    if (we gt tlast) or (nwin lt 2)
      let bad = 1
    end
    let nf = nf + bad
  end
  let q_flips_$kase = nf
  echo "q_flips_$kase = $&nf"
end
let q_flips_clk_stop = q_flips_idle + q_flips_read + q_flips_write + q_flips_low
let q_flips_ret_fall = q_flips_ret
echo "q_flips_clk_stop = $&q_flips_clk_stop"
echo "q_flips_ret_fall = $&q_flips_ret_fall"
* diagnostics (-1 where the transient did not reach): RBLR at the end of the idle and write stops
* and at RET's fall; SAE's highest level in the idle, ret and write stops, from 3 ns after the
* read's window opens (no read's own SAE is in them)
let tri = v(ws_idle)[0]*1n + 3n
let tie = v(we_idle)[0]*1n - 9n
let tre0 = v(ws_ret)[0]*1n + 3n
let tre = v(we_ret)[0]*1n
let trf = v(t_retf)[0]*1n
let twr = v(ws_write)[0]*1n + 3n
let twe = v(we_write)[0]*1n - 9n
let rblr_idle_v = -1
let rblr_retf_v = -1
let rblr_write_v = -1
meas tran rblr_idle_v find v(RBLR) at=$&tie
meas tran rblr_retf_v find v(RBLR) at=$&trf
meas tran rblr_write_v find v(RBLR) at=$&twe
let w1 = (time ge tri) and (time le tie)
let w2 = (time ge tre0) and (time le tre)
let w3 = (time ge twr) and (time le twe)
let sae_idle_max_v = vecmax(v(SAE)*w1 - (1 - w1))
let sae_ret_max_v = vecmax(v(SAE)*w2 - (1 - w2))
let sae_write_max_v = vecmax(v(SAE)*w3 - (1 - w3))
echo "rblr_idle_v = $&rblr_idle_v"
echo "rblr_retf_v = $&rblr_retf_v"
echo "rblr_write_v = $&rblr_write_v"
echo "sae_idle_max_v = $&sae_idle_max_v"
echo "sae_ret_max_v = $&sae_ret_max_v"
echo "sae_write_max_v = $&sae_write_max_v"
.endc
.end
