# sram16x16: build the generated netlists, run benches, run the sign-off.
#   make sim                               the pattern at typical, its figures printed
#   make test                              what CI runs: build, signoff run on each configuration, own tests
#   make bench BENCH=access CORNER=ss      one bench at one corner (AT=vdd=0.9,temp=85 SAMPLES=0 optional)
SIGNOFF ?= signoff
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
cells/inreg.sp cells/sram16x16.sp benches/sram16x16_split.sp: tools/gen_top.tcl tools/wirecap.tcl
	tclsh tools/gen_top.tcl
cells/array.sp: tools/gen_array.tcl tools/wirecap.tcl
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
# stop the build. The pending list is printed with the verdict. The configurations other than the
# macro's need no model table, so they run beside its recipe (table-tt, make -j2, each one's output kept
# together); the macro's runs after both, since signoff compares its [[rebuilt]] table first.
EARLY := $(filter-out $(CONFIG),$(CONFIGS))
signoff: netlists layout
	@$(MAKE) --no-print-directory -j2 --output-sync=target table-tt $(EARLY:signoff/%.toml=signoff-%)
	@$(MAKE) --no-print-directory $(CONFIG:signoff/%.toml=signoff-%)
	@echo "== signoff/pending"; cat signoff/pending

# MODEL_TABLE_CACHE: the model row takes table-tt's block-run results where their key (decks,
# netlist, measurement code) is its own (tools/model_params.tcl, model::cached_results); a
# planted fault's copy has another netlist, so its runs are made again
signoff-%:
	@echo "== signoff run signoff/$*.toml"; \
	MODEL_JOBS=$(MODEL_JOBS) MODEL_TABLE_CACHE=$(CURDIR)/build/model-table/tt/spec/model/tt \
	  $(SIGNOFF) run signoff/$*.toml | tee build/signoff-$*.log; \
	last=$$(tail -n 1 build/signoff-$*.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "signoff/$*.toml: $$last"; exit 1;; esac

check:
	tclsh tests/test_readback.tcl
	tclsh tests/test_rules.tcl
	tclsh tests/test_model_params.tcl
	tclsh tests/test_robust.tcl
	$(MAKE) model-tb
	tclsh tests/test_plot.tcl

test: netlists
	@mkdir -p build
	$(MAKE) signoff
	$(MAKE) check

clean:
	rm -rf build

# Step robustness (outside CI, about 6 CPU-hours): pattern and access at tt, ss 0.9 V and ff 0.9 V
# with the configuration's step control and with TMAX halved, TMAX doubled and reltol 5e-4 beside it;
# build/robust/summary.md, recorded in doc/robust.md (tools/robust.tcl; ROBUST=NAME... runs part).
ROBUST ?=
.PHONY: robust
robust: netlists layout
	tclsh tools/robust.tcl -j 4 $(ROBUST)

# Crossings (outside CI): each block's shortest bench at the crossings of crossings/crossings.toml;
# the table goes to build/crossings/summary.md and is recorded in doc/crossings.md.
.PHONY: crossings
crossings: netlists layout
	tclsh tools/crossings.tcl -j 4

# The datasheet's sweeps (outside CI; about 1.5 CPU-hours, 50 minutes at 2 cores): each sweep's
# `signoff sim` runs in build/sweeps/ and is recorded, failed points too, in doc/sweeps/NAME.csv
# (the list is in tools/sweeps.tcl). SWEEPS=access (or one run, SWEEPS=access_tt) runs part of it;
# `tclsh tools/sweeps.tcl collect` remakes the CSVs from the runs alone, `-n` prints the commands.
SWEEPS ?=
.PHONY: sweeps datasheet
sweeps: netlists layout
	tclsh tools/sweeps.tcl -j 2 $(SWEEPS)

# The datasheet's plots (doc/img) from the recorded sweeps; doc/img/array.png and bitcell.png come
# from the drawn layout (layout/png.tcl).
PLOTS := doc/img/access_vdd.png doc/img/retention_temp.png doc/img/butterfly.png doc/img/write_margin.png
datasheet: $(PLOTS)

doc/img/access_vdd.png: doc/sweeps/access.csv tools/plot.tcl
	tclsh tools/plot.tcl $< -o $@ -x vdd_v -y t_access_ns -by corner -points -yrange 0:10 \
	  -hline "8=limit 8 ns (ss 0.9 V)" -title "Read access against supply, 0 C" \
	  -xlabel "VDD = VDDA (V)" -ylabel "CLK rise to last Q (ns)" \
	  -note "doc/sweeps/access.csv: signoff sim access, extracted array, periphery schematic"

doc/img/retention_temp.png: doc/sweeps/retention.csv tools/plot.tcl
	tclsh tools/plot.tcl $< -o $@ -x temp_c -y i_bit_pa -by corner -points -logy -xrange 0:90 \
	  -also "i_bit_unsettled_pa=upper bound" -size 600x380 \
	  -hline "600=limit 600 pA (ff 85 C)" -title "Retention leakage a bit at 0.7 V (RET high)" \
	  -xlabel "temperature (C)" -ylabel "leakage a bit (pA)" \
	  -note "doc/sweeps/retention.csv: signoff sim retention, extracted array, worst of three patterns"

doc/img/butterfly.png: doc/sweeps/butterfly.csv tools/plot.tcl
	tclsh tools/plot.tcl $< -o $@ -x q_v -y qb_v -by label -xrange 0:0.7 -yrange 0:0.7 -size 560x420 \
	  -title "Hold butterfly at 0.7 V, tt 27 C" -xlabel "Q (V)" -ylabel "QB (V)" \
	  -note "doc/sweeps/butterfly.csv: signoff sim butterfly, bitcell schematic, no mismatch"

doc/img/write_margin.png: doc/sweeps/wm.csv tools/plot.tcl
	tclsh tools/plot.tcl $< -o $@ -x rank -y wm_v -points \
	  -hline "0.1=goal: mean - 4 sigma >= 100 mV" -title "Write margin at 0.9 V, ss 0 C, 50 samples" \
	  -xlabel "sample, sorted by margin" -ylabel "VDD - wordline write-trip (V)" \
	  -note "doc/sweeps/wm.csv: signoff sim wm --samples 50, bitcell schematic"

# The real-number model (model/sram16x16.sv). model-tb: Verilator's lint of the model, then its
# self-checking bench in Icarus with the committed tables (make check runs it). model: the
# per-corner parameter tables, each from the `model` bench of the sign-off configuration at that
# corner (block benches, the model's access in Icarus and the whole-macro access on transistors,
# printed side by side, at the corner's point and at its off-table point), copied to model/params/
# (about 19 CPU-minutes a corner at tt; MODEL_CORNERS=tt for one).
MODEL_CORNERS ?= tt ss ff sf fs
# The model bench's runs side by side (tools/model_params.tcl, model::jobs): its two whole-macro
# access runs first, then its ten read benches, the leak bench and the periphery bench (about 5, 1,
# 0.1 and 0.7 minutes a run, one ngspice thread each), at most MODEL_JOBS at once, each next run
# starting as soon as one ends (a pool: the block runs go on beside the access runs). In the sign-off
# the `model` row then holds up to six processes in one of signoff's slots; the table before the
# sign-off and the faults at its end have the cores to themselves. MODEL_JOBS=1 runs them one after
# another.
MODEL_JOBS ?= 6
.PHONY: model model-tb model-table
# The table at tt that signoff/sram16x16.toml's [[rebuilt]] holds equal to model/params/ (built
# before `signoff run`, which compares it before running any bench).
# The table alone (MODEL_TABLE_ONLY=1, tools/model_bench.tcl): the model's access and the
# whole-macro access on transistors run in the sign-off's own `model` row.
# signoff sim's own status is ignored here: the model_access figure is absent by design in this run;
# the model bench's line 'model: table written to' (printed only when every block run gave its
# figures) and a non-empty table are what must hold.
model-table: netlists layout
	@$(MAKE) --no-print-directory table-tt
# the recipe alone, for a make that has built the netlists and the layout (signoff runs it beside
# the other configurations, which read the layout)
.PHONY: table-tt
table-tt:
	-MODEL_JOBS=$(MODEL_JOBS) MODEL_TABLE_ONLY=1 $(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model-table/tt
	@grep -q '^model: table written to' build/model-table/tt/spec/model/tt/command.log
	@test -s build/model-table/tt/spec/model/tt/sram16x16_tt.svh
model-tb:
	@mkdir -p build/model
	verilator --lint-only --timing -Wall -Imodel/params model/sram16x16.sv
	iverilog -g2012 -Wall -I model/params -s tb_sram16x16 -o build/model/tb_sram16x16.vvp model/sram16x16.sv model/tb_sram16x16.sv
	vvp -n build/model/tb_sram16x16.vvp | tee build/model/tb_sram16x16.log | grep -v '^sram16x16: '
	@grep -q '^tb_sram16x16: PASS [0-9]* FAIL 0$$' build/model/tb_sram16x16.log

model: netlists layout
	@set -e; for c in $(MODEL_CORNERS); do \
	  MODEL_JOBS=$(MODEL_JOBS) $(SIGNOFF) sim $(CONFIG) model --corner $$c --out build/model/$$c; \
	  cp build/model/$$c/spec/model/$$c/sram16x16_$$c.svh model/params/; \
	done
