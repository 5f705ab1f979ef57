# KIRPA input offsets

A KIRPA cell's inputs come from other KIRPA cells, so in a bench they rise some time after CLK rises and fall some time after CLK falls. The spec holds these two offsets per corner in `[bench.offsets.CORNER]`. This report gives the values measured on the sized kirpa_and2_1 schematic and tells you how far you can trust them. The measurement runs on the schematic, so no layout back end enters it.

## How the offsets are measured

`python -m kirpa.offsets` writes one ngspice deck per corner from the template `benches/offsets.sp.in` and runs the corners side by side, each ngspice on one thread. Each deck loads the kit's combined sky130 models once and runs one transient over four cycles.

| Bench item | Setting |
| --- | --- |
| Cell | kirpa_and2_1, sized from `sizes/kirpa_and2_1.toml` |
| Models | combined sky130 library, section named by the corner's process |
| CLK | 4 ns cycle, 50 ps ramps, 50 % duty |
| Vectors | A,B = 00, 01, 10, 11, one per cycle |
| Inputs | 50 ps ramps, rising with the CLK edge and falling the spec's fall offset after CLK falls |
| Load | 5 fF on each of Y and Y_N |
| Time step | at most 5 ps |
| Thresholds | 50 % of the corner's VDD on CLK and on the outputs |

In each cycle one output rail rises, Y for 11 and Y_N for the other vectors. The rise offset is the slowest CLK rise to rail rise over the four cycles, and the fall offset is the slowest CLK fall to rail fall. The tool prints all eight delays per corner, then the spec lines rounded to 5 ps. It stops with a message and a non-zero exit when ngspice is missing, ngspice exits non-zero, or a measure fails, is missing or is garbled. The decks and ngspice logs stay in `build/offsets/CORNER/`.

## What the offsets mean

The rise offset is the CLK-to-output rise of a cell whose own inputs rise with the CLK edge, the first cell of a chain. A cell cannot evaluate before its inputs arrive, so a rise offset measured on a cell whose inputs rise late grows by one cell delay on every pass and never settles. The fall offset is the CLK-to-output fall with the cell's inputs falling at the spec's fall offset. Precharge hardly depends on the inputs, so this value settles.

## Results

You get these values by running the following from the repository root, with `$PDK_ROOT` set and ngspice-45 on PATH.

```
python -m kirpa.offsets
```

| Corner | Process, VDD, temp | Spec rise, fall | Measured rise | Measured fall |
| --- | --- | --- | --- | --- |
| tt | tt, 1.80 V, 25 C | 130 ps, 230 ps | 129.2 ps | 233.1 ps |
| ss | ss, 1.60 V, 100 C | 195 ps, 335 ps | 193.1 ps | 334.2 ps |
| ff | ff, 1.95 V, -40 C | 95 ps, 175 ps | 93.2 ps | 171.9 ps |

The slowest rise is always vector 11 on Y, through the two series network devices. The slowest fall is always vector 00 on Y_N.

Over four passes from the placeholders (150 ps at tt, 250 ps at ss, 100 ps at ff), the fall offset settled at 335 ps at ss. At tt and ff it alternates between two neighbouring 5 ps steps (230 and 235 ps, 170 and 175 ps), because the value at which input and output agree lies near the half-way point between them. The spec holds one of the two, and the measured fall differs from it by less than 4 ps.

## Checks

`tests/test_offsets.py` checks the log parser on small ngspice logs in `tests/cases/offsets/`, including a failed, a missing and a garbled measure. It also runs the tt deck once and compares the output stage with a second simulation. Doubling the load takes the CLK to Y rise at tt from 129.2 ps to 174.3 ps, 45.1 ps more, and a bare output pfet with its gate held low takes 44.5 ps to charge one 5 fF load to VDD/2. The test allows 20 % between the two.
