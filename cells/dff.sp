* dff: input register bit of sram16x16 (inreg): static master-slave flip-flop, rising edge, with
* its input gated by an enable, on clock phases shared by its bank.
* Ports: D EN CP CN Q VDD VSS
*   D    data (an address or data pin of the macro)
*   EN   input enable: EN low holds the master's input at a constant, so the master does not
*        follow D while its bank's gated clock idles low (the master is transparent while CP is
*        low). The bank's clock only pulses in cycles whose EN was high at CLK rise (CE for the
*        address bank, CE and WE for the data bank), so EN low never hides a clocked D.
*   CP   bank clock, in phase with the gated clock (CKA or CKD); CN its complement. Master
*        transparent while CP is low, slave while CP is high: Q takes D at CP's rise.
*   Q    registered D, static in both clock phases (a write holds DR for the whole CLK-high
*        phase and a long CLK-high phase must not lose it).
* Devices in signal order: input NAND2 (D, EN), master transmission gate, master inverter and
* clocked keeper, slave transmission gate, slave inverter and clocked keeper, output inverter.
* 22 devices (the kit's sg13g2_dfrbp_1 has 34, with its own clock inverters, reset and Q_N).
* Budget: clock-to-Q <= 0.6 ns at ss 0.9 V 0 C into a predecoder input and its wire (~15 fF),
* the access split's register share; no node switches while EN is low and CP idles.
.subckt dff D EN CP CN Q VDD VSS
* input: dn = not(D and EN); EN low holds dn high whatever D does
XPD  dn D   VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ drives only the master node (~2 fF) through the gate below: setup, not a critical path
XPE  dn EN  VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as XPD
XND  dn D   nx  VSS sg13_lv_nmos w=0.3u l=0.13u  $ 2-stack of 0.3 um: about XPD's strength; D's pin load stays about the kit flip-flop's
XNE  nx EN  VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as XND
* master: transparent while CP is low
XNM1 dn CN  m   VSS sg13_lv_nmos w=0.3u l=0.13u  $ transmission gate: 0.3 um each side passes both levels; small clock-phase load
XPM1 dn CP  m   VDD sg13_lv_pmos w=0.3u l=0.13u  $ as XNM1
XPMI mb m   VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ master inverter: drives the slave node through its gate (~2 fF), 1.5x the NMOS for equal edges
XNMI mb m   VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as XPMI
XPMK1 mk1 mb VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ keeper (CP high): only holds m against leakage; narrow, a light load on mb and the clock
XPMK2 m   CN mk1 VDD sg13_lv_pmos w=0.2u l=0.13u  $ keeper clock device, as XPMK1
XNMK2 m   CP mk2 VSS sg13_lv_nmos w=0.2u l=0.13u  $ keeper clock device, as XPMK1
XNMK1 mk2 mb VSS VSS sg13_lv_nmos w=0.2u l=0.13u  $ as XPMK1
* slave: transparent while CP is high, driven from the master inverter (never from the stored node m)
XNS1 mb CP  s   VSS sg13_lv_nmos w=0.3u l=0.13u  $ transmission gate, as XNM1
XPS1 mb CN  s   VDD sg13_lv_pmos w=0.3u l=0.13u  $ as XNS1
XPSI sb s   VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ slave inverter: drives the output inverter (~2.5 fF) and the keeper, as XPMI
XNSI sb s   VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as XPSI
XPSK1 sk1 sb VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ keeper (CP low): holds s between clocks, as XPMK1
XPSK2 s   CP sk1 VDD sg13_lv_pmos w=0.2u l=0.13u  $ keeper clock device, as XPMK1
XNSK2 s   CN sk2 VSS sg13_lv_nmos w=0.2u l=0.13u  $ keeper clock device, as XPMK1
XNSK1 sk2 sb VSS VSS sg13_lv_nmos w=0.2u l=0.13u  $ as XPMK1
* output: Q = not sb = s; isolates the stored node from the load
XPQ  Q  sb  VDD VDD sg13_lv_pmos w=1u   l=0.13u  $ a predecoder input (inverter + two NAND2, ~6 fF) and wire (~10 fF) within ~0.15 ns at ss 0.9 V
XNQ  Q  sb  VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ half the PMOS (mobility ratio about 2)
.ends dff
