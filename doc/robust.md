# sram16x16: the step control on runs that did not choose it

The configuration's step control (trap, KLU, trtol 1, TMAX tcyc/50; `signoff/sram16x16.toml`,
chosen on the short cases of doc/failures.md, "Step control") shown unchanged on schedules,
corners and step settings that did not choose it. Every figure is from a whole-macro run on the
**extracted array** with the periphery's schematic, `signoff sim signoff/sram16x16.toml BENCH
--corner C [--at ...]`, 2026-12-25, on the trees of commits 1e78377 to c44b031 (the step
control's commits; the same cells and benches, ctrl before the review's B1 change, the pattern's
CE falling a quarter cycle after the last CLK fall); CPU minutes are user + system of the run
from /usr/bin/time, one ngspice thread, six to eight runs at once on 8 cores.

Every run here drove SAE from the inv_8. The inv_4 that drives it since commit 7238cd0 ran the
pattern at all nine of its points under the same control (512 of 512 each, doc/failures.md, "The
pattern bench stopped with a smaller SAE driver"); the schedules and `make robust` were not run
again on it.

## Schedules and points of issue B5

| run | point | figure | CPU min |
|---|---|---|---|
| pattern (`pattern_0v9`) | tt 0.9 V 27 C | 512 of 512 | 29.4 |
| pattern (`pattern_0v9`) | ff 0.9 V 85 C | 512 of 512 | 28.2 |
| pattern (`pattern_0v9`) | fs 0.9 V 0 C | 512 of 512 | 30.1 |
| schedule (tests/cases/schedule20.sp: seed 20261225, 20 ns cycle, 16 writes of distinct words, then 32 reads covering all 16 addresses, 12 writes and 4 idle cycles in a seeded order; `tools/readback.tcl listed`) | tt 1.2 V 27 C | 512 of 512 | 29.7 |
| schedule | ss 0.9 V 0 C | 512 of 512 | 28.8 |
| schedule | ff 1.32 V 85 C | 512 of 512 | 29.0 |
| pattern | ss 0.9 V 85 C | 512 of 512 | about 28 (not separated: two duplicate points of the same command were stopped by hand) |
| pattern | ff 0.9 V 0 C | 512 of 512 | 28.7 |
| pattern, VREF 0.72 VDD (`--at kref=0.72`) | tt 1.2 V 27 C | 512 of 512 | about 30 (as above) |
| pattern, VREF 0.78 VDD (`--at kref=0.78`) | tt 1.2 V 27 C | 512 of 512 | about 30 (as above) |
| pattern (`pattern_0v8_ss`, stretch) | ss 0.8 V 0 C | 512 of 512 | 27.3 |
| pattern with CE falling at the last CLK fall (a copy of the deck, build/ce/) | tt 1.2 V 27 C | 512 of 512 | 30.1 |

Every run ended. With trtol 7 (the configuration before) the pattern stopped at tt 0.9 V
(655.5 ns), ff 0.9 V (504.5 ns), fs 0.9 V (1113.7 ns) and ss 0.8 V (357.8 ns), and a 20 ns
schedule at tt 1.2 V, tt with VREF at 0.72 VDD and ss 0.9 V (review B5). The pattern deck's CE
edge, moved a quarter cycle late only because ngspice stopped at the CLK fall, is back at the CLK
fall with every other input.

## make robust: TMAX halved and doubled, reltol 5e-4

`make robust` (tools/robust.tcl) runs pattern and access at tt 1.2 V 27 C, ss 0.9 V 0 C and ff
0.9 V 85 C with the configuration's step control (`chosen`) and with TMAX halved (`--at
tmaxdiv=100`), TMAX doubled (`--at tmaxdiv=25`) and reltol 5e-4 (a copy of the configuration).
Runs of 2026-12-25 on the tree after the review's B1 change (commit 8d67e9f and the hold_q and
docs commits after it: the same cells and decks; the pattern's CE still a quarter cycle after
the last CLK fall), four to five at once while other runs shared the machine; extracted array.
Verdicts against `chosen` at the same point (pattern: 512 of 512; access: within 1 %, the same
hold bits).

| run | figure | CPU min | against chosen |
|---|---|---|---|
| access tt 1.2 V, chosen | 1.7010 ns, 192 hold bits | 5.2 | - |
| access tt 1.2 V, TMAX halved | 1.7010 ns, 192 | 6.4 | pass (+0.00 %) |
| access tt 1.2 V, TMAX doubled | 1.6994 ns, 192 | 4.6 | pass (-0.09 %) |
| access tt 1.2 V, reltol 5e-4 | 1.6936 ns, 192 | 6.7 | pass (-0.44 %) |
| access ss 0.9 V, chosen | 5.6232 ns, 192 | 5.0 | - |
| access ss 0.9 V, TMAX halved | 5.6089 ns, 192 | 5.8 | pass (-0.25 %) |
| access ss 0.9 V, TMAX doubled | 5.6079 ns, 192 | 4.7 | pass (-0.27 %) |
| access ss 0.9 V, reltol 5e-4 | 5.5964 ns, 192 | 6.5 | pass (-0.48 %) |
| access ff 0.9 V, chosen | 2.5728 ns, 192 | 4.5 | - |
| access ff 0.9 V, TMAX halved | 2.5741 ns, 192 | 5.4 | pass (+0.05 %) |
| access ff 0.9 V, TMAX doubled | 2.5747 ns, 192 | 3.9 | pass (+0.07 %) |
| access ff 0.9 V, reltol 5e-4 | 2.5606 ns, 192 | 5.5 | pass (-0.47 %) |
| pattern ss 0.9 V, TMAX doubled | 512 of 512 | 27.6 | pass |
| pattern ff 0.9 V, TMAX doubled | 512 of 512 | 24.8 | pass |
| pattern tt 1.2 V, TMAX doubled | 512 of 512 | 30.0 | pass |
| pattern tt 1.2 V, TMAX halved | 512 of 512 | 34.9 | pass |
| pattern ss 0.9 V, TMAX halved | 512 of 512 | 32.8 | pass |
| pattern ff 0.9 V, TMAX halved | 512 of 512 | 31.0 | pass |
| pattern ss 0.9 V, reltol 5e-4 | 512 of 512 | 38.9 | pass |
| pattern ff 0.9 V, reltol 5e-4 | 512 of 512 | 36.2 | pass |
| pattern tt 1.2 V, reltol 5e-4 | 512 of 512 | 35.2 | pass |

The pattern's `chosen` runs are the CI run's (2026-12-25 from 14:21, commit 6b20428): function_tt
at tt 1.2 V, function_corners at ss 0.9 V and pattern_0v9 at ff 0.9 V, 512 of 512 each. The
pattern runs at TMAX halved and reltol 5e-4 and at twice TMAX at tt ran on the tree after that
run (the pattern's CE back at the CLK fall, as in CI), seven at once on 8 cores; the one at tt
with reltol 5e-4 was run again alone on the same tree on 2026-12-25 from 18:31
(`tclsh tools/robust.tcl -j 1 run pattern_tt_1.2V_reltol_5e-4`, beside six to twelve other
simulations on the machine).

The ss 0.9 V power-up that stopped the short case at twice TMAX (94.8 ns, doc/failures.md, on the
netlist before B1's change of ctrl) ran through in the whole run at twice TMAX on this netlist; the
margin is not shown to hold in general (the stop's cause, registers resolving from their
power-up midpoint, is still in the circuit).
