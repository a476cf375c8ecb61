# sram16x16

A 16-word x 16-bit synchronous SRAM macro on IHP SG13G2 (sg13_lv devices only), the macroblock
buffer of a motion-detecting image sensor. It reads in 8 ns at 0.9 V, runs from 0.9 to 1.32 V over
0 to 85 C, and keeps its data at 0.7 V between frames under a retention input (RET). Its bitcell is
the positive-feedback-controlled 8T cell: a 6T-style latch whose second inverter's pull-down is
split by a row-decoded feedback select device (MC, gate CS), with a decoupled two-transistor read
port on the node between them. In retention the array's NMOS sources (VSSA) are lifted by a
switch and clamp inside the array (`footer`), so every off device sees a negative gate-source
voltage. Every block is a hand-written SPICE subcircuit in `cells/`; the array is drawn in Magic
Tcl (`layout/array.tcl`); the benches are plain ngspice decks in `benches/`.

## Block diagram

```
                 precharge x17 (VDDA, PRE_N)
   rowdec     +--------------------------------+  replica column
   A -> pre-  |  16 x 16 bitcell (drawn,       |  (replica_cell x16, RBLR)
   decode,    |  extracted)                    |
   WWL, RWL,  |  WBL/WBLB/RBL per column        |  footer: switch (RET_N) and
   CS x16     |  WWL/RWL/CS per row             |  clamps, VSSA -> VSS
              +--------------------------------+
   ctrl       wdrv x16 | sense x16 (VREF) | outlatch x16 -> Q0..Q15
   inreg      vrefcap (>= 2 pF MOS on VREF)
   CLK CE WE RET -> ctrl: clock gates CKA/CKD, cycle registers, ROWEN/WLEN_R/WLEN_W/WREN,
                         precharge interlock PRE_N, RET_N, replica detector -> SAE
```

Read: CLK rise -> registers -> CS[r] low -> RWL[r] high -> the replica bitline falls past the
detector's trip (a static inverter, near VDD - |Vtp|) -> SAE (armed by the read register, cleared
by precharge or RET, so a cycle with no read never fires it) -> 16
clocked latches compare RBL with VREF -> NAND set-reset output latches -> Q. SAE ends the
wordline; precharge returns only when CLK is low and the row is released. Write: CLK rise ->
WREN, CS[r] low, WWL[r] high until CLK falls; then CS high, WWL low, WREN low. Retention: RET
high turns the footer's switch off; the clamps hold VSSA between 0.05 and 0.15 V. The row decoder's predecoders and wordline pull-ups, the input registers and most of the control
draw from RET-gated headers, which open in retention; CS stays high and WWL, RWL low from VDD, and
the sense and output latches keep Q (doc/notes-periphery.md). The cycle and
block contract is in `doc/design-notes.md`.

## Results

Figures of the rows whose benches simulate the top (pattern, access, energy, model, words,
shortclk, w1r0, rettrip, retention_macro) come from `signoff sim signoff/sram16x16.toml BENCH
--corner C` runs of 2026-12-26 from 15:35 UTC, one bench at one corner a run, on this tree's
netlist (commit e44f19e: the estimated wire loads of the routes between the periphery's blocks);
the other rows' benches (the bitcell, the array alone, the column benches, the footer's lift and
bounce) do not simulate the top, and their figures are from the CI run of 2026-12-26 from 02:15 on
a clean clone (commit d06c2c3; `bash .ci/run`: `signoff run` on signoff/array.toml and
signoff/sram16x16.toml, each run's deck, log and figures under build/signoff/), except where a
line names another run. **Netlist**: every whole-macro and array bench simulates the **extracted
array** (Magic, capacitance only, from `layout/array.tcl`) with the periphery on its
**schematic** (the periphery is not drawn), whose routes between blocks carry **estimated wire
loads** from a floorplan around the drawn array and the kit's extraction rules (335 fF in all,
written into the top by `tools/gen_top.tcl`; `doc/design-notes.md`, "Wire loads between blocks");
hsnm and wm run on the bitcell's schematic; column benches use the cells' schematics with the
extracted line loads and none of the top's routes. The model row compares the real-number model
(model/) with the extracted macro, and the model's tables come from the same netlist.

| row | limit | figure | netlist | status |
|---|---|---|---|---|
| function_tt | 512 bits, tt 1.2 V | 512 | extracted array | met |
| function_corners | 512 bits, every corner, own supply | tt 512, ss 512, ff 512, sf 512, fs 512 | extracted array | met |
| pattern_0v9 | 512 bits at 0.9 V at tt, ff, fs (ss, sf in function_corners) | tt 512, ff 512, fs 512 (with trtol 7 tt, ff and fs stopped with 'timestep too small'; doc/failures.md, step control; more 0.9 V points in doc/robust.md, before the wire loads) | extracted array | met |
| pattern_0v8_ss (stretch) | 512 bits, ss 0.8 V | 512 | extracted array | met |
| t_access | <= 8 ns, ss 0.9 V, 0 and 85 C | 7.2175 ns (0 C), 6.3482 ns (85 C); tt 1.2 V 2.1071 ns, ff 1.32 V 1.4471 ns (the model bench's runs of the access deck at each corner's point); 5.9342 and 5.2670 ns at ss before the wire loads (CI run of 02:15) | extracted array | met (plan target 6 ns: **not met**, signoff/pending t_access_target) |
| hsnm_mean, hsnm_sigma, goal | mean - 4 sigma >= 50 mV at 0.7 V, VSSA at its bound 0.15 V | worst mean 0.2100 V (fs 85 C), worst sigma 10.0 mV (sf 0 C): 0.170 V | bitcell schematic, 5 corners x 0/85 C x 50 samples | met |
| wm_mean, wm_sigma, goal | mean - 4 sigma >= 100 mV at 0.9 V | worst mean 0.2847 V (ss 0 C), worst sigma 22.8 mV (ff 85 C): 0.194 V | bitcell schematic, same | met |
| i_retention | <= 600 pA a bit, ff 0.7 V 85 C | 299.2 pA (checkerboard, the worst pattern) | extracted array | met (target 450 pA) |
| e_read | <= 2 pJ, tt 1.2 V, the worst read (review B2) | 2.31055 pJ: 0xFFFF read after 0x0000 with every address bit moving (control and registers 1.0007, sense and output 0.6081, array 0.4683, decoder 0.2334 pJ); half-ones 1.88349 pJ; 2.15279 pJ before the wire loads (CI run of 02:15) | extracted array | **not met** (pending after three recorded attempts) |
| model_access | <= 10 %, tt (plan target 5 % at every corner) | 0.375 % at tt (model 2.115 ns, transistors 2.1071 ns); ff 0.408, sf 0.247, fs 0.312 % (ss: its table is not remade and reads 16.7 % fast, 6.010 against 7.2175 ns; pending model_table_ss); with the tt table made before the wire loads the model read 1.820 ns, 13.6 % fast | model against extracted array | met |
| model_access_off_table (own, B4) | <= 5 %, tt at 1.05 V 85 C | 1.551 % (model 2.927, transistors 2.8823 ns); ff 1.621 (1.05 V 0 C), sf 1.598, fs 1.534 % (1.05 V 85 C) | model against extracted array | met |
| retention_macro_periphery (own, B3) | <= 77 nA (the array's share), ff 0.7 V 85 C | 181.589 nA (array 60.651, macro 242.241 nA; 1326 nA and unsettled before the RET-gated rails) | extracted array, periphery schematic | **not met** (pending after three recorded attempts) |
| words_tt (own, R1) | 512 bits | 512 | extracted array | met |
| toggle_hold_tt, _ff, _ss (own, F1) | 192 bits | tt, ff 1.32 V, ss 0.9 V 0 C and 85 C: 192 each (85 C: the access run of the CI run of 2026-12-26 from 21:51) | extracted array | met |
| short_clk_high_tt, _ss (own, F6) | 96 bits | 96 at tt (access 2.1078 ns) and ss 0.9 V (7.2555 ns against 1 ns of CLK high) | extracted array | met |
| write_1to0_read_tt (own, F7) | 48 bits | 48 | extracted array | met |
| hold_q_clk_stop, hold_q_ret_fall (own, B1) | 0 flips | 0 and 0 at ff 1.32 V 85 C, tt 1.2 V and ss 0.9 V 0 C (before the armed SAE: 6 of 16 and 3 of 4 at ff; with the gated rails the deck's power-up runs under a step pacer; doc/failures.md) | column: cell schematics, real ctrl and row decoder | met |
| write_1to0_read_mc, write_1to0_margin0_mc (own, F7) | every sample right; '0' margin >= 40 mV | 20 samples each at ff, fs 1.32 V and ss 0.9 V: all right, least margin 166.917 mV (ss; 260.65 before the sense latch's coupler was removed) | column: cell schematics, extracted loads | met |
| idle_wordlines_tt, _corners (own, R2) | <= 0.1 V | 1.11 mV (tt), 0.60 mV (ss), 1.75 mV (ff); 48 bits at each | extracted array | met |
| read_margin_ss, read_margin_ff (own) | >= 0 after the 40 mV offset budget, every sample | least 134.621 mV (ss 85 C), 185.111 mV (ff), 10 samples each (TMAX 0.4 ns, the time base's rule); 208.24 and 295.76 mV before the sense latch's coupler was removed | column: schematic | met |
| vssa_lift_min, vssa_lift_max (own, A1, A2) | 0.05 V <= lift <= 0.15 V | all ten points (five corners, 0 and 85 C, three patterns): lowest 0.0625 V (fs 0 C), highest 0.1269 V (ss 0 C) (with the bench's power-up step pacers, doc/failures.md N4) | extracted array | met |
| vssa_bounce (own, A4) | <= 30 mV, ff 1.32 V 0 C | 17.7 mV | extracted array | met |
| retention_round_trip_tt, _ff (own, A3) | 256 bits | tt 1.2 V 256, ff 1.32 V 85 C 256 (with the bench's step pacer), in the N7 order (RET at 0.7 V): VSSA from -6.1 mV to 0.03 mV at tt 27 C (the lift does not build in 3 us there), from -5.0 mV to 0.098 V at ff 85 C | extracted array | met |
| rbl_half (array configuration) | <= 1.5 ns | tt 0.280, ss 0.932, ff 0.212, sf 0.748, fs 0.209 ns | extracted array | met; DRC 0, LVS match, planted layout fault caught: SIGNOFF PASS |
| LU.b, wide-metal spacing (array configuration) | kit bounds | LU 13.74 um (bound 20), Metal1 0.36 um (0.22), Metal2 0.50 um (0.24) | drawn array | met |

Block figures: bitcell 3.39 x 3.60 um (12.20 um2, 1.7 % over the plan's 12 um2), array with ties
and footer 70.2 x 59.4 um (doc/layout.md); detector trip 0.50 V at ss 0.9 V 0 C, k = 0.75 +/- 0.05
(doc/notes-read.md); lift 0.055 to 0.129 V over every corner, temperature and pattern on the
schematic (doc/notes-footer.md). The crossings (`make crossings`, 2026-12-25) ran once: 22 runs, each to its end and within its budget (doc/crossings.md); the wire-load crossings do not reach the extracted array (pending).

CI time: the clean-clone run of 2026-12-27 from 06:09 UTC (`.ci/run` with an empty HOME, 8 cores, commit 53cf803) took 124 minutes for make test and printed 954.0 CPU-minutes; the limits are 60 minutes and 200 CPU-minutes: neither is met (signoff/pending, ci_time). Its sign-off ended SIGNOFF OPEN on sram16x16: 31 of 33 spec items met, the two misses (e_read 2.31055 pJ, retention_macro_periphery 181.589 nA) on the pending list, both planted faults caught; SIGNOFF PASS on the array; make check passed every case. Every row's figure equals that of the run of 2026-12-26 from 21:51 (commit b10b15f, the same netlist; the vssa_lift figures to 0.0003 mV). The machine ran 24 % slower than in that run (its nine pattern runs, the same decks, took 46 to 48 minutes against 36 to 41); at that run's speed this one would have taken about 101 minutes, against 119 for b10b15f: the cuts of 2026-12-27 (hold_q's step over its stops, vssa_lift's pacers, one access run the rows shared, the model row's block runs taken from make model-table's under the same key) are in signoff/pending, ci_time.

## Ports and timing

| port | dir | meaning |
|---|---|---|
| CLK | in | rising-edge clock, 50 % duty; the benches run a cycle set by the supply (10 ns at 1.2 and 1.32 V, 16 ns at 0.9 V, 24 ns at 0.8 V) |
| CE | in | enable, sampled at CLK rise; 0: no operation, every wordline stays low |
| WE | in | sampled at CLK rise; 1 write, 0 read |
| RET | in | retention bias, level: raise after a CLK rise with CE low, once VDD = VDDA is at 0.7 V; lower at 0.7 V, before the ramp back and one idle cycle before the next access |
| A0..A3 | in | word address, sampled at CLK rise (A0 least significant) |
| D0..D15 | in | write data, sampled at CLK rise |
| Q0..Q15 | out | read data, valid t_access after CLK rise, held until the next read |
| VREF | in | sense reference, k x VDD through the host's source (benches: 1 kOhm), k = 0.75 (tolerance +/- 0.05, from the read-margin runs in doc/notes-read.md) |
| VDD | supply | periphery |
| VDDA | supply | array, replica column, read-bitline precharge (equal to VDD in every row) |
| VSS | ground | one ground and substrate |

Retention: CE low for one CLK rise, CLK stopped, VDD = VDDA ramped to 0.7 V (at most 1 V/us),
RET high; hold; RET low, ramp back, one idle cycle before the next access. RET moves only at
0.7 V: the array source's switch then goes off and on at the retention supply, and the ramps do
not couple the floating VSSA under VSS (review N7; before, RET high ahead of the ramp left VSSA at
-0.12 V at tt 0 C, retention bench, 2026-12-25).

## Use

    make sim        # the checkerboard pattern at typical, its figures printed
    make test       # what CI runs: netlists and layout from source, `signoff run` whole on each
                    # configuration in signoff/, then the project's own tests
    make bench BENCH=access CORNER=ss AT=vdd=0.9,temp=85    # one bench at one corner
    make layout     # the array in Magic (build/layout/array.gds) and its LVS netlist
    make crossings  # each block's shortest bench at the crossings (outside CI; doc/crossings.md)
    make robust     # pattern and access with TMAX halved, doubled and reltol 5e-4 beside the
                    # configuration's step control (outside CI; doc/robust.md)
    make model      # the real-number model's parameter tables (model/params/), one `model` bench a corner
    make model-tb   # the model's lint (Verilator) and self-checking bench (Icarus); part of make check
    make sweeps     # the datasheet's sweeps (outside CI), recorded in doc/sweeps/, failures too
    make datasheet  # the datasheet's plots (doc/img/) from the recorded sweeps

`signoff` is a tool the project needs (installed on the build machine, not part of this
repository): it runs the benches at the locked corners, checks the drawn array (DRC, LVS,
extraction) and judges every row. Only a last line reading `SIGNOFF PASS` is a sign-off;
`SIGNOFF OPEN` means that everything that fails is on the pending list `signoff/pending`, which
CI prints. ngspice, Magic, tclsh, Icarus Verilog, Verilator and the IHP SG13G2 kit (under
PDK_ROOT) are needed too; ImageMagick for the datasheet's plots.

## What does not apply

The macro has no synthesised logic (the specification asks for hand-written circuits; the input
registers are the project's own register cell `cells/dff.sp`, and the kit's flip-flops (the cycle
registers in ctrl), clock gates and glue gates are instantiated in the netlists),
so it has no OpenROAD flow, slack rows or logic fault. The Icarus reset test runs on the
real-number model (model/tb_sram16x16.sv: no unknown output once the first write and read are
done). It has no feedback amplifier and no self-biased block
(the sense latch is clocked and regenerative, the reference comes from the host, the footer's
clamps are diodes), so no stability or start-up row exists.

## Files

- `cells/`: one block a file (bitcell, replica_cell, footer, array, precharge, wdrv, rowdec,
  sense, outlatch, vrefcap, ctrl, dff, inreg, sram16x16); `array.sp`, `inreg.sp` and `sram16x16.sp`
  are generated by `tools/gen_array.tcl` and `tools/gen_top.tcl` (both take the kit's wire capacitance a um
  from `tools/wirecap.tcl`) and say so (the latter also
  writes `benches/sram16x16_split.sp`, the top with one supply a block group for the energy
  split).
- `layout/`: `array.tcl` (the array in Magic from the kit's device generators), `rules.tcl` (LU.b
  and the wide-metal spacing measured on the drawn array), `png.tcl` (the pictures in doc/img).
- `benches/`: ngspice decks, one a bench; `tools/readback.tcl` measures the whole-macro benches'
  read-back and access from their waveforms (tests in `tests/`).
- `model/`: the real-number SystemVerilog model (`sram16x16.sv`), its self-checking bench
  (`tb_sram16x16.sv`), the access bench that the `model` sign-off bench compares with the
  transistors (`bench_access.sv`) and the per-corner parameter tables (`params/`, generated by
  `make model`: `tools/model_params.tcl`, `tools/model_bench.tcl`, `benches/model_read.sp`,
  `benches/model_leak.sp`); `model/README.md` says how to use it.
- `tools/plot.tcl`, `tools/sweeps.tcl`: the datasheet's plots and sweeps (`doc/datasheet.md`,
  `doc/sweeps/`, `doc/img/`).
- `tests/faults/`: the planted faults, patches that `signoff` applies to a copy (a layout fault in
  signoff/array.toml; two circuit faults in signoff/sram16x16.toml: the replica cell's read device
  typed five times too long, caught by the model's agreement row (17.65 % against 10 % at tt:
  `signoff sim ... model --corner tt` on a patched copy of the tree with the wire loads between
  blocks, 2026-12-26, model against extracted array; 13.823 % in the CI run of 2026-12-26 from
  02:15, before those loads); the bitcell's read gate on the write wordline, caught by
  read_margin_ff).
- `signoff/`: the two configurations (`sram16x16.toml`, kind models; `array.toml`, kind analog),
  equal copies of the locked limits, and the pending list.
- `crossings/`: the crossings configuration, run by `make crossings` (not a sign-off).
- `doc/`: design notes (`design-notes.md`, `notes-cell.md`, `notes-periphery.md`,
  `notes-footer.md`, `notes-read.md`, `notes-f7.md`, `layout.md`), the review table
  `design_review.rst`, failures `failures.md`, the datasheet `datasheet.md`.
