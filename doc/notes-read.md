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


## 4. Read energy: split and reduction

Every figure in this section is **schematic periphery + extracted array** (the array from
`build/layout/array.gds`, as the configuration lists it), tt 1.2 V 27 C, no mismatch.

### The bench

`benches/energy.sp` instantiates `sram16x16_split` (one supply pin a block group, generated with the
product top) and follows the whole-macro time base of `benches/macro_harness.sp`: t0 = 150 ns, the
cycle set by the supply (10 ns at 1.2 V), TMAX tcyc/50. One idle cycle, writes of 0xAAAA (address
0) and 0x5555 (address 1), six reads alternating 0, 1 (every Q toggles, D keeps following A0);
the figure is each pin's energy over reads 3..6 (CLK rise to CLK rise) divided by four. It fails
the figure (1e9) when any of the 16 bits of the last two reads is wrong or unmeasured, a pin's
measure finds nothing, or its known answer misses: a 100 fF capacitor switched once a cycle from
its own source through 10 kOhm (10 ps edges) must read C VDD^2 = 0.144 pJ within 5 % through the
same code (it reads 0.1416). The earlier bench (20 ns cycles, 560 ns, 100 ps step, Q0 and Q1
checked) gave 2.387 pJ on the same tree where this one gives 2.411 pJ, in 4.3 instead of 10.5
CPU-minutes.

### Runs and split

Runs: `signoff sim signoff/sram16x16.toml energy --corner tt` on each tree (e0 .. e5); the
first column is the earlier bench run with `ngspice -b` on the same netlist as e0.

| pJ a read | earlier bench, tree before | e0, tree before | e1 registers | e2 + control | e4 + sense side, SAE inv_4 | e5 final |
|---|---|---|---|---|---|---|
| e_array_pj (VDDA: array, replica, precharge) | 0.332 | 0.327 | 0.327 | 0.326 | 0.328 | 0.326 |
| e_dec_pj (row decoder) | 0.146 | 0.146 | 0.143 | 0.145 | 0.144 | 0.145 |
| e_sa_pj (sense latches, output latches, Q loads) | 0.664 | 0.676 | 0.678 | 0.672 | 0.579 | 0.590 |
| e_ctrl_pj (control, registers, clock gates) | 1.244 | 1.262 | 1.033 | 0.919 | 0.880 | 0.895 |
| e_wd_pj (write drivers) | 0.0004 | 0.0001 | 0.0001 | 0.0001 | 0.0000 | 0.0001 |
| e_read_pj | 2.387 | 2.411 | 2.180 | 2.062 | 1.931 | **1.956** |

The steps:
- e1, input registers: `cells/dff.sp`, the block's own register bit (22 devices; the kit's
  sg13g2_dfrbp_1 has 34), in two banks on shared clock phases (`inreg`). Its input NAND holds the
  master still while the enable is low (address bank EN = CE, data bank EN = CE and WE), so the 16
  data masters no longer follow D while CKD idles low. inreg 0.26 to 0.04 pJ a read, CKA's
  clock gate 0.05 to 0.03 pJ (it drives two inverters instead of four flip-flop clock inputs).
- e2, control: the write's row-enable delay (dlygate4sd3) takes CKD instead of CLK, so it stays
  still in reads (0.05 pJ); PRE_N from a buf_2 instead of a buf_8 (0.06 pJ).
- e4, sense side: output-latch devices 0.6 to 0.4 um, its driver 1.2/0.6 to 0.8/0.4 um (0.05 pJ);
  the sense latch's reset PMOS 0.5 to 0.3 um (outputs) and 0.3 to 0.2 um (drains), less SAE load
  (0.03 pJ); SAE from an inv_4 (0.025 pJ). With the inv_4 the pattern bench stopped ('timestep
  too small', doc/failures.md), so e5 keeps the inv_8. Under trtol 1 the inv_4 reads 512 of 512
  at all nine pattern points and is taken (cells/ctrl.sp; doc/failures.md, 2026-12-25).

Finer split of e5 (a debugging copy of the run deck with each element of ctrl and inreg on its
own top-level source; the parts add up to e_ctrl_pj within 1 fJ), fJ a read:

| SAE inv_8 (17 latches' SAE gates) | rd register | ROWEN buf_4 | PRE_N buf_2 | WLEN_R buf_4 | SAE nand2_2 | CKA clock gate | delays XD4, XDR | address bank phases + bits | the rest of ctrl |
|---|---|---|---|---|---|---|---|---|---|
| 231 | 91 | 85 | 65 | 59 | 48 | 33 | 28 + 27 | 26 + 17 | 185 |

The same split of e0 (tree before): data registers 146, address registers 112 (with CKA's gate 50
against 33 now), PRE_N buf_8 110, the CLK delay cell 44, SAE inv_8 257. On the other pins of e5:
sense latches 375, output latches with the Q loads 216, precharge (the
bitlines' recharge) 325, decoder 145. The largest remaining parts are fixed by other blocks or by
the read itself: the 17 latches' SAE gates, the '1' bitlines (fully discharged by the time SAE
fires) and every Q toggling into its load.

### The rest of the read after the change

| run (schematic periphery + extracted array) | before | after (e5 netlist) |
|---|---|---|
| access, ss 0.9 V 0 C: t_access_ns, hold_bits_ok (`access --corner ss --at temp=0`) | 6.085, 192 | 6.281, 192 |
| pattern, tt 1.2 V: bits_ok (`pattern --corner tt --at vdd=1.2`) | 512 (CI, doc/failures.md N2) | 512 |
| pattern, ss 0.9 V 0 C: bits_ok (`pattern --corner ss --at vdd=0.9`) | 512 (CI, doc/failures.md N2) | 512 |
| w1r0, tt 1.2 V: bits_ok, idle_wl_max_v (`w1r0 --corner tt`: F7, R2) | not run here | 48, 0.0015 V |
| transistors in the macro (sram16x16_split, flattened) | 4110 | 3884 |

Access by step (same bench and point): registers alone 6.079 ns, with the control change 6.288 ns,
with the sense side 6.281 ns (inv_4: 6.303 ns; 85 C 5.554 ns). The bench's own spread is of the
same order: the same read in different cycles differs by up to 0.35 ns (TMAX is 0.32 ns at ss),
so the 0.2 ns between the trees is not resolved into a cause. The register bit alone (block deck,
ss 0.9 V 0 C, its own clock gate, 15 fF load) has a clock-to-Q (rise / fall) of 0.98 / 1.05 ns
from CLK against the kit flip-flop's 1.12 / 1.05 ns, and a hold requirement no worse than the kit's at ss, ff, fs.

Not done: the 1.6 pJ target. Next levers, by size: the rd register (91 fJ, a lighter resettable
register), the SAE load per latch (tail and XK1, against the offset and '0' margin), the replica
trip (the '1' bitlines are fully discharged when SAE fires). The model's parameter tables
(model/params) were remade on this netlist: `signoff sim signoff/sram16x16.toml model --corner C`
at each corner with MODEL_TABLE_ONLY=1 (the table alone), 2026-12-25. Check run of the landed tree
(`signoff sim signoff/sram16x16.toml energy --corner tt`, 2026-12-25): 1.95562 pJ, the split as e5.

### The worst word (review B2)

The bench above metered a half-ones word (0xAAAA / 0x5555 at addresses 0 and 1). `benches/energy.sp`
now meters each read of a set on its own cycle (CLK rise to CLK rise, every supply pin): half-ones
at addresses 2 and 3 (A0 alone moves), 0x0000 after 0xAAAA, and 0xFFFF at address 15 read after
0x0000 at address 0 and back (all four address bits move, 16 '1' bitlines discharge). e_read_pj is
the worst single read, e_half_pj the half-ones mean; the known answer (CKREF, 0.1416 against 0.144
pJ) is checked on every metered cycle and every bit of the seven reads is read back. A run takes
about 6 CPU-minutes.

Runs: `signoff sim signoff/sram16x16.toml energy --corner tt --at vdd=1.2 --at temp=27` (schematic
periphery + extracted array), 2026-12-26. The worst read is always 0xFFFF after 0x0000 (cycle 9).

| pJ | e0 tree before | e1 RWL ends at SAE's gate | e2 + XK1 2 -> 1 um | e3 + XK1 removed, tail 1.5 um |
|---|---|---|---|---|
| worst: array | 0.609 | 0.566 | 0.511 | 0.446 |
| worst: decoder | 0.229 | 0.228 | 0.227 | 0.227 |
| worst: sense and output | 0.634 | 0.630 | 0.633 | 0.619 |
| worst: control and registers | 0.977 | 0.988 | 0.943 | 0.875 |
| **e_read_pj (worst)** | **2.4495** | **2.4121** | **2.3136** | **2.1663** |
| half-ones: array / decoder / sense / control | 0.325 / 0.145 / 0.571 / 0.912 | 0.303 / 0.147 / 0.575 / 0.916 | 0.275 / 0.143 / 0.578 / 0.869 | 0.241 / 0.146 / 0.563 / 0.815 |
| e_half_pj | 1.9535 | 1.9410 | 1.8646 | 1.7650 |

What the worst word adds to the half-ones word (e0): 8 more '1' bitlines to recharge (array +0.28
pJ: each line about 23 fF swung nearly the full 1.2 V), two more predecode lines rising (decoder
+0.085 pJ), four address registers moving (control +0.065 pJ), and 16 rising Q into their loads
instead of 8 (sense and output +0.063 pJ; the '0' word after it costs 0.518 pJ there).

Where the '1' bitlines end (a debugging copy of the e0 run deck, internal nodes saved, cycle 9):
RWL rises 0.886 ns after CLK, RBLR passes 0.7 V 0.35 ns later, det crosses VDD/2 with RBLR at
0.514 V (the inverter's DC trip is 0.68 V: its pull-up is barely on there), SAE follows 0.2 ns later
with RBLR at 0.272 V and the '1' bitlines at 0.207 V, and RWL fell 0.7 ns after SAE (read register
reset, and2, buf_4, row NAND3, driver): every '1' bitline was at 0 V. Ending RWL at SAE's own gate
(e1) saved only 0.04 pJ: a '1' bitline falls about 2 V/ns at tt, and det -> RWL's fall is still six
gates (about 0.3 ns). A block deck (replica-like line of 23 fF, ctrl's detector and SAE driver, tt
1.2 V and ss 0.9 V) put the alternatives in numbers: a 4 um detector pull-up, or a NAND skewed low
after it, moves sae_n to RBLR 0.51 to 0.54 V (from 0.42 V) at tt but only 0 to 40 ps in time,
since the wider gate slows RBLR itself. A trip that ends the '1' bitlines near VDD/2 needs RWL to
fall about 0.35 ns after it rises at tt, less than the detector and the path to RWL take; a trip
at VREF (a comparator) leaves the '1' bitline at VREF when SAE fires, which the read-margin row
(SAE to decision) does not allow. Not done: a comparator detector with SAE delayed to RWL's fall.

The sense latch's RBL coupler XK1 (2/0.13 um, source = drain = RBL) was 3.6 fF of junction and
overlap on every read bitline (a ramp on one latch, tt 1.2 V: the latch loads RBL with 5.0 fF, 1.4
fF without XK1; the precharge device 0.46 fF) and 2 um of overlap a latch on SAE. Halving it saved
0.099 pJ; removing it and narrowing the tail 2 -> 1.5 um saved 0.147 pJ more (the tail is most
of a latch's SAE load). Its kick compensation is gone: the '0' bitline now dips with the input
pair's channel charge at SAE, which the '0' read margin counts (read_margin rows below).

The rest of the read on the e3 netlist (schematic periphery + extracted array for access; the
read-margin column on cell schematics), 2026-12-26:

| run | before (CI run of 2026-12-25) | e3 netlist |
|---|---|---|
| access, ss 0.9 V 0 C: t_access_ns, hold_bits_ok (`access --corner ss --at vdd=0.9 --at temp=0`) | 5.7122, 192 | 5.4409, 192 (e1 alone: 5.8347, 192) |
| access, tt 1.2 V 27 C (`access --corner tt --at vdd=1.2 --at temp=27`) | 1.7299, 192 | 1.6596, 192 |
| access, ff 1.32 V 85 C (`access --corner ff --at vdd=1.32 --at temp=85`) | 1.2107 at ff 1.32 V (README, CI run), 192 | 1.1712, 192 |
| read_margin ss 0.9 V 0 C, 10 samples: least read_margin_mv (margin0 / margin1 least) | | 137.10 (137.10 / 445.3) |
| read_margin ss 0.9 V 85 C, 10 samples | 208.24 | 134.04 (134.04 / 437.8) |
| read_margin ff 1.32 V 85 C, 10 samples | 295.76 | 180.51 (180.51 / 696.5) |

The '0' margin lost about 70 mV at ss and 115 mV at ff with XK1: the kick it returned. The access
gained 0.27 ns at ss with the lighter bitlines (each line about 3.6 fF less).

The model's tt table (model/params/sram16x16_tt.svh) was remade on this netlist (`MODEL_TABLE_ONLY=1
signoff sim signoff/sram16x16.toml model --corner tt`, 2026-12-26; its block read gives e_read
1.793 pJ at 1.2 V, t_bl 0.588 ns against 0.676); `make model-tb` passes on it (979 checks). The
ss, ff, sf and fs tables are from the netlist before and are not remade; the model bench's access
agreement (model_access) was not run on this netlist.

Pattern at tt 0.9 V 27 C on the e3 netlist (`pattern --corner tt --at vdd=0.9 --at temp=27`,
extracted array, 2026-12-26): 512 of 512 bits.
Read margin with 50 fixed-seed samples at ss 0.9 V 85 C (`read_margin --samples 50 --corner ss
--at temp=85`, column schematic, 2026-12-26): least 131.90 mV (sample 40), mean 137.0 mV. The 50
samples at ss 0 C and ff 1.32 V 85 C were not run (time).
