footer_bounce: array source bounce in a read of one row of ones, through the footer's switch
* Full array (16 x 17 with its footer, RET_N high) from a supply ramp; row 0 written all ones, 17 read bitlines
* precharged, then CS0 low and RWL0 high: 17 cells (16 + replica) discharge their lines into VSSA at once.
* vssa_bounce_mv = highest VSSA during the read; it fails (9999) unless RBL0 and RBLR fall below vdd/2.
.include cells/array.sp
* supply: 0 -> vdd in 20 ns; the bench drivers, precharge and write drivers run from it
VDD vdd 0 PWL(0 0 20n {vdd})
* bench drivers: PWL with 100 ps edges into kit buffers on VDD (sg13g2_buf_*: output first).
* RWL0 through a buf_4, stronger than the row decoder's RWL driver (2 um PMOS): a faster edge, a higher peak
VRETN retn_i 0 PWL(0 0 20n {vdd})
XBRETN ret_n retn_i vdd 0 sg13g2_buf_4
* PRE_N low (precharge on) until 45 ns; WREN 25-40 ns; D = 1 throughout
VPRE pre_i 0 PWL(0 0 45n 0 45.1n {vdd})
XBPRE pre_n pre_i vdd 0 sg13g2_buf_4
VWREN wren_i 0 PWL(0 0 25n 0 25.1n {vdd} 40n {vdd} 40.1n 0)
XBWREN wren wren_i vdd 0 sg13g2_buf_1
VD d_i 0 PWL(0 0 20n {vdd})
XBD d d_i vdd 0 sg13g2_buf_4
* row 0: write (CS0 low 27-37 ns, WWL0 28-38 ns: CS high first), then read (CS0 low 46-56 ns, RWL0 47-55 ns)
VCS0 cs0_i 0 PWL(0 0 20n 0 20.1n {vdd} 27n {vdd} 27.1n 0 37n 0 37.1n {vdd} 46n {vdd} 46.1n 0 56n 0 56.1n {vdd})
XBCS0 cs0 cs0_i vdd 0 sg13g2_buf_1
VWWL0 wwl0_i 0 PWL(0 0 28n 0 28.1n {vdd} 38n {vdd} 38.1n 0)
XBWWL0 wwl0 wwl0_i vdd 0 sg13g2_buf_1
VRWL0 rwl0_i 0 PWL(0 0 47n 0 47.1n {vdd} 55n {vdd} 55.1n 0)
XBRWL0 rwl0 rwl0_i vdd 0 sg13g2_buf_4
* rows 1-15 idle: CS high, WWL and RWL low (one buffer each level). Every CS is low while the supply
* ramps (MC off: each cell powers up to Q = 0, none is left metastable)
VHI hi_i 0 PWL(0 0 20n 0 20.1n {vdd})
XBHI cs_hi hi_i vdd 0 sg13g2_buf_4
VLO lo_i 0 0
XBLO wl_lo lo_i vdd 0 sg13g2_buf_4
XARR wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblr
+ wwl0 wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo
+ rwl0 wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo wl_lo
+ cs0 cs_hi cs_hi cs_hi cs_hi cs_hi cs_hi cs_hi cs_hi cs_hi cs_hi cs_hi cs_hi cs_hi cs_hi cs_hi
+ ret_n vdd vssa 0 array
XPRE0 pre_n rbl0 vdd precharge
XPRE1 pre_n rbl1 vdd precharge
XPRE2 pre_n rbl2 vdd precharge
XPRE3 pre_n rbl3 vdd precharge
XPRE4 pre_n rbl4 vdd precharge
XPRE5 pre_n rbl5 vdd precharge
XPRE6 pre_n rbl6 vdd precharge
XPRE7 pre_n rbl7 vdd precharge
XPRE8 pre_n rbl8 vdd precharge
XPRE9 pre_n rbl9 vdd precharge
XPRE10 pre_n rbl10 vdd precharge
XPRE11 pre_n rbl11 vdd precharge
XPRE12 pre_n rbl12 vdd precharge
XPRE13 pre_n rbl13 vdd precharge
XPRE14 pre_n rbl14 vdd precharge
XPRE15 pre_n rbl15 vdd precharge
XPRER pre_n rblr vdd precharge
XWD0 d wren wbl0 wblb0 vdd 0 wdrv
XWD1 d wren wbl1 wblb1 vdd 0 wdrv
XWD2 d wren wbl2 wblb2 vdd 0 wdrv
XWD3 d wren wbl3 wblb3 vdd 0 wdrv
XWD4 d wren wbl4 wblb4 vdd 0 wdrv
XWD5 d wren wbl5 wblb5 vdd 0 wdrv
XWD6 d wren wbl6 wblb6 vdd 0 wdrv
XWD7 d wren wbl7 wblb7 vdd 0 wdrv
XWD8 d wren wbl8 wblb8 vdd 0 wdrv
XWD9 d wren wbl9 wblb9 vdd 0 wdrv
XWD10 d wren wbl10 wblb10 vdd 0 wdrv
XWD11 d wren wbl11 wblb11 vdd 0 wdrv
XWD12 d wren wbl12 wblb12 vdd 0 wdrv
XWD13 d wren wbl13 wblb13 vdd 0 wdrv
XWD14 d wren wbl14 wblb14 vdd 0 wdrv
XWD15 d wren wbl15 wblb15 vdd 0 wdrv
.save v(vdd) v(vssa) v(rbl0) v(rbl15) v(rblr) v(rwl0) v(cs0) v(xarr.xr0c0.q) v(xarr.xr0c15.q)
.control
set num_threads=1
tran 10p 58n 0 20p
let bounce = 9999
let tend = time[length(time)-1]
if tend lt 57.9e-9
  echo "footer_bounce: transient stopped at $&tend s"
else
  meas tran vdd_v find v(vdd) at=46n
  meas tran q0 find v(xarr.xr0c0.q) at=46n
  meas tran q15 find v(xarr.xr0c15.q) at=46n
  meas tran rbl0_min min v(rbl0) from=47n to=56n
  meas tran rblr_min min v(rblr) from=47n to=56n
  meas tran vssa_pre avg v(vssa) from=44n to=46n
  meas tran vssa_max max v(vssa) from=46n to=58n
  let ok = (q0 gt 0.5*vdd_v) and (q15 gt 0.5*vdd_v) and (rbl0_min lt 0.5*vdd_v) and (rblr_min lt 0.5*vdd_v)
  echo "bounce_read_ok = $&ok"
  if ok
    let bounce = vssa_max*1000
  end
  let vpre = vssa_pre*1000
  echo "vssa_before_read_mv = $&vpre"
end
echo "vssa_bounce_mv = $&bounce"
.endc
.end
