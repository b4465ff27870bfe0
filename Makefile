SIGNOFF ?= signoff
CONFIG  := signoff/sinzero.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= function
CORNER  ?= tt

.PHONY: sim check-tools unit signoff test lock clean

sim: check-tools
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

check-tools:
	@for tool in $(SIGNOFF) ngspice tclsh; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: PDK_ROOT does not hold ihp-sg13g2"; exit 1; }

unit: check-tools
	tclsh tests/run.tcl

signoff: check-tools
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: unit signoff

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
