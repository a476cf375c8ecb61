* wdrv: write driver, one per column. Two tri-state inverters: WBL = D and WBLB = not D while
* WREN is high; with WREN low both lines float (hold, read and retention), so no bitline holds
* a drain voltage across an access device.
* Ports: D WREN WBL WBLB VDD VSS.
* Budget: holds WBLB (or WBL) near 0 against the cell's MW2 + MP2 for a write at ss 0.9 V and
* pulls a column line (16 cells + wire, about 18 fF) low within 2 ns; off, its stacked devices
* leak little into the floating lines in retention (ff 0.7 V 85 C; PMOS long, NMOS at the
* least-Ioff width 0.2 um).
.subckt wdrv D WREN WBL WBLB VDD VSS
* input inverters: DB = not D, ENB = not WREN
XMPI1 db  D    VDD VDD sg13_lv_pmos w=0.15u l=1u    $ L 1 um: its Ioff into the supply in retention is 54 pA, not 451 pA
XMNI1 db  D    VSS VSS sg13_lv_nmos w=0.2u l=0.13u  $ least-Ioff NMOS width
XMPI2 enb WREN VDD VDD sg13_lv_pmos w=0.15u l=1u    $ as above
XMNI2 enb WREN VSS VSS sg13_lv_nmos w=0.2u l=0.13u  $ as above; off in retention (WREN low)
* WBL = not DB: enable devices at the rails, data devices at the line
XMPE1 pa  enb  VDD VDD sg13_lv_pmos w=0.5u l=0.5u   $ enable; stacked with MPD1, off in retention: two off PMOS in series, L 0.5 um
XMPD1 WBL db   pa  VDD sg13_lv_pmos w=0.5u l=0.5u   $ only restores the high line (a write is done by the low side): weak, for retention leakage
XMND1 WBL db   na  VSS sg13_lv_nmos w=0.6u l=0.13u  $ holds WBL near 0 for a write 0 against MW1 + MP1
XMNE1 na  WREN VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ enable; with MND1 two off NMOS in series in retention
* WBLB = not D
XMPE2 pb  enb  VDD VDD sg13_lv_pmos w=0.5u l=0.5u   $ as MPE1
XMPD2 WBLB D   pb  VDD sg13_lv_pmos w=0.5u l=0.5u   $ as MPD1
XMND2 WBLB D   nb  VSS sg13_lv_nmos w=0.6u l=0.13u  $ holds WBLB near 0 for a write 1 against MW2 + MP2 (F2)
XMNE2 nb  WREN VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as MNE1
.ends wdrv
