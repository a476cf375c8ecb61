Design review table of sram16x16
================================

Every finding of the plan's design review (F1 to F7), of the second review of the plan (R1 to
R3), of the first cut (N1 to N3), of the review of the change after the first landing (A1 to
A5), of the step that added the model (N4, M1), of the retention round trip and the power-up pacers (N5 to N7), of the review of the landed design (B1 to B5), of the periphery's wire loads (W1), of the datasheet's text (D1, D2) and of the lift bench's step (V1), with its failing case, its severity, the fix in the design (or the reason for none) and the
test or run that covers it. "Status" says what has been run, at which corners and on which netlist;
until the array is extracted every figure here is from the schematic (estimated wire loads).
Figures name their run in ``README.md`` and the notes in ``doc/``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - status
   * - F1
     - the output latch captures the sense latch's reset level, or races its reset, in any read
     - critical
     - ``sense`` gives OUT and OUTB, both reset high; ``outlatch`` is a NAND set-reset latch with
       no clock, holding through the reset
     - ``access``: alternating reads, every Q toggles, checked before CLK falls and before the
       next rise (rows ``toggle_hold_tt``, ``toggle_hold_ff`` at 1.32 V, ``toggle_hold_ss`` at 0.9 V, 0 and 85 C)
     - met at tt, ff 1.32 V, ss 0.9 V (192 of 192, extracted array; CI run of 2026-12-24)
   * - F2
     - write ratio sized on drawn width: write margin below zero at sf, 0 C, 0.9 V
     - critical
     - write ratio sized on effective width at sf, 0 C, 0.9 V (mean trip <= 0.65 V)
     - ``wm``: every corner, 0 and 85 C, 50 mismatch samples (rows ``wm_mean``, ``wm_sigma``,
       goal); ``pattern`` at sf 0.9 V
     - wm rows met at every corner, 0 and 85 C, 50 samples (schematic bitcell; figures in README)
   * - F3
     - retention at ff, 0.7 V, 85 C: 0.6 to 5 nA a bit against 600 pA
     - critical
     - RET: precharge off, write drivers floating (bitlines float); pull-up PMOS 1 um long,
       least-leaking NMOS widths; raised array source in retention (``footer``: switch off, diode
       clamp sets the lift)
     - ``retention``: full array, three patterns, settled in a transient (row ``i_retention``);
       ``vssa_lift``; per-device Ioff table (``leakage``)
     - i_retention 299.1 pA a bit at ff 0.7 V 85 C, extracted array (row 600 pA, target 450 pA); lift 0.055 to 0.129 V (schematic)
   * - F4
     - the reduced array used for pattern and retention: 32 live cells cannot hold 512 bits, and
       the leakage would be undercounted 8 times
     - high
     - pattern and retention instantiate the full 16 x 17 array
     - the decks ``pattern.sp``, ``retention.sp``, ``vssa_lift.sp``
     - done in the decks
   * - F5
     - every register clocked every cycle: read energy 1.9 to 2.3 pJ against 2 pJ
     - high
     - address registers on CKA (only when CE), data registers on CKD (only on writes)
     - ``energy`` at tt 1.2 V, reads only, split by block supply (row ``e_read``)
     - met: 1.956 pJ at tt 1.2 V (``energy``, 2026-12-25); the 1.6 pJ target pending
   * - F6
     - a read longer than the CLK-high phase is cut short by precharge, or SAE never comes
     - critical
     - read self-timed from its register; precharge only while CLK is low and the row enable
       (delayed) is low; read state cleared at every rise
     - ``shortclk``: reads with CLK high 1 ns (rows ``short_clk_high_tt``, ``short_clk_high_ss``);
       ``pattern_0v8_ss``
     - 96 of 96 at tt 1.2 V and ss 0.9 V (access 5.95 ns against 1 ns of CLK high), extracted array
   * - F7
     - CS rising after WWL falls at the end of a 1 -> 0 write dumps QB's charge on X, which
       droops an unread '0' bitline later
     - high
     - ``ctrl`` ends a write with ROWEN (CS high) first, then WLEN_W, then WREN; X charge counted
       in the '0' read margin
     - ``w1r0``: write 1 -> 0, then read the same row next cycle (rows ``write_1to0_read_tt`` and
       at ff, fs 1.32 V and ss 0.9 V); ``read_margin`` with mismatch
     - column bench with 20 samples at ff, fs 1.32 V and ss 0.9 V: every read right, least 0 margin 260.5 mV; the reversed order moves it under 0.1 mV (doc/notes-f7.md): the dump is under 5 mV in this cell
   * - R1
     - the checkerboard depends on A0 alone: dead or aliased A1..A3 still pass 512 bits
     - high
     - a bench that writes sixteen different words and their complements
     - ``words`` (row ``words_tt``)
     - see README (words_tt)
   * - R2
     - a CE register clocked only when CE is high never captures a 0: an idle cycle after a write
       repeats the write
     - critical
     - the cycle registers (read, write) sit in ``ctrl`` on the ungated CLK, reset by RET
     - ``w1r0``: an idle cycle with WE high after a write (row ``idle_wordlines_tt``)
     - see README (idle_wordlines rows at tt, ss, ff)
   * - R3
     - the write drivers leak from VDD into floating WBLs in retention, outside I(VDDA)
     - moderate
     - the retention bench meters the write drivers' VDD apart and adds it
     - ``retention``: i_bit_pa = (I(VDDA) + I(write-driver VDD)) / 256
     - fixed in the bench
   * - N1
     - (first cut) the sense latch's input pair takes its channel charge from the floating read
       bitline when SAE rises; an unread '0' read as '1' under trapezoidal integration
     - critical
     - traced on a short bench (trap and gear agree at tight tolerance): SAE was timed on the flat tail of the replica bitline by a weak detector; the detector is now a static inverter with a strong pull-up (trip near VDD - abs(Vtp)) and SAE two stages from it, gated by the precharge state
     - ``words`` at tt; ``words_trace`` (short case, both integration methods); ``read_margin``
     - read margin with mismatch: every sample of the runs so far holds (doc/notes-read.md); words_tt: see README
   * - N2
     - (first cut) ngspice stops with 'timestep too small' in whole-macro runs at ss, ff, sf, fs
     - critical (no figure at those corners)
     - trapezoidal integration for the whole configuration (gear damps a latch leaving its metastable point, so it stops there), and a step of at most tcyc/50 in every whole-macro bench (a 0.26 ns step across the replica detector's trip preceded every read-time stop); doc/failures.md
     - ``pattern`` at every corner, its own supply and 0.9 V; the short case in
       ``doc/failures.md``
     - on the read-energy netlist tt, ff and fs 0.9 V stop in a read (2026-12-25): the last accepted step (TMAX) crossed the SAE edge, the truncation-error control not acting on fF charges at the default chgtol; chgtol 1e-15 passes the short cases, not yet adopted (signoff/pending, pattern_0v9)
   * - N3
     - (first cut) read energy 2.37 pJ at tt 1.2 V against 2 pJ
     - high
     - energy bench split by block supply (first cut: control and registers 1.20 pJ, sense and output 0.72 pJ, array 0.32 pJ, decoder 0.14 pJ); a 22-device input register whose master holds while its bank idles, smaller clock and PRE_N drivers, smaller sense and output latch: 1.956 pJ (doc/notes-read.md section 4)
     - ``energy`` (row ``e_read``), split by block supply
     - met (extracted array, schematic periphery); the 1.6 pJ target pending
   * - N4
     - (extracted array) ngspice stops with 'timestep too small' in the power-up of ``vssa_lift``
       (tt 0 C, ss 0 and 85 C, sf 0 and 85 C) and of ``retention`` (every point but ff 85 C): a
       50 ns step is accepted across the bench drivers', footer gate's and precharge line's wake-up
       at 0.3 to 0.45 V, after which no step converges
     - high (no figure at those points)
     - bench-only step pacers (a sine on 1 pF, no connection to the macro) hold the step near
       3 ns through the power-up and 0.5 ns through the writes (vssa_lift's at about 2.4 ns and
       under 0.8 ns since 2026-12-27, the same figures), TMAX the hold's; options,
       breakpoints and ramp shapes had each moved or cured single points only (doc/failures.md)
     - short cases (tests/cases/powerup_cut.tcl, about 30 s a run); ``vssa_lift`` at ten points,
       ``retention`` at 14
     - met: vssa_lift runs through at all ten points, 0.0625 to 0.1258 V (2026-12-25, extracted array); retention runs through at 14 points, unsettled below 85 C (N7)
   * - N7
     - (extracted array) the retention bench drops RET_N before the ramp from 0.9 to 0.7 V, which
       pulls VSSA to about -0.12 V (tt 0 C); below 85 C it ends unsettled (1.0 to 4.1 mV/us), and
       at ss 0 C it meets the 1 mV/us slope bound with VSSA at -0.112 V, far under its lift: the
       slope check alone does not prove settling
     - moderate (the row's point, ff 85 C, settles at 0.110 V; the other points feed the
       datasheet's curve only)
     - the entry order: VDD = VDDA ramp to 0.7 V first, then RET high; RET low at 0.7 V before the
       ramp back (README, datasheet): the footer's switch goes off and on at the retention supply,
       so the lift builds from VSS. The retention bench's settled check adds a level beside the
       slope (VSSA at least 0.05 V, the lowest lift of any corner); a point under it is reported
       as an upper bound (tools/sweeps.tcl)
     - ``retention`` (tt 0 C: VSSA starts at -5.7 mV, not -0.120 V; at 20 us within 1 mV of 0 V,
       0.29 mV/us, now refused as unsettled; ff 85 C: 299.132 pA, VSSA 0.105 to 0.110 V, settled;
       2026-12-25); ``rettrip`` tt and ff (256 of 256 each, VSSA from -6 mV; 2026-12-26)
     - fixed in the order; the cold points of the datasheet's curve are upper bounds (VSSA builds
       by tenths of a mV/us at tt 0 C: hundreds of us to its lift)
   * - M1
     - (model) the model's macro leakage output (``I_MACRO_A``) counts the array side only: with the
       periphery in the leak bench's DC sweep its flip-flops and output latches settle mid-rail
     - moderate
     - ``I_MACRO_A`` = the array on VDDA (worst pattern, benches/model_leak.sp) + the periphery on
       VDD from a DC bench of the top's own cells in retention (benches/model_periph.sp), each held
       latch given its state by a 10 kOhm resistor to its rail, the table check rejecting a latch
       off its rail or a macro not in retention at any point
     - ``model`` bench (tools/model_params.tcl); the model's testbench (macro = array + periphery
       at every table point); tcltest cases of the periphery sweep
     - answered: tt 0.7 V 85 C 111.3 nA, of which the periphery 101.4 nA (``signoff sim model
       --corner tt``, 2026-12-26, periphery schematic); the periphery at ff 0.7 V 85 C 653 nA
       (DC deck with the ff header), against about 77 nA of array: see B3. The 0 C figures depend
       on ngspice's gmin (tt 0 C, 0.7 V: 11.8 nA at the default 1e-12 S, 3.2 nA at 1e-15 S)
   * - N5
     - (extracted array) the retention round trip never ended: ngspice keeps one step limit a
       transient, and the tcyc/50 that the reads need (N2) held the 4 us excursion too
     - high (no figure)
     - bench only: TMAX = tcyc and a step pacer (two B sources on 1 pF, no connection to the
       macro) holding the clocked windows at most about tcyc/50; the inputs parked while CLK is
       stopped; the largest step of each window printed (doc/failures.md)
     - ``rettrip`` (rows ``retention_round_trip_tt``, ``_ff``)
     - met: 256 of 256 at tt 1.2 V and ff 1.32 V 85 C (2026-12-25, extracted array; clocked steps at most 0.181 ns, tcyc/50 = 0.2 ns); at 7.5/tcyc ff stopped in a read, moved (not cured) at 8/tcyc: N2's cause stays open
   * - N6
     - (extracted array) with RET still high once the supply is back at 1.2 or 1.32 V, VSSA rises
       to 0.184 V (tt) and 0.235 V (ff 85 C), above the 0.15 V bound, which is stated at 0.7 V
     - low
     - none: the cells then hold on about 1 V; RET falls 100 ns after the supply's return
     - ``rettrip`` (every bit read back right after it)
     - seen in rettrip at tt and ff (2026-12-25); not swept over corners
   * - A1
     - the replica cell's QB strapped to VSS shorts the raised array source through MC and MN2
     - critical
     - the replica's QB and WBLB on VSSA (so in the first cut already); a lower bound on the lift
       so that a footer that does nothing fails
     - ``vssa_lift`` (rows ``vssa_lift_min``, ``vssa_lift_max``); array LVS once drawn
     - the replica QB on VSSA in netlist and layout (array LVS match); vssa_lift_min met at every corner (0.055 V lowest)
   * - A2
     - the lift has no bounded equilibrium with a footer alone: at sf, 85 C VSSA climbs until the
       data is lost
     - critical
     - a mandatory diode clamp sets the lift, sized at sf, 85 C, checkerboard
     - ``vssa_lift``: five corners, 0 and 85 C, three patterns
     - clamps (NMOS 6 um, PMOS 0.5 um) set the lift: 0.055 to 0.129 V over five corners, 0 and 85 C, three patterns (schematic, doc/notes-footer.md)
   * - A3
     - VSSA settles slowly (1 us at ff 85 C, over 100 us at 27 C) and hides A2 in a short bench
     - high
     - the lift found as the DC crossing of the two currents; the retention bench prints VSSA's
       slope at its end and fails unsettled; the round trip also at ff, 85 C
     - ``vssa_lift``, ``retention`` (vssa_slope), ``rettrip`` at tt and ff 85 C
     - retention fails unsettled (1 mV/us); VSSA time constant 0.85 us at ff 85 C; retention round trip at tt 1.2 V and ff 1.32 V 85 C: 256 of 256 each (rettrip, 2026-12-25, extracted array); at tt VSSA stays at -0.091 V through the 3 us hold, so the lifted state is read back from at ff only
   * - A4
     - a wider read stack draws more current through the footer (31 mV in an all-ones read at
       ff 1.32 V for a doubled MR + MN2) and leaks more
     - moderate
     - read stack first (kept at 0.2 / 0.13 um), then the footer for it, then the clamp
     - ``footer_bounce`` at ff 1.32 V 0 C (row ``vssa_bounce``)
     - read stack kept at 0.2 / 0.13 um; switch 26 um: 17.7 mV bounce at ff 1.32 V 0 C (extracted array; budget 30 mV)
   * - A5
     - a replica averaged over N cells and an outside footer do not fit the drawn array
     - moderate
     - N identical replica columns tiled with the data columns; footer and clamp inside the
       array's netlist and layout
     - ``tools/gen_array.tcl`` (NREP), ``layout/array.tcl``; array LVS
     - NREP replica columns in the generator and the layout (NREP = 1; 3 checked in DRC and LVS); footer drawn inside the array
   * - B1
     - SAE fires in a cycle with no read: with CLK stopped high (idle or write cycle) or RET
       lowered while CLK is high, the floating replica bitline leaks past the detector's trip
       and the latches re-decide on drooped bitlines, so Q changes without a read
     - high
     - SAE = det and arm; arm is a set-reset latch set by the read register and cleared by
       precharge or RET (``cells/ctrl.sp``), off the detector -> nand2_2 -> inv_8 path
     - ``hold_q``: 10 us CLK-high stops after a read, in an idle and in a write cycle, a 10 us
       CLK-low stop, RET lowered with CLK high (rows ``hold_q_clk_stop``, ``hold_q_ret_fall`` at
       ff 1.32 V 85 C, tt, ss 0.9 V); ``access``, ``shortclk``
     - before the fix 6 of 16 and 3 of 4 flips at ff 1.32 V 85 C; after it 0 and 0 at ff and tt
       (2026-12-25, bitcells on their schematic, trtol 7); under trtol 1 with TMAX tcyc/10, 0 and 0
       at ff 1.32 V 85 C, tt 1.2 V and ss 0.9 V 0 C (2026-12-25); access no slower (CLK to
       SAE 4.1032 / 4.0966 ns before / after, ss 0.9 V 85 C, 20 ps step); doc/failures.md
   * - B2
     - the read-energy row is met on a half-ones word (0xAAAA / 0x5555, one address bit moving);
       0xFFFF after 0x0000 with every address bit moving is about 2.3 pJ against 2 pJ
     - high
     - the energy bench meters each read of a set on its own cycle (0xFFFF after 0x0000 with every
       address bit moving, both orders, and the half-ones word); ``e_read_pj`` is the worst read,
       ``e_half_pj`` beside it, the split for each. Designed toward it: RWL ends at SAE's gate, the
       sense latch's RBL coupler removed and its tail 1.5 um
     - ``energy`` (row ``e_read``); read margin, access, toggle-hold and pattern tt 0.9 V rerun
       (doc/notes-read.md)
     - built; the row is unmet: 2.1528 pJ worst, 1.7472 pJ half-ones (tt 1.2 V, 2026-12-26,
       extracted array; 2.4495 pJ before the changes), pending after three recorded attempts
   * - B3
     - the macro's retention current is not measured: the retention bench holds the array,
       precharge and write drivers, with bench buffers for the decoder and the control
     - high
     - bench ``retention_macro``: the whole macro written, entered into retention in the README's
       order, both pins metered and settled at ff 0.7 V 85 C; the periphery designed for it: the
       row decoder's predecoders and wordline pull-ups, the input registers and most of the control
       (the replica detector too) on RET-gated headers, CS kept high and WWL, RWL low by devices on
       VDD; the cycle registers, SAE's arm latch, sense and output latches stay on VDD (Q holds)
     - ``retention_macro`` (row ``retention_macro_periphery`` <= 77 nA); access, hold_q, rettrip,
       w1r0 and the pattern rerun on the gated periphery (doc/notes-periphery.md)
     - built; the row is unmet: periphery 181.55 nA, array 60.65, macro 242.2 nA (2026-12-26;
       1326 nA and unsettled before), pending after three recorded attempts
   * - B4
     - the model agrees by construction (table and row at the same points) and its delays ignore
       temperature (ss 0.9 V: 6.28 ns at 0 C, 5.49 ns at 85 C)
     - moderate
     - the delay and read-energy terms are tabled at 0 and 85 C and interpolated linearly in
       ``TEMP_C`` (held outside 0 to 85 C); the model bench also compares the model with the
       transistors at each corner's point off its table (1.05 V, the far temperature end: 85 C,
       0 C at ff)
     - ``model`` (rows ``model_access`` and, of the project, ``model_access_off_table`` <= 5 % at tt)
     - met: tt 0.295 % at 1.2 V 27 C, 1.541 % at 1.05 V 85 C; ss 0.102 % and 1.609 % (``signoff
       sim model``, 2026-12-26, extracted array)
   * - B5
     - whole-macro runs stop with 'timestep too small' on schedules outside the committed benches
       (a 20 ns schedule at tt 1.2 V, ss 0.9 V; the pattern at tt, ff and fs 0.9 V): at trtol 7
       and chgtol 1e-14 C the error control does not see nodes of a few fC, so a TMAX step
       crosses a regenerative event (registers resolving after the ramp, SAE's edge)
     - critical
     - one configuration-wide step control chosen on short cases: trap, KLU, trtol 1, TMAX
       tcyc/50 (reason and cost in ``signoff/sram16x16.toml`` and doc/failures.md, "Step control");
       the choices made because ngspice stopped, revisited: the pattern deck's CE edge back at the
       CLK fall, the SAE driver an inv_4 (25 fJ a read less; 512 of 512 at all nine pattern
       points), the model bench's retries retired; the power-up pacers of vssa_lift and retention
       kept (without them the power-up still stops at five of the ten lift points)
     - the short cases (doc/failures.md); every whole-macro bench at its corners in CI; the
       seeded schedule ``tests/cases/schedule20.sp`` and the pattern at further points
       (doc/robust.md); ``make robust`` (TMAX halved and doubled, reltol 5e-4)
     - every short case ends at the time base's TMAX; the pattern reads 512 of 512 at tt, ff and fs
       0.9 V, ss 0.9 V 85 C, ff 0.9 V 0 C, ss 0.8 V and at tt with VREF at 0.72 and 0.78 VDD, and the
       seeded schedule 512 of 512 at tt 1.2 V, ss 0.9 V 0 C and ff 1.32 V 85 C (extracted array,
       2026-12-25, doc/robust.md); at twice TMAX the ss 0.9 V power-up short case stops (94.8 ns;
       doc/failures.md); ``make robust``: all 21 runs end, the pattern reads 512 of 512 in each of
       its nine, the access is within 0.48 % of the chosen control in each of its twelve
       (doc/robust.md)

   * - W1
     - periphery routes unloaded; model fitted to it, 13.6 % fast once loaded
     - medium
     - estimated route loads in the top; four model tables remade
     - ``model``, ``access``, ``energy``, pattern rows
     - model_access 0.375 %; access 7.2175 ns (ss 0 C)
   * - D1
     - datasheet called two met modes unmet or unrun
     - low
     - two sentences now follow the rows' tables
     - ``pattern_0v8_ss``, ``hold_q`` rows
     - 512 of 512; 0 flips, ss 0.9 V 0 C (CI 2026-12-26)
   * - D2
     - ss model table 16.7 % fast, unsaid; t_access maximum without its mismatch condition
     - low
     - both now stated (model README, README, pending, datasheet)
     - pending model_table_ss; ``access`` ss
     - documents only; no new run
   * - V1
     - VSSA lift moves with the hold's step (ss 0 C all-0: 0.1258 to 0.1361 V at TMAX 100 to 250 ns)
     - medium
     - none yet: TMAX stays 50 ns, so the figure repeats; trap's ringing after each step edge is
       unfixed (signoff/pending, vssa_lift_step_parity)
     - ``vssa_lift`` at ten points, the hold's TMAX varied at ss 0 C
     - open: margins of about 10 mV; highest lift 0.1269 V against 0.15 V (extracted array, 2026-12-27)
