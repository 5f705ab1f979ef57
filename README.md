# KIRPA

KIRPA is a SKY130 cell library for arithmetic whose supply current does not depend on the data. Every logic cell is a dual-rail, precharged, sense-amplifier style gate with a fully connected differential pull-down network. The cells are horizontal pieces of a bit slice 7.82 um high, and a 4-bit ripple adder is tiled from those slices.

## Cells

| cell | state | layout back end |
|---|---|---|
| kirpa_and2_1 | schematic, layout, LEF, sized CDL, Liberty at tt, ss and ff, and Verilog; energy benches come next | gdstk |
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

## Liberty and Verilog

`views/lib/` holds one Liberty file per corner, measured by `kirpa.characterise` in ngspice on the netlist that `signoff extract` writes, with the kit's combined models.

| file | corner |
|---|---|
| `kirpa__tt_025C_1v80.lib` | tt, 1.80 V, 25 C |
| `kirpa__ss_100C_1v60.lib` | ss, 1.60 V, 100 C |
| `kirpa__ff_n40C_1v95.lib` | ff, 1.95 V, -40 C |

Each output function is written in the rails alone, as `CLK & (A & B)` for Y. Each table is 7 x 7 over input slew and output load, with the grid, thresholds and driver ramp of `[characterise]` in `spec/kirpa.toml`, and the library header states them too. The largest slew and load of the grid are the library's `default_max_transition` and each output's `max_capacitance`, so that tools do not read past the tables. A slew runs from 20 to 80 % of the swing, delays run between the 50 % points, and every input edge is a straight ramp from rail to rail.

| arc | edges | side states |
|---|---|---|
| CLK to Y or Y_N | rise in evaluation, fall in precharge | every legal input state that raises the output, half-arrived pairs included |
| rail to Y or Y_N | rise only, since a rail never falls while CLK is high | every state that the rail's arrival completes, with CLK high and the other rails standing |

A delay or slew table keeps the slowest side state at each grid point. An energy table keeps the mean, and leaves out leakage and the CV2 that a rising output draws for its load. The pin capacitance is the mean charge over swing of the pin's edges. For a rail these are a rise and a fall in precharge with the other rails low, and each rise of its data arcs at the centre grid point. For CLK they are both edges of its arcs at the centre grid point. Leakage is given for three states (precharge with no input, every pair true, every pair false) with their mean as the cell's figure.

`views/verilog/kirpa_and2_1.v` is written from the tt library. It assigns each output its Liberty function, and its `specify` delays are the entries at the centre of each table (100 ps slew, 5 fF). A data arc has no fall table, so its path takes the rise delay for both edges.

### What CI rebuilds

CI re-measures the five grid points that `ci_points` names (the four corners and the centre of each table), together with every pin capacitance and leakage state, and writes them into a copy of the committed tt and ss tables under `build/lib/`. The sign-off's `rebuilt` check compares that copy with `views/lib/`, and its `arcs` check re-simulates a grid point of each table. The other 44 grid points of each table are rebuilt only by `make lib`, and the ff library only by `make lib-ff`. No sign-off corner reads the ff library, so it stands in `signoff/pending`.

### Checks of the figures

The sign-off's `arcs` check re-simulates one grid point of every delay and slew table within 5 %, and the pin capacitances, leakage states and the sum of each CLK arc's rise and fall energy within a factor of 1.35. The tests add second opinions, with these results in the pytest run of commit 32b4296 at tt.

| figure | second opinion | result | allowed |
|---|---|---|---|
| delay | the delay that the last load step (20 to 40 fF) adds, against the bare output device moving 20 fF from its rail to VDD/2 | rises add 171.5 to 172.3 ps against 172.4 ps, falls 112.7 to 113.7 ps against 105.2 ps | 15 % |
| pin capacitance | a second run with a 5 fF capacitor added on A | A grows by 4.993 fF, the other pins by less than 0.001 fF | 2 % on A, 0.05 fF on the others |
| internal energy | every energy table from 0.5 to 40 fF, against the CV2 of that load step | moves by 0.65 fJ at most, against 128 fJ | 10 % of the CV2 |

No check compares how a CLK arc's energy splits between evaluation (rise) and precharge (fall), or the data arcs' energies, with a second simulation. Only the load test above reads them.

## Set up and test

You need the machine's EDA tools on `PATH` (`signoff`, `magic`, `netgen`, `ngspice`, `klayout`), `PDK_ROOT` pointing at the process kits, and Python 3.11.

| command | what it does |
|---|---|
| `make` | creates `.venv`, installs the Python packages of `requirements.txt`, and builds the sized CDL, GDS, LEF, extracted netlist, CI copy of the Liberty tables and Verilog of every cell into `build/` |
| `make test` | runs pytest, then `signoff run signoff/kirpa.toml` |

`signoff` is the project's sign-off command and a tool that this project needs. It is not part of the repository. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Other targets

| command | what it does |
|---|---|
| `make views` | copies the built LEF, sized CDL and Verilog into `views/`, which the sign-off's `rebuilt` check compares with a fresh build |
| `make lib` | measures every grid point of the tt and ss tables into `views/lib/`; run `make views` afterwards to renew the Verilog |
| `make lib-ff` | measures the ff library into `views/lib/` |
| `make offsets` | measures the input offsets of the benches on the extracted kirpa_and2_1 (see `reports/offsets.md`) |
| `make clean` | removes `build/` |

## Repository

| path | content |
|---|---|
| `spec/kirpa.toml` | supply, corners, width bounds, slice geometry, bench settings and targets |
| `cells/NAME/` | hand-written CDL with widths as parameters, `cell.toml` (ports, rail pairs, functions) and the layout source |
| `sizes/` | chosen widths of each cell |
| `kirpa/` | the Python package: spec, netlist, dpdn, layout (rule table, gdstk and PDKMaster back ends), lef, array, offsets, characterise, liberty, verilog |
| `benches/` | ngspice deck templates of the characteriser and the offsets bench, and the early-evaluation bench |
| `views/` | committed LEF, sized CDL, Liberty and Verilog |
| `doc/` | the design review table |
| `reports/` | short reports |
| `signoff/` | the sign-off configuration and the pending list |
| `tests/` | pytest, with own inputs in `tests/cases/` and fault patches in `tests/faults/` |
