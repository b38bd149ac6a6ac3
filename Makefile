# mikffgainstage: make sim (one bench at one condition, through signoff sim), make
# corners-extra (the block benches at the crossings of the specification's ranges that the
# lock does not hold), make test (measurement tests, then the sign-off of every
# configuration in signoff/, then the pending list).

# make sim: any [[bench]] of signoff/gainstage.toml (or of the one other configuration in
# signoff/ that holds it, e.g. cmfb; CONFIG=signoff/NAME.toml names one), on the schematic;
# RC empty = the process's own passives (tt nom, ss high, ff low, sf and fs nom); SAMPLES
# empty = the rows' own mismatch samples, 0 = the nominal device; JOBS ngspice runs at once
BENCH     ?= stage
CORNER    ?= tt
TEMP      ?= 27
VDD       ?= 1.8
RC        ?=
CONFIG    ?=
SAMPLES   ?=
JOBS      ?= 2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim corners-extra pex test test-meas signoff pending layout model sweep-load datasheet clean

# the drawn cells (layout/CELL.tcl, Magic in batch)
LAYOUT_CELLS := ncff_ota sc_cmfb caparray stage_switches top_switches clkdrv

sim:
	@tclsh scripts/sim.tcl '$(BENCH)' '$(CORNER)' '$(TEMP)' '$(VDD)' '$(RC)' schematic \
	  '$(CONFIG)' '$(SAMPLES)' '$(JOBS)'

# rewrites doc/corners-extra.md; CROSSINGS="sf_0_1.62_nom ..." runs those only, into
# build/corners/corners-extra.md
CROSSINGS ?=
corners-extra:
	@tclsh scripts/corners_extra.tcl $(JOBS) $(CROSSINGS)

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

# make sim with the drawn cells extracted: make pex SIM=settle [CORNER=... TEMP=... ...]
SIM ?= settle
pex: layout
	@tclsh scripts/sim.tcl '$(SIM)' '$(CORNER)' '$(TEMP)' '$(VDD)' '$(RC)' extracted \
	  '$(CONFIG)' '$(SAMPLES)' '$(JOBS)'

# the model against the transistors at one of the lock's corners (tt ss_hot ss_cold ff_cold
# ff_hot; CORNER defaults to tt), on the extracted core: make model CORNER=ss_hot. Prints
# signoff's line of figures and the row, then each parameter with the bench that gave it
MODEL_OUT := build/signoff/gainstage.sim.model
model: layout
	signoff sim signoff/gainstage.toml model --corner '$(CORNER)' -j 1 --out $(MODEL_OUT)
	@grep -h '^gainstage model:\|^model bench: A0' $(MODEL_OUT)/spec/model/'$(CORNER)'/command.log

# settling against the next stage's load, 0.5-5 pF at the lock's five corners, transistors
# (extracted core) and model from the model bench, 3 runs at once: rewrites doc/sweep-load.md
# and doc/sweep-load.png (scripts/sweep_load.tcl; runs in build/sweep/)
sweep-load: layout
	tclsh scripts/sweep_load.tcl

# doc/datasheet.md and its plots from the whole run in build/signoff/gainstage/ (make test or
# signoff run signoff/gainstage.toml first; the other configurations' runs beside it)
datasheet:
	python3 scripts/datasheet.py

clean:
	rm -rf build
