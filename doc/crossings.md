# Crossings of sram16x16

Each block's shortest bench at the points of the specification's ranges that the locked corners do
not reach, run once outside CI: `make crossings` (tools/crossings.tcl, crossings/crossings.toml),
2026-12-25, on the netlist of this tree (input register cells/dff.sp, the read-energy control and
sense). Netlists: hsnm and wm on the bitcell's schematic; sense, rowdec and read_margin on the
blocks' schematics; footer_bounce, vssa_lift and access on the **extracted** array (Magic,
capacitance only) with the periphery on its schematic. One nominal sample a point (`--samples 0`).
The full table of every printed figure is build/crossings/summary.md (not committed); the figures
that the rows read are below. Every run ran to its end and printed its figures: no failure.

| block | bench | crossing | figures | limit or budget |
|---|---|---|---|---|
| bitcell | hsnm | ss 0.7 V 0 C (retention) | hsnm_v 0.2415 V | >= 0.05 V after mismatch |
| bitcell | hsnm | ff 0.7 V 85 C (retention) | hsnm_v 0.2199 V | as above |
| bitcell | wm | ss 0.9 V 0 C | wm_v 0.2852 V | >= 0.1 V after mismatch |
| bitcell | wm | ff 0.9 V 85 C | wm_v 0.4504 V | as above |
| sense | sense | ss 0.9 V 0 C | offset -7.6 mV, kickback 2.6 mV, SAE to Q 0.94 ns, VREF cap 4.64 pF; 2 cycles unresolved at the threshold (2 allowed) | offset within the 40 mV budget; cap >= 2 pF |
| sense | sense | ff 0.9 V 85 C | offset -13.6 mV, kickback 3.6 mV, SAE to Q 0.47 ns, VREF cap 4.95 pF | as above |
| rowdec | rowdec | ss 0.9 V 0 C | RWL 1.839 ns, CS 1.507 ns, WWL 1.917 ns (from CLK) | CS before RWL and WWL (held) |
| rowdec | rowdec | ff 0.9 V 85 C | RWL 1.624, CS 1.313, WWL 1.662 ns | as above |
| rowdec | rowdec | ss 0.9 V 0 C, light wires | as ss 0.9 V 0 C, to the last digit (see below) | as above |
| rowdec | rowdec | ff 1.32 V 85 C, heavy wires | RWL 1.506, CS 1.200, WWL 1.523 ns | as above |
| footer | footer_bounce | ff 0.9 V 85 C | bounce 10.6 mV, read right | <= 30 mV |
| footer | footer_bounce | ff 1.32 V 85 C, heavy wires | bounce 18.7 mV, read right | <= 30 mV |
| footer | vssa_lift | ss 0.7 V 0 C | lift 0.1237 to 0.1258 V over three patterns | 0.05 to 0.15 V |
| footer | vssa_lift | ff 0.7 V 85 C | lift 0.1040 to 0.1092 V | as above |
| read path | read_margin | ss 0.9 V 0 C | 219.5 mV, SAE at 4.68 ns | >= 0 after 40 mV |
| read path | read_margin | ff 0.9 V 85 C | 211.4 mV, SAE at 2.08 ns | as above |
| read path | read_margin | ss 0.9 V 0 C, light wires | 223.2 mV, SAE at 4.49 ns | as above |
| read path | read_margin | ff 1.32 V 85 C, heavy wires | 330.2 mV, SAE at 1.06 ns | as above |
| macro | access | ss 0.9 V 0 C | 6.281 ns, 192 hold bits | <= 8 ns, 192 |
| macro | access | ff 0.9 V 85 C | 2.826 ns, 192 | as above |
| macro | access | ss 0.9 V 0 C, light wires | 6.281 ns, 192 (the same to the last digit) | as above |
| macro | access | ff 1.32 V 85 C, heavy wires | 1.301 ns, 192 (the same as ff 1.32 V with typical wires) | as above |

What the wire crossings exercise: the crossing's cap corner reaches only the kit's capacitor
models. The column bench (read_margin) carries its line loads as such elements and moves with it
(219.5 to 223.2 mV at ss). The extracted array's wire capacitances are fixed numbers from Magic's
extraction, and the row decoder's bench has no wire element since the estimated loads left the
netlists, so rowdec and access read the same at light wires as at typical: the wire-load
crossing is not exercised on the extracted array. It stays listed (signoff/pending,
crossings_wire_loads) until the extraction is run at the kit's capacitance extremes.
