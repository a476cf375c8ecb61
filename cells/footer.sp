* footer: array source switch and clamp of sram16x16, drawn inside the array.
* Ports: RET_N VSSA VSS. VSSA is the bitcells' NMOS source rail; their bodies stay on VSS.
* In operation RET_N is high: the switch ties VSSA to VSS (bounce in a read <= 30 mV at
* ff 1.32 V 0 C, a row's read peaking near 1.3 mA). In retention RET_N is low: the switch is off
* and nearly a current source; the array's leakage lifts VSSA until the switch's off current and
* the clamp's current carry it. The clamp's current rises a decade per 70 to 100 mV of lift, so
* it, not the switch, sets the lift: at least 0.05 V and at most VSSA_MAX at every corner,
* 0 and 85 C, every stored pattern (vssa_lift bench: 0.055 V at fs 0 C all-0 to 0.129 V at ss 0 C).
* Design constant: VSSA_MAX = 0.15 V, the highest lift in retention. The hold margin is
* measured at it (hsnm bench, VSSA = 0.15 V); the vssa_lift rows hold every corner under it.
.subckt footer RET_N VSSA VSS
XMS  VSSA RET_N VSS  VSS  sg13_lv_nmos w=26u  l=0.13u ng=13 $ switch: read bounce 25 mV at ff 1.32 V 0 C (16.8 mV at 40 um); no wider: its off current takes lift at fs 0 C
XMD  VSSA VSSA  VSS  VSS  sg13_lv_nmos w=6u   l=0.13u ng=3  $ NMOS clamp: tracks the cells' NMOS leakage; with XMDP centres the lift between fs 0 C (lowest) and ss 0 C (highest)
XMDP VSSA VSS   VSS  VSSA sg13_lv_pmos w=0.5u l=0.13u       $ PMOS clamp, own n-well on VSSA: tracks the cells' PMOS share; lift at sf 0.104-0.113 V with it, 0.123-0.135 V without
.ends footer
