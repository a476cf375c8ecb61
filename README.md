# sram16x16

A 16-word x 16-bit synchronous SRAM macro on IHP SG13G2 (sg13_lv devices only), the macroblock
buffer of a motion-detecting image sensor. It reads in 8 ns at 0.9 V, runs from 0.9 to 1.32 V over
0 to 85 C, and keeps its data at 0.7 V between frames under a retention input (RET). Its bitcell is
the positive-feedback-controlled 8T cell: a 6T-style latch whose second inverter's pull-down is
split by a row-decoded feedback select device (MC, gate CS), with a decoupled two-transistor read
port on the node between them. Every block is a hand-written SPICE subcircuit in `cells/`; the
benches are plain ngspice decks in `benches/`.

This is the first cut: every block on transistors, working at the typical corner, every locked
row with a bench. The array is not drawn yet, so every figure below is from the schematic (with
estimated wire loads); rows that the specification wants extracted run on the schematic and stay
pending until the layout exists.

## Block diagram

```
                 precharge x17 (VDDA, PRE_N)
   rowdec     +--------------------------------+  replica column
   A -> pre-  |  16 x 16 bitcell               |  (replica_cell x16,
   decode,    |  WBL/WBLB/RBL per column        |   RBLR)
   WWL, RWL,  |  WWL/RWL/CS per row             |
   CS x16     +--------------------------------+  array source VSSA tied to VSS
   ctrl       wdrv x16 | sense x16 (VREF) | outlatch x16 -> Q0..Q15
   inreg      vrefcap (>= 2 pF MOS on VREF)
   CLK CE WE RET -> ctrl: clock gates CKA/CKD, cycle registers, ROWEN/WLEN_R/WLEN_W/WREN,
                         precharge interlock PRE_N, replica detector -> SAE
```

Read: CLK rise -> registers -> CS[r] low -> RWL[r] high -> the replica bitline falls past the
detector's trip -> SAE -> 16 clocked latches compare RBL with VREF -> NAND set-reset output
latches -> Q. SAE ends the wordline; precharge returns only when CLK is low and the row is
released. Write: CLK rise -> WREN, CS[r] low, WWL[r] high until CLK falls; then CS high, WWL low,
WREN low. The cycle and block contract is in `doc/design-notes.md`.

## Results

All figures are from the **schematic** (estimated wire loads; no layout yet), made by
`signoff sim signoff/sram16x16.toml BENCH --corner C` runs on 2026-12-24 with the netlists of this
commit, and by the CI run of the same day on a clean clone (`make test`, 30 minutes on 8 cores:
SIGNOFF OPEN, every figure equal to the single runs; its table is build/signoff/sram16x16/spec/table.md).
No figure here is extracted or from the model (neither exists yet).

| row | limit | figure (schematic) | where | status |
|---|---|---|---|---|
| function_tt | 512 bits | 512 | pattern, tt, 1.2 V, 27 C | met |
| function_corners | 512 bits, every corner | 512 at tt; ngspice stops (timestep too small) at ss (665 ns), ff (861 ns), sf (683 ns), fs (721 ns) | pattern | pending |
| pattern_0v9 | 512 bits at 0.9 V, every corner, extracted | 512 at tt and ff; ngspice stops at ss, sf, fs | pattern | pending |
| pattern_0v8_ss (stretch) | 512 bits at 0.8 V, ss | 512 | pattern, ss, 0.8 V, 0 C | met (stretch) |
| t_access | <= 8 ns, ss 0.9 V, 0 and 85 C | 6.99 ns (0 C), 6.53 ns (85 C) | access | met on the schematic |
| hsnm_mean, hsnm_sigma, goal | mean - 4 sigma >= 50 mV at 0.7 V | worst mean 0.260 V (ff 85 C), worst sigma 9.9 mV (fs 85 C): 0.220 V | hsnm, 5 corners x 0/85 C x 50 samples | met |
| wm_mean, wm_sigma, goal | mean - 4 sigma >= 100 mV at 0.9 V | worst mean 0.285 V (ss 0 C), worst sigma 22.7 mV (ff 85 C): 0.194 V | wm, 5 corners x 0/85 C x 50 samples | met |
| i_retention | <= 600 pA a bit, ff 0.7 V 85 C | 596.8 pA (checkerboard; all-0 417.9, all-1 480.2) | retention, full array | met on the schematic (3 pA to spare) |
| e_read | <= 2 pJ a word, tt 1.2 V | 2.37 pJ (VDD 2.04, VDDA 0.32) | energy | pending |
| model_access | <= 10 % | no model yet | - | pending |
| words_tt (own, R1) | 512 bits | 494 (every "0" of the word read "1" in 3 of 32 reads; trap integration) | words, tt | pending |
| toggle_hold_tt (own, F1) | 192 bits | 192 | access, tt | met |
| short_clk_high_tt (own, F6) | 96 bits | 96 (access 2.27 ns against 1 ns of CLK high) | shortclk, tt | met |
| write_1to0_read_tt (own, F7) | 48 bits | 48 | w1r0, tt | met |
| idle_wordlines_tt (own, R2) | <= 0.1 V | 1.2 mV | w1r0, tt | met |
| retention_round_trip_tt (own) | 256 bits | no figure: ngspice stops at 59 ns (gear); with trap the run did not finish in 40 min | rettrip, tt | pending |

Block figures (schematic, design benches, no row): RWL at the far end 1.83 ns after CLK at ss
0.9 V 0 C (`rowdec`); sense latch SAE to Q 0.90 ns, systematic offset -6.6 mV, VREF kickback
2.7 mV, vrefcap 4.64 pF at ss 0.9 V 0 C (`sense`); per-device leakage table at ff 0.7 V 85 C
(`leakage`). Design notes: `doc/design-notes.md`, `doc/notes-cell.md`,
`doc/notes-periphery.md`; review table: `doc/design_review.rst`; failures: `doc/failures.md`.

## Ports and timing

| port | dir | meaning |
|---|---|---|
| CLK | in | rising-edge clock, 50 % duty, 20 ns cycle in every bench |
| CE | in | enable, sampled at CLK rise; 0: no operation, every wordline stays low |
| WE | in | sampled at CLK rise; 1 write, 0 read |
| RET | in | retention bias, level: raise after a CLK rise with CE low; lower one idle cycle before the next access |
| A0..A3 | in | word address, sampled at CLK rise (A0 least significant) |
| D0..D15 | in | write data, sampled at CLK rise |
| Q0..Q15 | out | read data, valid t_access after CLK rise, held until the next read |
| VREF | in | sense reference, 0.75 x VDD through the host's source (benches: 1 kOhm); k = 0.75 is frozen for this cut |
| VDD | supply | periphery |
| VDDA | supply | array, replica column, read-bitline precharge (equal to VDD in every row) |
| VSS | ground | one ground and substrate |

Retention: CE low for one CLK rise, RET high, CLK stopped, VDD = VDDA ramped to 0.7 V (at most
1 V/us), hold, ramp back, RET low, one idle cycle before the next access.

## Use

    make sim     # the checkerboard pattern at typical, its figures printed
    make test    # what CI runs: builds the generated netlists, `signoff run` whole on each
                 # configuration in signoff/, then the project's own tests
    make bench BENCH=access CORNER=ss AT=vdd=0.9,temp=85    # one bench at one corner

`signoff` is a tool the project needs (installed on the build machine, not part of this
repository): it runs the benches at the locked corners and judges every row. Only a last line
reading `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means that everything that fails is on the
pending list `signoff/pending`, which CI prints. ngspice and the IHP SG13G2 kit (under PDK_ROOT)
are needed too.

## What does not apply

The macro has no synthesised logic (the specification asks for hand-written circuits; the kit's
flip-flops, clock gates and glue gates are instantiated in the netlists), so it has no OpenROAD
flow, Icarus reset test or logic fault. It has no feedback amplifier and no self-biased block
(the sense latch is clocked and regenerative, the reference comes from the host), so no
stability or start-up row exists.

## Files

- `cells/`: one block a file (bitcell, replica_cell, array, precharge, wdrv, rowdec,
  sense, outlatch, vrefcap, ctrl, inreg, sram16x16); `array.sp`, `inreg.sp` and `sram16x16.sp`
  are generated by `tools/gen_array.py` and `tools/gen_top.py` and say so.
- `benches/`: ngspice decks, one a bench; `tools/readback.py` measures the whole-macro benches'
  read-back and access from their waveforms (tests in `tests/`).
- `signoff/`: the configuration, the locked limits (an equal copy) and the pending list.
- `doc/`: design notes, review table, failures.
