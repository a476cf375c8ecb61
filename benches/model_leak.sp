model_leak: retention leakage of the sram16x16 array for the model's table (tools/model_params.tcl), DC over supply and temperature
* The array in retention (RET_N low: the footer's switch off; every WWL and RWL low, every CS high; precharge off; write
* drivers off; the lines floating) at VDDA = the swept supply, for the three stored patterns of benches/retention.sp
* (all-0, all-1, checkerboard), each a copy of its own on its own supplies: 16 columns as one (cells m = 256, replica cells
* m = 16, precharge and write drivers m = 16, the lines of one column carrying 16 columns' cells), the footer whole. A
* stored bit is built into each cell: a 1 is the replica cell (the bitcell's devices, latch tied to hold 1), a 0 is
* model_cell0 (tied to hold 0), so that no latch can take the other state in the DC solution. DC sweep of the supply
* (0.7 to 1.32 V by 0.02 V) at 0, 28.3, 56.7 and 85 C; the lift of VSSA is the DC crossing of the array's leakage and
* the footer's off switch and clamps (doc/notes-footer.md). leak.txt, one row a point (temperature-major): each
* pattern's I(VDDA) (cells, replica, precharge) and write-driver current, as benches/retention.sp counts them, and the
* lifts. The periphery (ctrl, registers, decoder, sense and output latches) is not here: its latches have more than one
* DC solution. Run by tools/model_params.tcl after the corner's header ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST).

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

* one copy of the array: n1 cells holding 1 and n0 holding 0 on one column's lines, the replica column, the footer,
* 16 precharge devices (and the replica line's), 16 write drivers; gates as the periphery holds them in retention
.subckt model_array_ret VDDA VDDW VSS HI LO n1=128 n0=128
X1 WBL WBLB RBL LO LO HI VDDA VSSA VSS replica_cell m={n1}
X0 WBL WBLB RBL LO LO HI VDDA VSSA VSS model_cell0 m={n0}
XR VDDA VSSA RBLR LO LO HI VDDA VSSA VSS replica_cell m=16
XF LO VSSA VSS footer
XP HI RBL VDDA precharge m=16
XPR HI RBLR VDDA precharge
XW LO LO WBL WBLB VDDW VSS wdrv m=16
.ends model_array_ret

* --- one swept supply; each copy's VDDA and write-driver supply through its own 0 V source (its current read alone);
* the gate levels from kit buffers on the bench's own supply (not counted)
VSUP sup 0 0.7
VA0 sup vdda0 0
VW0 sup vddw0 0
VA1 sup vdda1 0
VW1 sup vddw1 0
VAC sup vddac 0
VWC sup vddwc 0
VDRV sup vdrv 0
XBH hi sup vdrv 0 sg13g2_buf_1
XBL lo 0 vdrv 0 sg13g2_buf_1
XA0 vdda0 vddw0 0 hi lo model_array_ret n1=1e-6 n0=256
XA1 vdda1 vddw1 0 hi lo model_array_ret n1=256 n0=1e-6
XAC vddac vddwc 0 hi lo model_array_ret n1=128 n0=128

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VSUP 0.7 1.32 0.02 TEMP 0 85 28.33333333
wrdata leak.txt i(VA0) i(VW0) i(VA1) i(VW1) i(VAC) i(VWC) v(xa0.vssa) v(xa1.vssa) v(xac.vssa) v(hi) v(lo)
.endc
.end
