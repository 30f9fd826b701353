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
	$(XSCHEM) -n -s -q -x -l $(@:.spice=.xschem.log) --rcfile xschem/$(*D)/xschemrc --tcl 'set lvs_netlist 1' \
	  -o $(@D) -N $(@F).new $< < /dev/null
	@test -f $(@:.spice=.xschem.log) || { echo "$@: xschem wrote no log" >&2; exit 1; }
	@if grep -i -E 'error|not found|missing|warning' $(@:.spice=.xschem.log); then \
	  echo "$@: xschem reported the lines above (log $(@:.spice=.xschem.log))" >&2; exit 1; fi
	@test -s $@.new || { echo "$@: xschem wrote no netlist" >&2; exit 1; }
	@grep -q -E '^\.subckt $(*F)( |$$)' $@.new || { echo "$@: no .subckt $(*F) line in $@.new" >&2; exit 1; }
	@grep -q '^\.ends' $@.new || { echo "$@: no .ends line in $@.new" >&2; exit 1; }
	@if grep -n -i -E '\?|missing' $@.new; then echo "$@: unresolved values above, in $@.new" >&2; exit 1; fi
	@mv $@.new $@
