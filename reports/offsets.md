# KIRPA input offsets

A KIRPA cell's inputs come from other KIRPA cells, so in a bench they rise some time after CLK rises and fall some time after CLK falls. The spec holds these two offsets per corner in `[bench.offsets.CORNER]`. This report gives the values measured on the extracted kirpa_and2_1, laid out by the gdstk back end and extracted by `signoff extract`, and tells you how far you can trust them.

## How the offsets are measured

`python -m kirpa.offsets` writes one ngspice deck per corner from the template `benches/offsets.sp.in` and runs the corners side by side, each ngspice on one thread. Each deck loads the kit's combined sky130 models once and runs one transient over four cycles.

| Bench item | Setting |
| --- | --- |
| Cell | kirpa_and2_1 as `signoff extract signoff/kirpa.toml kirpa_and2_1` writes it to `build/extracted/` |
| Models | combined sky130 library, section named by the corner's process |
| CLK | 4 ns cycle, 50 ps ramps, 50 % duty |
| Vectors | A,B = 00, 01, 10, 11, one per cycle |
| Inputs | 50 ps ramps, rising with the CLK edge and falling the spec's fall offset after CLK falls |
| Load | 5 fF on each of Y and Y_N |
| Time step | at most 5 ps |
| Thresholds | 50 % of the corner's VDD on CLK and on the outputs |

In each cycle one output rail rises, Y for 11 and Y_N for the other vectors. The rise offset is the slowest CLK rise to rail rise over the four cycles, and the fall offset is the slowest CLK fall to rail fall. The tool prints all eight delays per corner, then the spec lines rounded to 5 ps. It stops with a message and a non-zero exit when ngspice is missing, ngspice exits non-zero, or a measure fails, is missing or is garbled. The decks and ngspice logs stay in `build/offsets/CORNER/`.

## What the offsets mean

The rise offset is the CLK-to-output rise of a cell whose own inputs rise with the CLK edge, the first cell of a chain. A cell cannot evaluate before its inputs arrive, so a rise offset measured on a cell whose inputs rise late grows by one cell delay on every pass and never settles. The fall offset is the CLK-to-output fall with the cell's inputs falling at the spec's fall offset, so it is a fixed point. Inputs that are still high in early precharge slow the precharge a little, because P1 and P2 then charge network nodes too.

## Results

You get these values by running `make offsets` from the repository root, with `$PDK_ROOT` set and ngspice-45 on PATH. It extracts the cell with the sign-off command if `build/extracted/kirpa_and2_1.spice` is out of date, then runs `python -m kirpa.offsets`.

| Corner | Process, VDD, temp | Spec rise, fall | Measured rise | Measured fall |
| --- | --- | --- | --- | --- |
| tt | tt, 1.80 V, 25 C | 355 ps, 210 ps | 353.7 ps | 212.1 ps |
| ss | ss, 1.60 V, 100 C | 565 ps, 310 ps | 566.1 ps | 309.0 ps |
| ff | ff, 1.95 V, -40 C | 245 ps, 150 ps | 242.2 ps | 151.2 ps |

On the complete tree the slowest rise is Y_N, on vector 00 at tt and ss and on vector 10 at ff, and the slowest fall is vector 11 on Y at every corner.

These values come from `python -m kirpa.offsets --check` at commit 76a1c46, on the netlist that `signoff extract` writes with wire resistance, at the widths that the sizing run of commit eaf8f8e chose for the tree AND2. The first run found the bridged AND2's offsets in the spec (265 and 350 ps at tt, 405 and 485 ps at ss, 185 and 255 ps at ff), more than 5 ps from every measured value. With the spec set to that run's rounded values, the second run settled within 5 ps. The tree evaluates later than the bridged AND2, whose slowest rise was vector 11 on Y (264.9 ps at tt at commit 67f1153), and its outputs fall sooner after CLK falls than the bridged AND2's did (350.8 ps at tt). The fall sweep of each corner stays as the spec fixed it and still holds the new fall offset. The offsets move whenever the widths or the extraction change, and `tests/test_offsets.py` then fails until you renew them.

## Checks

`tests/test_offsets.py` checks the log parser on small ngspice logs in `tests/cases/offsets/`, including a failed, a missing and a garbled measure. It also checks that a missing extracted netlist, or one without the cell, stops the tool. It runs the tt deck once and compares the output stage with a second simulation. In its run with `pytest -s` at commit 76a1c46, on the netlist with wire resistance, doubling the load takes the CLK to Y rise at tt from 330.4 ps to 400.0 ps, 69.6 ps more, and a bare output pfet with its gate held low takes 59.8 ps to charge one 5 fF load to VDD/2 through the 755 ohms of drain wire and 706 ohms of source wire that `kirpa.balance` solves from the extracted resistor network. The test allows 20 % between the two.
