* outlatch: output set-reset latch of one read bit (sram16x16 column periphery), no clock (F1).
* Ports: OUT OUTB Q VDD VSS. Inputs from the sense latch, both high between reads.
* Two cross-coupled NAND2: QI = NAND(OUTB, QBI), QBI = NAND(OUT, QI). OUTB low sets QI = 1,
* OUT low sets QI = 0, both high hold (through the sense latch's reset). Q = not QBI through an
* inverter that drives a kit buffer input (sg13g2_buf_1) plus 5 fF with clean edges.
* Budget: with the sense latch, SAE to Q <= 1.0 ns at ss 0.9 V 0 C (0.94 ns, sense bench, with the
* 0.4 um devices; 0.90 ns with 0.6 um, which drew 0.05 pJ a read more at tt 1.2 V).
.subckt outlatch OUT OUTB Q VDD VSS
* NAND A: QI = not(OUTB and QBI)
XPA1 QI  OUTB VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ set pull-up: OUTB low raises QI (~2 fF); 0.4 um keeps SAE to Q within budget at ss, and its gate is OUTB's load
XPA2 QI  QBI  VDD VDD sg13_lv_pmos w=0.15u l=0.5u  $ hold pull-up: only holds; long, so its off current in retention (Q = 0: QI low) is about a third of the 0.2/0.13 um device's
XNA2 QI  QBI  NA  VSS sg13_lv_nmos w=0.4u l=0.13u  $ 2-stack of 0.4 um: about XPA1's strength, so QI falls as fast as it rises
XNA1 NA  OUTB VSS VSS sg13_lv_nmos w=0.4u l=0.13u  $ as XNA2; OUTB's device at the bottom: its gate load on the sense latch does not depend on the held Q (no hysteresis)
* NAND B: QBI = not(OUT and QI)
XPB1 QBI OUT  VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ reset pull-up: OUT low raises QBI; as XPA1
XPB2 QBI QI   VDD VDD sg13_lv_pmos w=0.15u l=0.5u  $ hold pull-up: as XPA2
XNB2 QBI QI   NB  VSS sg13_lv_nmos w=0.4u l=0.13u  $ as XNA2
XNB1 NB  OUT  VSS VSS sg13_lv_nmos w=0.4u l=0.13u  $ as XNA1: OUT and OUTB see equal loads in either state
* output driver
XPO  Q   QBI  VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ driver: buf_1 input (~2.5 fF) + 5 fF + wire; off whenever Q = 0, so as narrow as the SAE-to-Q budget allows: 0.4 um gave 1.0147 ns at ss 0.9 V 0 C (sense bench, 2026-12-26), over the 1.0 ns budget; 0.8 um leaked about 1 nA more a latch in retention (ff 0.7 V 85 C)
XNO  Q   QBI  VSS VSS sg13_lv_nmos w=0.2u l=0.13u  $ driver pull-down, 0.4x the pull-up (no longer half: the pull-up grew to 0.5 um for the rising edge); the sense bench's SAE to Q, 0.9849 ns at ss 0.9 V 0 C (2026-12-26), was measured with it; off whenever Q = 1
.ends outlatch
