# Layout of the bitcell array

`layout/array.tcl` draws the array in Magic from the kit's sg13_lv device generators
(`sg13g2::sg13_lv_nmos_draw`, `sg13g2::sg13_lv_pmos_draw`) and wires it with boxes and paint.
`make layout` writes `build/layout/array.gds`, the `.mag` cells beside it, and the netlist the layout
is compared with (`tools/gen_array.tcl -wires 0`). `signoff/array.toml` checks it (DRC, LVS,
extraction) and holds the project's rows on the array alone.

![bitcell](img/bitcell.png) ![array](img/array.png)

(`tclsh layout/png.tcl` makes both pictures from the GDS.)

## Floorplan

- 16 rows x (16 + NREP) columns; NREP is read from `tools/gen_array.tcl` (1 today). Row 0 at the
  bottom (column periphery), row 15 at the top; column 0 at the left (row decoder), the replica
  column(s) at the far right, their read bitlines joined below the array as RBLR.
- Rows mirrored in pairs: a VSSA rail (Metal1) between rows 2k-1 and 2k, a VDDA rail and a shared
  N-well between rows 2k and 2k+1. VSSA carries the NMOS sources only; VSS is only the substrate.
- Bitlines WBLB, RBL, WBL vertical on Metal2; WWL, RWL, CS horizontal on Metal3; ports: bitlines at
  the bottom edge, word lines at the left edge, VDDA and VSSA on their Metal2 spines at the right,
  VSS on the Metal1 bus above the array, RET_N on the switch's gate bar.
- A second VSSA spine at the left edge joins the far ends of the nine VSSA rails, so that a row's
  read current (about 1.3 mA at ff 1.32 V) returns over all of them: one 0.28 um Metal1 rail across
  the array is about 24 Ohm (110 mOhm/sq), 16 mV at its far end if fed from one side alone (an
  estimate: the extraction is capacitance only, so no bench sees rail resistance). Each rail
  reaches its spines through two vias.
- Tie columns (1.0 um wide: a substrate tie on a VSS Metal2 line, an N-well tie on the VDDA rail)
  before column 0, after columns 7 and 15, and after the replica column(s): every MOS diffusion is
  within 13.8 um of its tie (LU.b bound 20 um).
- The footer (`cells/footer.sp`; w, l, ng of XMS and XMD read from it) stands right of the spines:
  switch and clamp turned 90 degrees, drains on the VSSA Metal2, sources on the VSS Metal2, a
  substrate tie column beside them.

## The bitcell: 3.39 x 3.60 um = 12.20 um2

| | um | set by |
|---|---|---|
| width | 3.39 | the PMOS chain QB\|MP2\|VDDA\|MP1\|Q (two 1 um gates, 3.18 um of diffusion) plus Act.b (0.21 um) to the next cell; the five-finger NMOS chain (3.15 um) fits under it |
| MR under the chain | YC - 0.92 | MR turned 90 degrees below X; its RBL contact pad 0.18 um (M1.b) above the VSSA rail |
| WWL / RWL stacks | 0.50 apart | Metal2 pads of the via stacks (0.144 um2, M2.d) 0.21 um apart (M2.b) |
| WWL line | YC - 0.42 | Metal2 0.21 um (M2.b) under the bitline via pads |
| CS contact | YC + 0.37 | contact 0.14 um from the diffusion (Cnt.e); its strap 0.18 um (M1.b) over the chain's contact pads |
| Q, QB gate straps | 0.40 apart | Metal1 pads 0.18 um apart (M1.b) |
| PMOS, VDDA rail | +0.37, +0.40 | Metal1 0.18 um (M1.b); N-well 0.31 um around the PMOS diffusion |

Nets are as in `cells/bitcell.sp`: NMOS chain WBLB\|MW2\|QB\|MC\|X\|MN2\|VSSA\|MN1\|Q\|MW1\|WBL
(diffusion shared), MR from X down to RBL. The replica cell is the same drawing with Q and WBL
strapped to VDDA, QB (through the WBLB line) and WBLB to VSSA.

The cell is 1.7 % over the plan's 12 um2: the three Metal1 strap levels above the chain (CS, Q,
QB, each 0.40 um: M1.b between 0.22 um via pads) set the height. The array is 70.2 x 59.4 um
(4170 um2, signoff's array.area_um2) with its four tie columns (4 um), the spines and the footer.

## Results

`make layout`, then `signoff run signoff/array.toml -j 2 --out build/layout/signoff`
(the sizes of cells/footer.sp as of this run: XMS 26 um / 13 fingers, XMD 6 um / 3, XMDP 0.5 um):
SIGNOFF PASS.

- DRC: 0 errors in the kit's KLayout deck (density rules not run: the array is not a finished tile;
  antenna rules not run).
- LVS: match against `tools/gen_array.tcl -wires 0` with bitcell, replica_cell and footer from
  cells/*.sp (2193 transistors before parallel fingers are merged).
- Extraction: `signoff extract signoff/array.toml array` writes build/extracted/array.spice
  (capacitance only) in about 10 s.
- Planted fault `tests/faults/layout_tie_on_vssa.patch` (the tie columns' substrate ties strapped to
  the VSSA rail): caught by LVS ("the ports VSSA and VSS are shorted").

Far-cell read, `benches/array_rbl.sp`, extracted array, no mismatch, each locked corner at its own
vdd and temp: RWL15 50 % at the decoder edge to RBL15 (column 15) at VDDA/2, bound 1.5 ns:

| corner | tt 1.2 V 27 C | ss 0.9 V 0 C | ff 1.32 V 85 C | sf 0.9 V 0 C | fs 1.32 V 0 C |
|---|---|---|---|---|---|
| rbl_half_ns | 0.280 | 0.932 | 0.212 | 0.748 | 0.209 |

Rules measured on the drawn array by `layout/rules.tcl` (bounds typed in from the kit's deck):

| figure | value | kit bound |
|---|---|---|
| LU.b, NMOS diffusion to a substrate tie | 13.74 um | at most 20 um |
| LU.b held for PMOS, diffusion to an N-well tie | 13.76 um | at most 20 um |
| M1.e, beside Metal1 wider than 0.3 um (1 line: the VSS bus) | 0.36 um | at least 0.22 um |
| M2.e, beside Metal2 wider than 0.39 um (4 lines: the spines, the footer's VSS side) | 0.50 um | at least 0.24 um |
| M3.e to M5.e, TM1.b, TM2.bR | no such line (printed 1000) | |

With NREP set to 3 in a scratch copy of tools/gen_array.tcl, `make layout` and
`signoff run --only drc,lvs` in that copy gave 0 DRC errors and an LVS match (array 77.0 x 59.4 um).

`tclsh tests/test_rules.tcl` runs the script on tests/cases/rule_*.mag: one case breaking each of
LU.b (NMOS, PMOS), M1.e, M2.e, TM1.b, a gate count against a netlist that differs, two known-answer
cases (12.0 um, 0.35 um) in opposite orders, and garbled, truncated and missing inputs: 11 of 11 pass.
