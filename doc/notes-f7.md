# F7: write 1 -> 0, then read the same row next cycle, one column with mismatch

Review finding F7: at the end of a write that flips Q from 1 to 0, if CS rises after WWL falls,
MC dumps QB's charge onto X, and X's leftover charge droops the unread '0' bitline of the next
read by 30 to 45 mV, in no budget. `ctrl` ends a write with CS high first, then WWL low, then
WREN low. The whole-macro bench `w1r0` covers this at tt. The short bench `benches/w1r0_col.sp`
(bench `w1r0_col`) runs the same case at ff and fs (1.32 V) and at ss (0.9 V), with fixed-seed
mismatch. Every figure here is **schematic**: the cells' SPICE, with the bitline and row-line
wire loads taken from the extracted array as lumped capacitors.

## The bench

- One column on transistors: 16 `bitcell` instances on one WBL/WBLB/RBL (each its own instance,
  so each device draws its own mismatch), the column's `wdrv`, `precharge`, `sense` and
  `outlatch`, and Q loaded by a kit buffer plus 5 fF. The array source is tied to VSS. The footer
  is not in the bench: in operation it is on, and one column's read current drops only a few mV
  across it.
- VREF is 0.75 x VDD through 1 kOhm onto the **whole** `vrefcap` (about 4.7 pF), with one latch on
  it. The macro puts 16 latches on it, and their kick lowers VREF at SAE. A lower VREF helps a '0'
  read, so the single latch leaves that help out.
- Bitline wire loads come from `signoff extract signoff/array.toml array` (2026-12-24 16:17,
  build/extracted/array.spice). Each is the sum of every parasitic capacitor on the column-0 net,
  with couplings lumped to VSS: WBL0 15.54 fF, WBLB0 13.28 fF, RBL0 12.97 fF. Row 5's lines carry
  the same extraction's wire (WWL5 30.50 fF, RWL5 21.62 fF, CS5 19.72 fF). They also carry the
  row's 16 other cells (15 bitcells and a replica cell) as gate load, so the CS and WWL edges at
  the end of the write are as slow as the array makes them.
- Row lines (row 5, and the other 15 rows shared), D, WREN, PRE_N and SAE come from PWL sources
  with 100 ps edges through kit buffers: buf_2 for CS, about the strength of rowdec's NAND3;
  buf_4 for WWL, RWL, WREN and SAE.
- The sequence starts from a 20 ns supply ramp. c1 writes 1 into all 16 rows. c2 writes 0 into
  row 5: the 1 -> 0 flip. c3 reads row 5 ('0'; the 15 cells holding 1 leak into the floating
  RBL). c4 writes 1 into row 5. c5 reads row 5 ('1').
- Figures: `bits_ok` (of 2). A read counts only if the latch decided that way (one output fell
  and the other stayed high) and Q holds the value at the end of the cycle.
  `margin0_mv` = RBL - VREF at SAE's 50 % point in the '0' read. When SAE or a decision is
  missing, the bench prints -999 (or the run fails).
  Diagnostics:
  - `margin0_pre_mv`: the same at SAE's 10 % point.
  - `margin0_min_mv`: the least RBL - VREF from SAE's 50 % point to the latch's decision.
  - `margin1_mv`: VREF - RBL at SAE in the '1' read.
  - `t_cs_wwl_ns`: CS5 rise to WWL5 fall at the end of the flip.
  - `qb_dip_mv`: QB's dip after the flip.
  - `x_pre_read_mv`: X just before the read.
  - `droop0_mv`: RBL's fall from just before RWL to SAE.
  - `t_rwl_sae_ns`.

## Timing, and why

The edges are ctrl's and rowdec's own. They come from a throwaway deck, not committed: ctrl,
rowdec and the address registers on row 5's load, with the replica line, 16 sense latches and
16 write drivers as load, samples 0, schematic. Each edge is measured from the CLK 50 % point:

| edge (ns) | fs 1.32 V 0 C | ff 1.32 V 85 C | ss 0.9 V 0 C |
|---|---|---|---|
| write: PRE_N high / WREN high / CS low / WWL high (from CLK rise) | 0.13 / 0.16 / 0.57 / 0.76 | 0.12 / 0.30 / 0.57 / 0.74 | 0.47 / 0.80 / 1.73 / 2.33 |
| write end: CS high / WWL low / WREN low / PRE_N low (from CLK fall) | 0.65 / 0.81 / 0.88 / 0.81 | 0.60 / 0.75 / 0.81 / 0.73 | 1.87 / 2.47 / 2.60 / 2.43 |
| read: CS low / RWL high / SAE / RWL low / CS high (from CLK rise) | 0.49 / 0.66 / 1.14 / 1.71 / 1.95 | 0.44 / 0.57 / 1.00 / 1.49 / 1.68 | 1.73 / 2.22 / 4.39 / 6.39 / 7.13 |

The bench takes, at each supply, the slowest corner there (fs at 1.32 V, ss at 0.9 V). The deck
knows the supply but not the process, and the whole-macro benches pick their cycle the same way
(10 ns at 1.32 V, 16 ns at 0.9 V). At 0.8 V the bench scales the 0.9 V edges by 1.5; that value
is not measured.

The gap that F7 is about, CS high to WWL low, reaches the cell as t_cs_wwl_ns = 0.16 ns at ff
and fs and 0.60 ns at ss (run `mc` below), the same as ctrl's.

SAE follows RWL by a fixed delay: the time a cell holding 1 takes to pull the 13 fF bitline down
to the replica detector's DC trip, which cells/ctrl.sp gives as 0.72 V at fs and 0.50 V at ss.
This was measured on this deck with SAE held past the trip: fs 0.222 ns, ff 0.225 ns, ss
0.973 ns, sf 0.782 ns. The bench uses 0.25 ns at 1.32 V and 1.0 ns at 0.9 V.

ctrl itself raises SAE later, through the detector and two gates (0.48 ns at fs, 2.17 ns at ss).
The bench's earlier SAE is harder on the '1' read. It moves the '0' read only by 15 cells'
leakage over the difference, and droop0_mv shows that is under 5 mV.

## Results with mismatch

Run: `signoff sim signoff/sram16x16.toml w1r0_col --corner ff,fs,ss --samples 20 -j 2 --out
build/f7/mc`, corners at their own supply and temperature (ff 1.32 V 85 C, fs 1.32 V 0 C, ss
0.9 V 0 C), seeds 1 to 20. Schematic. 7 min wall, 13.9 CPU-min for the 60 runs, about 20 s a
run at ss.

| figure | ff min / mean / max | fs min / mean / max | ss min / mean / max |
|---|---|---|---|
| bits_ok | 2 / 2 / 2 | 2 / 2 / 2 | 2 / 2 / 2 |
| margin0_mv (SAE 50 %) | 443.9 / 448.5 / 462.7 | 438.3 / 445.0 / 455.9 | 306.7 / 307.9 / 310.1 |
| margin0_pre_mv (SAE 10 %) | 407.5 / 408.8 / 410.4 | 401.5 / 402.7 / 404.2 | 267.1 / 268.2 / 269.3 |
| margin0_min_mv (to decision) | 355.4 / 358.9 / 362.3 | 348.7 / 353.1 / 355.9 | 260.5 / 264.1 / 267.6 |
| margin1_mv ('1' read, SAE at trip) | 195.4 / 234.8 / 285.5 | 191.9 / 236.2 / 288.7 | 41.6 / 109.5 / 201.0 (sd 39.4) |
| qb_dip_mv | 107.9 / 115.1 / 121.8 | 99.5 / 105.0 / 111.5 | 40.6 / 42.8 / 45.7 |
| x_pre_read_mv | 982 / 1039 / 1082 | 881 / 938 / 982 | 396 / 453 / 497 |
| droop0_mv | 0.03 / 0.04 / 0.04 | 0.11 / 0.12 / 0.13 | 2.7 / 3.6 / 4.8 |

How to read this:

- Every read is right in all 60 samples.
- The '0' margin is far above the 40 mV offset: about 0.25 VDD plus two lifts. PRE_N's rise
  couples through the precharge device and lifts the floating RBL about 45 mV above VDDA, and
  the sense latch's SAE coupler (XK1) lifts it another 40 mV by SAE's 50 % point.
- Even the least value up to the decision is 260 mV at ss.
- The unread '0' line does not droop before SAE: under 5 mV at ss and under 0.2 mV at 1.32 V,
  where RWL's coupling through MR outweighs the charge that X takes.
- The '1' read at ss is the thin one, 41.6 mV in sample 7, with an SAE earlier than ctrl's. That
  is the read-margin row's subject, not F7's.

## The reversed end of write (experiment, not committed)

This was checked on a copy of the deck, build/f7/rev/w1r0_col_rev.sp, whose first line says it
is a deliberate test bug. The copy swaps the CS-high and WWL-low times of every write, so WWL
falls 0.16 ns (1.32 V) or 0.61 ns (0.9 V) before CS rises. Runs:

- `signoff sim build/f7/rev/rev.toml w1r0_rev --corner ss,fs,ff --samples 0 -j 2 --out build/f7/revnom`
- the same with `--samples 20 --out build/f7/revmc`.

rev.toml includes signoff/sram16x16.toml and adds that one bench. For comparison, the ctrl-order
deck was run with `--samples 0 --out build/f7/nom`.

| samples 0 | margin0_mv, ctrl order | margin0_mv, reversed | qb_dip_mv, ctrl / reversed | x_pre_read_mv, ctrl / reversed |
|---|---|---|---|---|
| ss 0.9 V | 307.94 | 307.93 | 43.2 / 33.4 | 456.7 / 453.8 |
| fs 1.32 V | 444.34 | 444.34 | 106.0 / 80.0 | 940.8 / 939.8 |
| ff 1.32 V | 447.27 | 447.27 | 116.1 / 89.2 | 1042.5 / 1041.2 |

With mismatch, the same 20 seeds per corner in both decks, so each sample pairs with itself:

| samples 20 | margin0_mv min, ctrl / reversed | paired change, reversed - ctrl (mV) | qb_dip_mv mean, ctrl / reversed | bits_ok |
|---|---|---|---|---|
| ff 1.32 V 85 C | 443.94 / 443.94 | -0.010 to 0.000 | 115.1 / 88.7 | 2 in all 40 |
| fs 1.32 V 0 C | 438.27 / 438.27 | -0.011 to +0.092 | 105.0 / 79.1 | 2 in all 40 |
| ss 0.9 V 0 C | 306.66 / 306.65 | -0.049 to -0.001 | 42.8 / 34.0 | 2 in all 40 |

**margin0_mv does not drop with the order reversed.** The mechanism is too small in this cell:

- QB carries MP1's 0.15 x 1 um gate (the retention pull-ups), so X's charge dips it by under
  120 mV in either order. With the drivers still on, it even dips more, as WWL's fall couples
  through MW2.
- X is recharged through MC to one threshold below QB within about 0.2 ns. It is the same level
  (within 3 mV) long before the next cycle's read.
- In the read, CS's fall couples X down by about 0.27 V in both orders, and RWL's rise outweighs
  the charge that X then takes from RBL.

So the ordering that ctrl guarantees is harmless either way here, and this bench cannot catch a
reversed order through margin0_mv. The charge sharing that the review budgeted at 30 to 45 mV
measures under 5 mV (droop0_mv) with the ctrl order and with it reversed.

## A measure that finds nothing

A copy whose SAE never rises (build/f7/nosae/nosae.sp, a deliberate test bug; `signoff sim
build/f7/nosae/nosae.toml w1r0_nosae --corner fs --samples 0 --out build/f7/nosae_run`, with two
trial rows on bits_ok and margin0_mv) printed bits_ok = 0 and margin0_mv = -999. signoff marked
both rows "not measured" (failing), because the SAE measures found nothing and other figures rest
on them.

## Not run

- sf and tt with mismatch.
- 0.8 V: its edges are unmeasured.
- The extracted array in place of the schematic cells with lumped loads.
- The macro's 16 latches kicking VREF, and the footer.
