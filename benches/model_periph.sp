model_periph: retention leakage of the sram16x16 periphery for the model's table (tools/model_params.tcl), DC over supply and temperature
* The whole macro (cells/sram16x16.sp, its real top and cells) in its retention state: RET high, CLK stopped low, CE, WE,
* A and D low, VDD = VDDA = the swept supply, VREF 0.75 x VDD through the host's 1 kOhm. Its array is replaced by the
* stand-in below, which gives the lines the DC paths the real array gives them (so each floating line settles where the
* cells' off devices put it) at a small fraction of the nodes; the array side's own current is the leak bench's
* (benches/model_leak.sp), so only I(VDD) is read here: control, input registers, row decoder, sense latches, output
* latches and write drivers. I(VDDA) (stand-in array and precharge) is written for the record.
* The input registers' slaves and the output latches hold a state in retention (the last address, data and Q); DC has
* a solution for each state and one at each latch's balance point, so tools/model_params.tcl sets each latch a state
* (alternating 0 and 1 along the bank) by a 10 kOhm resistor to the rail it holds, and checks that every one is at that
* rail at every point (model::periph_deck says why a resistor and not .nodeset).
* DC sweep of the supply (0.66 to 1.32 V by 0.02 V; the points under 0.7 V lead in and are not read) at 0, 28.3, 56.7
* and 85 C. Run by tools/model_params.tcl after the
* corner's header ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST without the extracted array, which `array` replaces).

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

* one column of the stand-in: 8 cells holding 1 on row 0's lines, 8 holding 0 on row 1's (every row's lines are alike in
* retention: WWL and RWL low, CS high), all 16 on the column's lines
.subckt model_col WBL WBLB RBL WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS
X1 WBL WBLB RBL WWL0 RWL0 CS0 VDDA VSSA VSS replica_cell m=8
X0 WBL WBLB RBL WWL1 RWL1 CS1 VDDA VSSA VSS model_cell0 m=8
.ends model_col

.subckt array WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0
+ WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1
+ RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR WWL0 WWL1 WWL2 WWL3 WWL4
+ WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8
+ RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14
+ CS15 RET_N VDDA VSSA VSS
XC0 WBL0 WBLB0 RBL0 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC1 WBL1 WBLB1 RBL1 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC2 WBL2 WBLB2 RBL2 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC3 WBL3 WBLB3 RBL3 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC4 WBL4 WBLB4 RBL4 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC5 WBL5 WBLB5 RBL5 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC6 WBL6 WBLB6 RBL6 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC7 WBL7 WBLB7 RBL7 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC8 WBL8 WBLB8 RBL8 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC9 WBL9 WBLB9 RBL9 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC10 WBL10 WBLB10 RBL10 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC11 WBL11 WBLB11 RBL11 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC12 WBL12 WBLB12 RBL12 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC13 WBL13 WBLB13 RBL13 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC14 WBL14 WBLB14 RBL14 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
XC15 WBL15 WBLB15 RBL15 WWL0 RWL0 CS0 WWL1 RWL1 CS1 VDDA VSSA VSS model_col
* replica column: its cells' write side tied as in the array (cells/array.sp), 16 on the replica line
XCR VDDA VSSA RBLR WWL0 RWL0 CS0 VDDA VSSA VSS replica_cell m=16
XFOOT RET_N VSSA VSS footer
.ends array

.include cells/sram16x16.sp
* --- one swept supply; VDD and VDDA each through its own 0 V source (its current read alone)
VSUP sup 0 0.7
VPD sup vdd 0
VPA sup vdda 0
* the host's pins in retention: RET high, CLK stopped low, CE, WE, A and D low; VREF k x VDD through 1 kOhm
BRET RET_F 0 V = V(sup)
VCLK CLK 0 0
VCE CE 0 0
VWE WE 0 0
BREF vref_s 0 V = 0.75*V(sup)
RREF vref_s VREF 1k
XDUT CLK CE WE RET_F 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VREF vdd vdda 0 sram16x16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VSUP 0.66 1.32 0.02 TEMP 0 85 28.33333333
* the held latch nodes follow on the wrdata line, put in by tools/model_params.tcl with their hold resistors
wrdata periph.txt i(VPD) i(VPA) v(xdut.ret_n) v(xdut.sae) @LATCHES@
.endc
.end
