rowdec bench: row decoder from kit flip-flops into the schematic array (timing, edge order, quiet lines, energy)
* Four kit flip-flops feed A0..A3, kit buffers give ROWEN, WLEN_R, WLEN_W with the control's order; the rowdec drives the
* whole array (cells/array.sp, its estimated wire load). Reads of rows 15, 0, then a write of row 5: CLK -> RWL/CS 50 %,
* the order of CS against RWL/WWL edges, the largest glitch on unselected lines, and the decoder's energy over one read.

* supplies from a ramp (cell states from the transient); the decoder on its own source for its energy
Vdd vdd 0 PWL(0 0 20n {vdd})
Vdec vdec 0 PWL(0 0 20n {vdd})

* clock: 20 ns cycle, rises at 30, 50, 70, 90 ns, through a kit buffer
Vclk clkin 0 PULSE(0 {vdd} 30n 100p 100p 9.9n 20n)
Xclkb clk clkin vdd 0 sg13g2_buf_4

* address registers: D set 5 ns before each rise (rows 0, 15, 0, 5), kit flip-flops, reset inactive
Vd0 d0in 0 PWL(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd})
Vd1 d1in 0 PWL(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)
Vd2 d2in 0 PWL(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd})
Vd3 d3in 0 PWL(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)
Xdb0 d0 d0in vdd 0 sg13g2_buf_1
Xdb1 d1 d1in vdd 0 sg13g2_buf_1
Xdb2 d2 d2in vdd 0 sg13g2_buf_1
Xdb3 d3 d3in vdd 0 sg13g2_buf_1
Xff0 a0 a0n clk d0 vdd vdd 0 sg13g2_dfrbp_1
Xff1 a1 a1n clk d1 vdd vdd 0 sg13g2_dfrbp_1
Xff2 a2 a2n clk d2 vdd vdd 0 sg13g2_dfrbp_1
Xff3 a3 a3n clk d3 vdd vdd 0 sg13g2_dfrbp_1

* enables as the control orders them, after the predecode has settled at ss (CLK -> predecode ~0.95 ns): reads
* (CLK 30, 50, 70): ROWEN +1.1 ns, WLEN_R +1.4 ns, WLEN_R off +6 ns,
* ROWEN off +6.3 ns; write (CLK 90): ROWEN +1.1 ns, WLEN_W +1.4 ns, ROWEN off at CLK fall (100 ns), WLEN_W +0.3 ns later
Vrowen rowenin 0 PWL(0 0 31.1n 0 31.2n {vdd} 36.3n {vdd} 36.4n 0 51.1n 0 51.2n {vdd} 56.3n {vdd} 56.4n 0
+ 71.1n 0 71.2n {vdd} 76.3n {vdd} 76.4n 0 91.1n 0 91.2n {vdd} 100n {vdd} 100.1n 0)
Vwlenr wlenrin 0 PWL(0 0 31.4n 0 31.5n {vdd} 36n {vdd} 36.1n 0 51.4n 0 51.5n {vdd} 56n {vdd} 56.1n 0
+ 71.4n 0 71.5n {vdd} 76n {vdd} 76.1n 0)
Vwlenw wlenwin 0 PWL(0 0 91.4n 0 91.5n {vdd} 100.3n {vdd} 100.4n 0)
Xrowenb rowen rowenin vdd 0 sg13g2_buf_4
Xwlenrb wlenr wlenrin vdd 0 sg13g2_buf_4
Xwlenwb wlenw wlenwin vdd 0 sg13g2_buf_4

* the decoder under test
Xdut a0 a1 a2 a3 rowen wlenr wlenw 0
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 vdec 0 rowdec

* its load: the whole array; write bitlines weakly held (drivers float them in a read), read bitlines precharged
.include cells/array.sp
Xarr wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblr
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 vdd vdd vssa 0 array
Rwbl0 wbl0 vdd 1meg
Rwblb0 wblb0 0 1meg
Rrbl0 rbl0 vdd 10k
Rwbl1 wbl1 vdd 1meg
Rwblb1 wblb1 0 1meg
Rrbl1 rbl1 vdd 10k
Rwbl2 wbl2 vdd 1meg
Rwblb2 wblb2 0 1meg
Rrbl2 rbl2 vdd 10k
Rwbl3 wbl3 vdd 1meg
Rwblb3 wblb3 0 1meg
Rrbl3 rbl3 vdd 10k
Rwbl4 wbl4 vdd 1meg
Rwblb4 wblb4 0 1meg
Rrbl4 rbl4 vdd 10k
Rwbl5 wbl5 vdd 1meg
Rwblb5 wblb5 0 1meg
Rrbl5 rbl5 vdd 10k
Rwbl6 wbl6 vdd 1meg
Rwblb6 wblb6 0 1meg
Rrbl6 rbl6 vdd 10k
Rwbl7 wbl7 vdd 1meg
Rwblb7 wblb7 0 1meg
Rrbl7 rbl7 vdd 10k
Rwbl8 wbl8 vdd 1meg
Rwblb8 wblb8 0 1meg
Rrbl8 rbl8 vdd 10k
Rwbl9 wbl9 vdd 1meg
Rwblb9 wblb9 0 1meg
Rrbl9 rbl9 vdd 10k
Rwbl10 wbl10 vdd 1meg
Rwblb10 wblb10 0 1meg
Rrbl10 rbl10 vdd 10k
Rwbl11 wbl11 vdd 1meg
Rwblb11 wblb11 0 1meg
Rrbl11 rbl11 vdd 10k
Rwbl12 wbl12 vdd 1meg
Rwblb12 wblb12 0 1meg
Rrbl12 rbl12 vdd 10k
Rwbl13 wbl13 vdd 1meg
Rwblb13 wblb13 0 1meg
Rrbl13 rbl13 vdd 10k
Rwbl14 wbl14 vdd 1meg
Rwblb14 wblb14 0 1meg
Rrbl14 rbl14 vdd 10k
Rwbl15 wbl15 vdd 1meg
Rwblb15 wblb15 0 1meg
Rrbl15 rbl15 vdd 10k
Rrblr rblr vdd 10k

.save v(vdd) v(clk) v(a0) v(a1) v(a2) v(a3) v(rowen) v(wlenr) v(wlenw) i(Vdec) v(xdut.pa3) v(xdut.pb3)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(cs0) v(cs1) v(cs2) v(cs3) v(cs4) v(cs5) v(cs6) v(cs7) v(cs8) v(cs9) v(cs10) v(cs11) v(cs12) v(cs13) v(cs14) v(cs15)

.control
set num_threads=1
tran 10p 112n 0 20p
meas tran vd find v(vdd) at=29n
let vh = vd/2
let ok = 1
* --- read of row 15 after all four address bits change (cycle at 50 ns)
let t_rwl_ns = 1e9
let t_cs_ns = 1e9
let tck = 0
let trr = 0
let tcf = 0
meas tran tck when v(clk)=$&vh rise=2
meas tran trr when v(rwl15)=$&vh rise=1 td=$&tck
meas tran tcf when v(cs15)=$&vh fall=1 td=$&tck
let t_rwl_ns = 1e9*(trr - tck)
let t_cs_ns = 1e9*(tcf - tck)
if (trr le tck) or (tcf le tck)
  let t_rwl_ns = 1e9
  let t_cs_ns = 1e9
end
meas tran taddr when v(a3)=$&vh rise=1 td=$&tck
meas tran tpre when v(xdut.pb3)=$&vh rise=1 td=$&tck
meas tran twl when v(wlenr)=$&vh rise=1 td=$&tck
meas tran trow when v(rowen)=$&vh rise=1 td=$&tck
let t_clk_a_ns = 1e9*(taddr - tck)
let t_a_pre_ns = 1e9*(tpre - taddr)
let t_wlen_rwl_ns = 1e9*(trr - twl)
let t_rowen_cs_ns = 1e9*(tcf - trow)
let t_rwl_edge_ns = 0
meas tran tr10 when v(rwl15)=$&vd*0.1 rise=1 td=$&tck
meas tran tr90 when v(rwl15)=$&vd*0.9 rise=1 td=$&tck
let t_rwl_rise_ns = 1e9*(tr90 - tr10)
* edge order at row 15: CS falls first, RWL falls before CS rises
meas tran trf when v(rwl15)=$&vh fall=1 td=$&trr
meas tran tcr when v(cs15)=$&vh rise=1 td=$&tcf
let cs_before_rwl = tcf lt trr
let rwl_off_before_cs = trf lt tcr
* --- read of row 0 (cycle at 70 ns)
meas tran tck3 when v(clk)=$&vh rise=3
meas tran trr0 when v(rwl0)=$&vh rise=1 td=$&tck3
meas tran tcf0 when v(cs0)=$&vh fall=1 td=$&tck3
meas tran trf0 when v(rwl0)=$&vh fall=1 td=$&trr0
meas tran tcr0 when v(cs0)=$&vh rise=1 td=$&tcf0
let t_rwl0_ns = 1e9*(trr0 - tck3)
let cs_before_rwl = cs_before_rwl and (tcf0 lt trr0)
let rwl_off_before_cs = rwl_off_before_cs and (trf0 lt tcr0)
* --- write of row 5 (cycle at 90 ns): CS falls before WWL rises, rises before WWL falls
meas tran tck4 when v(clk)=$&vh rise=4
meas tran twr when v(wwl5)=$&vh rise=1 td=$&tck4
meas tran tcf5 when v(cs5)=$&vh fall=1 td=$&tck4
meas tran twf when v(wwl5)=$&vh fall=1 td=$&twr
meas tran tcr5 when v(cs5)=$&vh rise=1 td=$&tcf5
let t_wwl_ns = 1e9*(twr - tck4)
let cs_before_wwl = tcf5 lt twr
let cs_off_before_wwl = tcr5 lt twf
* --- quiet lines: largest excursion of every unselected line, in each cycle, from its own rest level
let glitch_rwl_mv = 0
let glitch_wwl_mv = 0
let glitch_cs_mv = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 2 3 4
    if $c eq 2
      let tsel = 15
      let ta = 49n
      let tb = 69n
    end
    if $c eq 3
      let tsel = 0
      let ta = 69n
      let tb = 89n
    end
    if $c eq 4
      let tsel = 5
      let ta = 89n
      let tb = 109n
    end
    if tsel ne $r
      meas tran gr max v(rwl$r) from=$&ta to=$&tb
      meas tran gw max v(wwl$r) from=$&ta to=$&tb
      meas tran gc min v(cs$r) from=$&ta to=$&tb
      if 1000*gr gt glitch_rwl_mv
        let glitch_rwl_mv = 1000*gr
      end
      if 1000*gw gt glitch_wwl_mv
        let glitch_wwl_mv = 1000*gw
      end
      if 1000*(vd - gc) gt glitch_cs_mv
        let glitch_cs_mv = 1000*(vd - gc)
      end
    end
  end
end
* --- decoder energy over the read cycle of row 15 (50 to 70 ns), from its own supply
meas tran qdec integ i(Vdec) from=49.9n to=69.9n
let e_rowdec_pj = -1e12*qdec*vd
print t_rwl_ns t_cs_ns t_rwl0_ns t_wwl_ns t_clk_a_ns t_a_pre_ns t_wlen_rwl_ns t_rowen_cs_ns t_rwl_rise_ns
print cs_before_rwl rwl_off_before_cs cs_before_wwl cs_off_before_wwl glitch_rwl_mv glitch_wwl_mv glitch_cs_mv e_rowdec_pj
.endc
.end
