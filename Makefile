# sram16x16: build the generated netlists, run benches, run the sign-off.
#   make sim                               the pattern at typical, its figures printed
#   make test                              what CI runs: build, signoff run on each configuration, own tests
#   make bench BENCH=access CORNER=ss      one bench at one corner (AT=vdd=0.9,temp=85 SAMPLES=0 optional)
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/sram16x16.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= pattern
CORNER  ?= tt
AT      ?=
SAMPLES ?=
GENERATED := cells/inreg.sp cells/sram16x16.sp cells/array.sp benches/sram16x16_split.sp
comma := ,

.PHONY: all netlists sim bench test signoff check clean
all: netlists

netlists: $(GENERATED)
cells/inreg.sp cells/sram16x16.sp benches/sram16x16_split.sp: tools/gen_top.tcl
	tclsh tools/gen_top.tcl
cells/array.sp: tools/gen_array.tcl
	tclsh tools/gen_array.tcl

sim: netlists
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt

bench: netlists
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) $(foreach a,$(subst $(comma), ,$(AT)),--at $(a)) $(if $(SAMPLES),--samples $(SAMPLES))

# The drawn array (build/layout/array.gds) and the netlist it is compared with (no wire loads).
.PHONY: layout
layout:
	@mkdir -p build/layout
	tclsh tools/gen_array.tcl -wires 0 -o build/layout/array.sp
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/array.tcl </dev/null

# Every configuration runs whole; SIGNOFF OPEN (all that fails is pending) passes, FAIL and ERROR
# stop the build. The pending list is printed with the verdict.
signoff: netlists layout
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$c .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$c: $$last"; exit 1;; esac; \
	done; echo "== signoff/pending"; cat signoff/pending

check:
	tclsh tests/test_readback.tcl
	tclsh tests/test_rules.tcl

test: netlists
	@mkdir -p build
	$(MAKE) signoff
	$(MAKE) check

clean:
	rm -rf build

# Crossings (outside CI): each block's shortest bench at the crossings of crossings/crossings.toml;
# the table goes to build/crossings/summary.md and is recorded in doc/crossings.md.
.PHONY: crossings
crossings: netlists
	tclsh tools/crossings.tcl -j 4
