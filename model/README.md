# sram16x16 real-number model

`sram16x16.sv` is a SystemVerilog model of the macro for the sensor's digital simulations. It has
the macro's ports (CLK, CE, WE, RET, A0..A3, D0..D15, Q0..Q15) with VREF, VDD, VDDA and VSS as
`real` volts, and three real outputs the transistors do not have: `E_READ_J` (read energy
accumulated since time 0), `I_BIT_A` and `I_MACRO_A` (retention leakage). Parameters: `CORNER`
(tt ss ff sf fs: the table), `TEMP_C` (junction temperature: the delays, the read energy and the
leakage), `QUIET`.

    iverilog -g2012 -I model/params model/sram16x16.sv your_bench.sv
    verilator --lint-only --timing -Wall -Imodel/params model/sram16x16.sv

## Equations

With v = VDD - VSS at the CLK rise and t = `TEMP_C`, each term linear in v between the table's
supply points (0.9, 1.0, 1.1, 1.2, 1.32 V), held outside them, at each of the table's two
temperatures (0 and 85 C), then linear in t between those two and held outside them:

    t_access(v, t) = t_reg(v, t) + t_dec(v, t) + t_bl(v, t) + t_sq(v, t, Q rising | Q falling)

Held, not extrapolated, in temperature: 0 to 85 C is the operating range, and the nearest
simulated figure is the honest one past it. A term's slope in t is not one sign over the supply
range (the delay falls with temperature at 0.9 V at ss, 6.28 to 5.49 ns on the transistors, and
rises at high supply where mobility wins), so a line carried past the end would invent a figure no
run made. (The leakage, below, is extrapolated in temperature: it is about exponential in t.)

| term | from | to |
|---|---|---|
| t_reg | CLK 50 % | the control's read register (ctrl `rd`) 50 % |
| t_dec | read register | far-row read wordline (RWL14 / RWL15) 50 % |
| t_bl | RWL | SAE 50 % (replica bitline past the detector's trip) |
| t_sq | SAE | Q 50 %, the last of the 16 bits, rising and falling apart |

A read's Q bits that rise land at the sum with t_sq rising, those that fall with t_sq falling;
a bit that does not change does not move, and Q holds until the next read. `E_READ_J` grows by
e_read(v, t) at every read asked. `I_BIT_A` and `I_MACRO_A` are the retention leakage at VDDA
(= VDD in retention) and `TEMP_C`, ln-bilinear between the table's points (0.7 to 1.32 V; 0, 28.3,
56.7, 85 C), held at the supply ends and extrapolated in temperature along the end segment.
`I_BIT_A` is a bit as `benches/retention.sp` counts it, (I(VDDA) + I(write drivers)) / 256, worst of
all-0, all-1 and checkerboard. `I_MACRO_A` is the whole macro in retention (RET high, CLK stopped
low, CE low) from both supply pins:
- VDDA: the array side, cells, replica column and read-bitline precharge, the worst of the three
  patterns (`benches/model_leak.sp`);
- VDD: the periphery, control, input registers, row decoder, sense latches, output latches and write
  drivers (`benches/model_periph.sp`: the top's own cells, DC, its array replaced by a stand-in that
  gives the lines their DC paths; the VREF pin's current, into the host's divider, is not counted).

## Unknowns

Q goes X (every bit), and the words named go X, when:
- an input the cycle uses is X at a CLK rise (CE; with CE = 1: WE, A, RET, and D in a write), or
  CLK rises to X; a possible write makes X every word whose address agrees with A's known bits;
- an access is asked below the operating supply (VDD or VDDA under 0.9 V - 0.02 V) or with VREF
  outside k x VDD (k = 0.75 +/- 0.05): the accessed word too;
- RET is used outside its sequence: raised (or X) in a cycle that began with an access, an
  access while RET is high or X, an access at the first CLK rise after RET fell: the accessed word
  too;
- VDDA falls below the retention level (0.7 V - 0.02 V): every word;
- VDD falls below the retention level: Q only.

An idle cycle (CE = 0) uses no other input, so its A, D and WE may be X. Not modelled: write
timing (a write lands at its rise), setup and hold, the supply ramp rate, precharge.

## Tables

`params/sram16x16_<corner>.svh` are GENERATED: `make model` runs the sign-off configuration's
`model` bench at each corner (`tools/model_bench.tcl`), which
1. runs the block benches at the table's points (`tools/model_params.tcl`):
   `benches/model_read.sp`, the macro (its real top, with the estimated wire loads between the
   periphery's blocks, and the access bench's harness) with the array reduced to rows 14 and 15, each line loaded by its wire capacitance read from the extracted
   array, reads of 15, 14, 15 timed from the waveforms, at 0 and at 85 C; `benches/model_leak.sp`,
   the array in retention for the three patterns, and `benches/model_periph.sp`, the periphery in
   retention, both DC over supply and temperature;
2. runs `bench_access.sv` (the access bench's schedule on the model) in Icarus with that table;
3. runs `benches/access.sp` on transistors (extracted array) at the same corner, measured by the
   access bench's own post command, and prints `access_error_pct` beside both times;
4. does 2 and 3 again at the corner's off-table point and prints `access_error_off_pct`: 1.05 V
   (between the table's 1.0 and 1.1 V points, inside every corner's supply range) at the table's
   temperature end away from the corner's own (tt 27 C, ss, sf and fs 0 C: 85 C; ff 85 C: 0 C). The
   model there is interpolated in supply and, except at tt, read at the other temperature point
   than the corner's own; it is the figure that is not agreement by construction (review B4).
   At tt the corner's own point (1.2 V, 27 C) is itself between the table's temperatures.
The block benches are: `benches/model_read.sp` at each supply point at 0 and 85 C (ten runs),
`benches/model_leak.sp` (the array in retention, DC over supply and temperature) and
`benches/model_periph.sp` (the periphery in retention, DC, each held latch, input-register slaves
and output latches, given a state by a 10 kOhm resistor to its rail and checked at every point);
the two whole-macro access runs go first in the same queue, `MODEL_JOBS` at once, each next run
starting as soon as one ends.
`make test` builds the typical table before `signoff run` (`make model-table`), and `[[rebuilt]]`
holds the committed one equal to it. The block runs' results are kept beside their key
(`block_runs.key`, `block_runs.tcl`): an MD5 of the block decks, the project files they include,
the whole netlist and `tools/model_params.tcl`. The sign-off's `model` row at tt takes them from
there (`MODEL_TABLE_CACHE`, set by the Makefile) where the key is its own, so those ten read runs
and two retention runs are made once a CI run; it still runs both whole-macro accesses and the
model's bench. A planted fault's copy has another netlist, hence another key, and makes its own.

Table layout (`params/*.svh`, index = quantity x 32 + point, `P_*` in `sram16x16.sv`): `P_VDD` the
five read supply points; `P_TREG` .. `P_EREAD` the read terms at point = temperature point x 5 +
supply point; `P_LV`, `P_LT` the leakage's supply and temperature points; `P_IBIT` (pA), `P_IMAC`
(whole macro, nA) and `P_IPER` (periphery alone, nA) at point = supply point x 4 + temperature point;
`P_RT` the read terms' temperature points (0, 85 C). A table without `P_RT` entries is from before
the temperature layout: the model reads its delays at every `TEMP_C` as they are and its
`I_MACRO_A` is then the array side alone (it says so at time 0 unless `QUIET`).

## Benches

- `tb_sram16x16.sv` (`make model-tb`, in `make check`): every address with distinct words and
  their complements, Q edges against the equation, read energy, operation at 0.9 V, retention
  entry and exit with 1 V/us ramps and a 10 ms hold, March C- with four backgrounds, the leakage
  interpolation, and every X case; a reset test from power-up (inputs X while CE is low) fails on
  any unknown Q once the first write and read are done. Five instances, one a corner, must agree.
  Prints PASS and FAIL counts; $fatal on any failure. In Verilator (2-state) the X checks cannot
  pass; the others do.
- `bench_access.sv`: the model's access for the `model` bench.

## Agreement with the transistors

The netlist of every figure below: the extracted array with the periphery on its schematic and the
estimated wire loads of the routes between the periphery's blocks (`tools/gen_top.tcl`,
`doc/design-notes.md`, "Wire loads between blocks"), in the whole-macro access deck and in the
read bench alike. Runs that made the committed tables of tt, ff, sf and fs (`signoff sim
signoff/sram16x16.toml model --corner C`, 2026-12-26 from 15:35 UTC (tt) and 15:44 UTC (ff, sf, fs,
MODEL_JOBS=2 each)):

| corner | at the corner's point | error (%) | off the table | error (%) |
|---|---|---|---|---|
| tt | 1.2 V 27 C: model 2.115, transistors 2.1071 ns | 0.375 | 1.05 V 85 C: model 2.927, transistors 2.8823 ns | 1.551 |
| ff | 1.32 V 85 C: model 1.453, transistors 1.4471 ns | 0.408 | 1.05 V 0 C: model 2.257, transistors 2.221 ns | 1.621 |
| sf | 0.9 V 0 C: model 5.027, transistors 5.0146 ns | 0.247 | 1.05 V 85 C: model 2.963, transistors 2.9164 ns | 1.598 |
| fs | 1.32 V 0 C: model 1.706, transistors 1.7007 ns | 0.312 | 1.05 V 85 C: model 2.926, transistors 2.8818 ns | 1.534 |

Read energy of the model's block read at each corner's point (the read bench's reads of 15, 14, 15,
not the `energy` bench's worst word): tt 1.913 pJ, ff 2.433 pJ, sf 1.045 pJ, fs 2.326 pJ.

ss: the committed ss table is older than the wire loads and is in the layout before temperature
(read as one temperature; the model says so at time 0): the periphery's DC bench did not finish at
ss on the RET-gated rails (gmin and source stepping failed; the sweep at 0 C had not finished after
40 minutes and was stopped, 2026-12-26), so no ss table was made since (signoff/pending,
model_table_ss). On the present netlist it reads fast: 6.010 ns against the transistors' 7.2175 ns
at ss 0.9 V 0 C (16.7 %; the access bench, extracted array with the periphery's schematic, CI
2026-12-27 from 12:48), so its access times are optimistic until the table is remade.

Retention on the committed tables at 0.7 V 85 C (DC): tt macro 57.1 nA (periphery 47.2 nA); ff macro
368.9 nA (periphery 301.7 nA). The whole macro in a transient (benches/retention_macro.sp, ff 0.7 V
85 C, 2026-12-26) reads 242.2 nA (periphery 181.55 nA, array 60.65 nA): the DC table is 52 % over the
transient at that point. The cause is not traced (the DC bench's stand-in array and its held latch
states are the first suspects); signoff/pending, model_macro_leakage_gap.

The periphery in retention (`benches/model_periph.sp`, DC, schematic periphery, stand-in array,
2026-12-26, on the netlist before the gated rails): 101.4 nA at tt 0.7 V 85 C against the array's 9.9 nA on VDDA; 653 nA at ff 0.7 V 85 C
(the deck alone with the ff header, run by hand), against about 77 nA of array
(256 x 300 pA): the periphery, not the array, sets the macro's retention current. The replica bitline
floats in retention (precharge off) and settles at DC where the replica column's leakage and its
precharge device's meet; where that is far below VDD the replica detector (a strong-PMOS inverter on
RBLR) conducts: at tt 1.32 V 28 C 1.09 uA, at tt 0 C from 57 nA at 0.8 V to 14 uA at 1.32 V. At 0 C
these figures depend on ngspice's gmin (1e-12 S, the default; the configuration sets none): with
gmin 1e-15 the tt 0 C periphery is 3.2 nA at 0.7 V (11.8 nA at the default), 260 nA at 1.0 V (1213),
12.0 uA at 1.32 V (14.0); from 28 C up the two agree to 4 digits (copies of the deck with gmin set, run by hand). The
0 C leakage figures of the table are therefore the default gmin's, not the circuit's alone.

CPU: about 8 minutes of block benches (ten read-bench runs of 40 to 60 s, the leak bench 2 s, the
periphery bench about 40 s) and 8 to 10 minutes of whole-macro access (two runs) a corner (tt).
