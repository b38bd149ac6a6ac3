# mikffgainstage: make sim (one bench at one condition, plain ngspice), make corners-extra
# (the block benches at the crossings of the specification's ranges that the lock does not
# hold), make test (measurement tests, then the sign-off of every configuration in
# signoff/, then the pending list).

# make sim: any [[bench]] of signoff/gainstage.toml (or of the one other configuration in
# signoff/ that holds it, e.g. cmfb; CONFIG=signoff/NAME.toml names one); RC empty = the process's own passives
# (tt nom, ss high, ff low, sf and fs nom); EXTRACTED=1 takes build/extracted/CELL.spice
# for the drawn cells
BENCH     ?= stage
CORNER    ?= tt
TEMP      ?= 27
VDD       ?= 1.8
RC        ?=
EXTRACTED ?=
CONFIG    ?=

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim corners-extra pex test test-meas signoff pending layout model sweep-load clean

# the drawn cells of the core (layout/CELL.tcl, Magic in batch)
LAYOUT_CELLS := ncff_ota sc_cmfb

sim:
	@python3 scripts/sim.py --bench '$(BENCH)' --corner '$(CORNER)' --temp '$(TEMP)' \
	  --vdd '$(VDD)' --rc '$(RC)' --extracted '$(EXTRACTED)' --config '$(CONFIG)'

# writes doc/corners-extra.md (4 ngspice runs at once, one thread each)
corners-extra:
	@python3 scripts/corners_extra.py

# the layout first: CI builds everything from source
test: layout test-meas signoff pending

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

# one bench with the extracted core in plain ngspice: make pex SIM=settle [CORNER=...]
SIM ?= settle
pex: layout
	signoff extract signoff/ncff_ota.toml ncff_ota
	signoff extract signoff/sc_cmfb.toml sc_cmfb
	@$(MAKE) --no-print-directory sim BENCH='$(SIM)' EXTRACTED=1

# parts of the specification not built yet (listed in signoff/pending)
model sweep-load:
	@echo "make $@: not built yet; see signoff/pending"; exit 1

clean:
	rm -rf build
