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

## Retention of the whole macro (review B3)
Bench `benches/retention_macro.sp` (row `retention_macro_periphery`): the whole macro as every
whole-macro bench gets it (periphery schematic, extracted array), four clocked writes at 0.9 V
(rows 0..3, 0xAAAA / 0x5555), an idle cycle, RET high, CLK stopped low, VDD = VDDA ramped to 0.7 V at
1 V/us, 10 us of hold; figures averaged over the hold's last microsecond, each with its change from
the microsecond before. Runs: `signoff sim signoff/sram16x16.toml retention_macro --corner ff --at
vdd=0.7 --at temp=85`, 2026-12-25/26, about 4.5 CPU-minutes each. The split by block group comes
from a cut deck: the same run's deck with the split-supply top (`benches/sram16x16_split.sp`), one
source a group, run by hand with ngspice.

| design | VDD pin (periphery) | VDDA pin (array) | access ss 0.9 V 0 C |
|---|---|---|---|
| before (commit f6a5cb9) | 1326 nA, still falling 6 %/us at 10 us (unsettled) | 61.3 nA | 5.7122 ns (CI run) |
| 1: rowdec and inreg behind RET-gated headers (4 um, 2 um) | 1023 nA, unsettled (the bench's hold check had a probe-name fault; figure read from its log) | 60.5 nA | 5.8432 ns |
| 2: ctrl's gated logic and the replica detector behind a 4 um header; cycle registers, SAE arm latch, PRE_N interlock, RET_N on VDD | 197.3 nA, settled (-0.013 %/us) | 60.5 nA | 6.5758 ns |
| 3: ctrl header 8 um; outlatch driver 0.4/0.2 um, hold pull-ups 0.15/0.5 um | 193.5 nA, settled (-0.013 %/us) | 60.5 nA | 6.3076 ns |
| 3, outlatch driver pull-up 0.5 um (SAE to Q at 0.4 um: 1.0147 ns at ss 0.9 V 0 C, over its 1.0 ns budget; 0.9849 ns at 0.5 um, sense bench) | 193.54 nA, settled (-0.013 %/us); VSSA 0.107 V, -0.009 mV/us | 60.52 nA | 6.2783 ns |

Where the periphery's current went before (cut deck of the first run's deck, at 10.5 us, unsettled):
ctrl and inreg 1004 nA, rowdec 220, sense and output latches 90, write drivers 13. Of ctrl's, about
0.8 uA was the replica detector: RBLR floats in RET (precharge off) and droops to 0.47 V, where its
2 um pull-up and 0.15 um pull-down both conduct; the current grew as RBLR fell, so the hold never
settled. The rest, leakage of the blocks alone at ff 0.7 V 85 C (cut deck, each block on its own
source, inputs at their retention levels, 3 us transient): rowdec 219 nA (the 32 wordline drivers'
pull-ups, 70 um of PMOS off), ctrl's kit cells 194 nA (buf_4 and inv_4 drivers about 12 nA each,
the two dfrbp_1 cycle registers 12.8 nA each, the clock gates 10 nA each), inreg 116 nA (20 register
bits), output latches 75 nA (16), sense latches 37 nA (17: the tail's off current, with the common
source at 0.48 V from VREF), write drivers 13 nA.

Split of the final design (the last run's deck with the split-supply top, at 10.5 us): ctrl and
inreg 75.0 nA, sense and output latches 78.7, rowdec 24.0, write drivers 15.8; VDDA 60.5 (sum of
the VDD groups 193.5 nA, the bench's figure). RBLR sits at 0.44 V with the detector's output at 0 V.

After design 3 (the same cut deck of the blocks: ctrl 63 nA with RBLR at 0.47 V, rowdec 30, inreg
4.6, sense 37, output latches about 44 (16 x 2.2 to 3.3 nA by state), write drivers 13): what stays
on VDD in ctrl is what must hold a level through RET or come back from it in a known state (XRI,
XRNB, the two cycle registers, the SAE arm latch and its clear, the PRE_N interlock: about 55 nA),
plus the three headers' off currents, estimated from the single-device table in the kit notes (4 + 8 + 2 um of PMOS at about 3 nA/um: about 42 nA).

The row is missed (193.54 nA against 77). What is left, and why it was not cut here:
- the headers (about 42 nA): a narrower header costs access (ctrl's at 4 um: +0.73 ns at ss 0.9 V
  0 C against ctrl on VDD; at 8 um +0.44 ns, 6.2783 against 5.8432 ns). A decoupling capacitor on the gated rails would let
  them be narrower, but it slows the rails' collapse in RET (the hold's settling) and was not tried.
- the cycle registers (25.6 nA): gated, they would come back from RET in any state unless their reset
  is held until the gated rail is up (a delayed, rail-qualified reset); not built.
- sense (37 nA) and output latches (44 nA): both must hold through RET (Q is held through RET's fall,
  review B1, bench hold_q; OUT/OUTB both low would set and reset the output latch together), so they
  cannot be gated; a stacked tail in the sense latch doubles SAE's load.

Checks of the gated design (each on the extracted array, periphery schematic, 2026-12-26):
`rettrip --corner ff` (1.32 V 85 C) 256 of 256 bits, VSSA 0.093 V in the hold (24.6 CPU-minutes);
`hold_q --corner ff` 0 and 0 flips (SAE's highest level after RET 27.7 mV; 11.4 CPU-minutes); both on
design 3 with the 0.4 um output driver (commit e1fa8e0), not rerun at 0.5 um. `w1r0 --corner tt`
48 of 48 bits, idle wordlines 1.67 mV (0.5 um driver; 1.65 mV at 0.4 um). `sense --corner ss --at
vdd=0.9 --at temp=0`: t_sae_q_ns 0.9849, kickback 2.62 mV. What RET's fall does to the gated rails:
they come back in a few ns with every register in any state; the cycle registers and the SAE arm
latch stay on VDD and reset, so no row enable, write enable or SAE follows (hold_q's RET case raises
and lowers RET with CLK high; rettrip leaves RET with CLK low).

`hold_q --corner ss` on the gated design first stopped in its power-up ('timestep too small' at
13.3 ns, node named vref, 2026-12-26). Cut to 60 ns, the same deck ran through with ctrl and rowdec
both at their netlists before the headers (commit f6a5cb9) and stopped with either one gated; the
deck runs at TMAX tcyc/10 (2 ns) for its 10 us stops, and a 16 ns cut with a 0.2 ns step limit ran
through. The bench now holds its power-up (0 to t0) near tcyc/50 with rettrip's step pacer: 0 and 0
flips at ss 0.9 V 0 C (2026-12-26, with the read-energy changes merged). The event that the 2 ns
step crossed was not traced.
