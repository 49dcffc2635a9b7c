PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := .venv
BIN := $(VENV)/bin
HOME_XSCHEM := $(HOME)/.xschem
CONFIGS := signoff/primitives.toml signoff/vref.toml

.PHONY: all layouts vref vref-tc vref-extracted check-markers signoff test sizing clean

all: signoff

$(BIN)/mallard: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(BIN)/python -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# xschem can exit 1 with no netlist when HOME has no .xschem
$(HOME_XSCHEM):
	mkdir -p $@

# python -m takes the package from this folder, also in signoff's copies of the project
layouts: $(BIN)/mallard | $(HOME_XSCHEM)
	$(BIN)/python -m mallard_cells.cli build

vref: $(BIN)/mallard | $(HOME_XSCHEM)
	$(BIN)/python -m mallard_cells.vref.layout --out build/vref --wells cells/vref/well_junctions.spice
	$(BIN)/python -m mallard_cells.cli netlist cells/vref/mallard_vref.sch --out build/vref
	$(BIN)/python -m mallard_cells.cli netlist benches/vref/*.sch --bench --out build/vref/benches --library cells/vref

# signoff's netlist gives each shorted dummy its whole node's junction area (vref:spec:tc), so
# the own checks run on that netlist with the dummies' drawn junctions put back; vref-tc is also
# the command of the m3_half_width fault
vref-tc: vref
	signoff extract signoff/vref.toml
	$(BIN)/python -m mallard_cells.vref.extraction repair --netlist build/extracted/mallard_vref.spice \
		--mag build/vref/mag/mallard_vref.mag --out build/vref/repaired
	$(BIN)/python -m mallard_cells.vref.extraction tc --netlist build/vref/repaired/mallard_vref.spice \
		--out build/vref/repaired

vref-extracted: vref-tc
	$(BIN)/python -m mallard_cells.vref.junction_check --netlist build/vref/repaired/mallard_vref.spice \
		--wells build/vref/wells.json --table cells/vref/sizing.json

check-markers: layouts vref
	$(BIN)/python -m mallard_cells.cli check-markers --all
	$(BIN)/python -m mallard_cells.vref.layout --check-markers --out build/vref

signoff: layouts vref
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the tests of the second extraction and of the temperature ops read the extracted netlist
test: layouts vref-extracted
	$(BIN)/python -m pytest -q -rx
	$(BIN)/python -m mallard_cells.cli check-markers --all
	$(BIN)/python -m mallard_cells.vref.layout --check-markers --out build/vref
	signoff lock
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the sizing study is run by hand and its outputs committed; CI runs its tests only
sizing: $(BIN)/mallard
	$(BIN)/python -m mallard_cells.vref.sizing
	$(BIN)/python -m mallard_cells.vref.generate

clean:
	rm -rf build
