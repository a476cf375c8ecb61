# Design failures of sram16x16

Each failure met while building the macro: what was seen (bench, corner, netlist), its cause,
and the fix. All runs are on the schematic unless an entry says extracted.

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

## Whole macro, control and benches

- **Pattern bench did not finish in 30 minutes (pattern, tt 1.2 V, schematic).** Cause: `reltol=1e-4`
  on the whole macro (about 4,400 devices) takes about five times the points of the default; a
  64-cycle run needed more than half an hour. Fix: the configuration's options are
  `method=gear klu` (default reltol): the same run gave 512 of 512 bits in about 25 minutes.
- **ngspice stops with 'timestep too small' in whole-macro runs at 0.9 V and 0.8 V (pattern, tt
  and ss, schematic).** Seen at 665 to 1584 ns, always 4 to 6.5 ns into a read cycle (when the
  replica bitline nears the detector's trip and the sense latches fire) or at the end of the
  supply ramp; the named node changed from run to run (the bench's CLK buffer, the RET buffer,
  the read register). Tried on one failing run (ss, 0.9 V, 0 to 760 ns): itl4=100, gmin=1e-10
  (no change, same time), rshunt=1e12, abstol=1e-10 or 1e-9, reltol=1e-4 (sparse or KLU),
  backward Euler, ideal capacitors in place of the MOS capacitors (each stopped elsewhere);
  trap with reltol=1e-4 and gear with trtol=1 got through. Cause not found; the sense latches
  deciding near their threshold on '0' reads (next entry) is the likeliest trigger. Fix in
  progress: the '0' margin was widened (next entry); the runs that still stop are listed in
  `signoff/pending` with their reason.
- **A '0' read as '1' (pattern, tt 1.2 V, trap integration, schematic: 489 of 512 bits).** Cause:
  with the read bitline floating, the sense latch's input pair (1.5 / 0.5 um, about 11 fF of gate)
  takes its channel charge from the 20 fF bitline when SAE rises: the unread '0' bitline fell
  190 mV (1.25 to 1.06 V) against VREF at 1.02 V (0.85 VDD); with gear integration the same read
  passed by about 40 mV. The block bench had fed RBL through 5 kOhm, which refilled it within
  100 ps and hid the kick. Fix: input pair 1.0 / 0.3 um (4.5 fF of gate, 4-sigma offset about
  40 mV by Pelgrom), and VREF = 0.75 VDD (k frozen for this cut): the '0' margin is 0.25 VDD
  less the kick.
- **Read energy over the row (energy, tt 1.2 V, schematic: 2.58 pJ against 2 pJ).** Cause: the
  periphery takes 2.24 pJ of it (VDD), the array and precharge 0.33 pJ (VDDA); every read fires
  16 sense latches whose input pairs, latch devices and kickback couplers switch on SAE, and the
  replica detector's low trip lets every '1' bitline and the replica bitline swing fully. Not
  fixed in this cut: listed in `signoff/pending` with the figure.
- **Measures that found nothing.** The energy bench's `.meas ... par()` made nodes that `.save`
  did not keep (no value); `w1r0`'s `.meas param='max(...)'` gave no value; `retention` kept the
  last pattern's measures if a transient stopped short. Fix: the measures moved into `.control`
  on saved vectors, and `retention` fails its figure when a transient ends early.
- **Zeros read as ones in the distinct-word bench (words, tt 1.2 V, trapezoidal integration,
  schematic: 494 of 512 bits).** Seen after the input-pair and VREF change above: in the reads of
  cycles 18, 21 and 57 every bit holding '0' read '1', every '1' read right. Cause: not yet
  traced; all zeros of one read failing together points at the read bitlines' common droop
  (kick, precharge state) rather than at a column. Open, listed in `signoff/pending` (words_tt)
  and in doc/design_review.rst (N1).
- **Retention round trip has no figure yet (rettrip, tt, schematic).** With gear integration
  ngspice stops with 'timestep too small' at 59 ns (the end of the supply ramp); with
  trapezoidal integration the 13.5 us run (12 us of it the retention excursion with the clock
  stopped) did not finish in 40 minutes with other runs sharing the machine. Open, listed in
  `signoff/pending`.

## Corners and mismatch (second step)

- **ngspice stops with 'timestep too small' in every whole-macro run but the typical one (N2).**
  Seen on the short case (the pattern deck at ss, 0.9 V, 0 C cut to 700 ns, about 1 CPU-minute
  to the stop): with gear (the first cut's configuration) and the footer in the array the run
  stopped at 98 ns, at the end of the supply ramp, where all 256 cells were still at their
  metastable point (Q 0.41 V, QB 0.48 V at VDD 0.88 V, identical in every cell) and began to
  resolve together; a 500 ns ramp got past the ramp and stopped at the first read's sense
  decision (1065 ns); ramping VDDA before VDD (cells resolved by the absent CS) moved the stop to
  the periphery's latches at 167 ns; gear with reltol 1e-4 stopped at 105 ns, gear with maxord 1
  at 87 ns. The node that the message names (the bench's CLK buffer) is the first node of the
  netlist, not the cause. Cause: gear (BDF2) damps a growing mode at large steps, so a
  regenerative node (a latch at its metastable point, a sense latch leaving its balanced reset)
  is held still while the step grows, then escapes and the step collapses. Fix: trapezoidal
  integration for the whole configuration (one choice, `[spice] options` in
  signoff/sram16x16.toml, with its reason), which integrates a growing mode without damping:
  the same short case ran to 700 ns (364 s, about gear's cost per ns before it stopped).
  Trapezoidal integration alone did not end the stops: pattern at ss 0.9 V (16 ns cycle)
  stopped at 443.4 ns and at tt 1.2 V at 401.8 ns, both at the replica detector's trip and SAE
  of a read; each short case cut before the stop ran through with the array source tied to VSS
  (no footer), with 1 pF on VSSA, and with the resized footer (26 um switch and clamps): the stop
  is a knife-edge of the step control at the read's regenerative events, moved by any small
  change. Status and the full runs at every corner: see signoff/pending and the README.

- **Lift above the bound with the first-cut footer (vssa_lift, sf 0.7 V 85 C, schematic).** Seen:
  a 40 um switch and a 2 um clamp lifted VSSA to 0.164 to 0.172 V (bound 0.15 V). Cause (review
  A2): with the footer removed the array's current falls only from 7.3 to 5.5 nA over a lift of
  0.02 to 0.30 V, and the NMOS clamp is weak at sf, where the cells' PMOS share is large. Fix: a
  26 um switch, a 6 um NMOS clamp and a 0.5 um PMOS clamp for the PMOS share; every corner,
  temperature and pattern now lies between 0.055 and 0.129 V (doc/notes-footer.md).
- **'Timestep too small' during the power-up of the array benches (vssa_lift, retention).** Seen
  at tt, sf and fs 0 C in the ramp and at ff 85 C at the first WREN edge; which corner stopped
  changed with TMAX, stop time and reltol. Cause: the 256 identical cells power up metastable
  (Q and QB near 0.38 V) and resolve together later. A first fix (CS held low in the ramp) still
  stopped: with MC and MN2 both off, X floats. Fix in these benches: every WWL high with D = 0 and
  the drivers on during the ramp, so each cell comes up holding 0; all ten lift runs and both
  retention runs then ran through.
- **The 0 C lift read low (vssa_lift, fs 0 C).** Seen: 0.0395 V, the first step's current moving
  50 % within the step. Cause: lines written at 0.9 V and left floating take milliseconds to settle
  at 0 C. Fix: the drivers and precharge hold the lines through the ramp to 0.7 V and release them
  at 1.9 us: 0.0551 V, 2.1 mV of drift.
- **Every '0' of a word read as '1' (words, tt 1.2 V, trapezoidal integration, first cut: 494 of
  512 bits; N1).** Traced on `benches/words_trace.sp` (the words schedule cut after cycle 21, full
  array): at reltol 1e-4 and TMAX 20 ps trap and gear agree within 1 mV and 6 ps and both read
  right; at the words bench's settings the same deck stops in cycle 18's read with RBLR at 0.096 V.
  Cause: SAE was timed by the detector's weak 0.15 / 0.5 um pull-up crawling down the flat tail
  of RBLR (RBLR 0.011 V at SAE, 1.0 ns after the '1' lines passed VREF), a slow high-gain node,
  meeting a latch whose '0' decision is a 30 ps race (both inputs far above threshold): a
  misplaced SAE edge flips every '0' of a word at once and never a '1'. The 494-bit result itself
  was not reproduced on the later netlist. Fix: a static detector with a strong pull-up (2 / 0.13
  over 0.15 / 0.13 um, trip near VDD - |Vtp|: 0.50 V at ss 0.9 V), SAE in two stages (nand2_2,
  inv_8) (doc/notes-read.md).
- **SAE fired during power-up once the trip was raised.** Seen: RBLR lags VDD in the ramp (0.38 V
  at VDD 0.655 V), so SAE rose to 0.66 V, the latches reset together, SAE rang, and the run
  stopped at 61.1 ns. Fix: SAE gated by the precharge state (`pre`), settled early in an and2_1 so
  that the critical path stays nand2_2 then inv_8 (a nand3_1 there cost 0.45 ns at ss).
- **The F7 charge dump does not show in the '0' margin (w1r0_col, ff, fs, ss, schematic cells with
  extracted line loads).** Seen: with the end of a write reversed (WWL low before CS high) the '0'
  margin moves under 0.1 mV at every corner, with and without mismatch; QB dips 80 to 120 mV at
  1.32 V either way. Cause: QB carries MP1's 0.15 x 1 um gate, so X's charge hardly moves it; X
  recovers through MC within about 0.2 ns, and in the read CS's fall and RWL's coupling outweigh
  the charge X takes. The review's 30 to 45 mV is under 5 mV here. Fix: none needed; no fault
  entry rests on this bench.
- **A '0' margin read at SAE's 50 % point flatters.** Cause: PRE_N's rise lifts the floating RBL
  about 45 mV above VDDA through the precharge device and the sense latch's SAE coupler adds about
  40 mV by SAE's 50 % point. Fix: the row reads the least RBL - VREF up to the decision
  (margin0_min_mv).

- **The step limit alone is no cure (N2, follow-up).** With every whole-macro bench stepping at
  most tcyc/50 the short cases that had stopped (fs 1.32 V at 351.4 ns, tt 1.2 V at 421.8 ns) ran
  through, but a copy of the tt deck at tcyc/80 stopped again at 421.7 ns, and the CI run of this
  step stopped at tt 1.2 V in the last cycle (805.7 ns, CE falling with CLK; the deck now drops CE
  a quarter cycle later, after which tt and every other corner read 512) and in the power-up of
  vssa_lift on the extracted array at five of ten points. The stops remain a knife-edge of the
  step control at regenerative events; the cause inside the device evaluation was not found.
- **Power-up stops of vssa_lift on the extracted array (tt 0 C, ss 0/85 C, sf 0/85 C): the step
  control does not see the wake-up (N2, third look).** Short case: the first pattern's transient
  of each failing run of the CI run of 2026-12-24, cut at 0.8 to 2 us: 36 s to the stop. Seen:
  the accepted steps are TMAX-bound (50 ns) through the 1 us ramp;
  between 0.38 and 0.43 us (VDDA about 0.35 V) the bench drivers, the footer switch's gate and the
  precharge line all move within one 50 ns step, and every later step fails down to 6e-20 s.
  With a 100 ns ramp the steps double from 10 ps to 41 ns without one rejection and the run stops
  at 41 to 56 ns. Cause, as far as measured: in the power-up the currents are pA to nA, below the
  truncation-error floor (abstol 1 pA, chgtol 10 fC against fF-sized node charges), so the
  error estimate lets the step grow across the wake-up and Newton then finds no solution even at
  the smallest step. Tried on the short cases, one change at a time: xmu 0.45 (stop moves to
  0.50 us), xmu 0.4 (passes at tt 0 C), xmu 0.3 and gear (stop), chgtol 1e-16 (stop), chgtol
  1e-17 or chgtol 1e-16 with abstol 1e-14 (tt passes, sf and ss 0 C stop), rshunt 1e12, gmin
  1e-10, itl4 100 (stop), breakpoints every 5 ns through 0.1 to 2 us (passes at four of four
  points, but 4340 steps in 2 us: about ten times the cost of the whole transient), the bench
  drivers on a constant supply (sf 85 C stops at 0.38 us, at RET_N). A step limit of 5 ns
  passes and costs a factor of 10 over the 77 us of each pattern's transient. No fix kept: the
  rows stay pending (signoff/pending) with the schematic figures; the ten points need either a
  step limit that ngspice can change within one transient or a state handed from a short
  power-up run to the hold run.
- **Power-up and write stops of vssa_lift and retention on the extracted array: bench-only step
  pacers (N4, fourth look; runs of 2026-12-25, extracted array, periphery and bench drivers on
  their schematics).** Short case: `tests/cases/powerup_cut.tcl` cuts a run's deck to one pattern
  and 1.3 us (about 30 s a run); without the pacers it stops where the full runs stopped
  (vssa_lift ss 0 C at 0.532 us, retention ff 0 C at 0.420 us, 'trouble with node xbretn.net1').
  Cause, as in the entry above: the power-up's pA to nA currents sit under the error estimate's
  floor and the step grows to TMAX (50 ns). Fix: in `benches/vssa_lift.sp` and
  `benches/retention.sp` a source with no connection to the macro, `BPACE pace 0 V =
  v(pgate)*sin(2 pi fpace t)` on 1 pF, gated on from 0 to 0.8 us (off over 2 ns): trap follows the
  sine in about 7 steps a period, so the step stays near tpace = 1/(7 fpace) there and TMAX alone
  sets the hold's step. Short cases (first pattern, to 1.3 us): tpace 3, 4, 5, 7, 8 and 12 ns ran
  through at the five lift points that had stopped (tt 0 C, ss 0/85 C, sf 0/85 C); 6 ns stopped at
  ss 0 C at 0.630 us and 10 ns at 0.556 us, with the drivers and RET_N settled at the stop (the
  named node at 0.2 mV), so the stop is not only a coarse step across the wake-up and its cause in
  the device evaluation is still not found; 2, 2.5, 3.5 and 4.5 ns ran through at ss 0 C; 2.5, 3,
  3.5 and 5 ns ran through at the retention points that had stopped (3 ns at ff 0/27/55 C and tt
  0/27 C, the others at ff 0/27 C and tt 0 C). Kept: tpace = 3 ns. With this pacer alone every
  full run reached its end but retention tt 55 C, whose checkerboard stopped in its second write
  slot (1.175 us), as it does with no pacer. Tried: the same pacer on to 1.95 us (through the
  writes, RET_N's fall, the ramp to 0.7 V and the lines' release): tt 55 C ran through, but
  retention ff 55 C (all-1, 1.154 us) and tt 27 C (all-1 1.155 us, checkerboard 1.175 us) then
  stopped in the writes; dropped. Kept: a second pacer (BPACE2) at 0.5 ns over the two write slots
  only (1.14 to 1.2 us); the tt 55 C checkerboard's short case ran through at 0.2, 0.5 and 1 ns.
  Full runs with both pacers (`signoff sim -j 1 signoff/sram16x16.toml BENCH --corner C --at
  vdd=0.7 --at temp=T`): vssa_lift ran to its end at all ten points (50.9 CPU-minutes), every lift
  inside 0.05 to 0.15 V (lowest to highest pattern, 0 C then 85 C): tt 0.0810 to 0.0863, 0.0833 to
  0.0921; ss 0.1237 to 0.1258, 0.0694 to 0.0815; sf 0.1046 to 0.1059, 0.1038 to 0.1057; ff 0.0823
  to 0.0898, 0.1040 to 0.1092; fs 0.0625 to 0.0789, 0.0866 to 0.0955 V (lowest fs 0 C, highest ss
  0 C; drift at most 2.8 mV); the five points that ran before give their figures within 1 mV
  (before: tt 85 C 0.083 / 0.092, ff 0.082 to 0.109, fs 0.063 to 0.095 V). Cost of the pacers:
  about 20 s of CPU a pattern (short case at ff 85 C to 1.3 us: 37 against 18 s without them; a
  vssa_lift run now 297 to 316 s, a retention run 181 to 201 s). retention ran to its end at all
  eight points (ff and tt, 0, 27, 55, 85 C; 25.5 CPU-minutes): ff 85 C 299.1 pA a bit, VSSA 0.110
  V, slope -0.07 mV/us, as before; every other point ends unsettled and fails its figure (VSSA
  slope at 20 us: ff 0 C 2.22, 27 C 3.30, 55 C 1.15; tt 0 C 1.45, 27 C 1.86, 55 C 2.38, 85 C 2.93
  mV/us, against 1). At ss, sf and fs, 0 and 85 C (six more runs, 21.1 CPU-minutes) retention also
  ran to its end: fs 85 C 93.8 pA a bit, settled (0.89 mV/us, VSSA 0.096 V); ss 85 C 1.94, sf 85 C
  4.06, sf 0 C 1.02, fs 0 C 1.66 mV/us, unsettled; ss 0 C passes the slope bound (0.31 mV/us, 0.50
  pA a bit) with VSSA at -0.112 V, far under its lift of 0.124 V in vssa_lift: at 0 C the bound
  does not show that VSSA has settled. Seen on the tt 0 C short case (to 3 us): RET_N's fall takes
  VSSA to -8 mV and the ramp from 0.9 to 0.7 V after it (1.4 to 1.8 us) to -0.120 V, from where
  the cold array's leakage lifts it at about 4 mV/us (VSSA -0.067 V at 20 us). Open: the retention
  bench's settling below 85 C (not changed here); the stops' cause in the device evaluation.
- **Retention round trip as chained transients (rettrip, tt and ff, extracted array; branch
  wip/phases).** Idea: ngspice keeps one step limit through a transient, so the round trip runs as
  four transients (writes at tcyc/50, ramp down and hold at 10 ns, ramp up, reads at tcyc/50),
  each starting from the node voltages at the end of the one before (`.ic`, sources written
  {T - tsh}). Seen: with `uic` the devices' internal nodes (NAME#gp, #si: 12,294 of 14,066 node
  voltages), which .ic cannot name, started at 0 V and the first step flipped stored bits (a Q at
  1.2 V fell to 0.73 V); holding the nodes for the initial point (no `uic`) kept every bit, but
  ngspice's KLU cannot add the elements that holding needs, and on Sparse 1.3 the excursion phase
  took 597 steps for its first 200 ns (LTE-bound in the ramp, 66 ms an iteration) and did not
  finish in 25 minutes. Open: the rows stay pending; the next attempt starts the excursion phase
  after the ramp (a quiet state) and checks where the steps go.
- **Retention round trip timed out at one step limit (rettrip, tt and ff, extracted array).**
  Cause: ngspice keeps one TMAX for a transient, so the tcyc/50 that the reads need (N2) held the
  4 us excursion too, where the clock is stopped. Breakpoints are no cure: a pwl source with a
  point every 0.2 ns took 4,460 points for 1,000 intervals (each breakpoint cuts the next step to
  a tenth of the spacing). Fix (benches/rettrip.sp): TMAX = tcyc and a bench-only step pacer, two
  B sources (gate x sin and gate x cos at fpace) on 1 pF each with no connection to the macro: the
  truncation-error control on their 1 pC charges holds the step while the gate is 1 (up to the
  excursion, and from 50 ns before RET's fall on), and TMAX alone rules over the ramps and hold.
  The deck prints the largest step of each window (step_clocked_max_ns, step_hold_max_ns). Met on
  the way, on the pacer alone (tcyc 10 ns): one phase at 8.3/tcyc (the draft) stepped up to
  1.17 tcyc/50, as its bound loosens where the sine's third derivative passes through zero; one
  phase needed 10/tcyc (7,414 points); two phases step at most 0.93 tcyc/50 at 7.5/tcyc and
  0.88 tcyc/50 at 8/tcyc (6,526 points). Runs of 2026-12-25: a short case (thold 0.3 us, tt
  1.2 V, 7.5/tcyc: 11.0 CPU-minutes, 4,962 points, largest clocked step 0.187 ns) read every bit
  right (counted with that check lifted, on a copy of the script) but gave bits_ok -1: its reads
  started at cycle 163, and tools/readback.tcl takes only a first read cycle at 2 mod 16. Fix: the
  stopped clock keeps that rounding, and RET's fall and the pacer's return follow the clock's
  return, so the rounding's extra stopped cycles run at TMAX. With that deck at 7.5/tcyc, tt
  1.2 V read 256 of 256 (11.2 CPU-minutes), but ff 1.32 V 85 C stopped ('timestep too small') at
  4.9012 us, 1.23 ns after the CLK rise of the tenth read (within its access), after steps of 30
  to 90 ps, well under the pacer's bound: a stop as in N2, not a step the pacer let grow. Copies
  of that run's deck at 8/tcyc and 9/tcyc both ran through and read 256 (12.0 and 12.4 CPU-minutes,
  largest clocked step 0.175 and 0.156 ns); the bench keeps 8/tcyc. The stop was moved by a
  different step sequence, not cured: N2's cause stays open.
- **The read-margin bench at a 100 ps step lost samples (read_margin, CI run of 2026-12-24 from
  22:58, schematic column).** Tried to cut the bench's CPU by a third: on two samples at ss 0 C
  the margins moved under 1 mV ('0') and 8 mV ('1'), and 200 ps already lost one. In CI's 30 runs
  sample 4 at ss 0 C read -999 mV (a wrong or missed read) with two more values out of bounds,
  and sample 8 at ff gave no '0' margin (its measure window missed). Cause: the decision is a
  race of tens of ps that a 100 ps step can jump; two samples were no test of it. Fix: back to
  50 ps, as in the CI run before, where all 30 runs held.
- **A right '0' read counted as wrong (read_margin, ss 0 C sample 1, TMAX 0.2 and 0.4 ns, schematic
  column).** Seen while cutting the bench's CPU: margin0_mv -999 at both step limits, where 50 ps
  read 221.7 mV. Q was 0 at -98 nV: the bench took any Q under 0 V for the sign of a measure that
  found nothing (its default is -1), and trap's ringing leaves a right '0' a few uV either side
  of 0 V (q6 from -9.6 to +5.2 uV over ten samples at ss 0 C). Fix: only a Q under -0.5 V is
  'not found'. The -999 of sample 4 at ss 0 C in the 100 ps run above may have been this check
  rather than a wrong read; that run's logs were not kept, so it is not shown either way.
- **The read-margin bench's TMAX follows the time base (tcyc/50 = 0.4 ns; runs of 2026-12-25,
  `signoff sim -j 3 signoff/sram16x16.toml read_margin --samples 10`, schematic column, under
  trtol 1).** Against the 50 ps runs of the CI run of 2026-12-25 from 14:21, sample by sample:
  ss 0 C worst 217.18 mV (50 ps: 216.57), each '0' margin within 2.2 mV and each '1' margin
  within 3.7 mV; ss 85 C worst 212.38 mV (212.98), within 2.2 and 7.0 mV; ff 85 C worst 307.91 mV
  (306.91), within 2.3 and 12.6 mV.
  CPU: 56 s a run against about 100 s. The margins move by a few mV with the step, as a margin
  does; the rows' bound (0 mV) is 212 mV away.

## Step control (review B5)

The record of the configuration's step control, chosen in `signoff/sram16x16.toml` ([spice]).
Short cases are copies of `signoff sim` run decks cut by `tests/cases/step_cut.tcl` (one change
at a time, the rest as the run deck; CPU from /usr/bin/time, one thread, 2026-12-25; the first
block's runs shared the machine with others, so their CPU is rough). Trap unless named.

- **Power-up case (pattern deck, ss 0.9 V 0 C, cut to 200 ns, extracted array).** The supply
  ramps to 100 ns with CLK low and CE low; the address registers' slave latches (cells/dff.sp:
  CKA idles low until the first CE cycle, so the slave holds whatever the ramp left) come up at
  their balanced midpoint (AR0..AR3 at 0.35 to 0.41 V with VDD at 0.80 to 0.85 V, 88 to 94 ns) and
  resolve about 95 ns in from numerical noise. With trtol 1 and TMAX 0.64 ns the last accepted
  step (TMAX) moved the predecoder's xpa.an from 0.52 to 0.58 V and no later step converged
  (94.77 ns; waveform dump of every node from 88 ns). Results:

  | TMAX | default | trtol 1 | chgtol 1e-15 | trtol 1 + chgtol 1e-15 | others |
  |---|---|---|---|---|---|
  | 0.32 ns (tcyc/50) | ends (90 s, 711 points) | | | | |
  | 0.4 ns | stops 184.7 ns (104 s) | ends (95 s) | ends (96 s) | ends (173 s) | trtol 2 ends (94 s); gear + trtol 1 ends (128 s) |
  | 0.64 ns | | stops 94.77 ns | stops 94.91 ns | ends (208 s, 1150 points) | |
  | 0.8 ns | stops 87.5 ns | stops 94.2 ns | stops 94.2 ns | ends (191 s) | chgtol 1e-16 stops 94.6 ns; gear + trtol 1 stops 94.8 ns |

  The ss 0.8 V deck (tcyc 24 ns) cut at 370 ns with trtol 1 and TMAX 0.96 ns (twice tcyc/50)
  stopped at 108 ns, in the same power-up.
- **Read case (pattern deck, ff 0.9 V 85 C, cut to 515 ns).** Default: stops at 504.5 ns in a
  read (SAE 0.008 to 0.543 V in one TMAX step; 6 CPU-minutes to the stop). trtol 1: ends
  (603.6 CPU-s, 3961 points). trtol 1 + chgtol 1e-15: ends (1192.8 CPU-s, 7785 points: 1.98 times
  trtol 1). tt 0.9 V cut at 670 ns (default stops at 655.5 ns): trtol 1 ends (925.7 CPU-s).
- **Choice: trap, KLU, trtol 1, TMAX tcyc/50.** The cause is one: with trtol 7 and chgtol 1e-14 C
  the local truncation error of a node holding a few fC is under the tolerance whatever it does,
  so a TMAX step lands across a regenerative event (a latch resolving, SAE's edge) and Newton
  cannot follow it from there. trtol 1 (the estimate taken at its face value) carried every stop
  at the time base's TMAX at about 1.65 times the default's CPU per simulated ns; chgtol 1e-15 on
  top also carried the power-up at twice TMAX, but at twice trtol 1's CPU on the read case (about
  3.3 times the default), more than CI's time allows for nine pattern runs. The power-up stop at
  twice TMAX stays a known margin of this choice: `make robust` runs TMAX doubled and records it.
  Gear is not taken (it damps a latch's growing mode at large steps; N2).
- **Retired with it:** the model bench's retries at other step limits (tcyc/80, tcyc/37).
- **Kept: the power-up pacers of vssa_lift and retention (trtol 1 does not carry them).** Short
  cases cut by `tests/cases/powerup_cut.tcl` from the run decks of the CI run of 2026-12-25 from
  14:21 (all three patterns, to 1.3 us, pacers out, trtol 1; 30 cases, 19 to 28 CPU-s each):
  vssa_lift stops in the power-up at tt 0 C (0.419 us), ss 0 C (0.541 us), sf 0 C (0.425 us),
  sf 85 C (0.382 us) and fs 0 C (0.457 us), every pattern alike; it runs through at tt, ss, ff
  and fs 85 C and ff 0 C, and retention at ff 85 C runs through. With trtol 7 the same points
  stopped (N4 above): the power-up's pA to nA currents are under the error estimate's floor at
  either trtol, so the step still grows to TMAX (50 ns) there. The pacers stay as they are.
  rettrip's pacer is of another kind: it holds the time base's tcyc/50 in the clocked windows
  while TMAX is tcyc over the 4 us excursion (at tcyc/50 throughout its hold alone would take
  about 20000 steps in place of about 400), so it is kept for the time base, not for a stop.
- **Figures moved with the step control.** The whole-macro access at tt 1.2 V 27 C read 1.8837 ns
  with trtol 7 (`signoff sim ... access --corner tt`, 2026-12-25, before the change) and 1.7029 ns
  with trtol 1 (the model bench's whole-macro access run, same netlist, 2026-12-25): 10 % from
  the step control alone, about one TMAX step (0.2 ns) at the output edge. Every timing figure
  of the configuration is rerun under the new control (CI); `make robust` checks that the access
  no longer moves by more than 1 % with TMAX and reltol.
  The block terms of the model's table moved more: at tt 0.9 V the decoder term read 1.423 ns
  with trtol 7 and 1.124 ns with trtol 1 (t_bl 1.621 and 1.532 ns; `make model`, 2026-12-25,
  model/params/ before and after, with the armed SAE of B1 in the second); the decoder's path
  does not pass the B1 change, so its 21 % is the step control's.
- **The planted replica fault is caught again.** Under trtol 1 the model's block read bench reads
  right at every supply with the replica's MR five times long (with trtol 7 it read wrong at
  1.32 V and gave no figure), and model_access reads 14.922 % against its bound of 10 % (model
  1.957 ns, transistors 1.7029 ns; `signoff sim signoff/sram16x16.toml model --corner tt` on a
  copy with tests/faults/replica_read_device_long.patch applied, 2026-12-25). The model bench
  now also prints a failing figure (999 %) when a block read goes wrong, so a wrong read is a
  failing row, never a missing figure.

## Layout of the array

- **Duplicate devices on a rerun of the layout script.** Magic reloaded the .mag files left by the
  previous run and drew over them. Fix: the script deletes build/layout/*.mag before drawing.
- **Devices offset by their own origin.** `getcell` without reference points placed each device by
  its lower-left corner. Fix: `getcell ... child 0 0 parent x y`.
- **Footer vias off their strips.** Tcl integer division gave 40/20/4 = 0 and -2/4 = -1; LVS found
  10 unconnected strips. Fix: `double()`.
- **Wrong footer finger pitch.** The dogbone pitch of 0.2 um fingers (0.57 um) was assumed; 2 um
  fingers sit at 0.51 um. Fix: the pitch comes from the generated device's bounding box.
- **Magic's extraction hung.** ext2spice had not finished after 10 minutes once the PMOS clamp's
  gate was strapped on Metal1 onto its source strip. Fix: the gate goes to VSS through its own
  via. The root cause was not found.
- **The first rule script measured stored tiles.** A wire under vias is split into several tile
  types, so no Metal1 line counted as wide and pieces of one spine measured 0.03 um apart. Fix:
  the union as horizontal strips, measured only between different connected pieces.
- **The far-cell bench used the precharge cell.** signoff judged its row "met on the schematic"
  because `precharge` has no layout. Fix: the bench carries the same PMOS (0.6 / 0.3 um) itself.
- **The first planted layout fault would not be caught.** Dropping one VSSA rail's strap leaves the
  rail connected, because the replica column's WBLB (tied to VSSA in every replica cell) joins all
  VSSA rails. Fix: the planted fault ties a substrate tie to VSSA, which LVS catches.

## Read energy

- **The data registers' masters followed D with their clock gated (energy, tt 1.2 V, extracted
  array: 2.41 pJ a read against 2 pJ).** Cause: the kit's sg13g2_dfrbp_1 has its master
  transparent while its clock is low, and the clock gate idles CKD low, so in every read the 16
  data registers' masters (input NAND, transmission gate, 1 um master inverter) switched with the
  bench's D; each register also carries its own two clock inverters. Fix: the block's own register
  bit (`cells/dff.sp`, 22 devices against 34) whose input NAND holds the master still while its
  enable is low (CE for the address bank, CE and WE for the data bank: the clock gates' own
  conditions), on clock phases shared by its bank: control and registers 1.262 to 1.033 pJ,
  e_read 2.411 to 2.180 pJ; clock-to-Q and hold no worse than the kit flip-flop's at ss, ff, fs.
- **A right read counted as wrong (energy, tt 1.2 V).** Seen: bits_ok 16 of 32 while every Q was
  right. Cause: the check `Q >= 0`, meant to catch a measure that found nothing (left at -1),
  failed every low Q once the smaller output latch left it 5 uV under 0 V. Fix: a missing measure
  stays at -999 and the check is Q > -0.1 V.
- **Per-element meters made the whole-macro run at least six times slower (energy, tt 1.2 V).**
  Seen: a 0 V source in front of each supply pin of each element of ctrl and inreg (59 sources
  inside the subcircuits) had not finished after 26 minutes, against 4.3 for the bench itself.
  Cause not found. Fix: group supplies brought out as ports to top-level sources (a debugging copy
  of the deck only), which ran in 4.5 minutes.
- **The pattern bench stopped with a smaller SAE driver (pattern, tt 1.2 V and ss 0.9 V, extracted
  array; N2).** Seen: with SAE from an inv_4 (and the smaller output latch and sense resets)
  'timestep too small' at 371.6 ns (tt, the SAE edge of a read) and 776.1 ns (ss, a write: the
  data registers, ROWEN and the cells flipping). The steps before each stop were 130 to 320 ps
  (TMAX) across edges of 30 to 100 ps. Cause, as far as found: the truncation-error control never
  acts on the periphery's nodes, whose charges (fF x V, about 1 fC) sit far under ngspice's
  default chgtol of 1e-14 C, so the step is set by TMAX and the Newton iteration count only; an
  inverter chain of kit cells alone steps 400 ps across its 30 ps edges with trap ringing of
  +/- 10 mV, and takes 62 instead of 37 points with chgtol = 1e-17. The same tt and ss decks with
  `chgtol=1e-16` ran through the stops (2.4x the CPU time). Fix in this cut: SAE stays on the
  inv_8; with it both patterns read 512 of 512.
  Revisited under the configuration's trtol 1 (review B5; `signoff sim ... pattern` on a copy of
  the tree with the inv_4, 2026-12-25, extracted array): 512 of 512 at all nine pattern points (tt
  1.2 V, ss 0.9 V 0 C, ff 1.32 V 85 C, sf 0.9 V 0 C, fs 1.32 V 0 C; tt, ff and fs at 0.9 V; ss 0.8
  V), 24 to 28 CPU-minutes a run; hold_q at ff 0 flips; energy at tt 1.2 V 1.9568 pJ (1.9818 with
  the inv_8, CI run of 2026-12-25 from 14:21); access at ss 0.9 V 0 C 5.7122 ns (5.6232). The
  inv_8 stood only for the simulator; on the figures the inv_4 is taken (cells/ctrl.sp): the
  energy row has 18 fJ of room, the access 2.4 ns.
- **Behavioural data sources moved a stop (pattern, tt 1.2 V, extracted array; N2).** Tried as a
  CPU lever: the pattern and words decks' 16 kit XOR/XNOR data gates (160 PSP devices of the
  bench) replaced by behavioural bench sources feeding the same kit buffers. Seen: 'timestep too
  small' at 361.5 ns (a read, cycle 21; `signoff sim ... pattern --corner tt --at vdd=1.2`,
  2026-12-25), where the deck with the kit gates reads 512. Cause: the same knife-edge of the step
  control as above (the data edges are no longer the gates' smooth ones, so every step after them
  moves). Fix: none kept; the decks keep the kit gates.
- **Stops at 0.9 V on the read-energy netlist (pattern, tt, ff and fs 0.9 V, extracted array;
  N2).** Seen in `signoff sim signoff/sram16x16.toml pattern` (2026-12-25, every point of the
  pattern rows): the five corners at their own supply and ss, sf 0.9 V read 512; tt 0.9 V stopped
  at 655.5 ns, ff 0.9 V at 504.5 ns, fs 0.9 V at 1113.7 ns (each in a read, between the CLK rise
  and the precharge), ss 0.8 V at 357.8 ns; the netlist before the register, clock-driver and
  sense changes read 512 at all five 0.9 V points (CI run of 2026-12-24). Short case: the ff
  0.9 V deck cut at 515 ns (6 CPU-minutes to the stop), saving every node from 503 ns: the last
  accepted step (0.214 ns, TMAX-bound) took SAE from 0.008 V to 0.543 V, so all 16 sense latches
  sat mid-decision at one time point, and from there no step down to 4e-22 s converged. Cause, as
  far as measured: the truncation-error control does not see the SAE edge (its charges, fF x V,
  sit under the default chgtol of 10 fC), so a step as long as TMAX lands inside the sense
  latches' regeneration. On the short case, one change at a time: vntol 1e-5 and itl4 40 stop at
  the same instant; xmu 0.45 runs through, but stops the ss 0.8 V deck at 110.6 ns (power-up);
  chgtol 1e-15 runs through (1.33 times the CPU time to 515 ns) and through the tt 0.9 V stop
  (cut at 665 ns), but also stops ss 0.8 V at 110.6 ns, where the predecoders settle after the
  ramp at 0.2 V a 0.48 ns step (still TMAX-bound). Full runs of copies of the tt, ff and fs 0.9 V
  decks with chgtol 1e-15 read 512 each (about 25 CPU-minutes a run against 16.5). Not kept yet:
  a tolerance for the whole configuration changes every figure and needs every row rerun; the
  row stays pending with these runs.
- **The planted replica fault no longer moves the model's figure (faults, replica_read_device_long,
  CI run of 2026-12-25 from 05:49).** Seen: with the replica's MR typed five times long, the
  model's block read bench (benches/model_read.sp, schematic cells) ran at 0.9 to 1.2 V but read
  wrong at 1.32 V ('Q0 does not fall after the CLK rise at 5.013e-08 s', read 3), so the model
  bench stopped without a figure and signoff saw no pass-to-fail of model_access. On the netlist
  before the read-energy changes the same patch gave 12.1 % at tt. Cause not traced (the slower
  replica's SAE against the smaller sense and output latch at the highest supply is the first
  suspect). Not mended in this step: the fault stays as it is, a listed miss in signoff/pending.

- **Read energy over 2 pJ on the worst word (review B2; energy, tt 1.2 V, extracted array).**
  Seen: with the worst word in the bench (0xFFFF after 0x0000, every address bit moving)
  e_read_pj = 2.4495 pJ (2026-12-26), against 1.9568 on the half-ones word: 8 more '1' bitlines
  +0.28, two predecode lines +0.085, four address registers +0.065, 16 rising Q +0.063 pJ. Cause:
  every '1' bitline swung the full 1.2 V: det crosses VDD/2 with RBLR at 0.51 V, SAE 0.2 ns later,
  and RWL fell 0.7 ns after SAE; the sense latch's RBL coupler XK1 put 3.6 fF on each line of about
  23 fF. Fix (partial): RWL ends at SAE's gate (ctrl, and3 with sae_n); XK1 removed and the tail
  1.5 um (sense): 2.1663 pJ, read margin 134.04 mV (ss 85 C, was 208.24), access 5.4409 ns (ss
  0.9 V 0 C). Still over 2 pJ (pending). With RWL ending at SAE it still falls about 0.3 ns after
  the detector (six gates, while a '1' bitline falls about 2 V/ns at tt); a detector tripping at
  VREF would put the '1' bitline at VREF when SAE fires, which the read-margin row does not allow.
- **The energy bench's first run gave no figure.** Cause: an error in the bench's own print of
  each read's vector (`echo "$&e_pj_c$k"`). Fixed in the bench and rerun: the same figures.

## Stopped clock and retention exit (review of the landed design, B1)

- **Q rewritten in a cycle with no read (hold_q, ff 1.32 V 85 C, bitcells on their schematic with
  the real ctrl and row decoder).** Seen (`signoff sim signoff/sram16x16.toml hold_q --corner ff`,
  2026-12-25, the ctrl before the fix): with the configuration's options the deck (its draft, the
  same circuit and sources) stopped at 4.1 ns in the supply ramp ('timestep too small', node vref); with `trtol=1` added to the options
  (a scratch copy, not committed) it ran (5.4 CPU-minutes): after a read, a 10 us CLK-high stop in
  an idle cycle flipped 2 of 4 Q, one in a write cycle 4 of 4, and RET lowered with CLK high (CLK
  high 3 us more) 3 of 4: q_flips_clk_stop = 6 of 16, q_flips_ret_fall = 3 of 4; SAE reached
  1.32 V inside the idle and write stops and 1.34 V after RET's fall, RBLR was at 0.010 V at the
  end of the idle and write stops. The CLK-high stop after a read (SAE stays high to the next
  precharge) and the 10 us CLK-low stop (precharge holds RBLR) flipped none. RBLR drooped only to
  1.17 V in 4 us of RET (precharge and footer off), so RET's fall did not fire SAE at once; it
  fired once RBLR passed the trip with RET low. Cause: SAE = det and pre and not RET was armed by
  every CLK-high phase; with precharge off the replica bitline floats, its 16 off read devices
  droop it past the detector's trip (0.80 V) about 2.3 us after the CLK rise (draft deck), SAE
  fires and the 16 latches re-decide on drooped bitlines against VREF. Fix (cells/ctrl.sp): SAE = det and
  arm; arm is a latch of two kit nor2b_1, set by the read register's Q_N and cleared by precharge
  (pre low) or RET; the detector -> nand2_2 -> inv_8 path is unchanged. A first cut set the latch
  from the register's Q through a nor2_1: its load on rd, which starts the row enable, cost 21 ps
  of access at tt 1.2 V (1.8837 to 1.9049 ns), 47 ps at tt 0.9 V 0 C (4.2595 to 4.3061 ns) and
  15 ps in shortclk at tt (1.8516 to 1.8665 ns); Q_N has its own output inverter in the kit's
  dfrbp_1. With the fix (`signoff sim ... access --corner tt` and `--corner ss`, extracted array,
  schematic periphery, 2026-12-25, before / after): tt 1.2 V 1.8837 / 1.8571 ns, tt 0.9 V 0 C
  4.2595 / 4.2498 ns, 85 C 3.9891 / 3.9643 ns, ss 0.9 V 0 C 6.2814 / 6.1806 ns, 85 C 5.4883 /
  5.5882 ns, hold_bits_ok 192 everywhere; shortclk at tt 96 / 96 bits, 1.8516 / 1.8566 ns. The
  access bench's Q crossings fall inside one TMAX step (0.32 ns at 0.9 V), so its figure moves by
  about 0.1 ns either way with any change of the step sequence: a copy of the ss 85 C deck cut
  after the second read, with a 20 ps step and SAE saved (not committed; 14 CPU-minutes each),
  gives CLK to SAE 4.1032 / 4.0966 ns, to RBLR at VDD/2 3.2197 / 3.2115 ns, to Q0 4.9618 /
  4.9555 ns: the SAE edge is no slower. hold_q with the fix: 0 and 0 flips at ff 1.32 V 85 C with
  the configuration's options (4.1 CPU-minutes; with this ctrl the deck runs through the ramp
  there: the stop moved, N2's cause stays open) and with `trtol=1` (first cut of the fix), at tt
  1.2 V with the configuration's options. At ss 0.9 V 0 C the first cut ran through with
  `trtol=1` (0 and 0), but with this ctrl the deck stops in the supply ramp ('timestep too small',
  node vref) at 18.9 ns with the configuration's options and at 11.5 ns with `trtol=1`: open
  (signoff/pending), with TMAX tcyc/2 over the ramp as the first suspect; a scratch copy with the
  macro benches' 100 ns ramp stopped at 56.4 ns, still in the ramp (node xbclk.net1): moved, not
  cured. SAE stays under 4.1 mV
  in every stop that ran. Mended with the step control of B5: under trtol 1 with the deck's TMAX
  at tcyc/10 (2 ns; tcyc/2 stopped in the ramp, tcyc/50 did not end in 20 minutes) hold_q reads
  0 and 0 flips at ff 1.32 V 85 C, tt 1.2 V and ss 0.9 V 0 C (`signoff sim ... hold_q --corner C
  --at tmaxdiv=10`, 2026-12-25, after the merge of this fix; 11.0 to 11.1 CPU-minutes each).
- **The first draft of hold_q counted right reads as flips.** Its check took a '0' as read only
  when D measured at least 0 V, and D settles at -0.15 mV; a min or max `meas` over a window
  outside the transient printed 0 rather than failing. Fix: the flip check takes the min and max
  of Q over the saved points of each window, D at or above -0.1 V as a '0', and counts a case as
  a flip when D is not found, the window holds fewer than two points or lies past the end of the
  transient. The draft's step pacer was dropped with it (TMAX tcyc/2 in the stops; the
  configuration's step control in the cycles).

## Retention entry order (review N7)

- **The supply ramp pulled the array source under VSS (retention, tt 0 C, extracted array).** Seen:
  with RET_N low at 1.3 us, before the ramp from 0.9 to 0.7 V, VSSA fell to -8 mV at RET_N's edge
  and to -0.120 V with the ramp, from where the cold array's leakage lifted it at about 4 mV/us;
  every retention point below 85 C ended unsettled, and ss 0 C met the 1 mV/us slope bound with
  VSSA at -0.112 V, far under its 0.124 V lift (runs of 2026-12-25). Cause: once the footer's
  switch is off VSSA floats, and its capacitance to the cells' nodes that follow VDDA carries it
  down with the ramp; the order (RET, then the ramp) came from the plan's interface. Fix: the
  order is the supply first, then RET high; RET low at 0.7 V, then the ramp back (README,
  datasheet; benches/retention.sp and benches/rettrip.sp). Since: VSSA starts within 6 mV of VSS
  (tt 0 C -5.7 mV, ff 85 C -5.8 mV) and ff 85 C reads 299.132 pA settled (299.187 before);
  rettrip reads 256 of 256 at tt and ff. The slope bound alone does not show settling at cold
  corners (tt 0 C: VSSA within 1 mV of 0 V at 20 us, rising 0.29 mV/us): the bench now also asks
  VSSA to stand at the lowest lift of any corner (0.05 V), and the sweep reports a point under it
  as an upper bound of the settled leakage.

## The model in temperature and the macro's retention current (reviews B4, M1)

- **Output latches at their balance point in the periphery's DC bench (benches/model_periph.sp,
  tt 0 C).** With `.nodeset` on the latch nodes ngspice's first Newton solve of the whole macro
  failed, and the gmin and source stepping that followed dropped the nodesets: all 16 output
  latches landed at 0.34 V of 0.7 V, drawing 846 nA; with 1 MOhm hold resistors the latches still
  went to the balance point whenever the temperature sweep restarted (10 to 200 uA). Fix: a
  10 kOhm resistor from each held latch node to the rail it holds (the macro's own VDD net or
  ground); 10 k and 100 k give the pin current to 4 digits, and the table check rejects any latch
  off its rail, at any point.
- **The first point of the DC sweep at each temperature came out off its neighbours** (372 against
  3.4 nA at tt 0 C 0.7 V). Fix: the sweep starts at 0.66 V; the two lead-in points are not read.
- **Model table rounding.** At 4 digits the macro's and the periphery's leakage were equal at tt
  1.32 V 0 C (the array's nA lost in the periphery's uA) and the model's table check failed. Fix:
  both are written to 6 digits and the check is macro >= periphery.
- **Cold leakage figures carry ngspice's gmin (not a fix, a limit of the figures).** At tt 0 C the
  periphery's DC leakage is 11.8 nA at 0.7 V with the default gmin (1e-12 S) and 3.2 nA with 1e-15 S
  (1213 against 260 nA at 1.0 V); from 28 C up the two agree to 4 digits (model bench decks,
  2026-12-26). gmin is part of the configuration's one simulator setting and is not changed by a
  bench; the 0 C leakage figures (model tables, the datasheet's retention curve) are therefore
  upper bounds. The array leak bench's 0 C figures were not checked for it.

## The whole macro in retention (review B3)

- **The replica detector conducted in retention (retention_macro, ff 0.7 V 85 C, extracted
  array).** Seen: the periphery's current 1326 nA and still falling 6 %/us at the end of the hold
  (2026-12-26). Cause: RBLR floats with precharge off and droops to about 0.45 V, where the
  detector's 2 um pull-up and 0.15 um pull-down both conduct (about 0.8 uA), growing as RBLR falls.
  Fix: the detector's pull-up on ctrl's RET-gated rail VC; it reads 0 V at 0.44 V RBLR, and the
  periphery settles.
- **The first retention_macro runs probed no cell.** The extracted array is flat: the bench asked
  for `xdut.xarr.xr0c0.q` and ngspice answered 'no such vector'. Fix: probe `xdut.xarr.xrRcC_q`.
  (benches/retention.sp's probes `xarr.xr0c0.q` resolve: its hold check read every probe in the
  runs of 2026-12-25.)
- **A find at the transient's end fell out of its interval.** `find at=tstop` with tstop printed by
  `$&` to too few digits lay past the last point. Fix: the finds read 1 ns before the end.
- **The output latch's smaller driver missed its budget.** With the Q driver at 0.4 um SAE to Q
  took 1.0147 ns at ss 0.9 V 0 C, over its 1.0 ns budget (sense bench). Fix: 0.5 um (0.9849 ns).
- **hold_q stopped in its power-up with the gated rails (ss 0.9 V 0 C).** Seen: 'timestep too
  small' at 13.3 ns, node vref, with ctrl or rowdec on its RET-gated header; the deck runs at TMAX
  tcyc/10 (2 ns) for its 10 us stops. On a cut deck to 16 ns a 0.2 ns step limit ran through, and
  so did the deck with a 100 ns ramp. Fix (bench): the step pacer of benches/rettrip.sp over the
  power-up (0 to t0), which holds the step near tcyc/50 where the supply ramps: 0 and 0 flips at
  ss (2026-12-26). The event the 2 ns step crossed was not traced.
- **A model test passed only on a used tree (make check, CI on a clean clone of d06c2c3, 2026-12-26).**
  compose-1.3 read the deck file that compose-1.1, later in the file, writes; in a tree where an
  earlier run had left it the case passed, and on the clean clone it failed with 'no such file'.
  Fix: the case writes its own deck. make check on a clean export of the tree: every case passes.

## Wire loads between blocks

- **The periphery's routes carried no load, and the model was fitted to that netlist.** Seen: the
  top written by tools/gen_top.tcl joined ctrl, inreg, rowdec, the precharge devices, write
  drivers, sense and output latches with nets that carried only their devices (the estimated
  loads had left the netlists with the array's schematic estimate when the array was drawn). The
  access, energy, pattern, model-table and model benches all simulated that netlist, so the model
  agreed with it (model_access 0.514 % at tt, CI run of 2026-12-26 from 02:15). With the estimated
  wire loads of doc/design-notes.md ("Wire loads between blocks", 335 fF at cap_cpara 1) in the
  top, the model bench at tt (`signoff sim signoff/sram16x16.toml model --corner tt`, 2026-12-26
  from 15:35 UTC, extracted array, periphery schematic) timed the transistors at 2.1071 ns (tt 1.2 V
  27 C) and 2.8823 ns (1.05 V 85 C); the model with the committed tt table at the same two points
  (model/bench_access.sv in Icarus, the bench's step 2 run by hand on model/params) gave 1.8200 and
  2.5140 ns: 13.6 % and 12.8 % fast, over model_access's 10 % and model_access_off_table's 5 %.
  The access at ss 0.9 V went from 5.9342 to 7.2175 ns at 0 C and from 5.2670 to 6.3482 ns at 85 C
  (`signoff sim ... access`, same netlist). Cause: RBLR's route (16.2 fF) lies on the read's
  slowest node: SAE waits for the replica bitline to fall to the detector's trip, and that line's
  load nearly doubled, while the data bitlines keep their short stubs. Fix: the loads stay in the
  top, and every row is measured on them; the model's tables at tt, ff, sf and fs were remade on
  that netlist (model/README.md), which brings the model back within 0.41 % (tt 0.375 %, ff, sf, fs). The ss table is
  not remade (signoff/pending, model_table_ss). The access still meets its 8 ns row; the plan's
  6 ns target is missed (signoff/pending, t_access_target), and the worst read's energy rose from
  2.15279 to 2.31055 pJ (signoff/pending, sram16x16:spec:e_read).
- **The retention round trip's step pacer held twice the step bound's points (rettrip, tt and ff,
  extracted array).** Seen in the CI run of 2026-12-26 from 21:51 (commit b10b15f): the largest
  clocked step 0.086 ns against the time base's 0.2 ns, 16,726 and 17,038 points, 46 minutes a
  run with eight at once. Cause: the pacer's 8/tcyc was chosen under trtol 7; trtol 1 (B5) tightens
  its truncation bound seven times, and the step goes as its cube root. Fix: fpace 4/tcyc. signoff
  sim rettrip at tt and ff (2026-12-26 from 23:56): 256 of 256 each, largest clocked step 0.173 and
  0.186 ns, 11,409 and 11,537 points (32 % fewer).
- **hold_q held its 47 us of stopped clock at 2 ns steps (hold_q, ff, tt and ss).** Seen in the CI
  run of 2026-12-26 from 21:51: 25,751 to 25,960 points, 19 minutes a run with eight at once. Cause:
  TMAX tcyc/10 was chosen when tcyc/2 stopped in the supply ramp, before the power-up pacer held
  that ramp's step. Fix: TMAX tcyc/2 over the stops, the pacer kept. `signoff sim ... hold_q
  --corner ff,tt,ss --at tmaxdiv=2` (2026-12-27 from 04:30, three at once beside two other runs):
  6,952 to 7,148 points, 7 to 7.5 minutes a run; 0 flips in every class, and the diagnostics
  (rblr_*_v, sae_*_max_v) equal the CI run's at each corner to the digits printed.
- **A 20 ns supply ramp stopped the pattern at two corners (pattern, ss 0.9 V 0 C and fs 0.9 V 0 C,
  cut decks).** Tried to cut CI time: the whole-macro benches' power-up at a 20 ns ramp and t0 = 50
  ns (in place of 100 ns and 150 ns; a 12-cycle pattern cut at tt read 8.5 % fewer Newton
  iterations). The decks of the CI run of 2026-12-26 from 21:51, cut to t0 + 5 cycles: 'timestep too
  small' at 26.4 ns (ss 0.9 V 0 C) and 23.3 ns (fs 0.9 V 0 C), both at node xbclk.net1, just after
  the ramp's end; the other cut decks that had ended by then ran through. Not kept: the 100 ns ramp
  and t0 = 150 ns stay. Nor kept: the pattern's sixteen data gates as bench sources (three series
  sources a parity, their edges at the address edges): the cut deck at tt ran longer than with the
  gates and was stopped.
- **A test of the model bench's pool could pass or fail with the machine's load (jobs-1.4, make
  check).** Seen: one run of tests/test_model_params.tcl failed one case while eight simulations
  ran (2026-12-27; its output was not kept, so the case was not named; six runs after it passed).
  Reading the cases found a race in jobs-1.4: it asked that the long run's 'start' line come
  first, but the long run and the first short one start together as two processes, so either may
  write first. Fix: the long run's start is among the first two lines; the property the test
  guards (the short runs go on while the long one holds its place, so the long run ends last) is
  unchanged, and the batch code still fails it.
- **vssa_lift's pacers held half the step they were chosen for, and the hold's step moves the
  figures (vssa_lift, extracted array).** Seen: under trtol 1 trap followed the power-up pacer in
  about 18 steps a period (1.2 ns, 617 of a pattern's 2,163 points at tt 0 C). Tried first: TMAX
  100, 150 or 250 ns over the holds, a third pacer keeping the set-up's step: ss 0 C all-0 read
  0.1258 V / drift +5.7 mV, 0.1361 / +9.9 and 0.1267 / -7.0, against 0.1269 / -1.3 at 50 ns (the
  third pacer alone: 0.1269 / -1.3). Cause: after each VSSA edge i(VSSAP) flips sign every step by
  60 to 100 nA (trap leaves VSSA's charging current undamped, about 1 % less a step); the window's
  average cancels it only to a term (about 10 pA at tt 0 C) that flips with the number of steps in
  the window, and near the crossing at ss 0 C that is worth several mV. Kept: TMAX 50 ns; the two
  pacers' periods doubled (2.4 ns, at most 4.8 ns; the writes at most 0.8 ns). Short cases (one
  pattern to 1.3 us) at tt, ss, sf and fs 0 C and sf 85 C, the points that stop without pacers:
  15 of 15 ran through. `signoff sim ... vssa_lift` at the ten points (2026-12-27 from 05:36,
  three at once): every figure equals the CI run of 2026-12-26 from 21:51 to 0.001 mV, about
  1,750 in place of 2,170 points a pattern, 404 in place of 540 CPU-s at tt 0 C. The step-parity
  term stays open (signoff/pending, vssa_lift_step_parity).
