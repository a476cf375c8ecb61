# sram16x16: the step control on runs that did not choose it

The configuration's step control (trap, KLU, trtol 1, TMAX tcyc/50; `signoff/sram16x16.toml`,
chosen on the short cases of doc/failures.md, "Step control") shown unchanged on schedules,
corners and step settings that did not choose it. Every figure is from a whole-macro run on the
**extracted array** with the periphery's schematic, `signoff sim signoff/sram16x16.toml BENCH
--corner C [--at ...]`, 2026-12-25, on the tree of commit 1e78377 (the step control's commit;
ctrl before the review's B1 change); CPU minutes are user + system of the run from /usr/bin/time,
one ngspice thread, six runs at once on 8 cores.

## Schedules and points of issue B5

| run | point | figure | CPU min |
|---|---|---|---|
| pattern (`pattern_0v9`) | tt 0.9 V 27 C | 512 of 512 | 29.4 |
| pattern (`pattern_0v9`) | ff 0.9 V 85 C | 512 of 512 | 28.2 |
| pattern (`pattern_0v9`) | fs 0.9 V 0 C | 512 of 512 | 30.1 |
| schedule (tests/cases/schedule20.sp: seed 20261225, 20 ns cycle, 16 writes of distinct words, then 32 reads covering all 16 addresses, 12 writes and 4 idle cycles in a seeded order; `tools/readback.tcl listed`) | tt 1.2 V 27 C | 512 of 512 | 29.7 |
| schedule | ss 0.9 V 0 C | 512 of 512 | 28.8 |
| schedule | ff 1.32 V 85 C | 512 of 512 | 29.0 |
