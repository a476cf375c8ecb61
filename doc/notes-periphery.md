# Row decoder and read column periphery: design notes

Blocks: `rowdec`, `sense`, `outlatch`, `vrefcap` (ports and contract in `design-notes.md`). Benches:
`benches/rowdec.sp`, `benches/sense.sp`. All figures below are schematic, from `signoff sim
signoff/sram16x16.toml BENCH --corner C --samples 0` (no mismatch) unless a line says otherwise.

## rowdec
- Two 2-to-4 predecoders (NAND2 + inverter, line driver 2/1 um) on A1A0 and A3A2; one row slice a
  row: CS = NAND3(PA, PB, ROWEN) driving the line directly (NMOS 1.2 um stacked, PMOS 0.6 um),
  RWL and WWL = NAND3 + inverter (RWL driver P 2 / N 0.8 um, WWL driver P 2.4 / N 1 um).
- CS is one stage from ROWEN, RWL and WWL two stages from WLEN_R / WLEN_W: with the control's
  order (ROWEN before WLEN_*, WLEN_R off before ROWEN off) CS leads at the start and trails at the end.
- The enables must reach the decoder only after the predecode has settled: at ss 0.9 V 0 C the kit
  flip-flop's clock-to-Q is 0.61 ns and the predecoder 0.34 ns. With ROWEN at CLK + 0.5 ns the
  previous row's CS fell fully (glitch_cs_mv = 801 at ss; see failures). The bench now raises ROWEN
  at CLK + 1.1 ns and WLEN_R / WLEN_W at CLK + 1.4 ns (buffer inputs); the control must keep ROWEN
  at least about 1.0 ns after CLK at ss.

rowdec bench (whole schematic array from cells/array.sp as load, no wire resistance in it, so the
far end is the line node), read of row 15 after all four address bits change, read of row 0, write
of row 5:

| figure | ss 0.9 V 0 C | tt 1.2 V 27 C | budget |
|---|---|---|---|
| t_rwl_ns (CLK -> RWL15 50 %) | 1.83 | 1.54 | <= 2.0 at ss |
| t_cs_ns (CLK -> CS15 50 % fall) | 1.49 | 1.23 | before RWL |
| t_wwl_ns (CLK -> WWL5 50 %) | 1.86 | 1.55 | |
| t_clk_a_ns (kit flip-flop clock-to-Q, A3) | 0.61 | 0.21 | |
| t_a_pre_ns (A3 -> predecoded PB3) | 0.34 | 0.12 | |
| t_wlen_rwl_ns (WLEN_R -> RWL15) | 0.41 | 0.14 | |
| t_rowen_cs_ns (ROWEN -> CS15) | 0.33 | 0.11 | |
| t_rwl_rise_ns (10-90 %) | 0.25 | 0.10 | |
| cs_before_rwl, rwl_off_before_cs | 1, 1 | 1, 1 | 1 |
| cs_before_wwl, cs_off_before_wwl | 1, 1 | 1, 1 | 1 |
| glitch_rwl_mv / glitch_wwl_mv / glitch_cs_mv | 0.8 / 0.8 / 29 | 1.4 / 1.3 / 44 | small |
| e_rowdec_pj (one read cycle, all 4 address bits change) | 0.108 | 0.208 | 0.15 at tt 1.2 V |

Address/enable -> far-end RWL is 0.34 + 0.41 = 0.75 ns of logic at ss; the rest of t_rwl_ns is the
register and the enable timing that the bench assumes for the control. The energy row is missed for
the worst address change (both predecoders switch two lines each); a read that changes one predecoder
costs less, not measured yet. Not run: ff, sf, fs; 0.7 V; mismatch.

## sense, outlatch, vrefcap
- sense: StrongARM latch. Input pair 1.5/0.5 um (WL 0.75 um2: pair sigma 6.4 mV by Pelgrom at 3.9
  mV um), tail 2/0.13 um, latch NMOS and PMOS 1/0.2 um, reset PMOS 0.5 (outputs) and 0.3 um (drains).
  XK1, an overlap coupler from SAE onto RBL (2/0.13 um, no channel at the decision level), returns the
  input's channel charge to the 20 fF bitline when SAE rises.
- outlatch: two NAND2 (0.6 um devices, 0.3 um hold pull-ups) and an inverter driver (1.2/0.6 um). The
  OUT/OUTB devices sit at the bottom of the NAND stacks so the sense latch's load does not depend on
  the held Q (this was a 16 mV hysteresis, see failures).
- vrefcap: 20 NMOS of 5 x 4 um (400 um2), gate on VREF. 4.73 pF at 0.765 V, ss 0 C (by a 40 mV ramp,
  I / slope, in the sense bench); 5.03 pF at 1.02 V tt.

sense bench (16 latches on one VREF through 1 kOhm, SAE from sg13g2_buf_8, RBL through 5 kOhm onto
20 fF, every Q into sg13g2_buf_1 + 5 fF), no mismatch:

| figure | ss 0.9 V 0 C | tt 1.2 V 27 C | budget |
|---|---|---|---|
| sense_offset_mv (systematic, no mismatch; +/- 1 mV steps) | 10.6 | 14.6 | 4 sigma <= 40 |
| kickback_mv (peak VREF excursion from 0.85 VDD after 100 ns, 14 of 16 latches reading 1) | 7.1 | 12.9 | <= 10 |
| t_sae_q_ns (100 mV input, worse edge) | 0.87 | 0.31 | <= 1.0 at ss |
| vrefcap_pf | 4.73 | 5.03 | >= 2 |
| reset_ok | 1 | 1 | 1 |

The offset figure is one rising input ramp (reads of 1 before the threshold, then 0), 2 mV a cycle;
at the threshold up to two cycles stay unresolved 1.3 ns after SAE (sense_unresolved, metastable), and
at tt the decision toggled twice across 3 cycles. The systematic part (10.6 mV at ss, 14.6 mV at tt)
leaves about 29 mV (ss) / 25 mV (tt) for 4 sigma of mismatch. Kickback is met at ss and missed at tt
(12.9 mV): the input's channel charge grows with VDD while vrefcap stays 4.7 to 5 pF.

Not run yet: mismatch samples (`--samples 10` at ss), ff/sf/fs, 0.7 V. The bench's VDD draws about 2
uA with SAE low (idd_reset_ua, all 16 latches, output latches and kit buffers together); not yet
resolved into devices.
