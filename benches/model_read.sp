model_read: read path of sram16x16 at one supply, for the model's delay terms and read energy (tools/model_params.tcl)
* The whole macro (cells/sram16x16.sp, the access bench's harness) with its array reduced to the critical rows 14 and 15
* whole, the other rows as their lines' loads: each line's wire capacitance from the extracted array (passed in by the
* script), 14 off read devices on each read bitline. Reads of 15 (0x0000), 14 (0xFFFF), 15 as in the access bench.
* The script times CLK -> read register -> RWL -> SAE -> Q from read.txt (reads 2 and 3: every Q rises, then falls)
* and the energy of each read cycle from VDD and VDDA. Run by tools/model_params.tcl after the corner's header
* ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST without the extracted array, which this deck's `array` replaces).

* --- the array reduced to rows 14 and 15. A stored word is built into each cell: row 14 holds 0xFFFF in replica cells
* (a bitcell whose latch is tied to hold 1), row 15 holds 0x0000 in model_cell0 (the same devices, tied to hold 0),
* so no write precedes the reads. Line loads: .param c_<line> (F), the extracted wire capacitance of the line.
.subckt model_cell0 WBL WBLB RBL WWL RWL CS VDDA VSSA VSS
* the bitcell's devices (cells/bitcell.sp) with q on VSSA and qb on VDDA
XMP1 VSSA VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=1u
XMN1 VSSA VDDA VSSA VSS sg13_lv_nmos w=0.2u l=0.13u
XMP2 VDDA VSSA VDDA VDDA sg13_lv_pmos w=0.15u l=1u
XMC VDDA CS x VSS sg13_lv_nmos w=0.2u l=0.13u
XMN2 x VSSA VSSA VSS sg13_lv_nmos w=0.2u l=0.13u
XMW1 WBL WWL VSSA VSS sg13_lv_nmos w=0.2u l=0.13u
XMW2 WBLB WWL VDDA VSS sg13_lv_nmos w=0.2u l=0.13u
XMR RBL RWL x VSS sg13_lv_nmos w=0.2u l=0.13u
.ends model_cell0
.subckt array WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0
+ WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1
+ RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR WWL0 WWL1 WWL2 WWL3 WWL4
+ WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8
+ RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14
+ CS15 RET_N VDDA VSSA VSS
X14c0 WBL0 WBLB0 RBL0 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c0 WBL0 WBLB0 RBL0 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO0 RBL0 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL0 RBL0 VSS {c_rbl0}
X14c1 WBL1 WBLB1 RBL1 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c1 WBL1 WBLB1 RBL1 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO1 RBL1 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL1 RBL1 VSS {c_rbl1}
X14c2 WBL2 WBLB2 RBL2 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c2 WBL2 WBLB2 RBL2 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO2 RBL2 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL2 RBL2 VSS {c_rbl2}
X14c3 WBL3 WBLB3 RBL3 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c3 WBL3 WBLB3 RBL3 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO3 RBL3 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL3 RBL3 VSS {c_rbl3}
X14c4 WBL4 WBLB4 RBL4 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c4 WBL4 WBLB4 RBL4 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO4 RBL4 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL4 RBL4 VSS {c_rbl4}
X14c5 WBL5 WBLB5 RBL5 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c5 WBL5 WBLB5 RBL5 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO5 RBL5 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL5 RBL5 VSS {c_rbl5}
X14c6 WBL6 WBLB6 RBL6 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c6 WBL6 WBLB6 RBL6 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO6 RBL6 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL6 RBL6 VSS {c_rbl6}
X14c7 WBL7 WBLB7 RBL7 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c7 WBL7 WBLB7 RBL7 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO7 RBL7 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL7 RBL7 VSS {c_rbl7}
X14c8 WBL8 WBLB8 RBL8 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c8 WBL8 WBLB8 RBL8 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO8 RBL8 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL8 RBL8 VSS {c_rbl8}
X14c9 WBL9 WBLB9 RBL9 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c9 WBL9 WBLB9 RBL9 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO9 RBL9 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL9 RBL9 VSS {c_rbl9}
X14c10 WBL10 WBLB10 RBL10 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c10 WBL10 WBLB10 RBL10 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO10 RBL10 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL10 RBL10 VSS {c_rbl10}
X14c11 WBL11 WBLB11 RBL11 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c11 WBL11 WBLB11 RBL11 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO11 RBL11 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL11 RBL11 VSS {c_rbl11}
X14c12 WBL12 WBLB12 RBL12 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c12 WBL12 WBLB12 RBL12 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO12 RBL12 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL12 RBL12 VSS {c_rbl12}
X14c13 WBL13 WBLB13 RBL13 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c13 WBL13 WBLB13 RBL13 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO13 RBL13 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL13 RBL13 VSS {c_rbl13}
X14c14 WBL14 WBLB14 RBL14 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c14 WBL14 WBLB14 RBL14 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO14 RBL14 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL14 RBL14 VSS {c_rbl14}
X14c15 WBL15 WBLB15 RBL15 WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15c15 WBL15 WBLB15 RBL15 WWL15 RWL15 CS15 VDDA VSSA VSS model_cell0
XMO15 RBL15 VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CL15 RBL15 VSS {c_rbl15}
* replica column: rows 14 and 15, the 14 other read devices, the line
X14r VDDA VSSA RBLR WWL14 RWL14 CS14 VDDA VSSA VSS replica_cell
X15r VDDA VSSA RBLR WWL15 RWL15 CS15 VDDA VSSA VSS replica_cell
XMOR RBLR VSS VSSA VSS sg13_lv_nmos w=0.2u l=0.13u m=14
CLR RBLR VSS {c_rblr}
* the read rows' lines (gate loads from the cells above) and the array source with its footer
CRWL14 RWL14 VSS {c_rwl14}
CCS14 CS14 VSS {c_cs14}
CWWL14 WWL14 VSS {c_wwl14}
CRWL15 RWL15 VSS {c_rwl15}
CCS15 CS15 VSS {c_cs15}
CWWL15 WWL15 VSS {c_wwl15}
XFOOT RET_N VSSA VSS footer
CVSSA VSSA VSS {c_vssa}
.ends array
* default line loads (F): the schematic estimates of cells/array.sp (0.796 fF a cell on a bitline, 0.973 fF on a
* row line) and 0.3 pF on VSSA; tools/model_params.tcl puts the extracted values after them (the last .param wins)
.param c_rblr=12.74f c_vssa=300f
.param c_rbl0=12.74f c_rbl1=12.74f c_rbl2=12.74f c_rbl3=12.74f c_rbl4=12.74f c_rbl5=12.74f c_rbl6=12.74f c_rbl7=12.74f
.param c_rbl8=12.74f c_rbl9=12.74f c_rbl10=12.74f c_rbl11=12.74f c_rbl12=12.74f c_rbl13=12.74f c_rbl14=12.74f c_rbl15=12.74f
.param c_rwl14=16.5f c_rwl15=16.5f c_cs14=16.5f c_cs15=16.5f c_wwl14=16.5f c_wwl15=16.5f

* --- the macro and the access bench's harness (input buffers, VREF through 1 kOhm, Q loads); a shorter power-up
.include cells/sram16x16.sp
.include benches/macro_harness.sp
.param t0=20n
VDD vdd 0 pwl(0 0 10n {vdd})
VDDA vdda 0 pwl(0 0 10n {vdd})
VDRV vdrv 0 pwl(0 0 10n {vdd})
* cycle n starts at CLK rise t0 + n tcyc; inputs change at the CLK fall before it
VCLK s_clk 0 pulse(0 {vdd} {t0} {tr} {tr} {tcyc/2-tr} {tcyc})
* cycle 0 idle; 1, 2, 3 read 15, 14, 15
VCE s_ce 0 pwl(0 0 {t0+0.5*tcyc} 0 {t0+0.5*tcyc+tr} {vdd} {t0+3.5*tcyc} {vdd} {t0+3.5*tcyc+tr} 0)
VWE s_we 0 0
VRET s_ret 0 0
VA0 s_a0 0 pwl(0 0 10n {vdd} {t0+1.5*tcyc} {vdd} {t0+1.5*tcyc+tr} 0 {t0+2.5*tcyc} 0 {t0+2.5*tcyc+tr} {vdd})
VA1 s_a1 0 pwl(0 0 10n {vdd})
VA2 s_a2 0 pwl(0 0 10n {vdd})
VA3 s_a3 0 pwl(0 0 10n {vdd})
VD0 s_d0 0 0
VD1 s_d1 0 0
VD2 s_d2 0 0
VD3 s_d3 0 0
VD4 s_d4 0 0
VD5 s_d5 0 0
VD6 s_d6 0 0
VD7 s_d7 0 0
VD8 s_d8 0 0
VD9 s_d9 0 0
VD10 s_d10 0 0
VD11 s_d11 0 0
VD12 s_d12 0 0
VD13 s_d13 0 0
VD14 s_d14 0 0
VD15 s_d15 0 0
.save v(vdd) v(t0_ns) v(tcyc_ns) v(CLK) v(xdut.xctrl.rd) v(xdut.rwl14) v(xdut.rwl15) v(xdut.sae) i(VDD) i(VDDA)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
* the step at most tcyc/tmaxdiv, as every whole-macro bench (benches/macro_harness.sp; doc/failures.md, step control)
.tran 10p {t0+4*tcyc+1n} 0 {tcyc/tmaxdiv}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata read.txt v(vdd) v(t0_ns) v(tcyc_ns) v(CLK) v(xdut.xctrl.rd) v(xdut.rwl14) v(xdut.rwl15) v(xdut.sae) i(VDD) i(VDDA) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
* the figures come from read.txt (tools/model_params.tcl)
.endc
.end
