# Design failures of sram16x16

Each failure met while building the first cut: what was seen (bench, corner, netlist), its
cause, and the fix. All runs are on the schematic.

## Cell, array, precharge, write driver

- **Retention missed on the checkerboard (623.8 pA a bit, row 600; retention, ff, 0.7 V, 85 C,
  schematic).** Cause: with floating lines a checkerboard column is a leakage path: the X (and Q)
  nodes of Q = 0 cells feed the floating RBL (WBL, WBLB) through one access device and the Q = 1
  cells drain it through another at VGS = 0, about 2 nA a line; the write drivers' 1 um pull-up
  stacks and inverters leaked 22 nA into their VDD. Sizing on all-1 alone (the plan's worst case)
  hid it. Fix: MW1, MW2, MR at the least-Ioff width 0.2 um; driver pull-ups 0.5 / 0.5 um,
  inverter PMOS 0.15 / 1 um; every pattern printed.
- **Bench deck overrode the run's supply.** Cause: the deck's own `.param vdd=0.7` came after the
  one signoff writes, so every run used 0.7 V whatever --at said. Fix: decks never define vdd.
- **Control-language comparisons read as redirections.** Cause: `<` and `>` in `let` and `if`
  inside `.control` are file redirections in ngspice, so `ok1` was never made and the
  write-margin figure came out -1. Fix: `lt`, `gt`, `and`.
- **Narrow NMOS assumed to leak least.** Cause: the plan's first cut put off NMOS at 0.15 um;
  the kit's models give 391 pA there against 305 pA at 0.2 um (ff, 0.7 V, 85 C). Fix: the
  leakage table first; every off NMOS of the cell at 0.2 um.
- **Lever 2 (MC's series drop) gave nothing.** Cause: MC is a source follower in hold, X sits
  about one Vt below QB whatever MC's width (0.579 V at 0.2 um, 0.587 V at 0.15 um). Kept as a
  recorded attempt; no fix needed.
- **Raised array source (lever 3) cannot be held by a footer that also carries reads.** Cause: a
  footer for 1.7 mA of read current at a few mV leaks, off, about 7x the lifted array's current,
  so VSSA stays within mV of VSS. Fix: lever 3 not built; footer is a plain tie; the study stays
  for the retention regulator.

## Row decoder and read periphery

### Sense latch: VREF kickback 26 to 35 mV on 2.4 pF (sense bench, schematic)
- Seen: benches/sense.sp, tt 1.2 V 27 C, samples 0: kickback_mv = 35 (plain StrongARM latch), 26 with a
  SAE-driven dummy of the reference input on VREF; ss 0.9 V 0 C: 19 mV with the dummy. Row: <= 10 mV.
- Cause: each latch's reference input fills its channel (about 1 to 2 fC) from VREF when the tail turns
  on; 16 latches on 2.4 pF. The dummy, driven through two inverters, released its charge after the
  inputs had taken theirs, so it cancelled the settled charge but not the peak.
- Fix: vrefcap doubled to 20 devices of 5 x 4 um (4.7 pF at ss 0.765 V, vrefcap_pf), dummy removed:
  kickback_mv = 7.1 at ss 0.9 V 0 C, 12.9 at tt 1.2 V 27 C (still over at tt; see notes-periphery.md).

### Sense latch: systematic offset +31 to +57 mV with no mismatch (sense bench, schematic)
- Seen: benches/sense.sp, samples 0: sense_offset_mv = 33 (ss 0.9 V 0 C) and above 62 (tt 1.2 V) with
  the plain latch; still 25 (ss) / 53 (tt) after RBL kickback compensation.
- Causes, in order of size: (1) the output latch's NAND stacks put the OUT/OUTB device on top of the
  stack, so each sense output saw a gate load that depended on the held Q: the latch favoured the last
  decision (hysteresis), read as offset by the rising input ramp; (2) the input pair's channel charge
  pulls the 20 fF RBL down by about 50 mV at SAE rise, against about 10 mV on VREF.
- Fix: (1) OUT/OUTB devices moved to the bottom of the NAND stacks in cells/outlatch.sp (gate load
  independent of Q): 25 -> about 9 mV at ss (10.6 mV in the final bench, 14.6 mV at tt); (2) an overlap coupler from SAE onto RBL (XK1, gate on SAE,
  source = drain = RBL, no channel) returns most of that charge without adding inversion capacitance
  to the bitline.

### Row decoder bench: enables before the predecode glitch the previous row (rowdec bench, schematic)
- Seen: benches/rowdec.sp, ss 0.9 V 0 C, ROWEN at CLK + 0.5 ns, WLEN_R at + 0.8 ns: glitch_cs_mv = 801
  (the previous row's CS fell fully), glitch_wwl_mv = 239, glitch_rwl_mv = 64; at tt the same bench gave
  45 / 1.3 / 1.4 mV.
- Cause: at ss the kit flip-flop's clock-to-Q (0.61 ns) plus the predecoder (0.34 ns) take 0.95 ns, so
  the enables reached the old row before its predecoded lines fell. A false access, not a decoder fault.
- Fix: enables in the bench moved to ROWEN at CLK + 1.1 ns, WLEN_R/WLEN_W at + 1.4 ns (after the ss
  predecode); the control must hold this order at ss (contract note in notes-periphery.md).

### Sense bench: a metastable cycle at the threshold failed the offset figure (sense bench)
- Seen: benches/sense.sp, ss 0.9 V 0 C: sense_offset_mv = 1e9 although the decision flipped once.
- Cause: the bench required every cycle to be resolved 1.3 ns after SAE; with a 2 mV step one or two
  cycles land within a fraction of a mV of the threshold and stay metastable that long.
- Fix: up to two unresolved cycles are allowed (printed as sense_unresolved); more fail the figure.
