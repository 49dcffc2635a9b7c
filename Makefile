PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := .venv
BIN := $(VENV)/bin
HOME_XSCHEM := $(HOME)/.xschem
CONFIGS := signoff/primitives.toml

.PHONY: all layouts check-markers signoff test sizing clean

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

check-markers: layouts
	$(BIN)/python -m mallard_cells.cli check-markers --all

signoff: layouts
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: layouts
	$(BIN)/python -m pytest -q
	$(BIN)/python -m mallard_cells.cli check-markers --all
	signoff lock
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the sizing study is run by hand and its outputs committed; CI runs its tests only
sizing: $(BIN)/mallard
	$(BIN)/python -m mallard_cells.sizing

clean:
	rm -rf build
