# KIRPA

KIRPA is a SKY130 cell library for arithmetic whose supply current does not depend on the data. Every logic cell is a dual-rail, precharged, sense-amplifier style gate with a fully connected differential pull-down network. The cells are horizontal pieces of a bit slice 7.82 um high, and a 4-bit ripple adder is tiled from those slices.

## Cells

| cell | state | layout back end |
|---|---|---|
| kirpa_and2_1 | schematic, layout, LEF and sized CDL; characterisation comes next | gdstk |
| kirpa_and2_1_stack2 | two kirpa_and2_1 slices stacked, 5.98 x 15.64 um, for abutment checks | gdstk |
| kirpa_and2_1_row2 | two kirpa_and2_1 side by side, 11.96 x 7.82 um, for abutment checks | gdstk |

Every other cell of the plan, and every unmet figure, is listed in `signoff/pending`.

## kirpa_and2_1

While CLK is low the cell precharges and both outputs are low. While CLK is high, once each input pair has one rail high, exactly one output rises.

| pin | direction | layer | function while CLK is high |
|---|---|---|---|
| A, A_N | input | li1 | true and false rail of A |
| B, B_N | input | li1 | true and false rail of B |
| CLK | input | met2 spine, full height | precharge while low, evaluate while high |
| Y | output | li1 | A & B |
| Y_N | output | li1 | A_N \| B_N |
| VDD | supply | met1 rail on the mid-line, met2 strap | |
| VSS | ground | met1 half rails on both edges, met2 strap | |

The cell is 5.98 um wide (13 met2 pitches) and 7.82 um high. The true half (Y) lies below the VDD rail and the false half (Y_N) above it as its mirror image. The CLK spine and the VDD and VSS straps reach both edges, so a column of stacked slices shares them.

## Set up and test

You need the machine's EDA tools on `PATH` (`signoff`, `magic`, `netgen`, `ngspice`, `klayout`), `PDK_ROOT` pointing at the process kits, and Python 3.11.

| command | what it does |
|---|---|
| `make` | creates `.venv`, installs the Python packages of `requirements.txt`, and builds the sized CDL, GDS and LEF of every cell into `build/` |
| `make test` | runs pytest, then `signoff run signoff/kirpa.toml` |

`signoff` is the project's sign-off command and a tool that this project needs. It is not part of the repository. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Other targets

| command | what it does |
|---|---|
| `make views` | copies the built LEF and sized CDL into `views/`, which the sign-off's `rebuilt` check compares with a fresh build |
| `make offsets` | measures the input offsets of the benches on the extracted kirpa_and2_1 (see `reports/offsets.md`) |
| `make clean` | removes `build/` |

## Repository

| path | content |
|---|---|
| `spec/kirpa.toml` | supply, corners, width bounds, slice geometry, bench settings and targets |
| `cells/NAME/` | hand-written CDL with widths as parameters, `cell.toml` (ports, rail pairs, functions) and the layout source |
| `sizes/` | chosen widths of each cell |
| `kirpa/` | the Python package: spec, netlist, dpdn, layout (rule table, gdstk and PDKMaster back ends), lef |
| `views/` | committed LEF and sized CDL |
| `doc/` | the design review table |
| `reports/` | short reports |
| `signoff/` | the sign-off configuration and the pending list |
| `tests/` | pytest, with own inputs in `tests/cases/` and fault patches in `tests/faults/` |
