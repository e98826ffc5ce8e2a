PYTHON ?= python3
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout netlist rules signoff test views sweep sizing sizing-params sizing-benchmark clean

all: signoff

layout:
	$(PYTHON) -m frontcells.layout.build --jobs $(JOBS)

# block schematics, netlisted by xschem next to the library cells' SPICE
netlist:
	$(PYTHON) -m frontcells.netlist --output build/spice

# guard rings and dummies of the built layouts
rules:
	$(PYTHON) -m frontcells.rules

signoff: layout netlist rules
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test:
	$(PYTHON) -m pytest -q

# input-device sizing: the note, its plot and the CSA's operating point, from the committed kit parameters
sizing:
	SIZING_JOBS=$(JOBS) $(PYTHON) -m frontcells.sizing.note

# kit parameters of the sizing code, from short ngspice runs at every corner (committed, not run by CI)
sizing-params:
	$(PYTHON) -m frontcells.sizing.extract --jobs $(JOBS)

sizing-benchmark:
	$(PYTHON) -m frontcells.sizing.note --benchmark

# committed views, compared with the built ones by the rebuilt check
views: layout netlist
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/
	cp build/xschem/*.sym views/xschem/

# generator sweep, DRC and LVS only, outside CI
SWEEP_FILES = $(wildcard tests/cases/*_sweep.toml)
SWEEP_CELLS = $(shell sed -n 's/^name = "\(.*\)"/"\1"/p' $(SWEEP_FILES) | paste -sd, -)
sweep:
	for file in $(SWEEP_FILES); do \
	  $(PYTHON) -m frontcells.layout.build --library $$file --build build/sweep --jobs $(JOBS) || exit 1; done
	printf '%s\n' 'include = "signoff/primitives.limits.toml"' '[library]' 'cells = [$(SWEEP_CELLS)]' \
	  'layout = "build/sweep/gds/{cell}.gds"' 'schematic = "build/sweep/spice/{cell}.spice"' > build/sweep/sweep.toml
	signoff run build/sweep/sweep.toml --only drc,lvs -v

clean:
	rm -rf build
