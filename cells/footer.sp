* footer: array source switch and clamp of sram16x16, drawn inside the array.
* Ports: RET_N VSSA VSS. VSSA is the bitcells' NMOS source rail; their bodies stay on VSS.
* In operation RET_N is high: the switch ties VSSA to VSS (bounce in a read <= 30 mV at
* ff 1.32 V 0 C, a row's read peaking near 1.3 mA). In retention RET_N is low: the switch is off,
* the array's leakage lifts VSSA, and the diode-connected clamp sets the lift (its current rises
* a decade per 80 to 100 mV, where the off switch is nearly a current source): at least 0.05 V
* and at most the bound VSSA_MAX = 0.15 V at every corner, 0 and 85 C, every pattern.
* First cut: sizes to be set at sf 85 C, checkerboard (vssa_lift bench).
.subckt footer RET_N VSSA VSS
XMS VSSA RET_N VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20  $ switch: about 12 Ohm on at ff 1.32 V, 16 mV for a 1.3 mA read peak
XMD VSSA VSSA  VSS VSS sg13_lv_nmos w=2u  l=0.13u        $ clamp, diode-connected: first cut, sized on the vssa_lift bench
.ends footer
