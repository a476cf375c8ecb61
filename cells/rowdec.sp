* rowdec: static row decoder and wordline drivers of sram16x16 (16 rows, left of the array).
* Ports: A0 A1 A2 A3 ROWEN WLEN_R WLEN_W RET WWL0..WWL15 RWL0..RWL15 CS0..CS15 VDD VSS.
* A0..A3 come from the address registers, ROWEN, WLEN_R, WLEN_W from the control, RET from the
* macro's pin; all active high.
* Two static 2-to-4 predecoders (A1A0 -> PA0..3, A3A2 -> PB0..3), then one row slice a row:
* CS[r] = not(PA and PB and ROWEN), active low; RWL[r] = PA and PB and WLEN_R;
* WWL[r] = PA and PB and WLEN_W. CS is one NAND3 stage from ROWEN, RWL two stages from WLEN_R,
* so CS falls before RWL rises and rises after it falls (control orders ROWEN around WLEN_R).
* Loads (17 cells a row: 16 data + replica): CS 17 MC gates, RWL 17 MR gates, WWL 34 access
* gates, plus about 85 um of wire: about 27, 27 and 37 fF.
* Budget: address/enable -> far-end RWL 50 % <= 1.0 ns at ss 0.9 V 0 C (2.0 ns from CLK with
* the registers and control); decode + row <= 0.15 pJ a read at tt 1.2 V.
* Retention (review B3): the 32 wordline drivers' pull-ups (70 um of PMOS, each off while its line
* is low) and the predecoders leak about 0.2 uA at ff 0.7 V 85 C (cut deck of the blocks alone,
* 2026-12-25, schematic). They draw from VG, a rail that one PMOS header (XHG, gate RET) cuts off in
* retention, so their leakage is the header's off current. Their values do not matter there: a
* wordline is held low by its driver's NMOS, whose gate (RN, WN) comes from a NAND3 on VDD held high
* by WLEN_R/WLEN_W low; CS is held high by its NAND3 on VDD (ROWEN low). Those NAND3s stay on VDD, so
* no line moves when VG collapses or returns.

* 2-to-4 predecoder: P[i] high when (B A) = i
.subckt rowdec_pre A B P0 P1 P2 P3 VDD VSS
XIAP AN A  VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ complement of A: drives 2 NAND2 inputs, 2x NMOS for equal edges
XIAN AN A  VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XIBP BN B  VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as XIAP
XIBN BN B  VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as XIAN
X0 AN BN P0 VDD VSS rowdec_and2
X1 A  BN P1 VDD VSS rowdec_and2
X2 AN B  P2 VDD VSS rowdec_and2
X3 A  B  P3 VDD VSS rowdec_and2
.ends rowdec_pre

* AND2 of the predecoder: drives 12 NAND3 inputs (4 rows x 3 gates) + ~80 um of wire, ~45 fF
.subckt rowdec_and2 A B Y VDD VSS
XPA YN A  VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ NAND2 pull-up: drives only the inverter (~3 fF)
XPB YN B  VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as XPA
XNA YN A  NS  VSS sg13_lv_nmos w=0.8u l=0.13u  $ 2-stack: 2x the inverter-equivalent NMOS for the series pair
XNB NS B  VSS VSS sg13_lv_nmos w=0.8u l=0.13u  $ as XNA
XPY Y  YN VDD VDD sg13_lv_pmos w=2u   l=0.13u  $ predecode line driver: ~45 fF in ~100 ps at ss 0.9 V
XNY Y  YN VSS VSS sg13_lv_nmos w=1u   l=0.13u  $ half the PMOS (mobility ratio ~2)
.ends rowdec_and2

* one row: CS, RWL, WWL from the two predecoded lines and the three enables; the wordline drivers'
* pull-ups on the gated rail VG (bodies on VDD: reverse-biased while VG is down)
.subckt rowdec_row PA PB ROWEN WLEN_R WLEN_W CS RWL WWL VG VDD VSS
* CS = NAND3(PA, PB, ROWEN), drives the CS line directly (one stage: CS leads RWL)
XCP1 CS PA    VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ pull-up (deselect, after RWL has fallen): ~27 fF in ~150 ps at ss
XCP2 CS PB    VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as XCP1
XCP3 CS ROWEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as XCP1
XCN1 CS ROWEN C1  VSS sg13_lv_nmos w=1.2u l=0.13u  $ 3-stack, ROWEN nearest the output (latest input): ~27 fF in ~100 ps at ss
XCN2 C1 PA    C2  VSS sg13_lv_nmos w=1.2u l=0.13u  $ as XCN1
XCN3 C2 PB    VSS VSS sg13_lv_nmos w=1.2u l=0.13u  $ as XCN1
* RWL = not NAND3(PA, PB, WLEN_R)
XRP1 RN PA     VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND3 pull-up: drives one inverter (~3 fF)
XRP2 RN PB     VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as XRP1
XRP3 RN WLEN_R VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as XRP1
XRN1 RN WLEN_R R1  VSS sg13_lv_nmos w=0.6u l=0.13u  $ 3-stack, WLEN_R (latest) nearest the output
XRN2 R1 PA     R2  VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRN1
XRN3 R2 PB     VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRN1
XRPD RWL RN VG  VDD sg13_lv_pmos w=2u   l=0.13u  $ RWL driver: ~27 fF, far-end rise ~100 ps at ss 0.9 V
XRND RWL RN VSS VSS sg13_lv_nmos w=0.8u l=0.13u  $ pull-down: RWL ends the read, ~2.5x weaker than the rise suffices
* WWL = not NAND3(PA, PB, WLEN_W)
XWP1 WN PA     VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as XRP1
XWP2 WN PB     VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as XRP1
XWP3 WN WLEN_W VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as XRP1
XWN1 WN WLEN_W W1  VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRN1
XWN2 W1 PA     W2  VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRN1
XWN3 W2 PB     VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRN1
XWPD WWL WN VG  VDD sg13_lv_pmos w=2.4u l=0.13u  $ WWL driver: ~37 fF (34 access gates), 1.2x the RWL driver
XWND WWL WN VSS VSS sg13_lv_nmos w=1u   l=0.13u  $ pull-down: WWL falls after CS has risen (end of write)
.ends rowdec_row

.subckt rowdec A0 A1 A2 A3 ROWEN WLEN_R WLEN_W RET
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15 VDD VSS
* gated rail VG: the predecoders and the wordline drivers' pull-ups. One row's driver switches at a
* time, after the predecoders; XHG carries them in series with the 2 um (RWL) or 2.4 um (WWL) pull-up.
XHG VG RET VDD VDD sg13_lv_pmos w=4u l=0.13u  $ header, off in RET: its own off current replaces 70 um of driver pull-ups and the predecoders'; 4 um, about 12 nA off at ff 0.7 V 85 C; with inreg's header the access at ss 0.9 V 0 C went from 5.7122 to 5.8432 ns (access bench, extracted array, 2026-12-25)
XPA A0 A1 PA0 PA1 PA2 PA3 VG VSS rowdec_pre
XPB A2 A3 PB0 PB1 PB2 PB3 VG VSS rowdec_pre
XR0  PA0 PB0 ROWEN WLEN_R WLEN_W CS0  RWL0  WWL0  VG VDD VSS rowdec_row
XR1  PA1 PB0 ROWEN WLEN_R WLEN_W CS1  RWL1  WWL1  VG VDD VSS rowdec_row
XR2  PA2 PB0 ROWEN WLEN_R WLEN_W CS2  RWL2  WWL2  VG VDD VSS rowdec_row
XR3  PA3 PB0 ROWEN WLEN_R WLEN_W CS3  RWL3  WWL3  VG VDD VSS rowdec_row
XR4  PA0 PB1 ROWEN WLEN_R WLEN_W CS4  RWL4  WWL4  VG VDD VSS rowdec_row
XR5  PA1 PB1 ROWEN WLEN_R WLEN_W CS5  RWL5  WWL5  VG VDD VSS rowdec_row
XR6  PA2 PB1 ROWEN WLEN_R WLEN_W CS6  RWL6  WWL6  VG VDD VSS rowdec_row
XR7  PA3 PB1 ROWEN WLEN_R WLEN_W CS7  RWL7  WWL7  VG VDD VSS rowdec_row
XR8  PA0 PB2 ROWEN WLEN_R WLEN_W CS8  RWL8  WWL8  VG VDD VSS rowdec_row
XR9  PA1 PB2 ROWEN WLEN_R WLEN_W CS9  RWL9  WWL9  VG VDD VSS rowdec_row
XR10 PA2 PB2 ROWEN WLEN_R WLEN_W CS10 RWL10 WWL10 VG VDD VSS rowdec_row
XR11 PA3 PB2 ROWEN WLEN_R WLEN_W CS11 RWL11 WWL11 VG VDD VSS rowdec_row
XR12 PA0 PB3 ROWEN WLEN_R WLEN_W CS12 RWL12 WWL12 VG VDD VSS rowdec_row
XR13 PA1 PB3 ROWEN WLEN_R WLEN_W CS13 RWL13 WWL13 VG VDD VSS rowdec_row
XR14 PA2 PB3 ROWEN WLEN_R WLEN_W CS14 RWL14 WWL14 VG VDD VSS rowdec_row
XR15 PA3 PB3 ROWEN WLEN_R WLEN_W CS15 RWL15 WWL15 VG VDD VSS rowdec_row
.ends rowdec
