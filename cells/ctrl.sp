* ctrl: clock gating, cycle registers, phase sequencing, precharge interlock, retention bias and
* the replica detector of sram16x16.
* Ports: CLK CE WE RET RBLR PRE_N ROWEN WLEN_R WLEN_W WREN SAE CKD CKA RET_N VDD VSS
*   CLK, CE, WE, RET  from the host (CE and WE sampled at CLK rise; RET level-sensitive)
*   RBLR              the replica read bitline (precharged to VDDA, discharged by the read row's replica cell)
*   PRE_N             precharge, active low: on only while CLK is low, the row lines have been
*                     released (ROWEN low, delayed) and RET is low (F6: a CLK fall never cuts a read short)
*   ROWEN             row enable to the decoder (CS[r] low); rises before WLEN_R/WLEN_W, falls before
*                     WLEN_W at the end of a write (F7) and after WLEN_R at the end of a read
*   WLEN_R, WLEN_W    read and write wordline enables
*   WREN              write drivers on; rises with the write register, falls last
*   SAE               sense enable: armed by the read register (latched until precharge or RET),
*                     fired when the replica bitline has fallen past the detector's trip
*   CKA, CKD          gated clocks: address registers only when CE, data registers only on writes (F5)
*   RET_N             the array source switch's gate (footer): high in operation, low in retention
* Budget: CLK rise to ROWEN about 0.5 ns at ss 0.9 V (register + predecode allowance); SAE ends RWL.
* Kit standard cells serve as registers, clock gates, delays and glue gates; the replica detector
* is the block's own skewed inverter.
* Retention (review B3): in RET the replica bitline floats (precharge off) and droops to mid-rail
* (0.47 V at ff 0.7 V 85 C, 10 us into the hold: retention_macro bench, 2026-12-25, extracted
* array), where the detector's 2 um pull-up and its pull-down both conduct: about 0.8 uA, still
* rising as RBLR falls; the kit cells leak about 0.19 uA more (cut deck of ctrl alone, RBLR at
* VDD). So the block draws from two rails. VDD: what must hold a level through RET, and what must
* come back from it in a known state: RET's receiver (XRI), the footer's RET_N (XRNB), the cycle
* registers (reset by RET, so no access starts when RET falls), the SAE arm latch and its clear
* (cleared by RET, so SAE cannot fire on a drooped replica bitline: review B1), the precharge
* interlock (PRE_N high: precharge off). VC: everything else, behind one PMOS header (XHC, gate
* RET), whose own off current replaces theirs; its outputs ROWEN, WLEN_R, WLEN_W, WREN, SAE are
* held low by RET-gated keepers while VC is down.
.subckt ctrl CLK CE WE RET RBLR PRE_N ROWEN WLEN_R WLEN_W WREN SAE CKD CKA RET_N VDD VSS
* --- gated rail VC: header off in RET; the keepers hold the outputs that leave the block
XHC VC RET VDD VDD sg13_lv_pmos w=8u l=0.13u  $ header: the row/wordline enables and SAE (buf_4/inv_4 pull-ups about 4.5 um each) switch through it; at 4 um the access at ss 0.9 V 0 C was 6.5758 ns (5.8432 with ctrl on VDD), so 8 um (about 24 nA off at ff 0.7 V 85 C, against about 0.19 uA of cells and the detector's crowbar)
XKRE ROWEN  RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ keeper: holds ROWEN low while VC is down (Vds about 0, so it adds no leakage); minimum-class, it only holds against leakage
XKWR WLEN_R RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as XKRE
XKWW WLEN_W RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as XKRE
XKWE WREN   RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as XKRE: the write drivers stay off
XKSA SAE    RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as XKRE: the sense latches' tails stay off
* --- clock gating (kit latch-based clock gates, glitch-free: GATE is latched while CLK is low)
XGA CKA CLK CE VC VSS sg13g2_lgcp_1
XWEN cew CE WE VC VSS sg13g2_and2_1
XGD CKD CLK cew VC VSS sg13g2_lgcp_1
* --- cycle registers on the ungated CLK, so that an idle cycle (CE = 0) clears them;
*     both held reset while RET is high; the read register is also reset by SAE (self-timed end)
XRDD rdd WE CE VC VSS sg13g2_nor2b_1
XRD rd rd_n CLK rdd rrst_n VDD VSS sg13g2_dfrbp_1
XWR wr wr_n CLK cew ret_n VDD VSS sg13g2_dfrbp_1
XRI ret_n RET VDD VSS sg13g2_inv_1
XRR rrst_n SAE RET VDD VSS sg13g2_nor2_1
* --- row enable: a read raises it from its register (the register's clock-to-Q plus two gates
*     covers the address registers and predecode, about 1.1 ns at ss 0.9 V) and holds it a delay
*     after the register falls, so that CS rises after RWL has fallen; a write holds it over the
*     CLK-high phase delayed past the address registers' clock-to-Q and predecode, so a write
*     after a write never opens the old row. The delay takes the data registers' gated clock
*     CKD (CLK through the clock gate, only in write cycles), not CLK: it stays still in reads
*     and idle cycles (44 fJ a cycle at tt 1.2 V, energy bench split); CKD lags CLK by the clock
*     gate, which only moves the write's row enable later, past the address registers (clocked
*     by CKA, the same gate's twin)
XDR rdd1 rd VC VSS sg13g2_dlygate4sd1_1
XRO rdx rd rdd1 VC VSS sg13g2_or2_1
XDC cwd CKD VC VSS sg13g2_dlygate4sd3_1
XEN enr cwd wr rdx VC VSS sg13g2_a21o_1
XBE ROWEN enr VC VSS sg13g2_buf_4
* --- wordline enables a buffer after the row enable: CS[r] (one NAND3 from ROWEN) is low before
*     WWL/RWL (two stages from WLEN_*) rise
XD2 rowd enr VC VSS sg13g2_buf_1
* the read's wordline enable also ends at SAE's own gate (sae_n low): the '1' bitlines stop
* falling about 0.2 ns after the detector fires instead of after SAE -> read register reset ->
* and2 -> buf_4 (0.7 ns after SAE at tt 1.2 V, bitlines at 0 V by then; energy bench debugging
* copy, extracted array, 2026-12-26); rd still ends the row (ROWEN, CS) as before. Worst read
* 2.4495 -> 2.4121 pJ (array 0.609 -> 0.566; energy, tt 1.2 V 27 C); access at ss 0.9 V 0 C
* 5.7122 -> 5.8347 ns (the and3 on the enable's rise; access bench, extracted array). The
* bitlines still end near 0.1 V: RBLR is at 0.51 V when det crosses VDD/2 and the path to RWL's
* fall is six gates (about 0.3 ns at tt, where a '1' bitline falls about 2 V/ns)
XAR wlr rd rowd sae_n VC VSS sg13g2_and3_1
XBR WLEN_R wlr VC VSS sg13g2_buf_4
XAW wlw wr rowd VC VSS sg13g2_and2_1
XBW WLEN_W wlw VC VSS sg13g2_buf_4
* --- write drivers: on from the write register, off one delay after WLEN_W falls (last)
XD3 wlwd wlw VC VSS sg13g2_dlygate4sd1_1
XWO wren_n CLK wlwd wr VC VSS sg13g2_o21ai_1
XWB WREN wren_n VC VSS sg13g2_inv_4
* --- precharge interlock: off while CLK is high, while the row enable (delayed) is high, in RET.
*     PRE_N drives 17 precharge gates (0.6/0.3 um) and their wire, about 50 fF; it switches every
*     cycle, so its driver is the smallest whose edges stay far inside their windows: it must rise
*     before RWL (about 1.4 ns later at ss 0.9 V) and its fall starts a restore of about 1.6 ns.
*     buf_2 (2.24/1.48 um) takes about 0.15 ns at tt; the buf_8 before it drew 45 fJ a cycle
*     more (110 against 65 fJ, energy bench split), in its own input and output capacitance
XD4 rowdd rowd VC VSS sg13g2_dlygate4sd1_1
XPO pre rowdd CLK RET VDD VSS sg13g2_or3_1
XPB PRE_N pre VDD VSS sg13g2_buf_2
* --- replica detector: a static inverter with a strong pull-up, so its trip is a DC threshold on a
*     steep part of the replica bitline, not the delay of a weak pull-up on RBLR's flat tail (the
*     first cut's 0.15/0.5 um PMOS tripped at 0.01 to 0.05 V, 0.5 to 2.5 ns into the tail).
*     DC trip (det at VDD/2, .dc of the pair alone): 0.50 V at ss 0.9 V 0 C, 0.51 V at ss 85 C,
*     0.68 V at tt 1.2 V, 0.80 V at ff 1.32 V 85 C, 0.72 V at fs 1.32 V 0 C, 0.53 V at sf 0.9 V 0 C:
*     the highest a static inverter gives (VDD - |Vtp| at ss 0.9 V); the '1' read margin with
*     mismatch allows more (benches/read_margin.sp, doc/notes-read.md)
XMDP det RBLR VC VDD sg13_lv_pmos w=2u l=0.13u  $ on VC (no crowbar on a drooped RBLR in RET; the header's drop at the trip's uA is under 1 mV, so the DC trip is unchanged); pull-up: strong, so det rises fast once RBLR is past the trip and the trip sits near VDD - |Vtp|
XMDN det RBLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ pull-down: narrow (highest Vt), only holds det low while RBLR is precharged; P/N 2/0.15 lifts the DC trip
* SAE = det and arm, in two stages. arm is a set-reset latch set by the read register and
* cleared by precharge (pre low) or RET (review B1): the replica bitline floats whenever
* precharge is off, so with CLK stopped high (or RET falling while CLK is high) its leakage
* droops it past the trip within microseconds at ff 1.32 V 85 C; armed by CLK's phase alone (the
* first cut's det and pre and not RET) SAE then fired in a cycle with no read and the latches
* re-decided on drooped bitlines. Armed by the read, SAE fires only in a read; it stays high to
* the next precharge as before, so Q holds through a clock stopped in either phase and RET's fall.
* arm settles two gates after the read register, long before RBLR reaches the trip, so the
* critical path stays det -> nand2_2 -> inv_4 (a nand3_1 there cost 0.45 ns at ss 0.9 V 0 C).
* pre gates out the supply ramp: RBLR lags VDD while it is precharged, and with a trip near
* VDD - |Vtp| the detector alone fired SAE during power-up; pre low also clears arm there.
* SAE carries 17 latches (about 10 fF each) and switches in every read. An inv_4 drives it: against
* the inv_8 it saves 25 fJ a read at tt 1.2 V (energy 1.9568 against 1.9818 pJ) for 89 ps of access
* at ss 0.9 V 0 C (5.7122 against 5.6232 ns; extracted array, 2026-12-25), and the energy row has
* 18 fJ of room at 2 pJ where the access has 2.4 ns at 8 ns. The inv_8 stood only while the
* pattern stopped with the inv_4 under trtol 7 (doc/failures.md); under trtol 1 the inv_4 reads
* 512 of 512 at all nine pattern points.
XSG saeen pre ret_n VDD VSS sg13g2_and2_1   $ clear input, active low: precharge on or RET
XSR armb arm rd_n VDD VSS sg13g2_nor2b_1    $ latch, set side: armb = rd_n and not arm; on the register's Q_N, whose own output inverter keeps this load off rd (a nor2_1 on rd cost 21 ps of access at tt 1.2 V, 47 ps at tt 0.9 V 0 C)
XSC arm armb saeen VDD VSS sg13g2_nor2b_1   $ latch, clear side: arm = saeen and not armb (clear dominates); minimum size, it loads only nand2_2 and the set side
XSN sae_n det arm VC VSS sg13g2_nand2_2    $ det on the input nearest the output (A); x2 for a sharp edge into the driver
XSB SAE sae_n VC VSS sg13g2_inv_4          $ 17 sense latches, about 170 fF plus wire (inv_4: see above)
* --- array source switch: RET_N drives the footer's 40 um gate (about 60 fF); it only moves at
*     retention entry and exit, so a small inverter suffices
XRNB RET_N RET VDD VSS sg13g2_inv_2
.ends ctrl
