# mallard-cells

mallard-cells is a Python package that writes Magic Tcl for SKY130 analog layout primitives:
single transistors from the kit generator, series stacks of long-channel devices with dummies,
guard rings and substrate taps. Each primitive has an xschem symbol, and each test cell has a
schematic whose netlist is checked against the layout by LVS. The reference and the comparator
of the 3.3 V always-on domain are built from these primitives in later releases.

## Commands

    make         # builds every test cell layout and netlist from source and runs signoff on them
    make test    # runs the tests, signoff lock and every signoff run

Both commands set up what they need on a fresh machine: a virtual environment in `.venv` with
the package installed by `pip install -e .`, and `$HOME/.xschem`, without which xschem can exit
with no netlist.

## Required tools

Magic, xschem, ngspice, netgen and KLayout on PATH, the SKY130 kit under `$PDK_ROOT`
(`sky130A`), Python 3.11, and `signoff`, the sign-off command installed on the machine.
`signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off.
What is not met yet is listed in `signoff/pending`, which CI prints.

## Layout

| folder | content |
|---|---|
| mallard_cells/ | the package: Magic Tcl writer, primitives, schematic writer, `mallard` command |
| mallard_cells/symbols/ | xschem symbols of the primitives |
| cells/primitives/ | the test cells of the primitives |
| benches/ | testbench decks |
| signoff/ | signoff configurations, the locked limits and the pending list |
| tests/ | pytest; tests/cases holds the project's own inputs |
| doc/ | reference pages and the design review table |

The `mallard` command prints the Tcl of one primitive (`mallard tcl stacked_array device=nfet_01v8
w=0.42 l=20 series=4`) or builds the test cells (`mallard build`) into `build/primitives`. See
doc/primitives.rst for the parameters.
