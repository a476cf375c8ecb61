# sram16x16 design notes

The plan is `architecture.md` of the specification set; these notes hold what the first cut fixed
on top of it: the block contract (ports, levels, who drives what, in which order), the timing of a
cycle, and the studies behind the cell's sizes. Every figure names the run that made it and says
whether it is schematic, extracted or model.

## Block contract (SPICE port order, every block a file in cells/)

| block | ports | contract |
|---|---|---|
| `bitcell` | WBL WBLB RBL WWL RWL CS VDDA VSSA VSS | the positive-feedback-controlled 8T cell; NMOS sources on VSSA (array source, VSS in operation), NMOS bodies on VSS |
| `replica_cell` | WBL WBLB RBL WWL RWL CS VDDA VSSA VSS | same devices, Q strapped to VDDA and QB to VSSA: discharges RBL whenever RWL is high |
| `array` | WBL0..15 WBLB0..15 RBL0..15 RBLR WWL0..15 RWL0..15 CS0..15 VDDA VSSA VSS | 16 x 16 `bitcell` + one `replica_cell` a row (column 16), estimated wire load on every line |
| `precharge` | PRE_N RBL VDDA | one per read bitline (17): PMOS, on while PRE_N is low |
| `wdrv` | D WREN WBL WBLB VDD VSS | one per column: WBL = D, WBLB = not D while WREN is high; both lines float while WREN is low |
| `rowdec` | A0..A3 ROWEN WLEN_R WLEN_W WWL0..15 RWL0..15 CS0..15 VDD VSS | static 2-to-4 predecoders on A1A0 and A3A2, a row gate a row: CS[r] = not(sel[r] and ROWEN), RWL[r] = sel[r] and WLEN_R, WWL[r] = sel[r] and WLEN_W |
| `sense` | SAE RBL VREF OUT OUTB VDD VSS | clocked NMOS-input latch (VREF = 0.75 VDD from the host); SAE low: OUT = OUTB = VDD; SAE rising: RBL below VREF (cell holds 1) pulls OUTB low, RBL above VREF (cell holds 0) pulls OUT low |
| `outlatch` | OUT OUTB Q VDD VSS | NAND set-reset latch, no clock: OUTB low sets Q = 1, OUT low sets Q = 0, both high hold; Q through a buffer that drives the output load |
| `vrefcap` | VREF VSS | MOS capacitor on VREF, >= 2 pF |
| `ctrl` | CLK CE WE RET RBLR PRE_N ROWEN WLEN_R WLEN_W WREN SAE CKD CKA VDD VSS | see the cycle below |
| `inreg` | CKA CKD A0..A3 D0..D15 AR0..AR3 DR0..DR15 VDD VSS | 4 address registers on CKA, 16 data registers on CKD (kit sg13g2_dfrbp_1) |
| `sram16x16` | CLK CE WE RET A0..A3 D0..D15 Q0..Q15 VREF VDD VDDA VSS | the top |

Data polarity: D = 1 writes Q = 1; a cell holding Q = 1 discharges its RBL in a read; RBL below
VREF reads as Q = 1.

The registered enable and write bits live in `ctrl` as its two cycle registers, clocked by the
ungated CLK so that an idle cycle (CE = 0) clears them (review case R2 in `doc/design_review.rst`):
RD = CE and not WE, WR = CE and WE, sampled at CLK rise. The raw CE and WE only gate the clocks
CKA (CE) and CKD (CE and WE) through the kit's clock gate.

## One cycle (20 ns, CLK 50 % duty in every bench unless a bench says otherwise)

Read (RD = 1 after CLK rise):
1. CLK rise: PRE_N goes high (precharge off); CKA clocks the address registers; RD rises and
   sets the SAE arm latch (cleared only by precharge or RET: review B1).
2. ROWEN rises, delayed in `ctrl` past the register and predecode delay: CS[r] falls.
3. WLEN_R rises a gate chain after ROWEN: RWL[r] rises; the cell and the replica cell of row r
   discharge RBL[c] (where Q = 1) and RBLR.
4. RBLR falls past the detector's trip (a skewed inverter, trip well below VREF): SAE = det and
   arm rises; the 16 latches resolve into OUT/OUTB, which set the output latches.
5. SAE resets RD (asynchronous reset of its register): WLEN_R falls, RWL[r] falls; ROWEN falls
   a delay later, CS[r] rises.
6. Precharge returns once CLK is low and ROWEN has been low for the delay (PRE_N =
   not(CLK low and ROWEN low delayed and RET low)); the arm latch clears, RBLR rises, SAE falls,
   the latches reset high, the output latches hold.
A CLK fall before step 5 changes nothing (F6): the read is timed from RD, not from CLK. A cycle
with no read never arms SAE, so RBLR drooping while precharge is off (CLK stopped high, RET
falling with CLK high) never re-fires the latches (B1).

Write (WR = 1 after CLK rise): WREN rises; ROWEN rises (CS[r] falls); WLEN_W rises a delay after
ROWEN (WWL[r] rises). At CLK fall ROWEN falls first (CS[r] high while WWL and the drivers still
hold the cell, F7), then WLEN_W, then WREN.

Retention (RET = 1): PRE_N high, ROWEN, WLEN_R, WLEN_W, WREN and SAE low, RD and WR held reset,
array source on VSS. Entry and exit as the plan's interface says.

## Read path at the slow corner (first cut)

`access`, ss, 0.9 V, 0 C, schematic, read of address 14 after address 15 (every Q rises), CLK
50 % at 0.27 ns; the first column is before the control change below, from a run with the extra
nodes saved (a copy of the deck with more `.save`, not a committed bench):

| event (50 % unless said) | ns after CLK rise |
|---|---|
| ROWEN rises | 1.87 |
| WLEN_R rises | 2.59 |
| RBL0 (cell holding 1) falls past VREF (0.85 VDD in that run; now 0.75 VDD) | 3.50 |
| RBL0 / RBLR fall past VDD/2 | 4.22 / 4.28 |
| SAE rises (detector trip about 0.15 V at ss 0 C) | 6.79 |
| OUTB0 falls | 7.12 |
| Q0 rises | 7.70 (t_access_ns = 7.42 from the CLK 50 % point) |

The control then lost a delay cell on the read's rising edge (the register's own clock-to-Q plus
two gates still cover the predecode, about 1.0 ns at ss) and the wordline enables follow the row
enable by a buffer instead of a delay cell: t_access_ns = 7.04 ns at 0 C and 6.56 ns at 85 C
(`access`, ss, 0.9 V, schematic). The row (8 ns) is met on the schematic; the plan's 6 ns target
is not. What remains is mostly the replica detector: its trip lies low (about 0.15 V at ss, 0 C)
and the replica bitline's tail is slow there. The trip is low on purpose: it is the only margin
that pays for cell-current mismatch between the read cell and the single replica cell (0.2 um
devices: about 24 mV of threshold sigma each), which the read-margin row with mismatch (next step)
must show; the faster alternatives (a higher trip with a replica averaged over several cells and
more load) come with that row.

The second step replaced that detector (doc/notes-read.md): a static inverter with a strong
pull-up trips near VDD - |Vtp| (0.50 V at ss 0.9 V 0 C), on the steep part of RBLR, and SAE
follows in two stages gated by the precharge state: t_access 6.08 ns at ss 0.9 V 0 C (`access`,
schematic array with estimated wires, before the array was extracted). The read-margin row with
mismatch (`read_margin`) holds the '1' margin at 489 mV or more in every sample run so far.

## Wire loads between blocks

The array's lines come from its extraction; the periphery is not drawn, so the routes between its
blocks carry estimated wire loads, one capacitor a net to VSS, written into the top
(`cells/sram16x16.sp` and the energy bench's `benches/sram16x16_split.sp`) by `tools/gen_top.tcl`
from its route table. Every whole-macro bench, the energy bench and the model's table benches
(`benches/model_read.sp` includes the top) simulate them. The column benches (`read_margin`,
`hold_q`, `w1r0_col`) build their own column from the blocks and carry none of these routes.

Floorplan (the top's note; the drawn array of `doc/layout.md`): the array 70.2 x 59.4 um, data
column c centred at x = 1.0 + 3.39 (c + 0.5) um from its left edge (1.0 um more past the tie
column after column 7), the replica column at x = 59.9 um with its bitline joined below the array,
the footer at the right edge (x = 68 um); the row decoder left of the array, precharge in a row
above it, the column periphery (sense latches, output latches, write drivers) below it, ctrl and
inreg in the lower left corner. Their routes leave the corner at x = -5 um into a 5 um channel
between the array and the column periphery. Horizontal runs are on Metal3, vertical ones on
Metal2, 0.2 um wide and 0.5 um from each neighbour, as the array's schematic estimate was
(`tools/gen_array.tcl -wires 1`). The capacitance a um comes from the kit's Magic extraction rules
(`libs.tech/magic/ihp-sg13g2-extract.tech`, nominal; `tools/wirecap.tcl`, shared with the array's estimate): C/um = area x W + 2 x perimeter + 2 x
sidewall / (spacing + offset), the neighbours counted to ground:

| layer | area (aF/um2) | perimeter (aF/um) | sidewall (aF/um), offset | C/um |
|---|---|---|---|---|
| Metal2 | 18.180 | 34.798 | 40.981, -0.033 um | 0.2487 fF/um |
| Metal3 | 11.994 | 31.352 | 37.679, -0.045 um | 0.2307 fF/um |

Each capacitor is multiplied by the kit's parasitic-capacitance corner factor `cap_cpara` (0.9 at
the bcs corner (ff), 1.0 typical, 1.1 at wcs (ss)). Series resistance is left out: the longest
route, PRE_N's 132 um, is about 60 Ohm (88 mOhm/sq, 0.2 um wide) against 32 fF, 2 ps. Stubs inside
a column's stack (RBL to its sense latch, OUT/OUTB to the output latch, a write driver to its
bitlines) and the decoder's row lines into the array are a few um (about 1 fF) and are left out.
The figures at `cap_cpara` = 1 (tools/gen_top.tcl, as generated):

| net | route | length (um) | C (fF) |
|---|---|---|---|
| RBLR | the replica column's foot along the channel to the detector in ctrl | 69.9 | 16.22 |
| PRE_N | ctrl up the decoder's side (67.4 um) and across the precharge row to the replica column (64.9 um) | 132.3 | 31.74 |
| SAE | ctrl along the sense latches to column 15 | 64.5 | 14.98 |
| WREN | ctrl along the write drivers to column 15 | 64.5 | 14.98 |
| ROWEN, WLEN_R, WLEN_W | ctrl up the decoder to row 15 | 64.4 each | 16.02 each |
| RET_N | ctrl along the channel to the footer | 78.0 | 18.09 |
| RET | the pin to ctrl, inreg and the decoder's header | 30.0 | 7.46 |
| VREF | the pin along the sense latches to column 15 | 64.5 | 14.98 |
| CKA | ctrl to the address registers | 15.0 | 3.73 |
| CKD | ctrl to the data registers' clock phases | 25.0 | 6.22 |
| AR0..AR3 | inreg to the decoder's predecoders | 15.0 each | 3.73 each |
| DR0..DR15 | inreg along the channel to write driver c | 12.7 (DR0) to 64.5 (DR15) | 3.02 to 14.98, 144.0 together |

335.4 fF in all. What they cost is in the README's results and `doc/failures.md` ("Wire loads
between blocks"): the replica bitline's route sits on the read's slowest node, since SAE waits for
RBLR to fall to the detector's trip, while the data bitlines keep their short stubs.

## Retention study (F3)

The per-device Ioff table and the first cut's levers are in `notes-cell.md`; the raised array
source that the second step built is in `notes-footer.md`. In short: lever 1 (pull-ups 0.15 /
1 um) with every off NMOS at the least-leaking width 0.2 um is the cell; lever 2 gave nothing (MC
is a source follower); lever 3, the raised array source, is built as the `footer` block inside
the array: a 26 um switch off in retention (RET_N low) and diode clamps (NMOS 6 um, PMOS 0.5 um)
that set the lift between 0.055 and 0.129 V at every corner, 0 and 85 C and pattern (bound 0.15 V,
`vssa_lift`, schematic). The first cut's objection to lever 3 (a footer that carries the read
current leaks more, off, than the lifted array) came from sizing the footer for 1.7 mA at a few
mV; a row's read peaks near 1.3 mA and 26 um hold the bounce to 17.7 mV at ff 1.32 V 0 C
(`footer_bounce`, extracted array), and the clamp, not the switch, sets the lift. Retention:
299.1 pA a bit at ff 0.7 V 85 C on the extracted array (checkerboard, the worst pattern; 596.8 pA
in the first cut).

## Simulation: the step control (kit and tool notes learned here)

The whole configuration runs trapezoidal integration with KLU and trtol 1 (`signoff/sram16x16.toml`;
the record of cases, options, results and CPU is doc/failures.md, "Step control"). What the
project learned about ngspice on this kit's PSP netlists, each from a run named there:

- ngspice's truncation tolerance of a charge state is reltol x max(|q|, chgtol) / step, times
  trtol. The periphery's nodes hold about 1 fC (a few fF at 1 V), under the default chgtol of
  1e-14 C, and trtol's default of 7 widens the tolerance again: the error estimate then never
  limits the step on them, TMAX does, and one TMAX step can carry a latch's regeneration whole.
  Newton does not recover from the point that step lands on ('timestep too small').
- The registers of a macro that powers up with its clock idle sit at their balanced midpoint
  through the supply ramp and resolve later from numerical noise (cells/dff.sp's slave at about
  VDD/2 until 95 ns at ss 0.9 V): a regenerative event at a time no bench edge marks. Where the
  run stops depends on TMAX; with trtol 1 the ss 0.9 V power-up runs at TMAX up to 0.4 ns and
  stops at 0.64 ns.
- Under trap the bench sources' currents flip sign at every step while their voltages are
  constant (the rule rings undamped on stiff nodes); a figure that reads a source's current
  (energy) averages over whole cycles, never a single step.
- Device evaluation is most of a whole-macro run's CPU (86 % in a profile of the pattern run):
  CPU follows the accepted and rejected time points, so TMAX-bound idle time costs as much as an
  edge; trtol 1 costs about 1.65 times the default per simulated ns on the pattern (ff 0.9 V),
  chgtol 1e-15 on top of it twice that again.
- Gear (BDF2) damps a latch's growing mode at large steps, so a latch can sit at its metastable
  point until the step collapses (N2): not used for the macro.
- Where a whole-macro run's time goes (pattern deck at tt 1.2 V cut to 350 ns, `rusage all`,
  2026-12-25, extracted array, periphery schematic): 4216 PSP instances (array 2187, input
  registers 451, row decoder 407, control 248, sense 192, write drivers 190, output latches 160,
  bench drivers and loads about 320) and 12439 extracted R and C; 14491 equations; 4094 accepted
  and 901 rejected points, 3.7 Newton iterations a point; 458 s, of which device load 386 s
  (20.6 ms an iteration), factor 50 s, solve 5 s. In the full run's 10 ns cycles about 130 of
  170 points fall within 1.5 ns after each clock edge (steps of about 23 ps), the rest at TMAX.
  So a pattern run costs about 25 to 30 CPU-minutes whatever the idle time, and nine of them
  (the locked function rows) fill eight cores twice.
