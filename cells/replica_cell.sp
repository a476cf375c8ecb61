* replica_cell: the bitcell with its state strapped (Q = VDDA, QB = VSSA), one a row in column 16
* of the array, on the replica read bitline RBLR. Whenever its row's RWL is high it discharges RBLR
* through MR + MN2 exactly as a data cell holding 1, so the replica column tracks the data columns.
* Ports: WBL WBLB RBL WWL RWL CS VDDA VSSA VSS (as bitcell; the array ties WBL to VDDA and WBLB to
* VSSA, the levels of the strapped nodes, so the write accesses carry no current).
* Budget: loads RWL, CS, WWL and RBLR as a data cell does (same devices, same sizes); its leakage
* in retention is that of a data cell holding 1, counted in the array's figure.
.subckt replica_cell WBL WBLB RBL WWL RWL CS VDDA VSSA VSS
* INV1 (Q strapped to VDDA, QB to VSSA)
XMP1 VDDA VSSA VDDA VDDA sg13_lv_pmos w=0.15u l=1u     $ as the bitcell's MP1 (same diffusion load on the straps)
XMN1 VDDA VSSA VSSA VSS  sg13_lv_nmos w=0.2u  l=0.13u  $ as the bitcell's MN1, off: leaks as a cell holding 1
* INV2
XMP2 VSSA VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=1u     $ as the bitcell's MP2, off
XMC  VSSA CS   x    VSS  sg13_lv_nmos w=0.2u  l=0.13u  $ as the bitcell's MC: the same gate load on CS
XMN2 x    VDDA VSSA VSS  sg13_lv_nmos w=0.2u  l=0.13u  $ as the bitcell's MN2, always on (Q = 1): the read current of a cell holding 1
* write access (lines tied to the strapped levels)
XMW1 WBL  WWL VDDA VSS sg13_lv_nmos w=0.2u l=0.13u  $ as the bitcell's MW1: the same gate load on WWL
XMW2 WBLB WWL VSSA VSS sg13_lv_nmos w=0.2u l=0.13u  $ as the bitcell's MW2
* read port
XMR  RBL  RWL x   VSS sg13_lv_nmos w=0.2u l=0.13u  $ as the bitcell's MR: the same RWL load and read current on RBLR
.ends replica_cell
