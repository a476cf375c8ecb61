# Read path: design notes

Blocks: `ctrl` (replica detector and SAE), `sense`, `outlatch`, `precharge`, `vrefcap`; benches
`benches/words_trace.sp`, `benches/read_margin.sp`, `benches/energy.sp`. Every figure here is
from the **schematic** (estimated wire loads, no layout), and names the run that made it.

## 1. The distinct-word failure, traced

Seen before this work: `words` (tt 1.2 V, trapezoidal integration, default tolerance, TMAX 1 ns)
read every '0' of the word as '1' in the reads of cycles 18, 21 and 57 (494 of 512 bits), while
gear read the checkerboard right.

Trace bench: `benches/words_trace.sp`, the words schedule and full array cut after cycle 21
(16 writes, reads of addresses 0..3), internal nodes saved, trap with reltol 1e-4 and TMAX 20 ps;
a copy of its run deck with `method=gear reltol=1e-4` for the other integrator; a copy with the
words bench's own settings (trap, default reltol, TMAX 1 ns). First-cut control (detector
XMDP 0.15/0.5 um, XMDN 0.6/0.13 um; inv_1, nor2_1, buf_8 to SAE).

Runs: `signoff sim build/read/dev.toml words_trace --corner tt --samples 0 --out build/read/wt_trap`
(46 min) and `ngspice -b` on the gear copy (52 min), tt 1.2 V 27 C, no mismatch.

| cycle 18 read (address 0, 0xF0F0), at SAE 50 % | trap, reltol 1e-4 | gear, reltol 1e-4 |
|---|---|---|
| SAE 50 % after CLK 50 % | 1.950 ns (662.097 ns) | 1.944 ns (662.100 ns) |
| RBL0 (a '0' column) | 1.3158 V | 1.3165 V |
| RBL4 (a '1' column) | 0.0626 V | 0.0629 V |
| VREF | 0.8999 V | 0.8999 V |
| RBLR | 0.0114 V | 0.0114 V |
| min RBL0 - VREF, SAE to decision | 0.3234 V at 662.57 ns (RBL0 1.2157, VREF 0.8922) | 0.3234 V |
| losing output OUTB0, lowest | 0.840 V | 0.850 V |
| Q0 / Q4 after the read | 0 / 1 (right) | 0 / 1 (right) |

Cycle 21 (address 3): RBL2 ('0') 1.316 / 1.317 V, RBL0 ('1') 0.063 V, VREF 0.9007 V; right in
both. At tight tolerance the two integrators agree within 1 mV and 6 ps, and both read right.
With the words bench's own settings the same deck (current netlist) does not reach the decision:
ngspice stops with 'timestep too small' at 661.73 ns, in cycle 18's read, with RBLR at 0.096 V
and the detector's output rising (`ngspice -b` on the copy, 8 min). The 494-bit result came from
an earlier netlist and was not reproduced as such.

What the waveforms show (tight trace, first-cut control):
- The '1' bitlines cross VREF at 661.10 ns; SAE comes 1.0 ns later, when RBLR is 0.011 V: the
  detector's 0.15/0.5 um pull-up charges its output only once RBLR has crawled far down its tail.
  SAE's instant therefore rests on a slowly resolving, high-gain node, the very place where the
  loose-tolerance run stops.
- The '0' bitline floats above VDD: +52 mV when PRE_N rises (the precharge PMOS's channel charge),
  +68 mV more when SAE rises (XK1's overlap), then -100 mV as the input device's channel fills.
  The '0' margin at the decision is still 323 mV; VREF droops 7.5 mV.
- The latch's '0' decision is the weak one: both inputs sit far above threshold, DP and DN both
  collapse within about 30 ps of each other, and the losing output OUTB dips to 0.84 V before it
  recovers. A '1' (RBL near 0 V, input device off) cannot flip; a '0' is decided by that race.

Cause: SAE timed by a weak pull-up on the replica bitline's flat tail: a slow, integrator-sensitive
SAE edge (the run stops there at loose tolerance), met by a sense latch whose '0' decision is a
30 ps race; a misplaced or disturbed SAE edge flips every '0' of the word at once, and no '1'.

Fix (cells/ctrl.sp): the detector is a static inverter with a strong pull-up (XMDP 2/0.13 um,
XMDN 0.15/0.13 um), DC trip near VDD - |Vtp| (0.50 V at ss 0.9 V 0 C, 0.68 V at tt 1.2 V), on the
steep part of RBLR; SAE = det and (pre and not RET) in two stages on the critical path
(sg13g2_nand2_2, sg13g2_inv_8) instead of four (inv_1, nor2_1, buf_8).

A failure met on the way: with the trip raised, SAE fired during the supply ramp. RBLR lags VDD
while the precharge PMOS charges it (0.38 V at VDD 0.655 V, 54.6 ns), so the detector saw a
'low' replica line: SAE rose to 0.66 V, the latches evaluated, then reset together at 57 ns, SAE
rang (-33 to +26 mV, trap) and ngspice stopped at 61.1 ns (words_trace with the words settings,
first-cut netlist with the new detector). Fix: SAE is gated by pre (precharge off), which is low
through the ramp and high from CLK rise to the end of every read.

Not confirmed yet: the words run on the present tree stops with 'timestep too small' at 355.9 ns
(cycle 2, a write; `signoff sim signoff/sram16x16.toml words --corner tt --out build/read/words`,
detector without the pre gate, with the footer and array of the present tree); what was run instead: the
words_trace deck with the words bench's own settings (trap, default reltol, TMAX 1 ns) on the
first-cut netlist with only `ctrl` replaced (detector 2/0.15 um, SAE gated by pre through a
nand3_1, logically the final gate): it runs through to 740 ns (6.7 min; the first-cut control
stopped at 661.73 ns) and reads both traced reads right. Cycle 18 at SAE 50 % (1.72 ns after
CLK): RBL0 ('0') 1.249 V, RBL4 ('1') 0.108 V, VREF 0.897 V, RBLR 0.147 V; Q0 = 0, Q4 = 1. Cycle
21: RBL2 ('0') 1.286 V, VREF 0.899 V; Q2 = 0, Q0 = 1. The full words run is still to be made
once the tree's other changes settle.

## 2. Read margin with mismatch

`benches/read_margin.sp`: one data column (read cell in row 15, 15 cells holding the other
value), one replica column (NREP = 1) on RBLR with the same load, precharge, footer, write driver,
the sense latch and output latch, 15 more latches on the shared VREF (their bitlines at the other
value), vrefcap, the real `ctrl` and `rowdec`. Each device is its own instance. '1' read after
writing all cells 0 and the read cell 1; '0' read after writing all 1 and the read cell 1 -> 0 in
the cycle before (F7). margin = min over SAE 50 % .. decision (the winning output at VDD/2) of
VREF - RBL ('1') or RBL - VREF ('0'), less the latch's 4-sigma offset vos4_mv = 40 mV. That is the
sense block's budget (4-sigma offset <= 40 mV), not yet a figure from `sense` with mismatch (not
run: open). The sample's own latch also draws its mismatch, so the offset is counted twice
(conservative). Wire loads follow the kit's cap corner (cap_cpara) since the ss runs; the ff
runs used the nominal estimate (10 % more than bcs: a slightly smaller RBL kick, well inside).

Final control (detector 2/0.15 um, nand2_2, inv_8; the ff and ss sample runs were made before SAE
was gated by pre, which only moves SAE by 0.1 ns), k = 0.75, NREP = 1, fixed seeds:

| run | margin1_mv min / mean / sigma | margin0_mv min / mean / sigma | t_sae_ns | RBLR at detector (mV) |
|---|---|---|---|---|
| `read_margin --corner ss --samples 0` (0.9 V 0 C), final | 521.5 | 221.0 | 4.70 | 279 |
| `read_margin --corner ss --samples 8` (0.9 V 0 C), 4 samples ran, detector without the pre gate | 488.9 / 525.8 / 29.3 | 219.5 / 220.7 / 0.8 | 4.63-4.75 | 278-279 |
| `read_margin --corner ff --samples 8` (1.32 V 85 C) | 607.6 / 656.9 / 27.2 | 310.5 / 317.5 / 5.3 | 1.02-1.06 | 626-648 |
| ss 0.9 V 85 C | not run | not run | | |

With the first-cut control (`read_margin --corner ss --samples 0`): margin1 572.8, margin0 223.6,
t_sae 5.96 ns, RBLR 54 mV when the detector's output crossed VDD/2. Three ss samples with the
intermediate detector (1/0.6 um): margin1 519.6 to 566.0, margin0 221.1 to 222.8.

The '0' read sets the read margin, at ss 0.9 V 0 C: about 220 mV after the 40 mV offset, mean - 4
sigma well above zero at both corners run. The '1' read has 490 to 700 mV: the '1' bitline is
fully discharged by the time the latch decides, whatever the mismatch of the 16 samples.

## 3. Detector trip and k

The trip is no longer a delay: it is the DC threshold of a static inverter with a strong pull-up
(`cells/ctrl.sp`, XMDP 2/0.13 um, XMDN 0.15/0.13 um), 0.50 V at ss 0.9 V 0 C (0.68 V at tt 1.2 V,
0.80 V at ff 1.32 V 85 C; .dc of the pair on the kit models). That is the highest trip a static
inverter gives: its output can only rise once RBLR is below VDD - |Vtp| (P/N 4/0.15 um reached
0.52 V; 1/0.6 um 0.46 V). The row would allow more: the '1' margin is 490 mV or more at every
sample. A higher trip takes a comparator detector (RBLR against a fraction of VREF, enabled by
the read): the next step, worth about 1 ns at ss (RBLR takes 1.2 ns from VDD to VDD/2 and 2 ns
more to the present SAE).

k = 0.75, tolerance +/- 0.05 (the host's reference within 5 % of VDD): at the worst sample the
'0' margin (ss, 219.5 mV after the offset) and the '1' margin (ss, 488.9 mV) both stay above the
45 mV (ss) / 66 mV (ff) that 0.05 VDD moves VREF. k is not lowered to balance the margins: the
NMOS-input latch needs its reference well above threshold at ss 0.9 V (0.675 V against Vt about
0.45 V). NREP stays 1: averaging lowers the replica's spread, and the replica's spread is not what
limits the trip.

| access, ss 0.9 V (`access --corner ss --at vdd=0.9 --at temp=0,85`) | 0 C | 85 C |
|---|---|---|
| first cut | 6.99 ns | 6.53 ns |
| detector 1/0.6 um, nand2_2 + inv_8 | 6.18 ns | not run |
| detector 2/0.15 um, nand2_2 + inv_8 | 6.02 ns | 5.29 ns |
| final (SAE gated by pre through and2_1 + nand2_2) | 6.08 ns | not run |


## 4. Energy split (energy bench on the split-supply top)

`benches/energy.sp` now instantiates `sram16x16_split` (five supply pins at {vdd}); e_read_pj is
the sum of the five, what a single VDD pin would draw (the first cut's single-pin figure was
2.37 pJ; the split bench on the same circuit gives 2.38 pJ).

| part, pJ a read, tt 1.2 V 27 C | first cut | final control |
|---|---|---|
| e_array_pj (VDDA: array, replica, precharge) | 0.324 | not run |
| e_dec_pj (row decoder) | 0.140 | not run |
| e_sa_pj (sense latches, output latches, Q loads) | 0.718 | not run |
| e_ctrl_pj (control, registers, clock gates) | 1.201 | not run |
| e_wd_pj (write drivers) | 0.0001 | not run |
| e_read_pj | 2.384 | not run |

Runs: first cut, `ngspice -b` on the energy run deck with the first-cut `ctrl` put back
(build/read/en_before), tt 1.2 V, no mismatch. The final control was not run through the energy
bench in this round (`signoff sim signoff/sram16x16.toml energy --corner tt` is the run to make).

The control and registers take half (1.2 pJ), the sense side 0.72 pJ. Not reduced in this round.
Where it goes, by estimate (not yet split further): the two clock gates, two cycle registers and
the CLK delay cell of `ctrl` switch every cycle; PRE_N (buf_8, 17 precharge gates) and SAE (17
latches' tails and XK1 couplers) are the largest nets; the energy bench changes D every cycle
(D follows A0), so the 16 data registers' transparent masters toggle even with CKD gated. On the
sense side, each latch discharges DP, DN, its tail node and one output every read, and every Q
toggles into 5 fF plus a buffer input in this bench.

