# sram16x16: the step control on runs that did not choose it

The configuration's step control (trap, KLU, trtol 1, TMAX tcyc/50; `signoff/sram16x16.toml`,
chosen on the short cases of doc/failures.md, "Step control") shown unchanged on schedules,
corners and step settings that did not choose it. Every figure is from a whole-macro run on the
**extracted array** with the periphery's schematic, `signoff sim signoff/sram16x16.toml BENCH
--corner C [--at ...]`, 2026-12-25, on the trees of commits 1e78377 to c44b031 (the step
control's commits; the same cells and benches, ctrl before the review's B1 change, the pattern's
CE falling a quarter cycle after the last CLK fall); CPU minutes are user + system of the run
from /usr/bin/time, one ngspice thread, six to eight runs at once on 8 cores.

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
