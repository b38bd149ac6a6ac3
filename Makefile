# mikffgainstage: make sim (the stage bench at one corner), make test (measurement
# tests, then the sign-off of every configuration in signoff/, then the pending list).

CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test test-meas signoff pending layout pex model sweep-load clean

# the drawn cells of the core (layout/CELL.tcl, Magic in batch)
LAYOUT_CELLS := ncff_ota sc_cmfb

sim:
	scripts/sim_stage.sh $(CORNER) $(TEMP) $(VDD)

test: test-meas signoff pending

test-meas:
	tclsh tests/all.tcl

# every configuration, whole; a SIGNOFF FAIL (exit 1) or ERROR stops make
signoff:
	@test -n "$(CONFIGS)" || { echo "make signoff: no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

pending:
	@echo "== signoff/pending (figures not yet met, parts not yet built)"
	@cat signoff/pending

layout:
	scripts/layout.sh $(LAYOUT_CELLS)

# parts of the specification not built yet (listed in signoff/pending)
pex model sweep-load:
	@echo "make $@: not built yet; see signoff/pending"; exit 1

clean:
	rm -rf build
