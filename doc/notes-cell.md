# Cell group notes: bitcell, replica, array, array source, precharge, write driver

All figures here are schematic, from `signoff sim signoff/sram16x16.toml BENCH` runs named beside
each (bench, corner, vdd, temp, samples). Nothing here is extracted: the array is not drawn yet.

## Sizes

| block | device | W / L (um) | why |
|---|---|---|---|
| bitcell | MP1, MP2 (pull-ups) | 0.15 / 1 | retention lever 1: PMOS Ioff 451 pA at L 0.13, 54 pA at L 1 (ff 0.7 V 85 C) |
| bitcell | MN1 (INV1 pull-down) | 0.2 / 0.13 | least NMOS Ioff in the table: 305 pA (391 at W 0.15, 363 at 0.3); off in the Q = 1 state |
| bitcell | MC (feedback select) | 0.2 / 0.13 | least-Ioff width; the MC + MN2 stack against MN1 keeps the lobes within 3 % (hsnm ff 85 C: 0.266 / 0.273 V, nominal) |
| bitcell | MN2 (stack, read driver) | 0.2 / 0.13 | least-Ioff width; Q = 0 state 338 pA (387 pA at 0.3 um) |
| bitcell | MW1, MW2 (write access) | 0.2 / 0.13 | write ratio on effective width against the 0.24 um-effective, 1 um-long PMOS: mean trip 0.605 V at sf 0 C 0.9 V (<= 0.65 V, F2); least Ioff for the floating lines |
| bitcell | MR (read access) | 0.2 / 0.13 | RBL half swing 0.90 ns at ss 0.9 V 0 C (< 1.5 ns); least Ioff (checkerboard columns leak through MR pairs) |
| replica_cell | as bitcell | same | same loads on RWL, CS, WWL, RBLR; Q strapped to VDDA, QB to VSSA, WBL tied to VDDA, WBLB to VSSA |
| precharge | MP | 0.6 / 0.3 | restores a fully discharged RBL (16 cells + 12.7 fF wire + 2 fF latch) to 90 % in 0.98 ns at ss 0.9 V 0 C (budget 1.6 ns); L 0.3 for 3x less Ioff than 0.13 |
| wdrv | input inverters | P 0.15 / 1, N 0.2 / 0.13 | retention leakage into VDD (least Ioff of each type) |
| wdrv | pull-down stacks | 0.6 / 0.13 each | the low line does the write: cell written in 0.14 ns after WWL at ss 0.9 V 0 C (column section of leakage bench) |
| wdrv | pull-up stacks | 0.5 / 0.5 each | only restore the high line; weak and long for retention leakage (two off PMOS in series) |
| footer | switch 26 / 0.13, clamps NMOS 6 / 0.13 and PMOS 0.5 / 0.13 | - | lever 3 built in the second step: notes-footer.md |

Runs: `leakage --corner ff --at vdd=0.7 --at temp=85` (table and cell states),
`leakage --corner ss --at vdd=0.9 --at temp=0` (column: t_write1_ns = 0.136, t_read_half_ns =
0.899, t_precharge_ns = 0.983), `wm --corner sf --at vdd=0.9 --at temp=0`.

## Leakage table (benches/leakage.sp, ff, 0.7 V, 85 C, schematic)

Single off devices, VDS = 0.7 V, VGS = 0 (.op):

| NMOS W/L (um) | Ioff (pA) | PMOS W/L (um) | Ioff (pA) |
|---|---|---|---|
| 0.15 / 0.13 | 391.5 | 0.15 / 0.13 | 451.0 |
| 0.15 / 0.18 | 927.0 | 0.15 / 0.18 | 423.3 |
| 0.15 / 0.25 | 2065.8 | 0.15 / 0.25 | 289.3 |
| 0.15 / 0.5 | 4748.9 | 0.15 / 0.5 | 117.4 |
| 0.15 / 1 | 5343.8 | 0.15 / 1 | 53.7 |
| 0.2 / 0.13 | 305.4 | 0.15 / 2 | 26.7 |
| 0.3 / 0.13 | 363.2 | 0.3 / 0.5 | 145.2 |
| 0.5 / 0.13 | 572.6 | 0.3 / 1 | 77.4 |
| 1 / 0.13 | 1215.3 | | |
| 0.15 / 0.13 at VDS 0.1 V | 219.4 | | |

Finding against the plan's first cut: the narrowest NMOS does not leak least on these models;
W 0.2 um does (305 pA against 391 pA at 0.15 um). NMOS leak rises with L, PMOS fall with L.

The product bitcell by state (state written in a supply-ramp transient, settled 4 us, lines held
at VDDA: the precharged bias, worst for the access ports), final sizes:

| state | VDDA (pA) | from WBL (pA) | from WBLB (pA) | from RBL (pA) | VSSA lifted 0.1 V: VDDA (pA) |
|---|---|---|---|---|---|
| Q = 1 | 363.9 | 0.2 | 305.3 | 305.3 | 233.4 |
| Q = 0 | 337.5 | 305.3 | 0.2 | 0.2 | 218.4 |

## Retention study (F3): attempts, in the plan's order

Cell figures: `leakage`, ff, 0.7 V, 85 C, VDDA current of one product bitcell (schematic).
Array figures: `retention`, ff, 0.7 V, 85 C (full 16 x 17 array, 17 precharge, 16 wdrv, RET high,
lines floating; i_bit_pa = (I(VDDA) + I(wdrv VDD)) / 256, worst pattern).

| # | what | cell Q=1 / Q=0 (pA) | array i_bit_pa (pA) | verdict |
|---|---|---|---|---|
| 0 | minimum latch: all NMOS 0.15-0.3 / 0.13, PMOS 0.15 / 0.13 | 846.0 / 781.6 | not run | the plan's baseline (~840 pA) confirmed |
| 1a | lever 1: pull-up PMOS L 0.5 um | 513.4 / 448.9 | not run | misses 600 once lines are added |
| 1b | lever 1: pull-up PMOS L 1 um | 451.1 / 386.6 | not run | the NMOS (391 pA) is now the floor |
| 1c | lever 1 + least-Ioff NMOS widths (MN1, MC, MN2 0.2 um) | 364.0 / 338.0 | - | chosen cell core |
| 2 | lever 2: MC narrower (0.15 um) to raise its series drop on MN2 (Q = 0) | 364.3 / 339.8 (X 0.587 V vs 0.579 V) | - | no gain: MC is a source follower, X sits about one Vt below QB whatever its width; MN2 keeps VDS 0.58 V |
| 3 | lever 3: VSSA lifted 0.1 V (cell level, lever-1c sizes) | 233.4 / 218.4 | not built | -36 % on the cell, but no footer can hold it (below) |
| A1 | array, first cut (MW, MR 0.3 um; wdrv pull-ups 1 / 0.3, inverters P 0.3 / 0.5) | - | all-0 430.9, all-1 501.9, checkerboard 623.8 (VDDA 137.6 nA, wdrv 22.1 nA) | misses 600: the checkerboard's VDDA is about 40 nA above 256 cells' own state leakage, and the wdrv leaked 22 nA into VDD |
| A2 | array, final (MW, MR 0.2 um; wdrv pull-ups 0.5 / 0.5, inverter PMOS 0.15 / 1) | - | all-0 417.9, all-1 480.2, checkerboard 596.8 (VDDA 138.1 nA, wdrv 14.7 nA); i_macro_na 152.8; ret_hold_ok 1 | meets 600 by 3 pA only; misses the 450 target. The wdrv change gave the saving (22.1 -> 14.7 nA); narrowing MW and MR did not lower the checkerboard's VDDA (137.6 -> 138.1 nA), so the floating-line pairs are not its main excess: not yet decomposed |

Why not lever 3 in the first cut (superseded: the second step built it as the `footer` block,
with a clamp that sets the lift and a switch sized for the real read peak; see notes-footer.md): the footer must carry the read current of 17 columns at
ff 1.32 V (about 1.7 mA) with a few mV drop, i.e. a few hundred um of NMOS; off, at VDS 0.1 V an
NMOS leaks 219 pA per 0.15 um (table), about 1.5 nA a um, so a 300 um footer leaks about 440 nA,
while the whole array lifted leaks 256 x 0.23 nA = 60 nA. The footer's own off current then holds
VSSA within a few mV of VSS (its subthreshold current falls only as 1 - exp(-VDS/(kT/q))), and the
clamp never sets the lift. Holding 0.1 V needs a footer under about 40 um (too weak for reads) or a
gate drive below VSS (no such supply). Lever 3 therefore stays a study for the later retention
regulator; `footer` is a plain always-on tie (RET unused), and the hold margin in a lifted bias
was not measured (hsnm runs in the plain bias only).

Choice: levers 1 (PMOS L 1 um) with least-Ioff NMOS widths (0.2 um) throughout the cell and its
access devices, floating lines (RET: precharge off, write drivers tri-stated), long-L PMOS in the
write driver and precharge. Lever 2 gives nothing measurable; lever 3 is not built.

The retention row's run: `signoff sim signoff/sram16x16.toml retention --corner ff --at vdd=0.7
--at temp=85` (schematic): i_bit_pa = 596.8 (checkerboard, worst), i_bit_all0_pa = 417.9,
i_bit_all1_pa = 480.2, i_macro_na = 152.8 (VDDA + write-driver VDD; the bench's kit buffers draw
another 236 nA on their own supply and are not counted: they stand in for the row decoder and
control), ret_hold_ok = 1 (8 cells checked in each pattern), settle drift between 20-25 us and
25-30 us under 0.01 %. The margin to the row is 0.5 %: extraction or a leakier periphery can
break it. Next levers, not tried: find the checkerboard's excess (per-column line currents),
PMOS L 2 um in the cell (27 pA vs 54 pA, about -27 pA a bit), write-driver enable inverter moved
to `ctrl` (one for all 16, about -18 pA a bit).

## Hold and write margins (schematic, 50 mismatch samples each, fixed seeds)

hsnm (`hsnm --at vdd=0.7 --at temp=0,85 --samples 50`, all five corners; after the final access
sizes, ff and fs rerun: same figures to 0.1 mV):

| corner | 0 C mean / sigma / mean-4sigma (V) | 85 C mean / sigma / mean-4sigma (V) |
|---|---|---|
| tt | 0.3056 / 0.0052 / 0.2849 | 0.2827 / 0.0072 / 0.2540 |
| ss | 0.3103 / 0.0054 / 0.2887 | 0.2982 / 0.0054 / 0.2768 |
| ff | 0.2914 / 0.0067 / 0.2647 | 0.2600 / 0.0090 / 0.2239 |
| sf | 0.2913 / 0.0090 / 0.2554 | 0.2850 / 0.0066 / 0.2585 |
| fs | 0.2900 / 0.0085 / 0.2560 | 0.2624 / 0.0099 / 0.2229 |

Worst mean - 4 sigma 0.223 V (fs 85 C) against 50 mV (target 80 mV). The 1 um pull-ups set the
inverter trip near the NMOS threshold, but at 0.7 V the curves are so steep that the lobes stay
near VDD/2 wide.

wm (`wm --at vdd=0.9 --at temp=0,85 --samples 50`, all five corners) was run with MW 0.3 um:
worst mean - 4 sigma 0.232 V (ss 0 C: mean 0.3053, sigma 0.0183). After MW went to 0.2 um it was
rerun at the write corner only: `wm --corner sf --at vdd=0.9 --at temp=0 --samples 50`: mean 0.2950 V,
sigma 0.0225 V, mean - 4 sigma 0.205 V (row 0.1 V; mean trip 0.605 V <= 0.65 V, F2). The other
corners at MW 0.2 um are not rerun yet.

## Wire loads (first cut: cells/array.sp from tools/gen_array.tcl -wires 1; the drawn array is extracted now)

Cell pitch 4.0 um along a row x 3.0 um along a column (12 um2). Capacitance per um from the kit's
Magic extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech, nominal): area x W + 2 x perimeter
+ 2 x sidewall / (spacing + offset), lines 0.2 um wide at 0.5 um spacing, neighbours counted to
ground, plus 0.05 fF a cell for the via stack.

| line | layer | per um | per cell segment | whole line |
|---|---|---|---|---|
| WBL, WBLB, RBL, RBLR | Metal2 (18.180 aF/um2, 34.798 aF/um, 40.981 / (s - 0.033)) | 0.249 fF | 0.796 fF (3.0 um) | 12.74 fF (16 cells) |
| WWL, RWL, CS | Metal3 (11.994 aF/um2, 31.352 aF/um, 37.679 / (s - 0.045)) | 0.231 fF | 0.973 fF (4.0 um) | 16.54 fF (17 cells, replica at the far end) |

Series resistance left out: 16 cells of Metal2 at 88 mOhm/sq is 21 Ohm (0.4 ps with the line),
17 cells of Metal3 29 Ohm (under 1 ps); one capacitor a line, as the segments are one node.

## Not run / open

- hsnm in the lifted retention bias (lever 3 not chosen, so not needed by the brief's rule).
- wm at all corners after MW went 0.3 -> 0.2 um (only sf 0 C rerun).
- retention at other corners or patterns; the crossings (ss cold, ff hot at low supply).
- The column timing (leakage bench) uses bench buffers, not the row decoder or the control.
