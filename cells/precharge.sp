* precharge: read-bitline precharge, one per read bitline (16 data + the replica, 17).
* PRE_N low pulls RBL to VDDA; PRE_N high (read, and retention) leaves RBL floating.
* Ports: PRE_N RBL VDDA.
* Budget: restores a fully discharged RBL (16 cells + wire) to 90 % of VDDA within 40 % of a
* CLK-low phase (1.6 ns of 4 ns) at ss 0.9 V 0 C; as small and long as that allows, since its
* off leakage feeds the floating RBL in retention (ff 0.7 V 85 C, all-1 columns pull RBL low).
.subckt precharge PRE_N RBL VDDA
XMP RBL PRE_N VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u  $ restore time at ss 0.9 V 0 C (leakage bench); L 0.3 um: 3x less Ioff than 0.13 um
.ends precharge
