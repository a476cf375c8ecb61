* vrefcap: MOS decoupling capacitor on the sense reference VREF (sram16x16 column periphery).
* Ports: VREF VSS. sg13_lv NMOS in inversion: gate on VREF, source, drain and bulk on VSS.
* At VREF = 0.75 x 0.9 V = 0.675 V (ss) the channel is inverted (Vgs above Vt), so the
* capacitance is close to Cox x W x L; it holds the 16 sense latches' kickback on VREF <= 10 mV,
* which takes about twice the 2 pF floor (about 18 mV at 2.4 pF in benches/sense.sp, ss).
* Budget: >= 2 pF at VREF = 0.675 V, ss, 0 C (checked by simulation in benches/sense.sp,
* figure vrefcap_pf). Twenty devices of 5 um x 4 um = 400 um2 of gate.
.subckt vrefcap VREF VSS
XC0 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ 5x4 um: channel charges in << 1 ns; 20 x 20 um2 = 400 um2 sized for ~4.5 pF at ss (kickback <= 10 mV)
XC1 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC2 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC3 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC4 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC5 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC6 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC7 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC8 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC9 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC10 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC11 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC12 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC13 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC14 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC15 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC16 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC17 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC18 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
XC19 VSS VREF VSS VSS sg13_lv_nmos w=5u l=4u ng=1  $ as XC0
.ends vrefcap
