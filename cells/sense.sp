* sense: clocked single-ended sense latch with NMOS inputs (sram16x16 column periphery).
* Ports: SAE RBL VREF OUT OUTB VDD VSS.
* SAE low: XMR1..XMR4 hold OUT, OUTB and the input-pair drains DP, DN at VDD; the tail XMT is
* off, so no static current. SAE rising: the tail pulls the common source down, the input pair
* (RBL against VREF, both near VDD) discharges DP/DN unequally and the cross-coupled pair
* regenerates: RBL < VREF (cell holds 1) -> OUTB falls; RBL > VREF (cell holds 0) -> OUT falls.
* Budget: 4-sigma input offset <= 40 mV; kickback on the shared VREF <= 10 mV (16 latches on
* vrefcap); SAE to Q (through outlatch) <= 1.0 ns at ss 0.9 V 0 C, 100 mV input.
* RBL input load while the bitline develops (SAE low, tail off): XM1 near threshold (overlap and
* depletion only): 1.4 fF (tt 1.2 V ramp).
.subckt sense SAE RBL VREF OUT OUTB VDD VSS
* input pair: RBL side discharges OUT's branch, VREF side OUTB's branch
XM1  DP  RBL  CS  VSS sg13_lv_nmos w=1u l=0.3u  $ input: WL 0.3 um2 -> pair sigma 3.9*sqrt2/0.55 = 10 mV (Pelgrom); gate about 4.5 fF, so its channel charge kicks the floating 20 fF RBL about 100 mV at SAE, not 190 mV (1.5/0.5 um did)
XM2  DN  VREF CS  VSS sg13_lv_nmos w=1u l=0.3u  $ reference input, matched to XM1
XMT  CS  SAE  VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ tail: sets the evaluation current, resolve < 0.5 ns at ss 0.9 V; 1.5 um (2 um before): its gate is most of a latch's SAE load, 16 on SAE; with it and no XK1 the access at ss 0.9 V 0 C is 5.4409 ns (access bench, extracted array, 2026-12-26)
* cross-coupled latch
XM3  OUT  OUTB DP  VSS sg13_lv_nmos w=1u l=0.2u  $ latch NMOS: L 0.2 um for matching, follows the input pair's gain
XM4  OUTB OUT  DN  VSS sg13_lv_nmos w=1u l=0.2u  $ matched to XM3
XM5  OUT  OUTB VDD VDD sg13_lv_pmos w=1u l=0.2u  $ latch PMOS: restores the losing side to VDD, L 0.2 um for matching
XM6  OUTB OUT  VDD VDD sg13_lv_pmos w=1u l=0.2u  $ matched to XM5
* reset (SAE low): both outputs and both input-pair drains to VDD
XMR1 OUT  SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ output reset: the next read is a CLK-low phase away, so 0.3 um (OUT back within ~0.5 ns at ss) suffices; every SAE edge charges its gate (x 17 latches)
XMR2 OUTB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ matched to XMR1
XMR3 DP   SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ drain reset: no memory of the last decision; DP is ~2 fF, so 0.2 um restores it as fast as XMR1 does OUT
XMR4 DN   SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ matched to XMR3
* kickback on RBL: when SAE rises, the input pair's channels fill from RBL and pull it down (about
* 50 mV on a 20 fF bitline at ss, against about 10 mV on the shared, 4.7 pF VREF). No coupler
* returns it: the overlap coupler that did (XK1, 2/0.13 um, gate on SAE, source = drain = RBL)
* put 3.6 fF of junction and overlap on every read bitline (16 % of the line, tt 1.2 V ramp) and
* 2 um of overlap a latch on SAE. Energy bench, worst read, tt 1.2 V 27 C, schematic periphery +
* extracted array, 2026-12-26: 2.4121 pJ with XK1 at 2 um, 2.3136 at 1 um, 2.1663 without it and
* the tail at 1.5 um. The kick lowers a '0' bitline toward VREF, which the '0' read margin
* (benches/read_margin.sp, SAE to decision) counts, and helps a '1': read margin, 10 fixed-seed
* samples, column schematic, 2026-12-26: 137.10 mV at ss 0.9 V 0 C, 134.04 mV at ss 0.9 V 85 C
* (208.24 mV with XK1 at 2 um, CI run of 2026-12-25). The systematic offset that the sense bench
* measured with XK1 (about 9 mV at ss) is not measured again without it.
.ends sense
