* bitcell: positive-feedback-controlled 8T SRAM cell (sram16x16 array, 16 x 16 + replica column).
* A 6T-style latch whose second inverter's pull-down is split by the feedback select device MC
* (gate CS, decoded by row: low only while the row is accessed), with a decoupled read port
* MR + MN2 on the node X between MC and MN2. CS low cuts QB's pull-down for a write and keeps
* read current off QB; CS high in hold keeps the latch static and stacks MC on MN2 for Q = 0.
* Ports: WBL WBLB RBL WWL RWL CS VDDA VSSA VSS. NMOS sources on VSSA (array source), NMOS bodies
* on VSS, PMOS bodies on VDDA. Internal nodes: q, qb, x.
* Budgets met (schematic, doc/notes-cell.md): retention <= 600 pA a bit at ff 0.7 V 85 C;
* hold SNM mean - 4 sigma >= 50 mV at 0.7 V; write margin mean - 4 sigma >= 100 mV at 0.9 V with a
* mean trip <= 0.65 V at sf 0 C (F2); RBL half swing well under 1.5 ns at ss 0.9 V 0 C.
* Sizes from the leakage table (benches/leakage.sp, ff 0.7 V 85 C): NMOS Ioff is least at
* W 0.2 um L 0.13 um (305 pA; 391 pA at W 0.15, 363 pA at W 0.3) and rises with L; PMOS Ioff
* falls with L (451 pA at 0.13 um, 54 pA at 1 um).
.subckt bitcell WBL WBLB RBL WWL RWL CS VDDA VSSA VSS
* INV1: QB -> Q
XMP1 q   qb  VDDA VDDA sg13_lv_pmos w=0.15u l=1u     $ pull-up: L 1 um cuts its Ioff 451 -> 54 pA (retention lever 1); weak pull-up also eases the write ratio
XMN1 q   qb  VSSA VSS  sg13_lv_nmos w=0.2u  l=0.13u  $ pull-down: W 0.2 um L 0.13 um, the least NMOS Ioff in the table; off in the Q = 1 state
* INV2: Q -> QB, its pull-down split by MC
XMP2 qb  q   VDDA VDDA sg13_lv_pmos w=0.15u l=1u     $ pull-up: as MP1, so the cell is symmetric in hold
XMC  qb  CS  x    VSS  sg13_lv_nmos w=0.2u  l=0.13u  $ feedback select: least-Ioff width; the stack with MN2 keeps the butterfly lobes within 3 % (ff 85 C 0.7 V)
XMN2 x   q   VSSA VSS  sg13_lv_nmos w=0.2u  l=0.13u  $ stacked pull-down and read driver: least-Ioff width (Q = 0 state 338 pA vs 387 pA at 0.3 um)
* write access
XMW1 WBL  WWL q  VSS sg13_lv_nmos w=0.2u l=0.13u  $ write 0 against MP1 (0.24 um eff. / 1 um); least-Ioff width: floating write lines leak through it in retention
XMW2 WBLB WWL qb VSS sg13_lv_nmos w=0.2u l=0.13u  $ write 1 against MP2, the worse direction: mean trip 0.60 V at sf 0 C 0.9 V (<= 0.65 V, F2)
* read port
XMR  RBL  RWL x  VSS sg13_lv_nmos w=0.2u l=0.13u  $ read access, least-Ioff width (a checkerboard column leaks through MR pairs in retention); RBL half swing < 1.5 ns at ss 0.9 V 0 C
.ends bitcell
