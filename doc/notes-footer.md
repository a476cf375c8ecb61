# Array source footer: design notes

Block: `footer` (cells/footer.sp), drawn inside the array; ports RET_N VSSA VSS. RET_N comes from
`ctrl` (high in operation, low in retention). Benches: `benches/vssa_lift.sp` (the lift),
`benches/footer_bounce.sp` (VSSA in a read), `benches/retention.sp` (the retention row),
`benches/hsnm.sp` (hold margin in the lifted bias). Figures are **schematic** unless a line says
extracted (the array was drawn with these sizes while the runs went on), from `signoff sim
signoff/sram16x16.toml BENCH ...` runs of 2026-12-24; the exact command is given with each table.

## Sizes and why

| device | W / L (um) | role | why this size |
|---|---|---|---|
| XMS | 26 / 0.13, ng 13 | switch, gate RET_N | VSSA bounce in a read of a row of ones at ff 1.32 V 0 C: 16.8 mV at 40 um, 24.95 mV at 26 um (schematic; 17.7 mV extracted), budget 30 mV. No wider: off, it is nearly a current source that takes lift from the clamp at the fast-NMOS corners (fs, ff 0 C). L 0.13 um: an NMOS leaks least at the shortest L on this kit. |
| XMD | 6 / 0.13, ng 3 | NMOS clamp, diode-connected | sets the lift: its current rises about a decade per 70 to 100 mV and tracks the cells' NMOS leakage over the corners; with XMDP it centres the lift between the lowest case (fs 0 C all-0, where the fast switch's off current carries half the array's current) and the highest (ss 0 C). |
| XMDP | 0.5 / 0.13 | PMOS clamp, diode-connected (source and own n-well on VSSA, gate and drain on VSS) | tracks the cells' PMOS share, which the NMOS clamp misses at sf: with an NMOS clamp alone (7 um, the same lift at ff) the lift at sf is 0.123 to 0.135 V, with XMDP 0.104 to 0.113 V (array currents of the runs below, clamp curves from the kit's models). |

Design constant: VSSA_MAX = 0.15 V, the highest lift allowed in retention (cells/footer.sp
header). The hold margin is measured at it (hsnm), and the vssa_lift rows hold every corner and
pattern between 0.05 V and it.

Why a clamp (review A2), measured: with no footer at all (a copy of an early vssa_lift deck with
XFOOT removed, VSSA stepped), the array's current into VSSA falls only from 7.3 nA to 5.5 nA over
a lift of 0.02 to 0.30 V at sf 85 C (all-0), and from 85 nA to 28 nA at ff 85 C. The first cut
(switch 40 um, clamp 2 um) lifted VSSA to 0.164 to 0.172 V at sf 85 C in an early draft of the
bench, above the bound. The switch is no wider than the bounce needs because its off current is a
near-constant draw: at fs 0 C it carries about half of the array's current at the lift.

## Lift by corner, temperature and pattern (vssa_lift)

Runs: `signoff sim signoff/sram16x16.toml vssa_lift --corner fs,tt,ff --at vdd=0.7 --at
temp=0,85 --samples 0 -j 1` and the same with `--corner sf,ss` (schematic array with its estimated
wire loads, trapezoidal integration as configured, 4 to 5 minutes a corner and temperature). The
states are written at 0.9 V from a supply ramp, the drivers hold the lines through the ramp to
0.7 V and release them at 1.9 us (a line left floating at 0.9 V takes milliseconds to settle at
0 C); then a source on VSSA steps 20 mV at a time (5 us a step). The lift is the first zero
crossing of its current (array leakage minus switch and clamp); drift is how far that crossing
moved between 40-80 % and 80-100 % of its step (lines still settling; every drift is positive, so
the DC lift lies a little higher, by about the drift).

| corner | temp (C) | all-0 (V, drift mV) | all-1 | checkerboard | lowest / highest (V) |
|---|---|---|---|---|---|
| tt | 0 | 0.0793 (+0.9) | 0.0838 (+0.9) | 0.0884 (+0.7) | 0.0793 / 0.0884 |
| tt | 85 | 0.0837 (+0.4) | 0.0903 (+0.4) | 0.0918 (+0.1) | 0.0837 / 0.0918 |
| ss | 0 | 0.1283 (+1.9) | 0.1287 (+0.6) | 0.1294 (+1.2) | 0.1283 / 0.1294 |
| ss | 85 | 0.0688 (+1.1) | 0.0774 (+0.9) | 0.0823 (+0.4) | 0.0688 / 0.0823 |
| ff | 0 | 0.0838 (+0.6) | 0.0883 (+0.5) | 0.0912 (+0.2) | 0.0838 / 0.0912 |
| ff | 85 | 0.1041 (+0.1) | 0.1082 (+0.2) | 0.1086 (+0.1) | 0.1041 / 0.1086 |
| sf | 0 | 0.1117 (+0.5) | 0.1122 (+0.5) | 0.1131 (+0.5) | 0.1117 / 0.1131 |
| sf | 85 | 0.1039 (+0.1) | 0.1055 (+0.1) | 0.1056 (+0.1) | 0.1039 / 0.1056 |
| fs | 0 | 0.0551 (+2.1) | 0.0700 (+1.2) | 0.0778 (+0.7) | 0.0551 / 0.0778 |
| fs | 85 | 0.0875 (+0.4) | 0.0940 (+0.3) | 0.0962 (+0.0) | 0.0875 / 0.0962 |

Rows `vssa_lift_min` (vssa_lift_low_v >= 0.05) and `vssa_lift_max` (vssa_lift_v <= 0.15): lowest
0.0551 V (fs 0 C, all-0), highest 0.1294 V (ss 0 C, checkerboard). The low end has the thinner
margin (5 mV); a smaller NMOS clamp moves both ends up together (5 um: 0.058 to 0.131 V, from the
same array currents), so the margin is set by the switch's off current at fs 0 C, not by the clamp.

The bench's crossing logic was checked on a known answer (a 10 MOhm resistor and a current source
in place of the array: crossings at exactly 0.10 / 0.12 / 0.08 V for 10 / 12 / 8 nA, and 0.20 /
0.24 / 0.16 V at twice the currents, in both orders of the patterns; a crossing beyond 0.30 V, a
current of the wrong sign and a lost state each print 9 and -1); that test deck is not in the
tree yet.

## Bounce in a read (footer_bounce)

Whole array with its footer (RET_N high), row 0 written all ones, 17 read bitlines precharged,
then CS0 low and RWL0 high through kit buffers (RWL0 through a buf_4, a faster edge than the row
decoder's driver). Run: `signoff sim signoff/sram16x16.toml footer_bounce --corner ff --at
vdd=1.32 --at temp=0 --samples 0`:

| array netlist | vssa_bounce_mv (budget 30) | RBL0 / RBLR lowest | VSSA before the read |
|---|---|---|---|
| schematic with estimated wire loads (before the array was drawn) | 24.95 | -18 mV / -18 mV | 0.001 mV |
| extracted (Magic, the drawn array with these sizes) | 17.73 | -24 mV / -22 mV | 0.046 mV |

The switch at 40 um gave 16.8 mV (schematic, first draft of the bench); the drop scales about as
1/W, so 26 um is the narrowest with room under 30 mV.

## Retention (retention)

Full array with its footer, 17 precharge, 16 write drivers; each pattern written at 0.9 V, RET_N
low through a kit buffer, the lines released at the retention supply and left floating; 20 us a
pattern, i_bit over the last microsecond. Run: `signoff sim signoff/sram16x16.toml retention
--corner ff --at vdd=0.7 --at temp=85 --samples 0` (--schematic for the first line), 2.4 minutes
for the three patterns:

| array netlist | all-0 (pA) | all-1 (pA) | checkerboard (pA) | i_bit_pa | VSSA (V) | worst slope (mV/us) | i_macro_na |
|---|---|---|---|---|---|---|---|
| schematic (the layout's netlist, no wire loads) | 286.4 | 293.6 | 298.8 | 298.8 | 0.1100 | -0.010 | 76.5 |
| extracted | 285.1 | 294.8 | 299.1 | 299.1 | 0.1099 | -0.068 | 76.6 |

Against the row's 600 pA and the 450 pA target; the first cut with VSSA on VSS gave 596.8 pA
(schematic). ret_hold_ok = 1 (8 cells a pattern). VDDA carries 59 to 66 nA; the write drivers'
VDD 10 to 15 nA (40 to 57 pA a bit), now the largest share outside the array. Floating lines in
retention (all-0, extracted): WBL0 0.076 V (below VSSA: the write driver's off NMOS pulls it),
WBLB0 0.63 V, RBL0 0.70 V.

Settling (review A3): with the footer off VSSA rises to its lift with a time constant of about
0.85 us at ff 85 C (schematic with wire loads: the remaining distance fell about 3.3x a
microsecond between 3 and 7 us). The bench fails i_bit_pa (prints 1e9) when VSSA still moves more
than 1 mV/us over its last microsecond: at that time constant under 1 mV of lift is then left to
go, under 1 % of the array's leakage (about 1.6x per 100 mV of lift). Checked: the same deck cut
to 3 us prints i_bit_pa = 1e9. A run that stops early, or a stored state lost, fails it too.

## Hold margin in the lifted bias (hsnm)

Run: `signoff sim signoff/sram16x16.toml hsnm --corner tt,ss,ff,sf,fs --at vdd=0.7 --at temp=0,85
--samples 50` (schematic, fixed seeds): one bitcell with VSSA at VSSA_MAX = 0.15 V, WWL = RWL =
VSS, CS = VDDA; the floating lines at the levels their off drivers pull them to: WBL and WBLB at
VSS (in retention at ff 85 C a floating write line settles 0.075 V, below VSSA, as the write
driver's off NMOS pulls it down; VSS is the worst level for a node holding 1) and RBL at VDDA
(0.70 V in retention). Lines at VDDA instead move hsnm by 0.14 mV (fs 85 C).

| corner | 0 C mean / sigma / mean - 4 sigma (V) | 85 C mean / sigma / mean - 4 sigma (V) |
|---|---|---|
| tt | 0.2354 / 0.0050 / 0.2155 | 0.2239 / 0.0051 / 0.2036 |
| ss | 0.2339 / 0.0067 / 0.2072 | 0.2275 / 0.0055 / 0.2056 |
| ff | 0.2308 / 0.0055 / 0.2087 | 0.2135 / 0.0060 / 0.1895 |
| sf | 0.2117 / 0.0100 / 0.1717 | 0.2110 / 0.0085 / 0.1769 |
| fs | 0.2245 / 0.0072 / 0.1958 | 0.2100 / 0.0076 / 0.1794 |

Rows: hsnm_mean worst 0.2100 V (fs 85 C), hsnm_sigma worst 0.0100 V (sf 0 C); the goal (worst
mean - 4 x worst sigma) 0.170 V against 50 mV (target 80 mV). The lift costs about 50 mV of mean
margin against VSSA on VSS (0.260 V at ff 85 C before).

## Not run / open

- vssa_lift and hsnm were not run on the extracted array (vssa_lift instantiates the array, so a
  sign-off run now simulates it extracted; its DC answer depends on devices, not on wiring).
- The lift steps last 5 us; at 0 C the floating lines still settle a little (drift up to 2.1 mV,
  all positive): the DC lifts lie that much higher.
- The lift was not run with mismatch; the clamp (6 um) and switch (26 um) are wide.
- `leakage.sp` has no footer section (optional); the device curves used for sizing (switch off
  current against VDS, clamp currents against VGS, every corner, 0 and 85 C) came from a design
  sweep that is not a bench.
