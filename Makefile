PYTHON ?= python3
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout rules signoff test views sweep clean

all: signoff

layout:
	$(PYTHON) -m frontcells.layout.build --jobs $(JOBS)

# guard rings and dummies of the built layouts
rules:
	$(PYTHON) -m frontcells.rules

signoff: layout rules
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test:
	$(PYTHON) -m pytest -q

# committed views, compared with the built ones by the rebuilt check
views: layout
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
