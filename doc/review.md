# Review table of sram16x16

Each finding of the plan's design review (F1 to F7), each case of the second review of the plan
(R1 to R3), and what the first cut found, with the test or run that covers it and its status.
"Covered" names the bench and row; a status says what has been run, at which corners, and on
which netlist (all schematic so far: the array is not drawn).

| id | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| F1 | output latch captures the sense latch's reset level, or races its reset | `sense` gives OUT and OUTB, both reset high; `outlatch` is a NAND set-reset latch with no clock | `access` bench: six alternating reads (every Q toggles), Q checked just before CLK falls and just before the next rise; row `toggle_hold_tt` | see the results table in README.md; ff 1.32 V and ss 0.9 V still to run (pending) |
| F2 | write ratio sized on drawn width: write margin below zero at sf 0 C | write ratio sized on effective width at sf, 0 C, 0.9 V | `wm` at sf 0 C first, then every corner and 0/85 C with 50 mismatch samples (rows `wm_mean`, `wm_sigma`, goal) | see README.md |
| F3 | retention at ff 0.7 V 85 C: 0.6 to 5 nA a bit against 600 pA | RET input: precharge off, write drivers floating, PMOS pull-ups long, least-leaking NMOS widths; a raised array source studied and not built (doc/notes-cell.md) | `retention` bench: full array with precharge and write drivers, three patterns, settled in a transient (row `i_retention`); per-device Ioff table from `leakage` | see README.md and doc/notes-cell.md |
| F4 | reduced array used for pattern and retention | pattern and retention instantiate the full 16 x 17 array | the decks `pattern.sp`, `retention.sp` (full array) | done in the decks |
| F5 | every register clocked every cycle: read energy 1.9 to 2.3 pJ | address registers on CKA (only when CE), data registers on CKD (only on writes) | `energy` at tt 1.2 V, reads only (row `e_read`) | see README.md |
| F6 | a read longer than the CLK-high phase is cut short by precharge | read self-timed from its register; precharge only while CLK is low and the row enable (delayed) is low | `shortclk`: six reads with CLK high 1 ns (row `short_clk_high_tt`); `pattern_0v8_ss` | typical corner run; ss 0.9 V pending |
| F7 | CS rising after WWL falls at the end of a 1 -> 0 write dumps QB's charge on X | `ctrl` ends a write with ROWEN (CS high) first, then WLEN_W, then WREN | `w1r0`: write 1 -> 0 then read the same row in the next cycle (row `write_1to0_read_tt`) | typical corner run; ff/fs 1.32 V and ss 0.9 V with mismatch pending |
| R1 | the checkerboard depends on A0 alone: dead or aliased A1..A3 still pass 512 bits | a bench that writes sixteen different words | `words`: each address bit in four data bits, true and complement, then the complements (row `words_tt`) | typical corner run |
| R2 | a CE register clocked only when CE is high never captures a 0: an idle cycle after a write repeats the write | the cycle registers (read = CE and not WE, write = CE and WE) are in `ctrl` on the ungated CLK, reset by RET; raw CE/WE only gate CKA/CKD | `rettrip` and `pattern` run idle cycles after writes; `w1r0` ends with a write and an idle cycle with WE high and prints the highest WWL5/RWL5 there (row `idle_wordlines_tt`) | fixed in the circuit; typical corner run |
| R3 | the write drivers leak from VDD into floating WBLs in retention, outside I(VDDA) | the retention bench meters the write drivers' VDD apart and adds it | `retention`: i_bit_pa = (I(VDDA) + I(VDD of the write drivers)) / 256 at the worst pattern | see README.md |
| N1 | (first cut) the sense latch's input pair takes its channel charge from the floating read bitline when SAE rises: an unread '0' bitline fell 190 mV against VREF at 0.85 VDD; the block bench, which fed RBL through 5 kOhm, hid it | input pair 1.0 / 0.3 um (a third of the gate charge), VREF = 0.75 VDD (k frozen for this cut) | `pattern` at tt and ss (the whole macro, bitlines floating during the read); `sense` at ss for the offset with the new pair; `words` at tt with trapezoidal integration | still open: `words` at tt read every '0' of a word as '1' in 3 of its 32 reads (494 of 512 bits, trap), while `pattern` with gear read 512; the '0' margin is thin and the read margin row with mismatch is still to be written (pending) |
| N2 | (first cut) ngspice stops with 'timestep too small' in some whole-macro runs at 0.9 V and 0.8 V | options `method=gear klu`; the stops are recorded in doc/failures.md with every option tried | the runs of `pattern` at each corner | runs that still stop are listed in `signoff/pending` with the reason |
| N3 | (first cut) read energy 2.58 pJ at tt 1.2 V against 2 pJ: the sense latches and the full swing of every '1' bitline | not fixed in this cut | `energy` (row `e_read`) | unmet, pending |
