leakage: design table of leakage against speed for the cell, precharge and write driver (sram16x16)
* Single off devices (W 0.15 to 1 um, L 0.13 to 2 um, both types) at VDS = vdd, VGS = 0, from .op; the product
* bitcell holding Q = 0 and Q = 1 (supply-ramp transient), its VDDA and line currents averaged when settled, at
* VSSA = 0 and lifted 0.1 V; one column (16 cells, wire, precharge, wdrv): write, read and restore times.
.param lift=0
* --- single devices: drain at vdd, gate, source and body at 0 (PMOS mirrored); one NMOS with
* its drain at 0.1 V (an off footer holding a lifted array source)
VDN dn 0 {vdd}
VDP sp 0 {vdd}
VDF df 0 0.1
VN1 dn dn1 0
XN1 dn1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
VN2 dn dn2 0
XN2 dn2 0 0 0 sg13_lv_nmos w=0.15u l=0.18u
VN3 dn dn3 0
XN3 dn3 0 0 0 sg13_lv_nmos w=0.15u l=0.25u
VN4 dn dn4 0
XN4 dn4 0 0 0 sg13_lv_nmos w=0.15u l=0.5u
VN5 dn dn5 0
XN5 dn5 0 0 0 sg13_lv_nmos w=0.15u l=1u
VN6 dn dn6 0
XN6 dn6 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
VN7 dn dn7 0
XN7 dn7 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
VN8 dn dn8 0
XN8 dn8 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
VN9 dn dn9 0
XN9 dn9 0 0 0 sg13_lv_nmos w=1u l=0.13u
VP1 sp sp1 0
XP1 0 sp sp1 sp sg13_lv_pmos w=0.15u l=0.13u
VP2 sp sp2 0
XP2 0 sp sp2 sp sg13_lv_pmos w=0.15u l=0.18u
VP3 sp sp3 0
XP3 0 sp sp3 sp sg13_lv_pmos w=0.15u l=0.25u
VP4 sp sp4 0
XP4 0 sp sp4 sp sg13_lv_pmos w=0.15u l=0.5u
VP5 sp sp5 0
XP5 0 sp sp5 sp sg13_lv_pmos w=0.15u l=1u
VP6 sp sp6 0
XP6 0 sp sp6 sp sg13_lv_pmos w=0.15u l=2u
VP7 sp sp7 0
XP7 0 sp sp7 sp sg13_lv_pmos w=0.3u l=0.5u
VP8 sp sp8 0
XP8 0 sp sp8 sp sg13_lv_pmos w=0.3u l=1u
VF1 df df1 0
XF1 df1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
* --- product bitcell, four instances: A holds Q = 1, B holds Q = 0 with VSSA at 0; C (Q = 1) and
* D (Q = 0) with VSSA lifted 0.1 V (retention lever 3). Supply ramps 0 -> 0.9 V in 1 us, a write at
* 0.9 V through 1 kOhm line drivers, then VDDA ramps to vdd (at most 1 V/us) and the cells settle.
* Lines stay at VDDA (precharged bias, the worst case for the access ports); each cell has its own
* VDDA, VSSA and line sources so that every current is read alone.
VDDA vdda 0 PWL(0 0 1u 0.9 3u 0.9 3.2u {vdd})
VSSA vssa 0 0
VSSR vssr 0 PWL(0 0 3u 0 3.2u 0.1)
VWWL wwl0 0 PWL(0 0 1.2u 0 1.21u 0.9 1.8u 0.9 1.81u 0)
RWWL wwl0 wwl 1k
VCSL cs vdda 0
VRWL rwl 0 0
VW1 w10 0 PWL(0 0 1u 0.9 2u 0.9 2.01u 0 3u 0 3.2u {vdd})
VW0 w00 0 PWL(0 0 3u 0 3.2u {vdd})
VA1 w10 a_wbl 0
VA0 w00 a_wblb 0
RA1 a_wbl a_wbl1 1k
RA0 a_wblb a_wblb1 1k
VAR vdda a_rbl 0
VAD vdda a_vdda 0
VAS a_vssa vssa 0
XA a_wbl1 a_wblb1 a_rbl wwl rwl cs a_vdda a_vssa 0 bitcell
VB1 w00 b_wbl 0
VB0 w10 b_wblb 0
RB1 b_wbl b_wbl1 1k
RB0 b_wblb b_wblb1 1k
VBR vdda b_rbl 0
VBD vdda b_vdda 0
VBS b_vssa vssa 0
XB b_wbl1 b_wblb1 b_rbl wwl rwl cs b_vdda b_vssa 0 bitcell
VC1 w10 c_wbl 0
VC0 w00 c_wblb 0
RC1 c_wbl c_wbl1 1k
RC0 c_wblb c_wblb1 1k
VCR vdda c_rbl 0
VCD vdda c_vdda 0
VCS c_vssa vssr 0
XC c_wbl1 c_wblb1 c_rbl wwl rwl cs c_vdda c_vssa 0 bitcell
VD1 w00 d_wbl 0
VD0 w10 d_wblb 0
RD1 d_wbl d_wbl1 1k
RD0 d_wblb d_wblb1 1k
VDR vdda d_rbl 0
VDD vdda d_vdda 0
VDS d_vssa vssr 0
XD d_wbl1 d_wblb1 d_rbl wwl rwl cs d_vdda d_vssa 0 bitcell
* --- one column: 16 product bitcells on WBL/WBLB/RBL with the array's wire load (16 x 0.796 fF a line),
* a precharge and a write driver; cell 0 is written 0 then 1, cells 1-15 hold 0; then cell 0 is read.
* Drivers: PWL with 100 ps edges into kit buffers on the supply. t (us): 1.2 WREN high, D = 0; 1.21 CS low,
* 1.22-1.245 WWL high (all cells write 0); 1.3 D = 1; 1.31 CS0 low, 1.32-1.345 WWL0 high (cell 0 writes 1);
* 1.35 WREN low; 2.0 PRE_N high; 2.001 CS0 low; 2.002-2.010 RWL0 high; 2.012 PRE_N low (restore).
VCOL vcol 0 PWL(0 0 1u {vdd})
VKD kd_i 0 PWL(0 0 1.3u 0 1.3001u {vdd})
XBKD kd kd_i vcol 0 sg13g2_buf_1
VKEN ken_i 0 PWL(0 0 1.2u 0 1.2001u {vdd} 1.35u {vdd} 1.3501u 0)
XBKEN ken ken_i vcol 0 sg13g2_buf_1
VKPRE kpre_i 0 PWL(0 0 2u 0 2.0001u {vdd} 2.012u {vdd} 2.0121u 0)
XBKPRE kpre kpre_i vcol 0 sg13g2_buf_4
VKCS0 kcs0_i 0 PWL(0 0 1u {vdd} 1.21u {vdd} 1.2101u 0 1.24u 0 1.2401u {vdd} 1.31u {vdd} 1.3101u 0 1.34u 0 1.3401u {vdd}
+ 2.001u {vdd} 2.0011u 0 2.011u 0 2.0111u {vdd})
XBKCS0 kcs0 kcs0_i vcol 0 sg13g2_buf_1
VKWL0 kwl0_i 0 PWL(0 0 1.22u 0 1.2201u {vdd} 1.245u {vdd} 1.2451u 0 1.32u 0 1.3201u {vdd} 1.345u {vdd} 1.3451u 0)
XBKWL0 kwl0 kwl0_i vcol 0 sg13g2_buf_1
VKRL0 krl0_i 0 PWL(0 0 2.002u 0 2.0021u {vdd} 2.010u {vdd} 2.0101u 0)
XBKRL0 krl0 krl0_i vcol 0 sg13g2_buf_1
VKCS kcs_i 0 PWL(0 0 1u {vdd} 1.21u {vdd} 1.2101u 0 1.24u 0 1.2401u {vdd})
XBKCS kcs kcs_i vcol 0 sg13g2_buf_1
VKWL kwl_i 0 PWL(0 0 1.22u 0 1.2201u {vdd} 1.245u {vdd} 1.2451u 0)
XBKWL kwl kwl_i vcol 0 sg13g2_buf_1
XK0 kwbl kwblb krbl kwl0 krl0 kcs0 vcol 0 0 bitcell
XK1 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK2 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK3 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK4 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK5 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK6 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK7 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK8 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK9 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK10 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK11 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK12 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK13 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK14 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
XK15 kwbl kwblb krbl kwl 0 kcs vcol 0 0 bitcell
CKWBL kwbl 0 12.7f
CKWBLB kwblb 0 12.7f
CKRBL krbl 0 14.7f  $ wire 12.7 fF + about 2 fF of sense-latch input
XKPRE kpre krbl vcol precharge
XKWD kd ken kwbl kwblb vcol 0 wdrv
.control
set num_threads=1
op
let v = i(VN1)*1e12
echo "ioff_n_w0p15_l0p13_pa = $&v"
let v = i(VN2)*1e12
echo "ioff_n_w0p15_l0p18_pa = $&v"
let v = i(VN3)*1e12
echo "ioff_n_w0p15_l0p25_pa = $&v"
let v = i(VN4)*1e12
echo "ioff_n_w0p15_l0p5_pa = $&v"
let v = i(VN5)*1e12
echo "ioff_n_w0p15_l1_pa = $&v"
let v = i(VN6)*1e12
echo "ioff_n_w0p2_l0p13_pa = $&v"
let v = i(VN7)*1e12
echo "ioff_n_w0p3_l0p13_pa = $&v"
let v = i(VN8)*1e12
echo "ioff_n_w0p5_l0p13_pa = $&v"
let v = i(VN9)*1e12
echo "ioff_n_w1_l0p13_pa = $&v"
let v = i(VP1)*1e12
echo "ioff_p_w0p15_l0p13_pa = $&v"
let v = i(VP2)*1e12
echo "ioff_p_w0p15_l0p18_pa = $&v"
let v = i(VP3)*1e12
echo "ioff_p_w0p15_l0p25_pa = $&v"
let v = i(VP4)*1e12
echo "ioff_p_w0p15_l0p5_pa = $&v"
let v = i(VP5)*1e12
echo "ioff_p_w0p15_l1_pa = $&v"
let v = i(VP6)*1e12
echo "ioff_p_w0p15_l2_pa = $&v"
let v = i(VP7)*1e12
echo "ioff_p_w0p3_l0p5_pa = $&v"
let v = i(VP8)*1e12
echo "ioff_p_w0p3_l1_pa = $&v"
let v = i(VF1)*1e12
echo "ioff_n_w0p15_l0p13_vds0p1_pa = $&v"
tran 2n 8u 0 20n
meas tran a_vdda avg i(VAD) from=7u to=8u
meas tran a_vssa avg i(VAS) from=7u to=8u
meas tran a_wbl  avg i(VA1) from=7u to=8u
meas tran a_wblb avg i(VA0) from=7u to=8u
meas tran a_rbl  avg i(VAR) from=7u to=8u
meas tran a_q find v(xa.q) at=8u
meas tran a_x find v(xa.x) at=8u
let v = a_vdda*1e12
echo "cell_q1_vdda_pa = $&v"
let v = (a_wbl+a_wblb+a_rbl)*1e12
echo "cell_q1_lines_pa = $&v"
let v = a_wblb*1e12
echo "cell_q1_wblb_pa = $&v"
let v = a_wbl*1e12
echo "cell_q1_wbl_pa = $&v"
let v = a_rbl*1e12
echo "cell_q1_rbl_pa = $&v"
echo "cell_q1_q_v = $&a_q"
echo "cell_q1_x_v = $&a_x"
meas tran b_vdda avg i(VBD) from=7u to=8u
meas tran b_vssa avg i(VBS) from=7u to=8u
meas tran b_wbl  avg i(VB1) from=7u to=8u
meas tran b_wblb avg i(VB0) from=7u to=8u
meas tran b_rbl  avg i(VBR) from=7u to=8u
meas tran b_q find v(xb.q) at=8u
meas tran b_x find v(xb.x) at=8u
let v = b_vdda*1e12
echo "cell_q0_vdda_pa = $&v"
let v = (b_wbl+b_wblb+b_rbl)*1e12
echo "cell_q0_lines_pa = $&v"
let v = b_wblb*1e12
echo "cell_q0_wblb_pa = $&v"
let v = b_wbl*1e12
echo "cell_q0_wbl_pa = $&v"
let v = b_rbl*1e12
echo "cell_q0_rbl_pa = $&v"
echo "cell_q0_q_v = $&b_q"
echo "cell_q0_x_v = $&b_x"
meas tran c_vdda avg i(VCD) from=7u to=8u
meas tran c_vssa avg i(VCS) from=7u to=8u
meas tran c_wbl  avg i(VC1) from=7u to=8u
meas tran c_wblb avg i(VC0) from=7u to=8u
meas tran c_rbl  avg i(VCR) from=7u to=8u
meas tran c_q find v(xc.q) at=8u
meas tran c_x find v(xc.x) at=8u
let v = c_vdda*1e12
echo "cell_q1_lift_vdda_pa = $&v"
let v = (c_wbl+c_wblb+c_rbl)*1e12
echo "cell_q1_lift_lines_pa = $&v"
let v = c_wblb*1e12
echo "cell_q1_lift_wblb_pa = $&v"
let v = c_wbl*1e12
echo "cell_q1_lift_wbl_pa = $&v"
let v = c_rbl*1e12
echo "cell_q1_lift_rbl_pa = $&v"
echo "cell_q1_lift_q_v = $&c_q"
echo "cell_q1_lift_x_v = $&c_x"
meas tran d_vdda avg i(VDD) from=7u to=8u
meas tran d_vssa avg i(VDS) from=7u to=8u
meas tran d_wbl  avg i(VD1) from=7u to=8u
meas tran d_wblb avg i(VD0) from=7u to=8u
meas tran d_rbl  avg i(VDR) from=7u to=8u
meas tran d_q find v(xd.q) at=8u
meas tran d_x find v(xd.x) at=8u
let v = d_vdda*1e12
echo "cell_q0_lift_vdda_pa = $&v"
let v = (d_wbl+d_wblb+d_rbl)*1e12
echo "cell_q0_lift_lines_pa = $&v"
let v = d_wblb*1e12
echo "cell_q0_lift_wblb_pa = $&v"
let v = d_wbl*1e12
echo "cell_q0_lift_wbl_pa = $&v"
let v = d_rbl*1e12
echo "cell_q0_lift_rbl_pa = $&v"
echo "cell_q0_lift_q_v = $&d_q"
echo "cell_q0_lift_x_v = $&d_x"
tran 10p 2.03u 0 50p
meas tran vk find v(vcol) at=2.02u
let vh = 0.5*vk
let v9 = 0.9*vk
meas tran t_wl when v(kwl0)=$&vh rise=1 from=1.3u
meas tran t_wr when v(xk0.q)=v(xk0.qb) rise=1 from=1.3u
meas tran t_rl when v(krl0)=$&vh rise=1 from=2u
meas tran t_rd when v(krbl)=$&vh fall=1 from=2u
meas tran t_pn when v(kpre)=$&vh fall=1 from=2.011u
meas tran t_pr when v(krbl)=$&v9 rise=1 from=2.011u
meas tran v_rbl_min min v(krbl) from=2.002u to=2.012u
let tw = (t_wr - t_wl)*1e9
let tr = (t_rd - t_rl)*1e9
let tp = (t_pr - t_pn)*1e9
echo "t_write1_ns = $&tw"
echo "t_read_half_ns = $&tr"
echo "t_precharge_ns = $&tp"
echo "v_rbl_min_v = $&v_rbl_min"
.endc
.end
