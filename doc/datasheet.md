# sram16x16 datasheet

16 words x 16 bits, synchronous, one port, on IHP SG13G2 (sg13_lv devices only). First cut: every
figure names the run that made it and whether it is **extracted** (the drawn array extracted by
Magic, capacitance only, with the periphery on its schematic: the periphery is not drawn, and the
routes between its blocks carry estimated wire loads, doc/design-notes.md, "Wire loads between
blocks"), **schematic** or **model**. The rows' table below names its runs: the rows whose benches simulate
the top (pattern, access, energy, model, words, shortclk, w1r0, rettrip, retention_macro) from
`signoff sim` runs of 2026-12-26 from 15:35 UTC on the netlist with the wire loads between blocks
(commit e44f19e, "sim 2026-12-26" below), the others from the CI run of 2026-12-26 from 02:15
(commit d06c2c3), whose benches do not simulate the top. The text's figures outside the tables and
the recorded sweeps and plots (doc/sweeps) are from older netlists (trtol 7, no wire loads between
blocks) and are to be remade (`make sweeps` then `make datasheet`; signoff/pending,
datasheet_text_figures).

## What it is

The macroblock buffer of a motion-detecting image sensor: it reads in 8 ns at 0.9 V, runs from 0.9
to 1.32 V over 0 to 85 C, and keeps its data at 0.7 V between frames under a retention input
(RET). The bitcell is a positive-feedback-controlled 8T cell: a 6T-style latch whose second
inverter's pull-down is split by a row-decoded feedback select device (MC, gate CS), with a
decoupled two-transistor read port. A read is self-timed by a replica column: the replica bitline's
fall fires the 16 clocked sense latches against the host's reference VREF, and the sense enable
ends the wordline. In retention a switch and clamps inside the array (`footer`) lift the array's
NMOS sources (VSSA) by 0.05 to 0.15 V, so every off device sees a negative gate-source voltage.

Array with its ties and footer: 70.2 x 59.4 um (4170 um2, drawn); bitcell 3.39 x 3.60 um
(12.20 um2). The periphery is not drawn: no macro area or pin placement exists yet; its routes'
loads are estimated from a floorplan around the drawn array (335 fF in all, doc/design-notes.md).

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

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | rising-edge clock |
| CE | in | enable, sampled at CLK rise; 0: no operation, every wordline stays low |
| WE | in | sampled at CLK rise; 1 write, 0 read |
| RET | in | retention bias, a level (sequence below) |
| A0..A3 | in | word address, sampled at CLK rise (A0 least significant) |
| D0..D15 | in | write data, sampled at CLK rise |
| Q0..Q15 | out | read data, valid t_access after CLK rise, held until the next read |
| VREF | in | sense reference, 0.75 x VDD from the host |
| VDD | supply | periphery |
| VDDA | supply | array, replica column, read-bitline precharge |
| VSS | ground | ground and substrate |

## Operating conditions

| quantity | value | note |
|---|---|---|
| VDD = VDDA, operation | 0.9 to 1.32 V | VDDA equals VDD in every characterised run |
| temperature | 0 to 85 C | |
| VDD = VDDA, retention | 0.7 V, RET high | |
| supply ramps | at most 1 V/us | entering and leaving retention |
| VREF | 0.75 x VDD, tolerance +/- 0.05 x VDD, source resistance 1 kOhm (as characterised) | doc/notes-read.md |
| CLK | 50 % duty in the characterised runs, except the short-CLK-high reads (1 ns) | |
| cycle, as characterised | 10 ns at 1.1 V and above, 16 ns at 0.9 and 1.0 V | macro_harness: the cycle follows the supply; the least cycle is not measured |
| Q load, as characterised | a kit buffer input (sg13g2_buf_1) and 5 fF | |
| inputs, as characterised | through kit buffers (sg13g2_buf_1, 100 ps source edges), changed at the CLK fall before the sampling rise | setup and hold times are not measured |
| process corners | tt (1.2 V, 27 C), ss (0.9 V, 0 C), ff (1.32 V, 85 C), sf (0.9 V, 0 C), fs (1.32 V, 0 C); rows move supply and temperature | signoff/sram16x16.limits.toml |

0.8 V at the slow corner is a stretch goal, met (pattern_0v8_ss below).

## Timing

### Read (CE = 1, WE = 0 at CLK rise)

```
            |<------------------------- tcyc ------------------------->|
CLK    _____/~~~~~~~~~~~~~~~~~~~\______________________________________/~~~~
            |<-- tCH >= 1 ns -->|                                       |
CE, WE ==X==X=== sampled ===X===========================================X===
A      ==X==X=== sampled ===X===========================================X===
Q      =====================X=== old word ==X========= new word ==========X===
            |<--------- t_access ----------->|
RWL[r] ______/~~~~~~~~~~~~~\_______________________  self-timed: ends at SAE
PRE_N  _____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\__________  precharge (PRE_N low) off from CLK rise,
                                                      back once CLK is low and the row released
```

- t_access, CLK rise to the last Q: at most 8 ns at ss 0.9 V on the corner models, without local
  mismatch; with mismatch the access at ss 0.9 V 0 C can exceed 8 ns (table below; plot below for
  ss, tt and ff against the supply).
- The read is timed from the registered enable, not from CLK: a CLK fall before the end of the read
  changes nothing. Least CLK-high for a read: **1 ns** (rows short_clk_high_tt and _ss: every bit
  right with CLK high 1 ns, at tt 1.2 V and at ss 0.9 V where the access is 7.2555 ns, sim 2026-12-26). Shorter CLK
  high was not run.
- The precharge of the read bitlines returns in the CLK-low phase, once the row is released: the
  CLK-low time must cover it. The least CLK-low time and the least cycle are not measured; the
  cycles run are 16 ns at 0.9 and 1.0 V and 10 ns from 1.1 V (every access row met at them).
- Q holds its word until the next read's output latches change it (row toggle_hold: every Q
  toggles and holds through the latch reset), also through a clock stopped high or low and
  through RET's fall with CLK high: only a read arms the sense latches (rows hold_q_clk_stop,
  hold_q_ret_fall: stops of 10 us, no flip at ff 1.32 V 85 C, tt 1.2 V and ss 0.9 V 0 C, CI
  2026-12-26 (02:15, commit d06c2c3); longer stops and the other corners were not run).

### Write (CE = 1, WE = 1 at CLK rise)

```
            |<------------------------- tcyc ------------------------->|
CLK    _____/~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________________________/~~~~
CE, WE ==X==X=== sampled ===X===========================================X===
A, D   ==X==X=== sampled ===X===========================================X===
CS[r]  ~~~~~~~\_____________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
WWL[r] ________/~~~~~~~~~~~~~~~~~~~~~~\_____________________________________
WREN   _______/~~~~~~~~~~~~~~~~~~~~~~~~~\___________________________________
                                    |  at CLK fall: CS high first, then WWL low,
                                    |  then WREN low (review case F7)
```

- The wordline is high from shortly after CLK rise until CLK falls: CLK-high is the write pulse.
  The least CLK-high for a write is **not measured**; the characterised runs write with CLK high
  5 ns (10 ns cycle) and 8 ns (16 ns cycle). Write margin of the cell: table below.
- A read of the same row in the next cycle after a 1-to-0 write reads right (rows
  write_1to0_read_tt and _mc).

### Retention entry and exit

```
CLK    _/~~\__/~~\_____________ stopped (low) ____________________________/~~\__/~~\__/~~\_
CE     ~~~~~~~\____________________________________________________________________/~~~~~~~
              | one CLK rise with CE low                                 idle cycle |
RET    __________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________________________
VDD,   ~~~~~~~~~~~~~~~~~\                                          /~~~~~~~~~~~~~~~~~~~~~~~~~
VDDA                     \______________ 0.7 V ___________________/
                    <= 1 V/us                hold                <= 1 V/us
VSSA   __________________________/~~~~ lift 0.05 .. 0.15 V ~~~~~\______________________________
```

Entry: CE low for one CLK rise, CLK stopped, VDD = VDDA ramped down to 0.7 V at at most 1 V/us,
then RET high. Exit: RET low at 0.7 V, ramp back, one idle CLK cycle (CE low) before the next
access. RET moves only at 0.7 V (review N7): with RET raised before the ramp, as first specified,
the ramp's 0.2 V coupled the floating array source down to -0.120 V at tt 0 C (retention bench,
2026-12-25, extracted array), from where the cold array's leakage lifts it by a few mV/us; raised
at 0.7 V, VSSA starts within 6 mV of VSS (RET_N's own edge) and its lift builds from there (tt 0 C
and ff 85 C, retention bench, 2026-12-25). The array source settles to its lift with a time
constant of about 0.85 us at ff 85 C (retention bench, doc/notes-footer.md); at low leakage (tt
0 C) it rises by tenths of a mV/us and does not settle within the bench's 20 us.
The round trip through the whole macro in this order (rows retention_round_trip_tt and _ff: write,
RET high 3 us at 0.7 V, read back) read 256 of 256 bits at tt 1.2 V 27 C and at ff 1.32 V 85 C
(`signoff sim ... rettrip`, 2026-12-26, extracted array, about 27 CPU-minutes each); with RET high
VSSA stayed between -6.4 mV and 0.12 mV at tt 27 C (the lift has not built in 3 us there) and rose
from -5.9 mV to 0.098 V at ff 85 C.

## Characteristics: the locked rows

Every row of `signoff/sram16x16.limits.toml`. Netlist: *extracted* = the drawn array extracted
(capacitance only) with the periphery's schematic and its estimated wire loads between blocks;
*schematic* = the cells' SPICE. "CI" is the run of 2026-12-26 from 02:15 named in the README
(`signoff run` on a clean clone, build/signoff/); "sim 2026-12-26" the `signoff sim` runs of that
day from 15:35 UTC on the netlist with the wire loads between blocks (README). "sweeps" is
`make sweeps` of this datasheet (doc/sweeps/, runs on the working tree of 2026-12-24: see each
CSV's first line).

| row | condition | limit | figure | run | netlist | status |
|---|---|---|---|---|---|---|
| function_tt | checkerboard and inverse, 16 words each, tt 1.2 V 27 C | 512 bits | 512 | sim 2026-12-26 | extracted | met |
| function_corners | as function_tt, each corner at its own supply and temperature | 512 bits | ff 512, fs 512, ss 512, sf 512, tt 512 | sim 2026-12-26 | extracted | met |
| pattern_0v9 | as function_tt at 0.9 V, tt, ff, fs (ss, sf at 0.9 V in function_corners) | 512 bits | tt 512, ff 512, fs 512 | sim 2026-12-26 | extracted | met |
| pattern_0v8_ss (stretch) | as function_tt, ss 0.8 V | 512 bits | 512 | sim 2026-12-26 | extracted | met (stretch) |
| t_access | CLK rise to last Q, ss 0.9 V, 0 and 85 C, corner models, no local mismatch | <= 8 ns | 7.2175 ns (0 C), 6.3482 ns (85 C); 5.9342 and 5.2670 ns before the wire loads between blocks (CI 2026-12-26, 02:15) | sim 2026-12-26 | extracted | met (plan target 6 ns: not met) |
| hsnm_mean | hold margin at 0.7 V, VSSA at its bound 0.15 V, 50 samples, every corner, 0 and 85 C | >= 0.05 V | worst 0.2100 V (fs 85 C) | CI | schematic (bitcell) | met |
| hsnm_sigma | as hsnm_mean | <= 0.075 V | worst 0.0100 V (sf 0 C) | CI | schematic (bitcell) | met |
| goal hsnm_mean - 4 hsnm_sigma | worst mean less 4 x worst sigma | >= 0.05 V | 0.170 V | CI | schematic (bitcell) | met |
| wm_mean | VDD less the wordline write-trip at 0.9 V, 50 samples, every corner, 0 and 85 C | >= 0.1 V | worst 0.2847 V (ss 0 C); sweeps: 0.2847 V (ss 0 C) | CI; sweeps `wm_ss` | schematic (bitcell) | met |
| wm_sigma | as wm_mean | <= 0.2 V | worst 0.0227 V; sweeps: 0.0224 V (ss 0 C) | CI; sweeps `wm_ss` | schematic (bitcell) | met |
| goal wm_mean - 4 wm_sigma | worst mean less 4 x worst sigma | >= 0.1 V | 0.194 V | CI | schematic (bitcell) | met |
| i_retention | leakage a bit, read port included, worst stored pattern, ff 0.7 V 85 C | <= 600 pA | 299.1 pA (checkerboard; VSSA 0.110 V); sweeps: 299.1 pA | CI; sweeps `retention_ff` | extracted (array, precharge, write drivers) | met (target 450 pA) |
| e_read | read energy a 16-bit word, tt 1.2 V, the worst read: 0xFFFF after 0x0000, every address bit moving | <= 2 pJ | 2.311 pJ (control and registers 1.001, sense and output 0.608, array 0.468, decoder 0.233 pJ); half-ones word 1.883 pJ | sim 2026-12-26 | extracted | **not met** (pending after three recorded attempts) |
| model_access | model's read access against the extracted macro's, tt | <= 10 % | 0.375 % (model 2.115 ns, transistors 2.1071 ns); off the table, 1.05 V 85 C: 1.551 % | sim 2026-12-26 | model against extracted | met |

### The project's own rows (not locked), for reference

| row | limit | figure | netlist |
|---|---|---|---|
| words_tt | 512 bits (distinct words) | 512 (sim 2026-12-26) | extracted |
| retention_macro_periphery | periphery <= 77 nA, ff 0.7 V 85 C, whole macro in retention | 181.59 nA (array 60.65, macro 242.24 nA) (sim 2026-12-26): **not met** | extracted array, periphery schematic |
| toggle_hold_tt, _ff, _ss | 192 bits | tt, ff 1.32 V, ss 0.9 V 0 C: 192 each (sim 2026-12-26); ss 0.9 V 85 C: 192 (the access run of the CI run of 2026-12-26 from 21:51); sweeps (older netlist): 192 at all 15 access points | extracted |
| short_clk_high_tt, _ss | 96 bits with CLK high 1 ns | 96 at tt (access 2.1078 ns) and ss 0.9 V (access 7.2555 ns) (sim 2026-12-26) | extracted |
| write_1to0_read_tt | 48 bits | 48 (sim 2026-12-26) | extracted |
| write_1to0_read_mc, write_1to0_margin0_mc | every sample right; '0' margin >= 40 mV | 20 samples at ff, fs 1.32 V and ss 0.9 V: all right, least margin 166.9 mV (CI 2026-12-26 (02:15, commit d06c2c3)) | schematic column, extracted line loads |
| hold_q_clk_stop, hold_q_ret_fall | 0 flips | 0 and 0 at ff 1.32 V 85 C, tt 1.2 V and ss 0.9 V 0 C (CI 2026-12-26 (02:15, commit d06c2c3)) | schematic column, real ctrl and row decoder |
| idle_wordlines_tt, _corners | <= 0.1 V | 1.11 mV (tt), 0.60 mV (ss), 1.75 mV (ff) (sim 2026-12-26) | extracted |
| read_margin_ss, _ff | >= 0 after the 40 mV offset budget | least 134.62 mV (ss 85 C), 185.11 mV (ff), 10 samples a point (CI 2026-12-26 (02:15, commit d06c2c3)) | schematic column |
| vssa_lift_min, _max | 0.05 V <= lift <= 0.15 V | extracted: 0.0625 V (fs 0 C) to 0.1258 V (ss 0 C) at all ten points (vssa_lift, 2026-12-25); schematic: 0.055 to 0.129 V | extracted / schematic |
| vssa_bounce | <= 30 mV, ff 1.32 V 0 C | 17.7 mV | extracted |
| retention_round_trip_tt, _ff | 256 bits | 256 at tt 1.2 V and ff 1.32 V 85 C, RET at 0.7 V (sim 2026-12-26) | extracted |
| rbl_half (array) | <= 1.5 ns | tt 0.280, ss 0.932, ff 0.212, sf 0.748, fs 0.209 ns | extracted |

## Curves

Each plot is made by `make datasheet` (tools/plot.tcl) from a recorded sweep in doc/sweeps/; the
CSV's first line names the command, the time, the tree and the netlist. A point that failed is a
row of the CSV saying so, and a red x on the plot's axis.

### Read access against the supply

![access](img/access_vdd.png)

`doc/sweeps/access.csv`: `signoff sim signoff/sram16x16.toml access --corner C --at temp=0 --at
vdd=0.9,1.0,1.1,1.2,1.32` for C = ss, tt, ff; **extracted** array, periphery schematic. All three
corners at 0 C (the slow corner's temperature; the access is longest cold: 6.281 ns at 0 C against
5.488 ns at 85 C, `signoff sim ... access`, 2026-12-25). The plotted sweep is from the netlist
before the register and control change.

| VDD = VDDA (V) | ss (ns) | tt (ns) | ff (ns) | cycle run (ns) |
|---|---|---|---|---|
| 0.9 | 6.097 | 4.248 | 3.051 | 16 |
| 1.0 | 4.071 | 3.056 | 2.222 | 16 |
| 1.1 | 2.833 | 2.277 | 1.755 | 10 |
| 1.2 | 2.282 | 1.789 | 1.463 | 10 |
| 1.32 | 1.775 | 1.463 | 1.216 | 10 |

Every point also held every Q through its latch reset (hold_bits_ok 192 of 192). Runs of 2026-12-24,
ss from 20:57 UTC on commit 34c5e68, tt from 21:10 and ff from 21:23 UTC on commit 6a176f7, each
with the working tree's uncommitted changes of that time (CSV first line).

### Retention leakage a bit against temperature, 0.7 V

![retention](img/retention_temp.png)

`doc/sweeps/retention.csv`: `signoff sim signoff/sram16x16.toml retention --corner C --at temp=0,27,55,85
--at vdd=0.7` for C = ff, tt; **extracted** array with 17 precharge and 16 write drivers (the
retention bench); worst of all-0, all-1 and checkerboard, write-driver supply included.

| corner | 0 C | 27 C | 55 C | 85 C |
|---|---|---|---|---|
| ff | at most 6.79 pA (VSSA 0.030 V, rising 1.47 mV/us) | at most 25.1 pA (VSSA 0.072 V, rising 2.25 mV/us) | **93.2 pA** (VSSA 0.102 V, settled: 0.66 mV/us) | **299.1 pA** (VSSA 0.110 V, settled: 0.02 mV/us; array side 76.6 nA) |
| tt | at most 1.05 pA (VSSA 0.001 V, under the lowest lift) | at most 2.57 pA (VSSA 0.011 V, under the lowest lift) | at most 10.6 pA (VSSA 0.038 V, rising 1.64 mV/us) | at most 43.6 pA (VSSA 0.082 V, rising 1.90 mV/us) |

Runs of 2026-12-26 from 00:31 UTC (`make sweeps SWEEPS=retention`, commit 3b12d96: the entry order
of review N7, RET_N low at 0.7 V). Every point runs to its end. Two points settle (ff 55 and 85 C;
the i_retention point equals CI's). At the other six VSSA is still rising at 20 us, faster than the
bench's 1 mV/us or from under the lowest lift of any corner (0.05 V), so the bench refuses the
figure; the worst pattern's current at 20 us (hollow markers) bounds the settled leakage from
above, as the lift still grows and VSSA's charging current is in the supply current. At low
leakage the lift builds by tenths of a mV/us (tt 0 C), hundreds of microseconds to its level, far
beyond a transient of this size. The 0 C figures also carry ngspice's gmin conductances (1e-12 S,
the configuration's setting; doc/failures.md, model section), another reason to read them as
bounds. These figures are the array side only (cells, precharge, write drivers); the whole macro
in retention is in its own row (retention_macro).

### Hold butterfly at 0.7 V with the array source lift

![butterfly](img/butterfly.png)

`doc/sweeps/butterfly.csv`: `signoff sim build/sweeps/butterfly.toml butterfly --corner tt --at
vdd=0.7` (benches/butterfly.sp: the hsnm bench's cell and method, no mismatch, run with VSSA at the
footer's bound 0.15 V and at 0); **schematic** bitcell, tt 27 C, run of 2026-12-24 21:10 UTC. INV1
drives Q from QB, INV2 drives QB from Q; both curves are drawn as (Q, QB). Largest square in the
smaller lobe: 0.239 V with the lift (hsnm_lift_v), 0.306 V without (hsnm_nolift_v). The lift costs
hold margin and buys leakage (retention above); the rows judge it at the bound with mismatch
(hsnm_mean, hsnm_sigma).

### Write-trip spread

![write margin](img/write_margin.png)

`doc/sweeps/wm.csv`: `signoff sim signoff/sram16x16.toml wm --corner ss --at temp=0 --at vdd=0.9
--samples 50`; **schematic** bitcell with fixed-seed mismatch, ss 0 C (the corner of the least mean
in CI). Each sample's margin is the worse of the write-1 and write-0 trips.
Mean 0.2847 V, sigma 0.0224 V, mean - 4 sigma 0.195 V against the 100 mV goal; least sample
0.237 V, greatest 0.341 V; every sample flipped both ways (run of 2026-12-24 21:10 UTC).

### Layout

![array](img/array.png)

The drawn array, 70.2 x 59.4 um with its tie columns and footer (`make layout`, `tclsh
layout/png.tcl`; doc/layout.md). DRC clean, LVS match (signoff/array.toml, SIGNOFF PASS).

## Not yet measured

- Setup and hold times of CE, WE, A and D against CLK; CLK-low minimum; least cycle time; least
  CLK-high for a write.
- Input capacitance of the pins, Q drive strength and its delay against load.
- Supply current in operation: standby leakage at full supply, write energy, read energy other than
  at tt 1.2 V (e_read: 2.311 pJ worst word, 1.883 pJ half-ones, sim 2026-12-26).
- The retention entry and exit times (the round trip's schedule is fixed: 1 V/us ramps, RET high a
  cycle after the ramp down, low a cycle before the ramp back).
- Mismatch of the array source lift; the periphery's layout and the macro's area.
