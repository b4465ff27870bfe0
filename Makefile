SIGNOFF ?= signoff
CONFIG  := signoff/sinzero.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= function
CORNER  ?= tt

MAGICRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: pending sim check-tools unit signoff test lock crossings clean layout layout-png calibration calibration-stats logic flow plots

sim: check-tools
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

check-tools:
	@for tool in $(SIGNOFF) ngspice tclsh iverilog vvp verilator yosys openroad xargs; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: PDK_ROOT does not hold ihp-sg13g2"; exit 1; }

unit: check-tools
	tclsh tests/run.tcl

# CALIBRATION LOGIC
logic:
	tclsh benches/logic.tcl

flow:
	tclsh flow/flow.tcl

# The commit stamp lets the datasheet plots name the run that made them.
signoff: check-tools
	mkdir -p build/signoff
	git rev-parse --short HEAD > build/signoff/commit 2>/dev/null || echo unknown > build/signoff/commit
	git status --porcelain --untracked-files=no 2>/dev/null | grep -q . && echo dirty >> build/signoff/commit || true
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# What is not met or not built yet, printed with every test run
pending:
	@echo "== signoff/pending"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "(no open item)"

test: unit layout pending signoff

# CORE LAYOUT
# Magic runs in an empty folder, so it never picks up a stale generated cell.
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/extblock.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 < /dev/null
	@if grep -q "^Error" build/layout/magic.log || ! test -s build/layout/core.gds; then \
	  grep "^Error" build/layout/magic.log; echo "error: magic did not write the core"; rm -f build/layout/core.gds; exit 1; fi
	klayout -zz -r layout/extblock.py -rd gds=build/layout/core.gds

layout-png: build/layout/core.gds
	klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

# Outside CI: every bench with a row at the extremes of process, supply and temperature that CI
# does not run, with the offset's mismatch samples, and the blocks' shortest benches at tt with
# each passive corner
CROSSINGS   := signoff/crossings/crossings.toml
EXTREMES    := ss_hot,ss_high_cold,ss_high_hot,ff_low_hot,ff_low_cold,ff_cold
ROW_BENCHES := wake_pd wake_range dac_fine dac_coarse threshold offset function overload overload20 settling \
               noise hit_timing supply model calibration
crossings: check-tools layout
	mkdir -p build/crossings
	git rev-parse --short HEAD > build/crossings/commit
	git status --porcelain --untracked-files=no | grep -q . && echo dirty >> build/crossings/commit || true
	-$(SIGNOFF) sim $(CROSSINGS) $(ROW_BENCHES) --corner $(EXTREMES) --out build/crossings/extremes
	-$(SIGNOFF) sim $(CROSSINGS) function overload settling noise hit_timing wake_pd wake_range --samples 0 \
	  --corner tt_wcs,tt_bcs --out build/crossings/passives
	tclsh scripts/crossings.tcl > build/crossings/crossings.md
	cp build/crossings/crossings.md doc/crossings.md

# Start-up calibration on the model for one parameter file (PARAMS=FILE, NOISE_UV=X to override)
calibration:
	@test -n "$(PARAMS)" || { echo "error: give the parameter file as PARAMS=FILE"; exit 1; }
	tclsh model/calibration.tcl $(PARAMS) build/calibration $(if $(NOISE_UV),--noise-uv $(NOISE_UV))

# Outside CI: the calibration bench's 31 offsets on fresh seed sets at tt, slow and fast, with the
# parameter files of a signoff run folder (RUN=DIR), at their own noise and at 250 uV
JOBS ?= 4
SETS ?= 200
calibration-stats:
	@test -n "$(RUN)" || { echo "error: give the signoff run folder as RUN=DIR"; exit 1; }
	tclsh scripts/calibration_stats.tcl $(RUN) build/calibration_stats --jobs $(JOBS) --sets $(SETS)

# Datasheet plots and results table from the last whole signoff run of sinzero.toml (gnuplot,
# outside CI)
plots:
	tclsh scripts/plots.tcl build/signoff/sinzero doc
	tclsh scripts/results.tcl build/signoff/sinzero doc/results.rst

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
