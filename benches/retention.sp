retention: array leakage a bit in retention (RET high, lines floating), three stored patterns
* Full array (16 x 17) with 17 precharge and 16 write drivers (array source on VSS); patterns written at 0.9 V
* (or vdd if higher), then RET high, VDD = VDDA ramped to vdd at 0.5 V/us and settled 25 us in a transient;
* i_bit_pa = (I(VDDA) + I(write-driver VDD)) / 256 averaged over 25-30 us, worst of all-0, all-1, checkerboard.
.include cells/array.sp
.param vw={max(0.9, vdd)} ev=0 od=0
* supplies: VDDA (array + precharge), VDDW (write drivers), VDRV (bench drivers only);
* 0 -> vw in 1 us, hold for the writes, vw -> vdd from 3 to 3.4 us
VDDA vdda 0 PWL(0 0 1u {vw} 3u {vw} 3.4u {vdd})
VDDW vddw 0 PWL(0 0 1u {vw} 3u {vw} 3.4u {vdd})
VDRV vdrv 0 PWL(0 0 1u {vw} 3u {vw} 3.4u {vdd})
* bench drivers: PWL with 100 ps edges into kit buffers on VDRV (sg13g2_buf_1: output first)
* RET high at 2.5 us (drives nothing here: the array source is tied to VSS); PRE_N high at 2.5 us (precharge off)
VRET ret_i 0 PWL(0 0 2.5u 0 2.5001u {vw} 3u {vw} 3.4u {vdd})
XBRET ret ret_i vdrv 0 sg13g2_buf_1
VPRE pre_i 0 PWL(0 0 2.5u 0 2.5001u {vw} 3u {vw} 3.4u {vdd})
XBPRE pre_n pre_i vdrv 0 sg13g2_buf_4
* WREN high from 1.9 us to 2.37 us
VWREN wren_i 0 PWL(0 0 1.9u 0 1.9001u {vw} 2.37u {vw} 2.3701u 0)
XBWREN wren wren_i vdrv 0 sg13g2_buf_1
* RWL: all low (no read in this bench)
VRWL rwl_i 0 0
XBRWL0 rwl0 rwl_i vdrv 0 sg13g2_buf_1
XBRWL1 rwl1 rwl_i vdrv 0 sg13g2_buf_1
XBRWL2 rwl2 rwl_i vdrv 0 sg13g2_buf_1
XBRWL3 rwl3 rwl_i vdrv 0 sg13g2_buf_1
XBRWL4 rwl4 rwl_i vdrv 0 sg13g2_buf_1
XBRWL5 rwl5 rwl_i vdrv 0 sg13g2_buf_1
XBRWL6 rwl6 rwl_i vdrv 0 sg13g2_buf_1
XBRWL7 rwl7 rwl_i vdrv 0 sg13g2_buf_1
XBRWL8 rwl8 rwl_i vdrv 0 sg13g2_buf_1
XBRWL9 rwl9 rwl_i vdrv 0 sg13g2_buf_1
XBRWL10 rwl10 rwl_i vdrv 0 sg13g2_buf_1
XBRWL11 rwl11 rwl_i vdrv 0 sg13g2_buf_1
XBRWL12 rwl12 rwl_i vdrv 0 sg13g2_buf_1
XBRWL13 rwl13 rwl_i vdrv 0 sg13g2_buf_1
XBRWL14 rwl14 rwl_i vdrv 0 sg13g2_buf_1
XBRWL15 rwl15 rwl_i vdrv 0 sg13g2_buf_1
* row r written in the slot 2 us + 20 ns r: CS low +2 ns, WWL high +3 ns, CS high +12 ns,
* WWL low +13 ns (CS high first, F7); CS follows VDRV outside its slot (high in retention)
VCS0 cs0_i 0 PWL(0 0 1u {vw} 2.0020u {vw} 2.0021u 0 2.0120u 0 2.0121u {vw} 3u {vw} 3.4u {vdd})
XBCS0 cs0 cs0_i vdrv 0 sg13g2_buf_1
VWWL0 wwl0_i 0 PWL(0 0 2.0030u 0 2.0031u {vw} 2.0130u {vw} 2.0131u 0)
XBWWL0 wwl0 wwl0_i vdrv 0 sg13g2_buf_1
VCS1 cs1_i 0 PWL(0 0 1u {vw} 2.0220u {vw} 2.0221u 0 2.0320u 0 2.0321u {vw} 3u {vw} 3.4u {vdd})
XBCS1 cs1 cs1_i vdrv 0 sg13g2_buf_1
VWWL1 wwl1_i 0 PWL(0 0 2.0230u 0 2.0231u {vw} 2.0330u {vw} 2.0331u 0)
XBWWL1 wwl1 wwl1_i vdrv 0 sg13g2_buf_1
VCS2 cs2_i 0 PWL(0 0 1u {vw} 2.0420u {vw} 2.0421u 0 2.0520u 0 2.0521u {vw} 3u {vw} 3.4u {vdd})
XBCS2 cs2 cs2_i vdrv 0 sg13g2_buf_1
VWWL2 wwl2_i 0 PWL(0 0 2.0430u 0 2.0431u {vw} 2.0530u {vw} 2.0531u 0)
XBWWL2 wwl2 wwl2_i vdrv 0 sg13g2_buf_1
VCS3 cs3_i 0 PWL(0 0 1u {vw} 2.0620u {vw} 2.0621u 0 2.0720u 0 2.0721u {vw} 3u {vw} 3.4u {vdd})
XBCS3 cs3 cs3_i vdrv 0 sg13g2_buf_1
VWWL3 wwl3_i 0 PWL(0 0 2.0630u 0 2.0631u {vw} 2.0730u {vw} 2.0731u 0)
XBWWL3 wwl3 wwl3_i vdrv 0 sg13g2_buf_1
VCS4 cs4_i 0 PWL(0 0 1u {vw} 2.0820u {vw} 2.0821u 0 2.0920u 0 2.0921u {vw} 3u {vw} 3.4u {vdd})
XBCS4 cs4 cs4_i vdrv 0 sg13g2_buf_1
VWWL4 wwl4_i 0 PWL(0 0 2.0830u 0 2.0831u {vw} 2.0930u {vw} 2.0931u 0)
XBWWL4 wwl4 wwl4_i vdrv 0 sg13g2_buf_1
VCS5 cs5_i 0 PWL(0 0 1u {vw} 2.1020u {vw} 2.1021u 0 2.1120u 0 2.1121u {vw} 3u {vw} 3.4u {vdd})
XBCS5 cs5 cs5_i vdrv 0 sg13g2_buf_1
VWWL5 wwl5_i 0 PWL(0 0 2.1030u 0 2.1031u {vw} 2.1130u {vw} 2.1131u 0)
XBWWL5 wwl5 wwl5_i vdrv 0 sg13g2_buf_1
VCS6 cs6_i 0 PWL(0 0 1u {vw} 2.1220u {vw} 2.1221u 0 2.1320u 0 2.1321u {vw} 3u {vw} 3.4u {vdd})
XBCS6 cs6 cs6_i vdrv 0 sg13g2_buf_1
VWWL6 wwl6_i 0 PWL(0 0 2.1230u 0 2.1231u {vw} 2.1330u {vw} 2.1331u 0)
XBWWL6 wwl6 wwl6_i vdrv 0 sg13g2_buf_1
VCS7 cs7_i 0 PWL(0 0 1u {vw} 2.1420u {vw} 2.1421u 0 2.1520u 0 2.1521u {vw} 3u {vw} 3.4u {vdd})
XBCS7 cs7 cs7_i vdrv 0 sg13g2_buf_1
VWWL7 wwl7_i 0 PWL(0 0 2.1430u 0 2.1431u {vw} 2.1530u {vw} 2.1531u 0)
XBWWL7 wwl7 wwl7_i vdrv 0 sg13g2_buf_1
VCS8 cs8_i 0 PWL(0 0 1u {vw} 2.1620u {vw} 2.1621u 0 2.1720u 0 2.1721u {vw} 3u {vw} 3.4u {vdd})
XBCS8 cs8 cs8_i vdrv 0 sg13g2_buf_1
VWWL8 wwl8_i 0 PWL(0 0 2.1630u 0 2.1631u {vw} 2.1730u {vw} 2.1731u 0)
XBWWL8 wwl8 wwl8_i vdrv 0 sg13g2_buf_1
VCS9 cs9_i 0 PWL(0 0 1u {vw} 2.1820u {vw} 2.1821u 0 2.1920u 0 2.1921u {vw} 3u {vw} 3.4u {vdd})
XBCS9 cs9 cs9_i vdrv 0 sg13g2_buf_1
VWWL9 wwl9_i 0 PWL(0 0 2.1830u 0 2.1831u {vw} 2.1930u {vw} 2.1931u 0)
XBWWL9 wwl9 wwl9_i vdrv 0 sg13g2_buf_1
VCS10 cs10_i 0 PWL(0 0 1u {vw} 2.2020u {vw} 2.2021u 0 2.2120u 0 2.2121u {vw} 3u {vw} 3.4u {vdd})
XBCS10 cs10 cs10_i vdrv 0 sg13g2_buf_1
VWWL10 wwl10_i 0 PWL(0 0 2.2030u 0 2.2031u {vw} 2.2130u {vw} 2.2131u 0)
XBWWL10 wwl10 wwl10_i vdrv 0 sg13g2_buf_1
VCS11 cs11_i 0 PWL(0 0 1u {vw} 2.2220u {vw} 2.2221u 0 2.2320u 0 2.2321u {vw} 3u {vw} 3.4u {vdd})
XBCS11 cs11 cs11_i vdrv 0 sg13g2_buf_1
VWWL11 wwl11_i 0 PWL(0 0 2.2230u 0 2.2231u {vw} 2.2330u {vw} 2.2331u 0)
XBWWL11 wwl11 wwl11_i vdrv 0 sg13g2_buf_1
VCS12 cs12_i 0 PWL(0 0 1u {vw} 2.2420u {vw} 2.2421u 0 2.2520u 0 2.2521u {vw} 3u {vw} 3.4u {vdd})
XBCS12 cs12 cs12_i vdrv 0 sg13g2_buf_1
VWWL12 wwl12_i 0 PWL(0 0 2.2430u 0 2.2431u {vw} 2.2530u {vw} 2.2531u 0)
XBWWL12 wwl12 wwl12_i vdrv 0 sg13g2_buf_1
VCS13 cs13_i 0 PWL(0 0 1u {vw} 2.2620u {vw} 2.2621u 0 2.2720u 0 2.2721u {vw} 3u {vw} 3.4u {vdd})
XBCS13 cs13 cs13_i vdrv 0 sg13g2_buf_1
VWWL13 wwl13_i 0 PWL(0 0 2.2630u 0 2.2631u {vw} 2.2730u {vw} 2.2731u 0)
XBWWL13 wwl13 wwl13_i vdrv 0 sg13g2_buf_1
VCS14 cs14_i 0 PWL(0 0 1u {vw} 2.2820u {vw} 2.2821u 0 2.2920u 0 2.2921u {vw} 3u {vw} 3.4u {vdd})
XBCS14 cs14 cs14_i vdrv 0 sg13g2_buf_1
VWWL14 wwl14_i 0 PWL(0 0 2.2830u 0 2.2831u {vw} 2.2930u {vw} 2.2931u 0)
XBWWL14 wwl14 wwl14_i vdrv 0 sg13g2_buf_1
VCS15 cs15_i 0 PWL(0 0 1u {vw} 2.3020u {vw} 2.3021u 0 2.3120u 0 2.3121u {vw} 3u {vw} 3.4u {vdd})
XBCS15 cs15 cs15_i vdrv 0 sg13g2_buf_1
VWWL15 wwl15_i 0 PWL(0 0 2.3030u 0 2.3031u {vw} 2.3130u {vw} 2.3131u 0)
XBWWL15 wwl15 wwl15_i vdrv 0 sg13g2_buf_1
* data: column c in row r's slot is ev where r + c is even, od where odd (all-0: 0 0, all-1: 1 1,
* checkerboard: 1 0); it changes at each slot's start, 100 ps edges
VD0 d0_i 0 PWL(0 0 2.0000u {ev*vw} 2.0199u {ev*vw} 2.0200u {od*vw} 2.0399u {od*vw} 2.0400u 
+ {ev*vw} 2.0599u {ev*vw} 2.0600u {od*vw} 2.0799u {od*vw} 2.0800u {ev*vw} 2.0999u {ev*vw} 
+ 2.1000u {od*vw} 2.1199u {od*vw} 2.1200u {ev*vw} 2.1399u {ev*vw} 2.1400u {od*vw} 2.1599u 
+ {od*vw} 2.1600u {ev*vw} 2.1799u {ev*vw} 2.1800u {od*vw} 2.1999u {od*vw} 2.2000u {ev*vw} 
+ 2.2199u {ev*vw} 2.2200u {od*vw} 2.2399u {od*vw} 2.2400u {ev*vw} 2.2599u {ev*vw} 2.2600u 
+ {od*vw} 2.2799u {od*vw} 2.2800u {ev*vw} 2.2999u {ev*vw} 2.3000u {od*vw} 2.3199u {od*vw} 
+ 2.3200u 0)
XBD0 d0 d0_i vdrv 0 sg13g2_buf_1
VD1 d1_i 0 PWL(0 0 2.0000u {od*vw} 2.0199u {od*vw} 2.0200u {ev*vw} 2.0399u {ev*vw} 2.0400u 
+ {od*vw} 2.0599u {od*vw} 2.0600u {ev*vw} 2.0799u {ev*vw} 2.0800u {od*vw} 2.0999u {od*vw} 
+ 2.1000u {ev*vw} 2.1199u {ev*vw} 2.1200u {od*vw} 2.1399u {od*vw} 2.1400u {ev*vw} 2.1599u 
+ {ev*vw} 2.1600u {od*vw} 2.1799u {od*vw} 2.1800u {ev*vw} 2.1999u {ev*vw} 2.2000u {od*vw} 
+ 2.2199u {od*vw} 2.2200u {ev*vw} 2.2399u {ev*vw} 2.2400u {od*vw} 2.2599u {od*vw} 2.2600u 
+ {ev*vw} 2.2799u {ev*vw} 2.2800u {od*vw} 2.2999u {od*vw} 2.3000u {ev*vw} 2.3199u {ev*vw} 
+ 2.3200u 0)
XBD1 d1 d1_i vdrv 0 sg13g2_buf_1
VD2 d2_i 0 PWL(0 0 2.0000u {ev*vw} 2.0199u {ev*vw} 2.0200u {od*vw} 2.0399u {od*vw} 2.0400u 
+ {ev*vw} 2.0599u {ev*vw} 2.0600u {od*vw} 2.0799u {od*vw} 2.0800u {ev*vw} 2.0999u {ev*vw} 
+ 2.1000u {od*vw} 2.1199u {od*vw} 2.1200u {ev*vw} 2.1399u {ev*vw} 2.1400u {od*vw} 2.1599u 
+ {od*vw} 2.1600u {ev*vw} 2.1799u {ev*vw} 2.1800u {od*vw} 2.1999u {od*vw} 2.2000u {ev*vw} 
+ 2.2199u {ev*vw} 2.2200u {od*vw} 2.2399u {od*vw} 2.2400u {ev*vw} 2.2599u {ev*vw} 2.2600u 
+ {od*vw} 2.2799u {od*vw} 2.2800u {ev*vw} 2.2999u {ev*vw} 2.3000u {od*vw} 2.3199u {od*vw} 
+ 2.3200u 0)
XBD2 d2 d2_i vdrv 0 sg13g2_buf_1
VD3 d3_i 0 PWL(0 0 2.0000u {od*vw} 2.0199u {od*vw} 2.0200u {ev*vw} 2.0399u {ev*vw} 2.0400u 
+ {od*vw} 2.0599u {od*vw} 2.0600u {ev*vw} 2.0799u {ev*vw} 2.0800u {od*vw} 2.0999u {od*vw} 
+ 2.1000u {ev*vw} 2.1199u {ev*vw} 2.1200u {od*vw} 2.1399u {od*vw} 2.1400u {ev*vw} 2.1599u 
+ {ev*vw} 2.1600u {od*vw} 2.1799u {od*vw} 2.1800u {ev*vw} 2.1999u {ev*vw} 2.2000u {od*vw} 
+ 2.2199u {od*vw} 2.2200u {ev*vw} 2.2399u {ev*vw} 2.2400u {od*vw} 2.2599u {od*vw} 2.2600u 
+ {ev*vw} 2.2799u {ev*vw} 2.2800u {od*vw} 2.2999u {od*vw} 2.3000u {ev*vw} 2.3199u {ev*vw} 
+ 2.3200u 0)
XBD3 d3 d3_i vdrv 0 sg13g2_buf_1
VD4 d4_i 0 PWL(0 0 2.0000u {ev*vw} 2.0199u {ev*vw} 2.0200u {od*vw} 2.0399u {od*vw} 2.0400u 
+ {ev*vw} 2.0599u {ev*vw} 2.0600u {od*vw} 2.0799u {od*vw} 2.0800u {ev*vw} 2.0999u {ev*vw} 
+ 2.1000u {od*vw} 2.1199u {od*vw} 2.1200u {ev*vw} 2.1399u {ev*vw} 2.1400u {od*vw} 2.1599u 
+ {od*vw} 2.1600u {ev*vw} 2.1799u {ev*vw} 2.1800u {od*vw} 2.1999u {od*vw} 2.2000u {ev*vw} 
+ 2.2199u {ev*vw} 2.2200u {od*vw} 2.2399u {od*vw} 2.2400u {ev*vw} 2.2599u {ev*vw} 2.2600u 
+ {od*vw} 2.2799u {od*vw} 2.2800u {ev*vw} 2.2999u {ev*vw} 2.3000u {od*vw} 2.3199u {od*vw} 
+ 2.3200u 0)
XBD4 d4 d4_i vdrv 0 sg13g2_buf_1
VD5 d5_i 0 PWL(0 0 2.0000u {od*vw} 2.0199u {od*vw} 2.0200u {ev*vw} 2.0399u {ev*vw} 2.0400u 
+ {od*vw} 2.0599u {od*vw} 2.0600u {ev*vw} 2.0799u {ev*vw} 2.0800u {od*vw} 2.0999u {od*vw} 
+ 2.1000u {ev*vw} 2.1199u {ev*vw} 2.1200u {od*vw} 2.1399u {od*vw} 2.1400u {ev*vw} 2.1599u 
+ {ev*vw} 2.1600u {od*vw} 2.1799u {od*vw} 2.1800u {ev*vw} 2.1999u {ev*vw} 2.2000u {od*vw} 
+ 2.2199u {od*vw} 2.2200u {ev*vw} 2.2399u {ev*vw} 2.2400u {od*vw} 2.2599u {od*vw} 2.2600u 
+ {ev*vw} 2.2799u {ev*vw} 2.2800u {od*vw} 2.2999u {od*vw} 2.3000u {ev*vw} 2.3199u {ev*vw} 
+ 2.3200u 0)
XBD5 d5 d5_i vdrv 0 sg13g2_buf_1
VD6 d6_i 0 PWL(0 0 2.0000u {ev*vw} 2.0199u {ev*vw} 2.0200u {od*vw} 2.0399u {od*vw} 2.0400u 
+ {ev*vw} 2.0599u {ev*vw} 2.0600u {od*vw} 2.0799u {od*vw} 2.0800u {ev*vw} 2.0999u {ev*vw} 
+ 2.1000u {od*vw} 2.1199u {od*vw} 2.1200u {ev*vw} 2.1399u {ev*vw} 2.1400u {od*vw} 2.1599u 
+ {od*vw} 2.1600u {ev*vw} 2.1799u {ev*vw} 2.1800u {od*vw} 2.1999u {od*vw} 2.2000u {ev*vw} 
+ 2.2199u {ev*vw} 2.2200u {od*vw} 2.2399u {od*vw} 2.2400u {ev*vw} 2.2599u {ev*vw} 2.2600u 
+ {od*vw} 2.2799u {od*vw} 2.2800u {ev*vw} 2.2999u {ev*vw} 2.3000u {od*vw} 2.3199u {od*vw} 
+ 2.3200u 0)
XBD6 d6 d6_i vdrv 0 sg13g2_buf_1
VD7 d7_i 0 PWL(0 0 2.0000u {od*vw} 2.0199u {od*vw} 2.0200u {ev*vw} 2.0399u {ev*vw} 2.0400u 
+ {od*vw} 2.0599u {od*vw} 2.0600u {ev*vw} 2.0799u {ev*vw} 2.0800u {od*vw} 2.0999u {od*vw} 
+ 2.1000u {ev*vw} 2.1199u {ev*vw} 2.1200u {od*vw} 2.1399u {od*vw} 2.1400u {ev*vw} 2.1599u 
+ {ev*vw} 2.1600u {od*vw} 2.1799u {od*vw} 2.1800u {ev*vw} 2.1999u {ev*vw} 2.2000u {od*vw} 
+ 2.2199u {od*vw} 2.2200u {ev*vw} 2.2399u {ev*vw} 2.2400u {od*vw} 2.2599u {od*vw} 2.2600u 
+ {ev*vw} 2.2799u {ev*vw} 2.2800u {od*vw} 2.2999u {od*vw} 2.3000u {ev*vw} 2.3199u {ev*vw} 
+ 2.3200u 0)
XBD7 d7 d7_i vdrv 0 sg13g2_buf_1
VD8 d8_i 0 PWL(0 0 2.0000u {ev*vw} 2.0199u {ev*vw} 2.0200u {od*vw} 2.0399u {od*vw} 2.0400u 
+ {ev*vw} 2.0599u {ev*vw} 2.0600u {od*vw} 2.0799u {od*vw} 2.0800u {ev*vw} 2.0999u {ev*vw} 
+ 2.1000u {od*vw} 2.1199u {od*vw} 2.1200u {ev*vw} 2.1399u {ev*vw} 2.1400u {od*vw} 2.1599u 
+ {od*vw} 2.1600u {ev*vw} 2.1799u {ev*vw} 2.1800u {od*vw} 2.1999u {od*vw} 2.2000u {ev*vw} 
+ 2.2199u {ev*vw} 2.2200u {od*vw} 2.2399u {od*vw} 2.2400u {ev*vw} 2.2599u {ev*vw} 2.2600u 
+ {od*vw} 2.2799u {od*vw} 2.2800u {ev*vw} 2.2999u {ev*vw} 2.3000u {od*vw} 2.3199u {od*vw} 
+ 2.3200u 0)
XBD8 d8 d8_i vdrv 0 sg13g2_buf_1
VD9 d9_i 0 PWL(0 0 2.0000u {od*vw} 2.0199u {od*vw} 2.0200u {ev*vw} 2.0399u {ev*vw} 2.0400u 
+ {od*vw} 2.0599u {od*vw} 2.0600u {ev*vw} 2.0799u {ev*vw} 2.0800u {od*vw} 2.0999u {od*vw} 
+ 2.1000u {ev*vw} 2.1199u {ev*vw} 2.1200u {od*vw} 2.1399u {od*vw} 2.1400u {ev*vw} 2.1599u 
+ {ev*vw} 2.1600u {od*vw} 2.1799u {od*vw} 2.1800u {ev*vw} 2.1999u {ev*vw} 2.2000u {od*vw} 
+ 2.2199u {od*vw} 2.2200u {ev*vw} 2.2399u {ev*vw} 2.2400u {od*vw} 2.2599u {od*vw} 2.2600u 
+ {ev*vw} 2.2799u {ev*vw} 2.2800u {od*vw} 2.2999u {od*vw} 2.3000u {ev*vw} 2.3199u {ev*vw} 
+ 2.3200u 0)
XBD9 d9 d9_i vdrv 0 sg13g2_buf_1
VD10 d10_i 0 PWL(0 0 2.0000u {ev*vw} 2.0199u {ev*vw} 2.0200u {od*vw} 2.0399u {od*vw} 2.0400u 
+ {ev*vw} 2.0599u {ev*vw} 2.0600u {od*vw} 2.0799u {od*vw} 2.0800u {ev*vw} 2.0999u {ev*vw} 
+ 2.1000u {od*vw} 2.1199u {od*vw} 2.1200u {ev*vw} 2.1399u {ev*vw} 2.1400u {od*vw} 2.1599u 
+ {od*vw} 2.1600u {ev*vw} 2.1799u {ev*vw} 2.1800u {od*vw} 2.1999u {od*vw} 2.2000u {ev*vw} 
+ 2.2199u {ev*vw} 2.2200u {od*vw} 2.2399u {od*vw} 2.2400u {ev*vw} 2.2599u {ev*vw} 2.2600u 
+ {od*vw} 2.2799u {od*vw} 2.2800u {ev*vw} 2.2999u {ev*vw} 2.3000u {od*vw} 2.3199u {od*vw} 
+ 2.3200u 0)
XBD10 d10 d10_i vdrv 0 sg13g2_buf_1
VD11 d11_i 0 PWL(0 0 2.0000u {od*vw} 2.0199u {od*vw} 2.0200u {ev*vw} 2.0399u {ev*vw} 2.0400u 
+ {od*vw} 2.0599u {od*vw} 2.0600u {ev*vw} 2.0799u {ev*vw} 2.0800u {od*vw} 2.0999u {od*vw} 
+ 2.1000u {ev*vw} 2.1199u {ev*vw} 2.1200u {od*vw} 2.1399u {od*vw} 2.1400u {ev*vw} 2.1599u 
+ {ev*vw} 2.1600u {od*vw} 2.1799u {od*vw} 2.1800u {ev*vw} 2.1999u {ev*vw} 2.2000u {od*vw} 
+ 2.2199u {od*vw} 2.2200u {ev*vw} 2.2399u {ev*vw} 2.2400u {od*vw} 2.2599u {od*vw} 2.2600u 
+ {ev*vw} 2.2799u {ev*vw} 2.2800u {od*vw} 2.2999u {od*vw} 2.3000u {ev*vw} 2.3199u {ev*vw} 
+ 2.3200u 0)
XBD11 d11 d11_i vdrv 0 sg13g2_buf_1
VD12 d12_i 0 PWL(0 0 2.0000u {ev*vw} 2.0199u {ev*vw} 2.0200u {od*vw} 2.0399u {od*vw} 2.0400u 
+ {ev*vw} 2.0599u {ev*vw} 2.0600u {od*vw} 2.0799u {od*vw} 2.0800u {ev*vw} 2.0999u {ev*vw} 
+ 2.1000u {od*vw} 2.1199u {od*vw} 2.1200u {ev*vw} 2.1399u {ev*vw} 2.1400u {od*vw} 2.1599u 
+ {od*vw} 2.1600u {ev*vw} 2.1799u {ev*vw} 2.1800u {od*vw} 2.1999u {od*vw} 2.2000u {ev*vw} 
+ 2.2199u {ev*vw} 2.2200u {od*vw} 2.2399u {od*vw} 2.2400u {ev*vw} 2.2599u {ev*vw} 2.2600u 
+ {od*vw} 2.2799u {od*vw} 2.2800u {ev*vw} 2.2999u {ev*vw} 2.3000u {od*vw} 2.3199u {od*vw} 
+ 2.3200u 0)
XBD12 d12 d12_i vdrv 0 sg13g2_buf_1
VD13 d13_i 0 PWL(0 0 2.0000u {od*vw} 2.0199u {od*vw} 2.0200u {ev*vw} 2.0399u {ev*vw} 2.0400u 
+ {od*vw} 2.0599u {od*vw} 2.0600u {ev*vw} 2.0799u {ev*vw} 2.0800u {od*vw} 2.0999u {od*vw} 
+ 2.1000u {ev*vw} 2.1199u {ev*vw} 2.1200u {od*vw} 2.1399u {od*vw} 2.1400u {ev*vw} 2.1599u 
+ {ev*vw} 2.1600u {od*vw} 2.1799u {od*vw} 2.1800u {ev*vw} 2.1999u {ev*vw} 2.2000u {od*vw} 
+ 2.2199u {od*vw} 2.2200u {ev*vw} 2.2399u {ev*vw} 2.2400u {od*vw} 2.2599u {od*vw} 2.2600u 
+ {ev*vw} 2.2799u {ev*vw} 2.2800u {od*vw} 2.2999u {od*vw} 2.3000u {ev*vw} 2.3199u {ev*vw} 
+ 2.3200u 0)
XBD13 d13 d13_i vdrv 0 sg13g2_buf_1
VD14 d14_i 0 PWL(0 0 2.0000u {ev*vw} 2.0199u {ev*vw} 2.0200u {od*vw} 2.0399u {od*vw} 2.0400u 
+ {ev*vw} 2.0599u {ev*vw} 2.0600u {od*vw} 2.0799u {od*vw} 2.0800u {ev*vw} 2.0999u {ev*vw} 
+ 2.1000u {od*vw} 2.1199u {od*vw} 2.1200u {ev*vw} 2.1399u {ev*vw} 2.1400u {od*vw} 2.1599u 
+ {od*vw} 2.1600u {ev*vw} 2.1799u {ev*vw} 2.1800u {od*vw} 2.1999u {od*vw} 2.2000u {ev*vw} 
+ 2.2199u {ev*vw} 2.2200u {od*vw} 2.2399u {od*vw} 2.2400u {ev*vw} 2.2599u {ev*vw} 2.2600u 
+ {od*vw} 2.2799u {od*vw} 2.2800u {ev*vw} 2.2999u {ev*vw} 2.3000u {od*vw} 2.3199u {od*vw} 
+ 2.3200u 0)
XBD14 d14 d14_i vdrv 0 sg13g2_buf_1
VD15 d15_i 0 PWL(0 0 2.0000u {od*vw} 2.0199u {od*vw} 2.0200u {ev*vw} 2.0399u {ev*vw} 2.0400u 
+ {od*vw} 2.0599u {od*vw} 2.0600u {ev*vw} 2.0799u {ev*vw} 2.0800u {od*vw} 2.0999u {od*vw} 
+ 2.1000u {ev*vw} 2.1199u {ev*vw} 2.1200u {od*vw} 2.1399u {od*vw} 2.1400u {ev*vw} 2.1599u 
+ {ev*vw} 2.1600u {od*vw} 2.1799u {od*vw} 2.1800u {ev*vw} 2.1999u {ev*vw} 2.2000u {od*vw} 
+ 2.2199u {od*vw} 2.2200u {ev*vw} 2.2399u {ev*vw} 2.2400u {od*vw} 2.2599u {od*vw} 2.2600u 
+ {ev*vw} 2.2799u {ev*vw} 2.2800u {od*vw} 2.2999u {od*vw} 2.3000u {ev*vw} 2.3199u {ev*vw} 
+ 2.3200u 0)
XBD15 d15 d15_i vdrv 0 sg13g2_buf_1
* the macro's array slice: array, 17 precharge, 16 write drivers
XARR wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13
+ wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11
+ wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9
+ rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblr wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6
+ wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4
+ rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 cs0 cs1 cs2
+ cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 vdda
+ 0 0
+ array
XPRE0 pre_n rbl0 vdda precharge
XPRE1 pre_n rbl1 vdda precharge
XPRE2 pre_n rbl2 vdda precharge
XPRE3 pre_n rbl3 vdda precharge
XPRE4 pre_n rbl4 vdda precharge
XPRE5 pre_n rbl5 vdda precharge
XPRE6 pre_n rbl6 vdda precharge
XPRE7 pre_n rbl7 vdda precharge
XPRE8 pre_n rbl8 vdda precharge
XPRE9 pre_n rbl9 vdda precharge
XPRE10 pre_n rbl10 vdda precharge
XPRE11 pre_n rbl11 vdda precharge
XPRE12 pre_n rbl12 vdda precharge
XPRE13 pre_n rbl13 vdda precharge
XPRE14 pre_n rbl14 vdda precharge
XPRE15 pre_n rbl15 vdda precharge
XPRER pre_n rblr vdda precharge
XWD0 d0 wren wbl0 wblb0 vddw 0 wdrv
XWD1 d1 wren wbl1 wblb1 vddw 0 wdrv
XWD2 d2 wren wbl2 wblb2 vddw 0 wdrv
XWD3 d3 wren wbl3 wblb3 vddw 0 wdrv
XWD4 d4 wren wbl4 wblb4 vddw 0 wdrv
XWD5 d5 wren wbl5 wblb5 vddw 0 wdrv
XWD6 d6 wren wbl6 wblb6 vddw 0 wdrv
XWD7 d7 wren wbl7 wblb7 vddw 0 wdrv
XWD8 d8 wren wbl8 wblb8 vddw 0 wdrv
XWD9 d9 wren wbl9 wblb9 vddw 0 wdrv
XWD10 d10 wren wbl10 wblb10 vddw 0 wdrv
XWD11 d11 wren wbl11 wblb11 vddw 0 wdrv
XWD12 d12 wren wbl12 wblb12 vddw 0 wdrv
XWD13 d13 wren wbl13 wblb13 vddw 0 wdrv
XWD14 d14 wren wbl14 wblb14 vddw 0 wdrv
XWD15 d15 wren wbl15 wblb15 vddw 0 wdrv
.save i(VDDA) i(VDDW) i(VDRV) v(vdda) v(rbl0) v(wbl0) v(wblb0) v(xarr.xr0c0.q) v(xarr.xr0c1.q) v(xarr.xr1c0.q) v(xarr.xr1c1.q) v(xarr.xr7c8.q) v(xarr.xr8c8.q) v(xarr.xr15c14.q) v(xarr.xr15c15.q)
.control
set num_threads=1
let worst = 0
let hold_ok = 1
* pattern all0
alterparam ev=0
alterparam od=0
reset
tran 1n 30u 0 50n
* a transient that stopped short leaves the last pattern's measures in place: fail the figure
let tend = time[length(time)-1]
if tend lt 29.9u
  echo "retention: transient stopped at $&tend s"
  let hold_ok = 0
  let worst = 1e9
  let worst_macro = 1e9
end
meas tran ia avg i(VDDA) from=25u to=30u
meas tran iw avg i(VDDW) from=25u to=30u
meas tran id avg i(VDRV) from=25u to=30u
meas tran ia_early avg i(VDDA) from=20u to=25u
meas tran vend find v(vdda) at=30u
let ok = 1
meas tran qc find v(xarr.xr0c0.q) at=30u
let ok = ok and (qc lt 0.2*vend)
meas tran qc find v(xarr.xr0c1.q) at=30u
let ok = ok and (qc lt 0.2*vend)
meas tran qc find v(xarr.xr1c0.q) at=30u
let ok = ok and (qc lt 0.2*vend)
meas tran qc find v(xarr.xr1c1.q) at=30u
let ok = ok and (qc lt 0.2*vend)
meas tran qc find v(xarr.xr7c8.q) at=30u
let ok = ok and (qc lt 0.2*vend)
meas tran qc find v(xarr.xr8c8.q) at=30u
let ok = ok and (qc lt 0.2*vend)
meas tran qc find v(xarr.xr15c14.q) at=30u
let ok = ok and (qc lt 0.2*vend)
meas tran qc find v(xarr.xr15c15.q) at=30u
let ok = ok and (qc lt 0.2*vend)
let ib = -(ia + iw)/256*1e12
let im = -(ia + iw)*1e9
let idrv = -id*1e9
let drift = (ia_early - ia)/ia*100
echo "i_bit_all0_pa = $&ib"
let iav = -ia*1e9
let iwv = -iw*1e9
echo "i_vdda_all0_na = $&iav"
echo "i_wdrv_all0_na = $&iwv"
echo "i_drivers_all0_na = $&idrv"
echo "settle_drift_all0_pct = $&drift"
echo "ret_hold_ok_all0 = $&ok"
if ib gt worst
  let worst = ib
  let worst_macro = im
end
let hold_ok = hold_ok and ok
* pattern all1
alterparam ev=1
alterparam od=1
reset
tran 1n 30u 0 50n
* a transient that stopped short leaves the last pattern's measures in place: fail the figure
let tend = time[length(time)-1]
if tend lt 29.9u
  echo "retention: transient stopped at $&tend s"
  let hold_ok = 0
  let worst = 1e9
  let worst_macro = 1e9
end
meas tran ia avg i(VDDA) from=25u to=30u
meas tran iw avg i(VDDW) from=25u to=30u
meas tran id avg i(VDRV) from=25u to=30u
meas tran ia_early avg i(VDDA) from=20u to=25u
meas tran vend find v(vdda) at=30u
let ok = 1
meas tran qc find v(xarr.xr0c0.q) at=30u
let ok = ok and (qc gt 0.8*vend)
meas tran qc find v(xarr.xr0c1.q) at=30u
let ok = ok and (qc gt 0.8*vend)
meas tran qc find v(xarr.xr1c0.q) at=30u
let ok = ok and (qc gt 0.8*vend)
meas tran qc find v(xarr.xr1c1.q) at=30u
let ok = ok and (qc gt 0.8*vend)
meas tran qc find v(xarr.xr7c8.q) at=30u
let ok = ok and (qc gt 0.8*vend)
meas tran qc find v(xarr.xr8c8.q) at=30u
let ok = ok and (qc gt 0.8*vend)
meas tran qc find v(xarr.xr15c14.q) at=30u
let ok = ok and (qc gt 0.8*vend)
meas tran qc find v(xarr.xr15c15.q) at=30u
let ok = ok and (qc gt 0.8*vend)
let ib = -(ia + iw)/256*1e12
let im = -(ia + iw)*1e9
let idrv = -id*1e9
let drift = (ia_early - ia)/ia*100
echo "i_bit_all1_pa = $&ib"
let iav = -ia*1e9
let iwv = -iw*1e9
echo "i_vdda_all1_na = $&iav"
echo "i_wdrv_all1_na = $&iwv"
echo "i_drivers_all1_na = $&idrv"
echo "settle_drift_all1_pct = $&drift"
echo "ret_hold_ok_all1 = $&ok"
if ib gt worst
  let worst = ib
  let worst_macro = im
end
let hold_ok = hold_ok and ok
* pattern checker
alterparam ev=1
alterparam od=0
reset
tran 1n 30u 0 50n
* a transient that stopped short leaves the last pattern's measures in place: fail the figure
let tend = time[length(time)-1]
if tend lt 29.9u
  echo "retention: transient stopped at $&tend s"
  let hold_ok = 0
  let worst = 1e9
  let worst_macro = 1e9
end
meas tran ia avg i(VDDA) from=25u to=30u
meas tran iw avg i(VDDW) from=25u to=30u
meas tran id avg i(VDRV) from=25u to=30u
meas tran ia_early avg i(VDDA) from=20u to=25u
meas tran vend find v(vdda) at=30u
let ok = 1
meas tran qc find v(xarr.xr0c0.q) at=30u
let ok = ok and (qc gt 0.8*vend)
meas tran qc find v(xarr.xr0c1.q) at=30u
let ok = ok and (qc lt 0.2*vend)
meas tran qc find v(xarr.xr1c0.q) at=30u
let ok = ok and (qc lt 0.2*vend)
meas tran qc find v(xarr.xr1c1.q) at=30u
let ok = ok and (qc gt 0.8*vend)
meas tran qc find v(xarr.xr7c8.q) at=30u
let ok = ok and (qc lt 0.2*vend)
meas tran qc find v(xarr.xr8c8.q) at=30u
let ok = ok and (qc gt 0.8*vend)
meas tran qc find v(xarr.xr15c14.q) at=30u
let ok = ok and (qc lt 0.2*vend)
meas tran qc find v(xarr.xr15c15.q) at=30u
let ok = ok and (qc gt 0.8*vend)
let ib = -(ia + iw)/256*1e12
let im = -(ia + iw)*1e9
let idrv = -id*1e9
let drift = (ia_early - ia)/ia*100
echo "i_bit_checker_pa = $&ib"
let iav = -ia*1e9
let iwv = -iw*1e9
echo "i_vdda_checker_na = $&iav"
echo "i_wdrv_checker_na = $&iwv"
echo "i_drivers_checker_na = $&idrv"
echo "settle_drift_checker_pct = $&drift"
echo "ret_hold_ok_checker = $&ok"
if ib gt worst
  let worst = ib
  let worst_macro = im
end
let hold_ok = hold_ok and ok
echo "i_bit_pa = $&worst"
echo "i_macro_na = $&worst_macro"
echo "ret_hold_ok = $&hold_ok"
.endc
.end
