PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := .venv
BIN := $(VENV)/bin
HOME_XSCHEM := $(HOME)/.xschem
CONFIGS := signoff/primitives.toml signoff/vref.toml

.PHONY: all layouts vref check-markers signoff test sizing clean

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

# the reference has no layout yet: its schematic and benches are netlisted for signoff
vref: $(BIN)/mallard | $(HOME_XSCHEM)
	$(BIN)/python -m mallard_cells.cli netlist cells/vref/mallard_vref.sch --out build/vref
	$(BIN)/python -m mallard_cells.cli netlist benches/vref/*.sch --bench --out build/vref/benches --library cells/vref

check-markers: layouts
	$(BIN)/python -m mallard_cells.cli check-markers --all

signoff: layouts vref
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: layouts vref
	$(BIN)/python -m pytest -q -rx
	$(BIN)/python -m mallard_cells.cli check-markers --all
	signoff lock
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the sizing study is run by hand and its outputs committed; CI runs its tests only
sizing: $(BIN)/mallard
	$(BIN)/python -m mallard_cells.vref.sizing
	$(BIN)/python -m mallard_cells.vref.generate

clean:
	rm -rf build
