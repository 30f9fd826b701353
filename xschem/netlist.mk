# xschem's LVS netlists of hayfet's schematics, build/KIT/CELL.spice from xschem/KIT/CELL.sch; run from the project root.

PYTHON ?= python3
XSCHEM ?= xschem
# The kit rcs find their symbols under $PDK_ROOT.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# hayfet's sources, on which the sizes depend (the main Makefile's list when included from it).
SOURCES ?= $(shell find hayfet -name '*.py')

build/%/sizes.tcl: $(SOURCES)
	$(PYTHON) -m hayfet sizes $* --out build

# Every schematic needs its kit's rc and sizes; listed per kit because a pattern rule has one stem.
$(patsubst xschem/%.sch,build/%.spice,$(wildcard xschem/sky130/*.sch)): xschem/sky130/xschemrc build/sky130/sizes.tcl
$(patsubst xschem/%.sch,build/%.spice,$(wildcard xschem/ihp/*.sch)): xschem/ihp/xschemrc build/ihp/sizes.tcl

# lvs_netlist=1 makes xschem use the symbols' lvs_format and write the top level as a .subckt.
# -l keeps xschem's messages: with stdin from /dev/null xschem detaches and sends stdout and stderr to /dev/null.
# xschem exits 0 after a failed rc, a missing symbol or a failed tcleval (which it writes as "?"): the log and netlist are read.
build/%.spice: xschem/%.sch
	@mkdir -p $(@D)
	@rm -f $@ $@.new $(@:.spice=.xschem.log)
	$(XSCHEM) -n -s -q -x -l $(@:.spice=.xschem.log) --rcfile xschem/$(*D)/xschemrc --tcl 'set lvs_netlist 1$(XSCHEM_TCL)' \
	  -o $(@D) -N $(@F).new $< < /dev/null
	@test -f $(@:.spice=.xschem.log) || { echo "$@: xschem wrote no log" >&2; exit 1; }
	@if grep -i -E 'error|not found|missing|warning' $(@:.spice=.xschem.log); then \
	  echo "$@: xschem reported the lines above (log $(@:.spice=.xschem.log))" >&2; exit 1; fi
	@test -s $@.new || { echo "$@: xschem wrote no netlist" >&2; exit 1; }
	@grep -q -E '^\.subckt $(*F)( |$$)' $@.new || { echo "$@: no .subckt $(*F) line in $@.new" >&2; exit 1; }
	@grep -q '^\.ends' $@.new || { echo "$@: no .ends line in $@.new" >&2; exit 1; }
	@if grep -n -i -E '\?|missing' $@.new; then echo "$@: unresolved values above, in $@.new" >&2; exit 1; fi
	@mv $@.new $@

# The LNA: its sizes come from hayfet.lna.sizing (build/KIT/lna_sizes.tcl, the main Makefile's rule), which the
# kit rc does not source, so its netlisting sources them too (XSCHEM_TCL, read before xschem starts).
LNA_KITS := sky130 ihp
$(foreach k,$(LNA_KITS),build/$(k)/lna.spice): build/%/lna.spice: build/%/lna_sizes.tcl
build/sky130/lna.spice: xschem/symbols/spiral.sym
build/sky130/lna.spice build/ihp/lna.spice: XSCHEM_TCL = ; source $(@D)/lna_sizes.tcl

# The LNA's test benches: xschem/KIT/tb_NAME.sch to the plain ngspice deck build/KIT/benches/NAME.sp that
# signoff/lna_KIT.toml runs. No sizes: a bench names the cell lna (xschem/symbols/lna.sym), which signoff supplies.
LNA_BENCHES := op off sp noise enable stab twotone sp_pad
lna-benches: $(foreach k,$(LNA_KITS),$(foreach b,$(LNA_BENCHES),build/$(k)/benches/$(b).sp))
lna-netlists: $(foreach k,$(LNA_KITS),build/$(k)/lna.spice) lna-benches
.PHONY: lna-benches lna-netlists

# One rule per kit, as a pattern rule has one stem; the recipe is shared.
define netlist_bench
	@mkdir -p $(@D)
	@rm -f $@ $@.new $(@:.sp=.xschem.log)
	$(XSCHEM) -n -s -q -x -l $(@:.sp=.xschem.log) --rcfile $(word 2,$^) -o $(@D) -N $(@F).new $< < /dev/null
	@test -f $(@:.sp=.xschem.log) || { echo "$@: xschem wrote no log" >&2; exit 1; }
	@if grep -i -E 'error|not found|missing|warning' $(@:.sp=.xschem.log); then \
	  echo "$@: xschem reported the lines above (log $(@:.sp=.xschem.log))" >&2; exit 1; fi
	@test -s $@.new || { echo "$@: xschem wrote no deck" >&2; exit 1; }
	@grep -q -E '^X\S* .* lna$$' $@.new || { echo "$@: no instance of lna in $@.new" >&2; exit 1; }
	@grep -q '^\.end$$' $@.new || { echo "$@: no .end line in $@.new" >&2; exit 1; }
	@if grep -n -E '\?|^\.subckt' $@.new; then \
	  echo "$@: unresolved values or a subcircuit above, in $@.new" >&2; exit 1; fi
	@mv $@.new $@
endef
build/sky130/benches/%.sp: xschem/sky130/tb_%.sch xschem/sky130/xschemrc xschem/symbols/lna.sym
	$(netlist_bench)
build/ihp/benches/%.sp: xschem/ihp/tb_%.sch xschem/ihp/xschemrc xschem/symbols/lna.sym
	$(netlist_bench)
