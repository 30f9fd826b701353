PYTHON ?= python3
KITS := sky130 ihp
KIT ?= sky130
PRIMS := rf_mos_n rf_mos_p rf_mos_1f cascode guard_ring guard_ring_n guard_ring_n_small guard_ring_p_small spiral mim_1p mim_3p mim_20p mirror_n mirror_p
# The instances whose ring carries the net B (the spiral's, where it has one, is SUB).
RINGED := rf_mos_n rf_mos_p rf_mos_1f cascode guard_ring guard_ring_n guard_ring_n_small guard_ring_p_small mirror_n mirror_p
CONFIGS := prims_sky130 prims_ihp lna_sky130 lna_ihp lna_sky130_crossings lna_ihp_crossings
JOBS ?= $(shell nproc)
SOURCES := $(shell find hayfet -name '*.py')

.PHONY: all deps lna prims test check check-rings check-spirals check-ideal check-ihp-rules signoff figures spec-table clean
.DELETE_ON_ERROR:

# The two kits' LNA sizings, a few minutes each, run side by side.
all: deps
	$(MAKE) KIT=sky130 prims
	$(MAKE) KIT=ihp prims
	$(MAKE) -j$(JOBS) lna

# The Python dependencies (klayout, pytest) and hayfet itself, once per change of pyproject.toml.
deps: build/.deps
build/.deps: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	touch $@

# The LNA's schematic level on both kits: sizes, spiral models, xschem netlists of the cell and its benches.
lna: deps build/sky130/lna_spirals.spice build/ihp/lna_inductor2.spice lna-netlists

# One kit's instances: layout, the primitive's own subcircuit, and xschem's netlist for LVS.
prims: $(foreach c,$(PRIMS),build/$(KIT)/$(c).gds build/$(KIT)/$(c).spice)

build/%.gds: $(SOURCES)
	$(PYTHON) -m hayfet build $(*D) $(*F) --out build

# The LNA's sizes and its spirals' models, from the sizing code and the characterisation tables.
build/%/lna_sizes.tcl build/%/lna_sizes.json build/%/lna_spirals.spice build/%/lna_inductor2.spice: $(SOURCES) $(wildcard characterisation/*.csv)
	$(PYTHON) -m hayfet.lna.sizing $* --out build > /dev/null

# xschem's netlists for LVS, and the sizes file that the schematics read.
include xschem/netlist.mk

# The tests read the built netlists too (tests/test_netlists.py), so they come after the build.
test: all
	$(PYTHON) -m pytest -q tests

# The guard-ring check stands in for LVS of the lone rings (signoff/pending, the tool: rows); it also holds
# every primitive's substrate ring to the same rules.
check-rings: all
	set -e; for k in $(KITS); do for c in $(RINGED); do \
	  $(PYTHON) -m hayfet.checks.rings $$k build/$$k/$$c.gds $$c B; done; done
	$(PYTHON) -m hayfet.checks.rings ihp build/ihp/spiral.gds spiral SUB

# The spiral check: each instance's coil against the drawn record that its model reads (build/KIT/spiral.json).
check-spirals: all
	set -e; for k in $(KITS); do $(PYTHON) -m hayfet.checks.spiral $$k build/$$k/spiral.gds spiral build/$$k/spiral.json; done

# every element of the LNA's schematic a kit device or a spiral's model
check-ideal: all
	set -e; for k in $(KITS); do \
	  $(PYTHON) -m hayfet.checks.ideal $$k build/$$k/lna.spice lna --models build/$$k/lna_spirals.spice; done

# The own rule script on every IHP layout (LU.b and the spaces beside wide lines); every cell is measured before the
# target fails.
check-ihp-rules: all
	status=0; for g in build/ihp/*.gds; do $(PYTHON) -m hayfet.checks.latchup_space ihp $$g || status=1; done; exit $$status

signoff: all
	$(MAKE) -j$(JOBS) $(addprefix signoff-,$(CONFIGS))

# Each run writes only its own build/signoff/NAME; its console output is printed whole when it ends.
signoff-%:
	mkdir -p build/runs
	@status=0; start=$$(date +%s); signoff run signoff/$*.toml -v > build/runs/$*.out 2>&1 || status=$$?; \
	  cat build/runs/$*.out; echo "$* took $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

check: test check-rings check-spirals check-ideal check-ihp-rules signoff
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending

figures: all
	set -e; for k in $(KITS); do lyp=$$($(PYTHON) -c "from hayfet import kits; print(kits.load('$$k').LYP)"); \
	  for c in $(PRIMS); do klayout -zz -r doc/figures/render_layout.py -rd gds=build/$$k/$$c.gds \
	    -rd lyp=$$lyp -rd png=doc/figures/$${k}_$$c.png; done; done

# The characterisation table of doc/api.md, from the last `make check`; RUN names that run.
spec-table:
	$(PYTHON) doc/spec_table.py "$(RUN)"

clean:
	rm -rf build
