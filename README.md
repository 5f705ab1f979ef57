# KIRPA

KIRPA is a SKY130 cell library for arithmetic whose supply current does not depend on the data. Every logic cell is a dual-rail, precharged, sense-amplifier style gate with a fully connected differential pull-down network. The cells are horizontal pieces of a bit slice 7.82 um high, and a 4-bit ripple adder is tiled from those slices.

## Cells

| cell | state | layout back end |
|---|---|---|
| kirpa_and2_1 | schematic, layout, LEF, sized CDL, Liberty at tt, ss and ff, Verilog, energy and rail-balance benches, widths from the sizing loop, datasheet | gdstk |
| kirpa_xor2_1 | schematic, layout, LEF, sized CDL, Liberty at tt, ss and ff, Verilog, energy and rail-balance benches, widths from the sizing loop, datasheet | gdstk |
| kirpa_carry_1 | schematic, layout, LEF, sized CDL, Liberty at tt, ss and ff, Verilog, energy, rail-balance and early-evaluation benches, at its starting widths | gdstk |
| kirpa_and2_1_stack2 | two kirpa_and2_1 slices stacked, 6.9 x 15.64 um, for abutment checks | gdstk |
| kirpa_and2_1_row2 | two kirpa_and2_1 side by side, 13.8 x 7.82 um, for abutment checks | gdstk |
| kirpa_xor2_1_on_and2 | kirpa_xor2_1 stacked on kirpa_and2_1, 6.9 x 15.64 um, for abutment checks | gdstk |
| kirpa_xor2_1_by_and2 | kirpa_and2_1 with kirpa_xor2_1 on its right in one slice, 13.8 x 7.82 um, for abutment checks | gdstk |
| kirpa_sum_1 | schematic, layout, LEF, sized CDL, Liberty at tt, ss and ff, Verilog, energy and rail-balance benches, at its starting widths | gdstk |
| kirpa_carry_1_stack2 | two kirpa_carry_1 stacked, 10.58 x 15.64 um, the lower CO pair joined to the upper CI pair by abutment | gdstk |
| kirpa_fa_slice | kirpa_carry_1 and kirpa_sum_1 side by side, 22.08 x 7.82 um, the input rails joined by abutment | gdstk |
| kirpa_fa_slice_stack2 | two full-adder slices stacked, 22.08 x 15.64 um, a 2-bit ripple adder | gdstk |

Every other cell of the plan, and every unmet figure, is listed in `signoff/pending`.

An array may mix cells. You list it in the Makefile's `ARRAYS` as `name:cells:rows:columns`, where cells is one cell for every instance or one cell for each, joined by `+`, bottom left first, left to right and then up. Every row is one slice high, and each column is as wide as its widest cell, so a narrower cell in a stacked column leaves empty space on its right. Abutment joins a port of two neighbours where metal of that net meets on their common edge. A port that comes out in several groups takes the group number, as CLK_0 and CLK_1 for the two spines of kirpa_xor2_1_by_and2, and VDD and VSS must each come out as one net. The array's CDL names each cell's subcircuit without holding it, and LVS reads it from that cell's sized CDL.

A cell passes signals up through the slice edge by declaring them in the `[ripple]` table of its `cell.toml`. Each entry, as `CO = "CI"` in kirpa_carry_1, says that the output at the cell's top edge feeds that input at the bottom edge of the cell above. Where their metals meet, the two become one net, which takes the lower instance's output name and is numbered with that output's other groups. Two carries stacked thus have CI and CI_N at the bottom, CO_0 and CO_N_0 between the instances, and CO_1 and CO_N_1 at the top. The joined net is an array port with the output's direction in the LEF and Verilog. Only the lower cell's table counts. The build fails when a declared output's metal misses the input above it, and on every other meeting of two different nets.

## kirpa_and2_1

While CLK is low the cell precharges and both outputs are low. While CLK is high, once both input pairs have one rail high, exactly one output rises.

| pin | direction | layer | function while CLK is high |
|---|---|---|---|
| A, A_N | input | li1 | true and false rail of A |
| B, B_N | input | li1 pad, on a met2 track through both halves | true and false rail of B |
| CLK | input | met2 spine, full height | precharge while low, evaluate while high |
| Y | output | li1 | A & B |
| Y_N | output | li1 | A & B_N \| A_N & B \| A_N & B_N |
| VDD | supply | met1 rail on the mid-line, met2 strap | |
| VSS | ground | met1 half rails on both edges, met2 strap | |

Its pull-down network is the complete AND2 tree (design review, R29). The A pair sits next to the foot and the B pair above it, so every evaluation discharges one path through one device of each pair, and the cell waits for both pairs. Y_N therefore names every vector of both rails, not A_N \| B_N.

| network device | joins | gate |
|---|---|---|
| XMA, XMAN | the foot to a1 and a0 | A, A_N |
| XMB1, XMBN1 | a1 to the true top sy and to the false top syn | B, B_N |
| XMB0, XMBN0 | a0 to syn | B, B_N |
| XP5, XP6 | a1 and a0 to VDD while CLK is low | CLK |

Each A rail has one gate and each B rail two, all of one width per pair, so both rails of a pair carry the same gate width. XP5 and XP6 charge both internal nodes in every precharge, as in the XOR2 (R27). `python -m kirpa.dpdn cells/and2` passes on all 9 states.

The cell is 6.9 um wide (15 met2 pitches) and 7.82 um high. The true half (Y) lies below the VDD rail and the false half (Y_N) above it. Both halves draw the same network row: the A pair's device from the foot to the half's own node, then that node's B device and its B_N device, on two diffusions. The halves differ only in the net of one contact, sy below and syn above. So the B rails rise straight on met2 tracks 5 and 8 from the lower pad to the upper one, each A rail has its pad in its own half as near to B as its mirror is, and a1 and a0 are mirror images that never leave their half. a1 rises to its precharge pfet on track 4 beside B, and a0 on track 9 beside B_N. The CLK spine, the VSS strap and the VDD strap sit on tracks 2, 0 and 12, as in every KIRPA cell, so the cell stacks on and beside the others.

Until commit c028c73 the AND2 used the bridged network of the statement of work, which fires Y_N on A_N alone. Its last figures stand beside the tree's under Energy and rail balance and on the datasheet.

## kirpa_xor2_1

The XOR2 works as the AND2 does, with the same precharge, cross-coupled and output stages. Its pull-down network is the complete XOR2 tree, which needs no bridge, since every path crosses one device of each pair and each internal node meets one network top in every evaluation.

| pin | direction | layer | function while CLK is high |
|---|---|---|---|
| A, A_N | input | li1 pad, on a met2 track through both halves | true and false rail of A |
| B, B_N | input | li1 | true and false rail of B |
| CLK | input | met2 spine, full height | precharge while low, evaluate while high |
| Y | output | li1 | A & B_N \| A_N & B |
| Y_N | output | li1 | A & B \| A_N & B_N |
| VDD | supply | met1 rail on the mid-line, met2 strap | |
| VSS | ground | met1 half rails on both edges, met2 strap | |

| network device | joins | gate |
|---|---|---|
| XMB, XMBN | n1 and n2 to the foot | B, B_N |
| XMAN, XMA | the true top sy to n1 and n2 | A_N, A |
| XMANF, XMAF | the false top syn to n2 and n1 | A_N, A |
| XP5, XP6 | n1 and n2 to VDD while CLK is low | CLK |

Its top bridge runs in series, sy through XN5 to the net bridge and on through XN6 to syn, one device in each half. That joins the tops with a quarter of the conductance of the AND2's parallel pair, so that a late pair rising slowly opens a difference between the tops before the sense pair acts (R38, under Mismatch).

The two pfets XP5 and XP6 charge both internal nodes in every precharge, whenever the inputs fall. Without them a node that no input joined to a top during precharge starts the evaluation low, and its charge sharing can tip the sense pair before the late pair arrives (design review, R26 and R27). Since exactly one node discharges in every evaluation, they draw the same charge whatever the data.

The cell is 6.9 um wide (15 met2 pitches). Each half holds the same network row, so both A rails sit on met2 tracks of their own (5 and 7) and rise straight from the lower pad to the upper one, while n1 and n2 swap columns between the halves and jog once in the upper half. The CLK spine and the VSS strap sit on the AND2's tracks 2 and 0, and the VDD strap on its track 12, so the two cells stack in one column. dy and dyn cross on tracks 13 and 14 beside the VDD strap. The bridge contacts of the two halves join across the VDD rail on track 9, and each top stays in its own half on met1.

## kirpa_carry_1

The full-adder carry works as the AND2 does, with the same precharge, cross-coupled and output stages. Each branch of its network is the survey's form, CO = A & B | CI & (A | B), with the CI pair next to the network top because CI arrives last (design review, R26).

| pin | direction | layer | function while CLK is high |
|---|---|---|---|
| A, A_N | input | met1 at the right edge, A_N on the row at 2.55 um and A at 5.27 um | true and false rail of A |
| B, B_N | input | met1 at the right edge, B at 2.89 um and B_N at 4.93 um | true and false rail of B |
| CI, CI_N | input | met2 at the bottom edge on tracks 6 and 5, and met1 at the right edge, CI at 2.21 um and CI_N at 5.61 um | true and false rail of the carry in |
| CLK | input | met2 spine, full height | precharge while low, evaluate while high |
| CO | output | met2 at the top edge, track 6 | A & B \| CI & (A \| B) |
| CO_N | output | met2 at the top edge, track 5 | A_N & B_N \| CI_N & (A_N \| B_N) |
| VDD | supply | met1 rail on the mid-line, met2 strap | |
| VSS | ground | met1 half rails on both edges, met2 strap | |

| network device | joins | gate |
|---|---|---|
| XMA1, XMB1 | the true top sy to n1, and n1 to the foot | A, B |
| XMC | sy to n2 | CI |
| XMA2, XMB2 | n2 to the foot | A, B |
| XMAN1, XMBN1, XMCN, XMAN2, XMBN2 | the same for the false top syn, n3 and n4 | A_N, B_N, CI_N |
| XBA1, XBC1 | n1 and n2 to the foot | A_N, CI_N |
| XBA2, XBC2 | n3 and n4 to the foot | A, CI |
| XP5, XP6, XP7, XP8 | n1, n3, n2 and n4 to VDD while CLK is low | CLK |
| XP9, XP10 | the tops sy and syn to VDD while CLK is low | CLK |

The survey's form leaves an internal node open whenever its own branch is off, for example n1 when A and B are both low. The four bridges join each such node to the foot through a rail of the other branch, so every internal node reaches a top on every vector, through one branch or the other. They add no path from a top to the foot, and each rail of a pair gets one bridge gate, so both rails carry the same summed gate width without dummies. `python -m kirpa.dpdn cells/carry` passes on all 27 states.

The four pfets on CLK charge every internal node in every precharge, whenever the inputs fall (R27). The sized schematic at its starting widths, run through the energy bench at commit edec695 at both corners, gave no wrong cycle in any arrival case. A copy without XP5 to XP8 gave 16 wrong cycles with A late and 16 with B late, at tt and at ss, all with inputs falling 0 ps after CLK. With CI late it gave none, since CI sits at the top of both branches.

The cell is 10.58 um wide (23 met2 pitches). The inverter and the foot sit on the left, the network in the middle and the strip (top bridge and cross-coupled nfet, with its pfet above) on the right, so the input rails run to the right edge on met1 rows that cross no core wiring. Each input pair has its true gates in one half where the false rail has gates in the other. Both rails of a pair rise on met2 tracks of equal length and run one met1 stub in each half on the same rows, and a stub runs on where needed, so that the two rails' stubs add up to the same length. The short straps that join a pad's mcon to a nearby via are not matched, so the drawn met1 area of A exceeds A_N's by 0.14 um2 and CI_N's exceeds CI's by 0.08 um2. The CLK spine and the VSS and VDD straps sit on the AND2's tracks 2, 0 and 12.

The ripple pair follows the floorplan (R1). CI and CI_N enter at the bottom edge on met2 tracks 6 and 5, and CO and CO_N leave at the top edge on the same tracks, so a carry stacked on a carry joins CO to CI by abutment. CO and CO_N each rise straight from a stub on the third met1 row to the top edge, across both halves. CI and CI_N jog over the bottom rail, as mirror images, to their own tracks 7 and 4, whose other neighbours (tracks 8 and 3) stay empty. The spec holds the ripple tracks and the handoff rows (`ripple_true_track`, `ripple_false_track` and `[slice.handoff]`), and the layout source refuses a spec that moves them.

XP9 and XP10 charge both network tops to VDD in every precharge, so the cross-coupled nfets XN3 and XN4 start each evaluation off and act only once a top has fallen by a threshold. Without them the tops reach only about VDD minus a threshold through XN3 and XN4, and the sense pair can decide on its own offset while a late pair opens its path (R38, under Mismatch).

### Early evaluation

The carry fires CO when A and B are both high without waiting for CI, and CO_N when both are low. In the adder CI always arrives last, so the time at which current flows follows the propagate bits. `kirpa.early` measures the lead on the extracted cell. Its deck runs every ordered pair of the eight vectors once, with A and B rising with CLK and the CI pair rising the spec's rise offset after CLK (355 ps at tt, 565 ps at ss), and the spec load on both outputs.

| figure | tt | ss |
|---|---|---|
| latest CO rise after CLK where A and B agree | 355.3 ps | 541.0 ps |
| earliest CO rise after CLK where CI decides | 667.4 ps | 1032.0 ps |
| lead of CO | 312.1 ps | 491.0 ps |
| lead of CO_N | 308.2 ps | 487.7 ps |

These come from the `early_carry` bench of `signoff run signoff/kirpa.toml` at commit 78b00cb, on the netlist with wire resistance. The lead grew from 202.5 ps at tt (commit e377731) because the tree AND2 moved the rise offset from 265 to 355 ps, and CI arrives that much later. Each lead is the least over every pair of cycles, the latest early rise against the earliest rise that CI decides. The sign-off records both leads as stretch rows. A test checks the bench's CI-decided delay against a separate deck that steps only CI with A and B already standing.

## kirpa_sum_1

The full-adder sum works as the AND2 does, with the same precharge, cross-coupled and output stages. Its network is the complete XOR3 tree, so it needs no bridge and waits for every pair. The CI pair sits at the top of the tree, next to the network tops, because CI arrives last (design review, R26).

| pin | direction | layer | function while CLK is high |
|---|---|---|---|
| A, A_N | input | met1 at the left edge, A_N on the row at 2.55 um and A at 5.27 um | true and false rail of A |
| B, B_N | input | met1 at the left edge, B at 2.89 um and B_N at 4.93 um | true and false rail of B |
| CI, CI_N | input | met1 at the left edge, CI at 2.21 um and CI_N at 5.61 um | true and false rail of the carry in |
| CLK | input | met2 spine, full height | precharge while low, evaluate while high |
| S | output | li1 | CI_N & (A & B_N \| A_N & B) \| CI & (A & B \| A_N & B_N) |
| S_N | output | li1 | CI & (A & B_N \| A_N & B) \| CI_N & (A & B \| A_N & B_N) |
| VDD | supply | met1 rail on the mid-line, met2 strap | |
| VSS | ground | met1 half rails on both edges, met2 strap | |

| network device | joins | gate |
|---|---|---|
| XMA, XMAN | a1 and a0 to the foot | A, A_N |
| XMB1, XMBN1 | a1 to x0 and x1 | B, B_N |
| XMB2, XMBN2 | a0 to x1 and x0 | B, B_N |
| XMC1, XMCN1 | the true top sy to x0 and x1 | CI, CI_N |
| XMC2, XMCN2 | the false top syn to x1 and x0 | CI, CI_N |
| XP5, XP6, XP7, XP8 | a1, a0, x1 and x0 to VDD while CLK is low | CLK |
| XP9, XP10 | the tops sy and syn to VDD while CLK is low | CLK |

x1 is low in evaluation when A and B differ, and x0 when they agree. Every path from a top to the foot crosses one device of each pair, and each rail gates the same summed width, one A device or two B or CI devices. `python -m kirpa.dpdn cells/sum` passes on all 27 states.

XP9 and XP10 charge the tops to VDD, as in the carry (R38). The four pfets XP5 to XP8 charge every internal node in every precharge, whenever the inputs fall (R27). Exactly one a node and one x node discharge in each evaluation, so they draw the same charge for every vector. The sized schematic at its starting widths went through the energy bench at tt and ss in every arrival case, with and without them, on the CDL of commit da2a3c1. That bench still summed the signed charge of every input rail, as it did before R33.

| schematic at starting widths | with XP5 to XP8 | without |
|---|---|---|
| wrong cycles, every case and fall offset, tt and ss | 0 | 0 |
| worst NED, `clock` and `offset`, tt | 0.002 % | 0.030 % |
| worst NED, skew cases, tt | 0.003 % | 0.89 %, A late, inputs falling 450 ps after CLK |
| worst NED, skew cases, ss | 0.003 % | 1.00 %, A late, inputs falling 650 ps after CLK |
| mean energy per cycle, tt | 103 to 114 fJ | 73 to 82 fJ |

The schematic has no wiring, so these figures show what the network alone does. At these widths the bare tree gave no wrong output, unlike the tree over the AND2's sized core that the design review studied, but the node precharge removes its data dependence under skew, at a cost of 22 to 41 fJ per cycle at tt.

The sign-off's `logic` check, which also holds rails through a precharge into the next evaluation, passes the carry and the sum at tt and ss in the `signoff run` on the cells of commit 51187e8. The carry failed one such sequence before its tops were precharged to VDD (R30).

The cell is 11.5 um wide (25 met2 pitches). It takes its six input rails from the carry through its left edge, on the carry's handoff rows, so the two abut with no wire between them. The left of the cell holds one met2 track per rail (tracks 1 and 3 to 7), then come the tree, the foot and the inverter, and the strip with its pfet on the right. x0 and x1 sit on the same columns in both halves and rise on straight met2, and their precharge pfets sit in the lower half. Each B and CI rail gates one device in each half, and each A rail one device in the other half, which a stub from its track reaches. Both rails of every pair carry the same drawn li1, met1 and met2 area, and a test checks it. The coupling between pairs is not balanced yet (R34). CLK reaches the foot and all precharge gates through the poly bar on the VDD line from a pad on the spine in each half, since the handoff rows leave no met1 row free across the tree. The CLK spine and the VSS strap sit on the carry's tracks 2 and 0. The VDD strap sits on track 16, because x1 rises on the carry's track 12, so a column of sums shares its own VDD strap.

### Full-adder slice

| array | cells | size |
|---|---|---|
| kirpa_fa_slice | kirpa_carry_1 with kirpa_sum_1 on its right, one full-adder slice | 22.08 x 7.82 um |
| kirpa_fa_slice_stack2 | two full-adder slices stacked, a 2-bit ripple adder | 22.08 x 15.64 um |

Abutment joins each input rail of the carry to the sum's, so a slice has one pin per rail. Both arrays pass DRC and LVS in the sign-off. Its `logic` check runs every input vector of the single slice, and on the stack it runs the 32 vectors of the 2-bit adder once each, in the order a KIRPA driver gives them (both spines rise, the rails rise, both spines fall, the rails fall), and compares every sum and carry with the Verilog at tt and ss. In the stack the lower CO pair feeds the upper carry's CI pair and, through its handoff, the upper sum's. The array's ports keep the carry's names, CO_0 and CO_N_0 between the slices. Each column keeps its own CLK spine, CLK_0 for the carries and CLK_1 for the sums, which the clock slice of the adder joins.

CLK must stay high until the last output of a chain of cells has risen, which you take from the Liberty's delays. The benches' 4 ns cycle is no rating for an array: at ss the 2-bit adder does not finish within its 2 ns evaluation phase when its inputs arrive one cell delay after CLK.

## Liberty and Verilog

`views/lib/` holds one Liberty file per corner, measured by `kirpa.characterise` in ngspice on the netlist that `signoff extract` writes, with the kit's combined models. The sign-off configuration sets `parasitics = "rc"` for every cell and array, so that netlist carries wire resistance, and the characteriser, the energy bench, the sizing loop and the sign-off's own simulations all read it. Capacitance alone makes the cell look fast.

| arc at 100 ps slew and 5 fF | capacitance only | with wire resistance |
|---|---|---|
| CLK rise to Y rise, tt | 271.6 ps | 298.7 ps |
| CLK rise to Y rise, ss | 438.0 ps | 469.6 ps |
| CLK fall to Y_N fall, tt | 357.2 ps | 370.5 ps |

A scratch run at commit 1ed1762 made these on the bridged AND2 of that commit at its sized widths. It extracted kirpa_and2_1 once with `parasitics = "c"` and once with `"rc"` and ran the characteriser's CLK arcs at the centre grid point on each.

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

CI re-measures the five grid points that `ci_points` names (the four corners and the centre of each table) and writes them into a copy of the committed tt and ss tables under `build/lib/`. It runs each CLK arc in every side state, as the full tables do, and each data arc only in the side state that the full tables found slowest. `make lib` and `make lib-ff` record that state for every cell, data arc and grid point in a generated file beside each library, such as `views/lib/kirpa__tt_025C_1v80.slowest`, with a second state where another one gives the slowest slew. CI fails when that file is missing or garbled, or lacks an arc or point that it needs.

A data arc's energy table and a rail's capacitance are means over every side state, so CI keeps them as committed. It measures the CLK arcs' tables, the CLK capacitance and the leakage states again. The sign-off's `rebuilt` check compares that copy with `views/lib/`, and its `arcs` check re-simulates a grid point of each table and judges that each delay is that of the slowest side state. The other 44 grid points of each table are rebuilt only by `make lib`, and the ff library only by `make lib-ff`. No sign-off corner reads the ff library, so it stands in `signoff/pending`.

### Checks of the figures

The sign-off's `arcs` check re-simulates one grid point of every delay and slew table within 5 %, and the pin capacitances, leakage states and the sum of each CLK arc's rise and fall energy within a factor of 1.35. The tests add second opinions at tt on the tables of the netlist with wire resistance.

| figure | second opinion | result | allowed |
|---|---|---|---|
| delay | the delay that the last load step (20 to 40 fF) adds, against the bare output device moving 20 fF from its rail to VDD/2 through the drain and source wire resistance that the extraction gives it | rises add 238.3 to 239.6 ps against 240.4 ps, falls 91.2 to 92.0 ps against 81.4 ps | 15 % |
| pin capacitance | a second run with a 5 fF capacitor added on A | A grows by 4.992 fF, the other pins by less than 0.001 fF | 2 % on A, 0.05 fF on the others |
| internal energy | every energy table from 0.5 to 40 fF, against the CV2 of that load step | moves by 0.90 fJ at most, against 128 fJ | 10 % of the CV2 |

The delay row comes from `pytest -s` at commit 158aa63, the pin row from `pytest -s` at commit b7f4c37, and the energy row from reading the committed tt tables at commit 6db1f9e. The output's wires are effective resistances that `kirpa.balance` solves over the extracted resistor network of Y and of the rail, 759 and 725 ohms for the pfet and 325 and 162 ohms for the nfet. The fall agrees less closely, since dy rises slowly and the nfet's gate lags.

No check compares how a CLK arc's energy splits between evaluation (rise) and precharge (fall), or the data arcs' energies, with a second simulation. Only the load test above reads them.

## Energy and rail balance

The library's purpose is a supply energy per cycle that does not depend on the data. `kirpa.energy` measures it in ngspice on the netlist that `signoff extract` writes, and the sign-off runs it at tt and ss as the benches `energy_and2`, `energy_xor2`, `energy_carry` and `energy_sum`. `make energy` runs the same bench on `build/extracted/`, prints its figures and writes the worst of each corner to `reports/energy/CELL.md`.

One transient runs two warm-up cycles and then a de Bruijn sequence of the cell's complete input vectors, 16 cycles for a cell of two pairs, so that every ordered pair of vectors follows once. The carry's and the sum's three pairs take 64 cycles. A cycle is 4 ns and starts with CLK low. The rails of a cycle's vector rise after CLK rises, at the time their arrival case sets, and fall a fall offset after CLK falls. The spec fixes three fall offsets per corner (0, 450 and 900 ps at tt, 0, 650 and 1300 ps at ss). Each output carries the spec load of 5 fF, and the maximum step is 5 ps. Every deck that the project writes selects ngspice's KLU solver (R28), the characteriser's, the offsets', the early-evaluation and the kit benches' included. A scratch run of one carry deck at tt, arrival case `offset` and inputs falling 450 ps after CLK, took 43.5 s with KLU against 73.6 s with Sparse, with every per-cycle energy within 9e-7 %. Tests check a short AND2 energy deck cycle by cycle and the offsets deck's eight delays against Sparse. The sign-off's own decks already select KLU, so its `[spice] options` stay unset. A trial with `options = "klu"` gave the same verdict on every `logic` and `arcs` item, in 321 s against 278 s without it under `taskset -c 6,7` with other runs beside it.

A block holds first-level cells, whose inputs rise with CLK, and cells driven by a first-level cell, whose inputs rise one cell delay later. So the bench runs each fall offset in several arrival cases. The rise offset r is that cell delay, which `make offsets` measures and the spec holds per corner.

| arrival case | inputs rise after CLK | rows |
|---|---|---|
| `clock` | every pair at 0 ps | bounded, the worst of both cases |
| `offset` | every pair at r | bounded, the worst of both cases |
| `skew_a`, `skew_b`, and `skew_ci` for the carry and the sum | the named pair at r, the others at 0 ps | stretch rows for NED, NSD and absolute spread, and a bounded count of wrong cycles |

The survey carry fires on two pairs that agree, so under skew the late pair can meet a network that the data has already chosen, and its energy follows the late pair. That is early evaluation by design, and the skew figures are recorded without a bound. A complete tree waits for the late pair, so its skew figures stay near its bounded ones. A wrong output under skew is a functional failure, so each skew deck checks every cycle, counts the cycles with a wrong output and names the first of them, and the row `skew_wrong_cycles_and2` allows none. The twelve decks of a corner run three at a time.

| term | source | window |
|---|---|---|
| supply | VDD | from one CLK rise to the next |
| inputs | the source of each rail that the cycle's vector raises | from the rail's rise to its fall |
| clock | CLK's source | from the CLK rise to the CLK fall |

The energy of a cycle is VDD times the charge of each term, and every window starts at the beginning of a ramp. A late pair's input window starts at its own rise. An ideal source takes back on its fall what it gave on its rise, so the input and clock terms stop at the fall, where a driver on the same supply would stop drawing. A rail that stays low in a cycle is not counted. Its driver holds it through the nfet, which sinks the charge that a rising neighbour couples into it to VSS and draws nothing from VDD, so its signed charge would cancel the coupling between the rails of different pairs (R33). Each window is the difference of the source's running integral, ngspice's `integ()`, at its two ends. The bench checks both outputs of every cycle near the end of evaluation (high above 80 % of VDD or low below 20 %) and near the end of precharge. In the `clock` and `offset` cases it stops with the cycle and vector named on a wrong output. A separate reader integrates the same windows from the binary raw file with numpy.

| figure | meaning | kirpa_and2_1 at tt | at ss | kirpa_xor2_1 at tt | at ss | spec row |
|---|---|---|---|---|---|---|
| `mean_fj` | mean energy per cycle | 150.0 fJ | 120.2 fJ | 146.7 fJ | 117.7 fJ | at most 150 fJ |
| `spread_fj` | Emax - Emin | 1.11 fJ | 0.93 fJ | 1.29 fJ | 1.02 fJ | at most 3 fJ |
| `ned_pct` | (Emax - Emin) / Emax | 0.78 % | 0.81 % | 0.88 % | 0.87 % | at most 2.0 % |
| `nsd_pct` | sigma / mean over the 16 cycles | 0.28 % | 0.28 % | 0.36 % | 0.35 % | at most 1.0 % |
| `ned_pct_no_clock`, `nsd_pct_no_clock` | the same without the clock term | 0.81 %, 0.31 % | 1.03 %, 0.35 % | 1.09 %, 0.45 % | 1.07 %, 0.44 % | reported |
| `input_ratio` | larger over smaller mean charge of the two rails of a pair, worst pair | 1.039 | 1.039 | 1.012 | 1.011 | at most 1.05 |
| `numpy_difference_pct` | largest difference of any term of any cycle between numpy and ngspice, in % of the cycle's energy | 0.00064 % | 0.00013 % | 0.00058 % | 0.00012 % | at most 0.1 % |
| `skew_wrong_cycles` | cycles with a wrong output over both skew cases and the fall sweep | 0 | 0 | 0 | 0 | at most 0 |

Each bounded figure is the worst over both arrival cases and the fall sweep, and the bench also prints every figure of each case and fall offset. The AND2's figures come from `make energy` at commit 76a1c46, and those of the other cells from `python -m kirpa.energy cells/CELL --report reports/energy/CELL.md` at commit 51187e8, which wrote `reports/energy/CELL.md`, on the netlists with wire resistance and at the spec's offsets, the same at both commits. The AND2 stands at the widths that the sizing run of commit eaf8f8e chose, and the XOR2 at those of the sizing run of commit ff934c3. The AND2's mean energy at tt sits 0.03 fJ under its bound, because the sizing cost lets the mean energy rise to its bound before it adds a penalty. The AND2's worst NED comes from the `clock` case with inputs falling 0 ps after CLK at both corners. The B pair sets its input ratio (the A pair gives 1.009), since each B rail has two gates and a met2 track through both halves. The XOR2's worst NED comes from the `clock` case with inputs falling 900 ps after CLK at tt and 1300 ps at ss.

| skew case | NED tt / ss | NSD tt / ss | Emax - Emin tt / ss |
|---|---|---|---|
| `skew_a`, A late | 0.80 / 0.90 % | 0.29 / 0.33 % | 1.14 / 1.04 fJ |
| `skew_b`, B late | 0.70 / 0.77 % | 0.24 / 0.26 % | 0.99 / 0.93 fJ |
| kirpa_xor2_1, `skew_a`, A late | 0.75 / 0.75 % | 0.31 / 0.28 % | 1.04 / 0.83 fJ |
| kirpa_xor2_1, `skew_b`, B late | 0.87 / 0.83 % | 0.37 / 0.35 % | 1.27 / 0.98 fJ |

The first two rows are the AND2's. Both trees wait for both pairs, so their skew figures stay near their bounded ones. The XOR2 with A late is worst with inputs falling 0 ps after CLK, and with B late with inputs falling 450 ps after CLK at tt and 650 ps at ss.

kirpa_carry_1 and kirpa_sum_1 have the same rows with the spec's bounds for three pairs (at most 250 fJ mean energy and 5 fJ absolute spread), at their starting widths with the top precharge pfets XP9 and XP10.

| figure | kirpa_carry_1 at tt | at ss | kirpa_sum_1 at tt | at ss | spec row |
|---|---|---|---|---|---|
| `mean_fj` | 234.6 fJ | 189.6 fJ | 210.8 fJ | 168.6 fJ | at most 250 fJ |
| `spread_fj` | 10.34 fJ | 8.17 fJ | 6.19 fJ | 4.84 fJ | at most 5 fJ, open for the carry and for the sum at tt |
| `ned_pct` | 4.47 % | 4.36 % | 3.00 % | 2.89 % | at most 2.0 %, open |
| `nsd_pct` | 1.21 % | 1.17 % | 0.95 % | 0.93 % | at most 1.0 %, open for the carry |
| `ned_pct_no_clock`, `nsd_pct_no_clock` | 4.75 %, 1.36 % | 4.61 %, 1.31 % | 3.65 %, 1.15 % | 3.49 %, 1.12 % | reported |
| `input_ratio` | 1.097 | 1.098 | 1.063 | 1.063 | at most 1.05, open |
| `numpy_difference_pct` | 0.00074 % | 0.00081 % | 0.00086 % | 0.00091 % | at most 0.1 % |
| `skew_wrong_cycles` | 0 | 0 | 0 | 0 | at most 0 |
| NED with A, B or CI late | 4.34, 3.71, 3.35 % | 4.17, 3.61, 3.28 % | 2.21, 2.28, 2.36 % | 2.07, 2.11, 2.23 % | reported |
| NSD with A, B or CI late | 1.28, 1.05, 0.91 % | 1.21, 1.00, 0.88 % | 0.70, 0.73, 0.68 % | 0.69, 0.71, 0.65 % | reported |
| Emax - Emin with A, B or CI late | 10.14, 8.62, 7.76 fJ | 7.85, 6.78, 6.14 fJ | 4.66, 4.75, 4.92 fJ | 3.51, 3.54, 3.75 fJ | reported |

The carry's worst NED, spread and input ratio come from the `clock` case with inputs falling 0 ps after CLK. The CI pair sets its input ratio (A 1.041, B 1.006 at tt). Both CI rails carry the same drawn wire, but the extraction couples CI more to the foot and CI_N more to CLK, and the pending list gives the figures. Counted over the rising rails only, its NED rose from 2.24 % at tt and 1.97 % at ss (signed sum, commit 9aca9ab), because its pairs couple unequally (R34), which the cross-coupling rows below measure.

The sum's worst NED comes from the `clock` case with inputs falling 450 ps after CLK at tt and 650 ps at ss, and it rose from 1.78 % and 1.72 % (signed sum, commit da2a3c1). The A pair sets its input ratio (B 1.012, CI 1.040 at tt). A_N's track lies beside the VSS strap, and the extraction gives A_N 0.73 fF to VSS against 0.35 fF for A, while A couples more to the B_N and CI_N stubs beside its own. The rows that fail stand in `signoff/pending` until both cells' layouts are balanced and sized.

The node precharge matters more on the extracted sum than on its schematic. A scratch run at commit da2a3c1 deleted XP5 to XP8 from a copy of the extracted netlist and ran every arrival case at both corners. It gave 7 wrong cycles with A late and 3 with B late at tt, and 17 with A late at ss, all with inputs falling 0 ps after CLK, and 5 more with A late at 450 ps at tt. With CI late it gave none. In the `clock` case NED rose from 1.67 % to 3.47 % at tt with inputs falling 0 ps after CLK.

| cell | network | NED at tt | at ss | widths |
|---|---|---|---|---|
| kirpa_and2_1 | complete tree | 0.78 % | 0.81 % | sized |
| kirpa_carry_1 | bridged, the survey's form | 4.47 % | 4.36 % | starting |
| kirpa_xor2_1 | complete tree | 0.88 % | 0.87 % | sized |
| kirpa_sum_1 | complete tree | 3.00 % | 2.89 % | starting |

The complete AND2 and XOR2 trees sit well below the bridged carry. The complete XOR3 tree sits below it too, although its schematic gives 0.002 %, so on the sum the wiring sets the figure, as it does on the carry (R34). The two rails of each pair match in drawn area, but each pair's stubs run beside the other pairs' rails, and the coupling between pairs does not match.

### The AND2 before and after the tree

The bridged AND2 gave way to the complete tree (R29). This table sets the bridged cell's last figures, from its energy report at commit 01aaa7c (kept as `reports/energy/bridged/kirpa_and2_1.md`) and its views at commit c028c73, beside the tree's at the same bench settings. The bench's offsets did move with the cell, since they are measured on the AND2 (`reports/offsets.md`).

| figure | bridged, tt | tree, tt | bridged, ss | tree, ss |
|---|---|---|---|---|
| NED | 2.86 % | 0.78 % | 3.01 % | 0.81 % |
| NSD | 0.90 % | 0.28 % | 0.96 % | 0.28 % |
| absolute spread | 2.83 fJ | 1.11 fJ | 2.34 fJ | 0.93 fJ |
| mean energy per evaluation | 113.3 fJ | 150.0 fJ | 89.5 fJ | 120.2 fJ |
| NED with A late | 1.82 % | 0.80 % | 1.59 % | 0.90 % |
| NED with B late | 4.54 % | 0.70 % | 5.11 % | 0.77 % |
| wrong cycles under skew | 0 | 0 | 0 | 0 |
| input ratio, A pair | 1.050 | 1.009 | 1.049 | 1.009 |
| input ratio, B pair | 1.106 | 1.039 | 1.103 | 1.039 |
| CLK rise to Y rise, 100 ps and 5 fF | 299 ps | 355 ps | 470 ps | 571 ps |
| CLK rise to Y_N rise, 100 ps and 5 fF | 266 ps | 370 ps | 410 ps | 597 ps |
| area | 46.76 um² | 53.96 um² | | |

The tree meets every energy row of the AND2, with NED at about a quarter of the bridged cell's, and under skew it no longer follows the late pair. It costs a third more energy per evaluation, two more pfets and a second top bridge, 2 met2 pitches of width, and 71 ps at tt on its slowest output, since Y_N now waits for the B pair too. The CLK fall to output fall, the precharge, takes 238 ps at tt against 366 ps.

`kirpa.balance` sums the extracted capacitors on each net of a pair and prints the larger over the smaller sum. The bench `balance_and2` reads the same netlist and needs no corner.

The sign-off extracts with wire resistance, so a net comes in pieces, such as `Y`, `Y__label7xt0` and `Y__label7xt1`, joined by resistors. The reader gives each piece to the named net that its resistors join it to, and sums the capacitors of every piece. It stops with an error when a piece's resistors join two named nets, when they join it to none, and when a piece's name begins with another net's name. A capacitor between two pieces of one net is left out and reported.

| pair | kirpa_and2_1 | pieces | resistors | kirpa_xor2_1 | spec row |
|---|---|---|---|---|---|
| Y / Y_N | 0.4413 / 0.4413 fF, 1.0000 | 3 / 3 | 2 / 2 | 0.4355 / 0.4355 fF, 1.0000 | at most 1.05, worse of the two |
| dy / dyn | 4.5947 / 4.4266 fF, 1.0380 | 10 / 10 | 11 / 11 | 4.5367 / 4.4396 fF, 1.0219 | |
| sy / syn | 2.7541 / 2.6497 fF, 1.0394 | 5 / 9 | 5 / 9 | 0.6940 / 0.7676 fF, 1.1060 | reported |

For kirpa_carry_1, `python -m kirpa.balance cells/carry build/extracted/kirpa_carry_1.spice` at commit 51187e8 gives CO / CO_N 2.4439 / 2.4504 fF (1.0027), dy / dyn 4.9669 / 4.9889 fF (1.0044) and sy / syn 2.8168 / 2.8776 fF (1.0216). For kirpa_sum_1 at the same commit it gives S / S_N 0.4712 / 0.4699 fF (1.0029), dy / dyn 3.3227 / 3.2843 fF (1.0117) and sy / syn 2.7460 / 2.8322 fF (1.0314).

The AND2's figures are those of `python -m kirpa.balance cells/and2 build/extracted/kirpa_and2_1.spice` at commit 76a1c46, on the netlist extracted with wire resistance. Its false top carries three network devices to the true top's one, but the true top's met1 row runs the width of the network, so the two tops carry about the same capacitance. The XOR2's come from `python -m kirpa.balance cells/xor2 build/extracted/kirpa_xor2_1.spice` at commit 51187e8. Its dy sits beside the VDD strap, its sy beside the VSS rail and its syn between the n1 and n2 jogs, which leaves dy+sy within 0.5 % of dyn+syn. In a scratch run of the layout of commit 9f73e2e at its starting widths, where dyn and syn both carried about 0.11 fF more than dy and sy, NED was 1.74 % at tt.

The bench also reports how the input pairs couple to each other (R33, R34). A rising rail charges its coupling to every rail that stays low. So for two pairs X and Y, the cycles in which they agree pay C(X, Y_N) + C(X_N, Y), and those in which they differ pay C(X, Y) + C(X_N, Y_N). For every two pairs the bench prints both terms and their difference, as `cross_a_b_agree_ff`, `cross_a_b_differ_ff` and `cross_a_b_ff` for A and B, and the largest difference as `cross_coupling_ff`. Its log names the two pairs that give it. The rows `cross_coupling_and2`, `cross_coupling_xor2`, `cross_coupling_carry` and `cross_coupling_sum` bound it at the spec's `targets.cross_coupling_max` of 0.1 fF, which costs 0.32 fJ at 1.8 V. A rail with no capacitor at all stops the bench with an error.

| two pairs, agree / differ | kirpa_and2_1 | kirpa_xor2_1 | kirpa_carry_1 | kirpa_sum_1 |
|---|---|---|---|---|
| A and B | 0.0458 / 0.0439 fF | 0.0428 / 0.0428 fF | 0.9613 / 0.2164 fF | 0.6443 / 0.0995 fF |
| A and CI | | | 0.8963 / 0.8895 fF | 0.8672 / 0.2666 fF |
| B and CI | | | 0.0452 / 0.4027 fF | 0.9454 / 0.4471 fF |
| `cross_coupling_ff` | 0.0019 fF | 0.0000 fF | 0.7449 fF from A and B, past the bound | 0.6006 fF from A and CI, past the bound |

The bench reports the internal-node pairs beside the output and dynamic-node pairs, without a bound (R37). Each cell's `cell.toml` lists the nodes that mirror each other between the two halves as `network.node_pairs`, and a test checks the list against the cell's network. The bench prints each node's sum, each pair's ratio as `node_n1_n3_ratio` and the worst ratio as `node_ratio`.

| cell | node pair | sums | ratio |
|---|---|---|---|
| kirpa_and2_1 | a1 / a0 | 1.7657 / 1.7445 fF | 1.0122 |
| kirpa_xor2_1 | n1 / n2 | 2.0867 / 2.3734 fF | 1.1374 |
| kirpa_carry_1 | n1 / n3 | 1.5361 / 1.5365 fF | 1.0003 |
| kirpa_carry_1 | n2 / n4 | 1.4115 / 1.3851 fF | 1.0190 |
| kirpa_sum_1 | a1 / a0 | 1.4230 / 1.4182 fF | 1.0034 |
| kirpa_sum_1 | x1 / x0 | 1.5162 / 1.4758 fF | 1.0274 |

Both tables come from `python -m kirpa.balance` on the netlists with wire resistance, the AND2's at commit 76a1c46 and the other cells' at commit 51187e8.

### Checks of the energy figures

`tests/test_energy.py` runs second simulations of the AND2 at tt with inputs falling 450 ps after CLK, in arrival case `offset`. These results come from its run with `pytest -s` at commit 3a21700, on the tree AND2's netlist with wire resistance.

| check | result | allowed |
|---|---|---|
| 5 fF more on both outputs, where one output rises per cycle | every cycle gains 16.171 to 16.205 fJ against C V2 = 16.2 fJ | 10 % |
| Y's load alone doubled | the cycles that raise Y gain 16.184 to 16.185 fJ, the others -0.001 to 0.001 fJ | 10 % |
| supply windows shifted by half a cycle | single cycles move by up to 0.877 fJ, the sum over 16 cycles stays at 1743.592 fJ | cycles must move by more than a hundred times the reader's difference from ngspice (0.035 fJ), the sum within 0.1 % |
| clock term against a hand count of the clocked gate areas, overlaps and the 2.705 fF of extracted CLK wiring | 29.34 fJ measured against 30.90 fJ | 20 % |
| 5 fF more on CLK | the clock term of every cycle gains 16.200 fJ, the supply term 0.000 fJ | 10 % |

A second simulation checks the input term. The carry's deck at tt, arrival case `clock` with inputs falling 0 ps after CLK, runs again with every rail's source moved behind two inverters (pfet 0.42 um and nfet 0.42 um, then 0.84 um and 0.58 um) on a supply of their own. Its cycles count the cell's supply, CLK and the drivers' supply, and the drivers' input sources are not counted.

| accounting | Emax - Emin | against the drivers |
|---|---|---|
| rising rails only, as the bench counts | 10.054 fJ | +1.1 % |
| inverter drivers on their own supply | 10.164 fJ | |
| signed charge of every rail, as the bench counted before R33 | 4.669 fJ | -54 % |

The test allows 10 % for the bench and fails if the signed sum of every rail also lands within 10 %. These figures come from `pytest -s` at commit 171bec3.

### Faults and core mutants

The sign-off's `faults` check plants each fault in a copy of the project. A schematic fault remakes only the cell's sized CDL, GDS, LEF and extraction, and keeps the committed Liberty and Verilog.

| fault | patch in `tests/faults/` | caught by |
|---|---|---|
| `swapped_rails` | A and A_N exchanged at the AND2's XMA and XMAN, in schematic and layout | `logic`, on Y (6 of 52 steps differ at tt) |
| `swapped_rails_dpdn` | the same patch | `make dpdn`, "checks failed: function" |
| `missing_carry_bridge` | the carry's bridge XBA1 removed from schematic and layout, which leaves n1 open whenever A and B are both low | not credited, since the carry's energy spread row fails on the intact cell. On the carry before its top precharge, NED was 5.87 % at tt and 5.91 % at ss, against 4.73 % and 4.60 % intact |
| `missing_carry_bridge_dpdn` | the same patch | `make dpdn`, "checks failed: connected, gate width" |
| `long_rail` | the AND2's Y lane run on over both rails in the layout, with a bar of li1 across its end | the rail-balance row (1.413 against 1.000 intact) |
| `missing_node_precharge` | the XOR2's node precharge XP5 and XP6 removed from schematic, layout and widths | no bounded row. With the top bridge in series the XOR2 gives no wrong cycle without them, in the skew cases or under mismatch, and its NED with B late rises from 0.87 % to 2.88 % at tt, a stretch row. It stands in `signoff/pending` |
| `missing_ci_bridges_dpdn` | the carry's CI bridges XBC1 and XBC2 removed from the schematic | `make dpdn`, "checks failed: connected" |

The catches are those of `signoff run signoff/kirpa.toml` at commit 78b00cb, on the netlist with wire resistance, with the tree AND2 at its sized widths. The `missing_node_precharge` figures come from the `signoff run` on the cells of commit 51187e8, and the mismatch rows' settings run alone on its patched, extracted copy. The `missing_carry_bridge` figures come from `signoff sim signoff/kirpa.toml energy_carry` on a patched, extracted copy on top of commit eaf8f8e, since the entry is planted only at a release.

`missing_carry_bridge` removes XBA1 because its node n1 then floats on two of the eight vectors, where each CI bridge opens its node on one only. `missing_carry_bridge` is planted only under `signoff run --release`, since its bench takes about 15 minutes of the two-core CI and could only confirm what the pending list says. An ordinary run thus has no item for it, so it stands in `signoff/pending` as `part:missing_carry_bridge_fault` until the carry's spread row passes on the intact cell. The carry's deviation row fails on the intact cell too, so the patch has no entry on it.

`make mutants` plants deliberate single-device bugs in copies of the extracted AND2. It runs each copy at tt through the energy bench and through the CLK-to-output delay deck of `kirpa.characterise`, which the sizing loop also uses, at the centre of the Liberty grid, 100 ps input slew and the spec load. `reports/core_mutants.md` lists what catches each one and names the commit it ran at. CI does not run it.

Each file in `tests/cases/mutants/` holds one mutant and names its origin.

| origin | mutants | what they do |
|---|---|---|
| review | 17 | the core mutants of the design review's mutation probe, all in the sense-amplifier core that the tree keeps |
| deletion | 19 | every other device deleted, so that each device of the schematic is deleted once |
| layout | 59 | a drain, gate or source moved to a neighbouring net of the drawn layout |

A terminal's neighbouring nets are those that a misplaced contact, via or wire in `cells/and2/layout.py` would most likely join it to. A drain or source takes the nets of the contact columns on either side of its own, along its half's line of nfet or pfet contacts, the VSS tap column included. A gate takes the nets of the gate pads on either side of its own along its pad row. XP5 and XP6 reach CLK through the poly bar without a pad of their own, so their gates take their own drain and source nets. A move to the net the terminal already has is left out, and so is a drain or source moved onto its own device's other terminal, since the device then joins that net to itself as its deletion does, but for the gate load that it keeps. A test draws the cell again and checks every layout move against this rule, and it checks that every device has its deletion.

Each mutant names a schematic device, which the run finds in the extracted netlist by type, terminal nets and width. A terminal on a piece of a net (`NET__SUFFIX`, joined to `NET` by the extraction's resistors) counts as on that net, and a moved terminal goes to the new net's own node. The top bridges XN5 and XN6 are identical, as are the foot devices XNF1 and XNF2, so each pair is matched with its two extracted devices in file order. Deleting one of a pair only weakens the cell, since its twin stays in parallel.

| check | catches a mutant when |
|---|---|
| function check | the energy bench finds a wrong output in the clock or offset arrival case |
| an energy row with a bound | the row passes on the intact cell and fails on the mutant, which a stretch row never does |
| delay | the slowest CLK-to-output rise moves more than 5 % (the arcs check's relative tolerance) from the intact cell's, or an output of the delay deck does not switch where the function check passed |

The report's delay column gives each mutant's rise delay in ps and its change from the intact cell, and its column "from" gives the origin. The whole set of 95 took 60 minutes on eight cores at commit 76a1c46, with other runs sharing the machine. A bench stops at its first wrong output, so a mutant that the function check catches takes less. Every mutant that no check catches goes on the pending list, `signoff/pending`.

That run caught 90 of the 95, 62 of them by the function check and the rest by the energy rows or the delay. The five survivors all touch the top bridges XN5 and XN6, which stand in parallel: either one deleted, XN5's gate on dyn or on the foot, and XN6's gate on dy. The other bridge keeps the tops joined, so the function holds, and the worst of them, XN5's gate on dyn, raises NED from 0.78 % to 1.26 %, still inside the 2.0 % bound. They stand in `signoff/pending` as `part:mutant_*` rows.

## Mismatch

Every manufactured cell carries device mismatch. A sense-amplifier gate whose last pair is still arriving when CLK rises can then resolve the wrong way, and its wrong output rises to the full rail, so the next stage takes it as data. `kirpa.mismatch` runs an extracted cell under the kit's mismatch models and counts the cycles with a wrong output. The sign-off runs it as the benches `mismatch_and2`, `mismatch_xor2`, `mismatch_carry`, `mismatch_sum` and `mismatch_adder`, each sample with its own seed and the kit's models with their mismatch switch on. Run alone, as `python -m kirpa.mismatch cells/carry --seed 1 --corner ss`, it takes the combined library's `PROCESS_mm` section.

| case | late pair | its edge, 20 to 80 % | it starts to rise after CLK |
|---|---|---|---|
| `X_own` | each pair X in turn | the cell's own CLK rise transition into the spec load, from the committed Liberty | three rise offsets, 1065 ps at tt and 1695 ps at ss |
| `X_library` | each pair X in turn | the library's `default_max_transition`, 800 ps | three rise offsets |
| `ci_own`, kirpa_fa_slice_stack2 | CI | the carry's own | one rise offset, 355 ps at tt and 565 ps at ss |

Every other pair rises with CLK on the bench ramp. Three rise offsets (`mismatch_ripple` in the spec) are what the CI pair of the 4-bit adder's top slice sees after the carries below it. The top slice's CO pair carries the CI pins of a carry and a sum. Each case runs every complete vector once, in cycles of 8 ns (`mismatch_cycle`), so that even the 800 ps edge at ss settles and only the decision counts. A cycle is wrong when an output lies on the wrong side of 80 % or 20 % of VDD at the end of its evaluation or of its precharge. Beside the counts of wrong cycles, per case and in all, the bench prints `slowest_rise_ps`, the latest rise after CLK of an output that the vector raises, over the right cycles. It moves from sample to sample where the counts stay at zero, which shows the sign-off that the mismatch acts. `--instances N` puts N instances of the cell on the same inputs, each with its own outputs and loads, and each instance draws its own mismatch. The largest time step is 200 ps, with which every output sample of the adder at tt agreed within 1 mV with a 50 ps step.

The rows allow no wrong cycle in 20 samples, at tt and ss for the cells and at tt for the adder. A cell's bench runs five instances on each of four seeds, and the adder's one instance on each of twenty seeds, since its deck slows more than linearly with the instance count. The adder's 20 samples take about 500 core-seconds at each corner, so CI runs them at tt alone to stay within its hour. The table's ss column for the adder comes from its settings run alone.

| bench | wrong cycles at tt | at ss | row |
|---|---|---|---|
| `mismatch_and2` | 1, B late on the 800 ps edge | 0 | open |
| `mismatch_xor2` | 0 | 0 | passes |
| `mismatch_carry` | 0 | 0 | passes |
| `mismatch_sum` | 0 | 0 | passes |
| `mismatch_adder` | 0 | 0 | passes |

These come from the rows' settings run alone with `python -m kirpa.mismatch`, on the AND2 of commit ead09fe and the other cells of commit 51187e8, on seeds 1 to 4 for the cells and 1 to 20 for the adder.

The network tops sy and syn precharge through the cross-coupled nfets XN3 and XN4, so without more they reach only about VDD minus a threshold, and XN3 and XN4 stand at their threshold when CLK rises. The sense pair then starts to resolve as soon as a top moves, on a difference that its own offset can outweigh, and a bridge that lets both tops sink together and a slowly opening last path leave that difference smaller still (R38). The carry and the sum precharge both tops to VDD with the CLK pfets XP9 and XP10. The XOR2 runs its top bridge in series, which lets a slow late pair open a difference between the tops. The AND2 still has its parallel bridge. Each mend that removed its wrong cycle raised its mean energy past its 150 fJ row, and `signoff/pending` gives the three attempts.

## Sizing

`make size CELL=kirpa_and2_1` chooses a cell's widths with scipy's differential evolution and writes them to `sizes/CELL.toml`, with the command, seed and counts in its heading. It also writes `reports/sizing/CELL.md`, which lists every candidate, and a plot of NED against energy-delay product beside it. The same command gives the same candidates, since `[sizing]` in `spec/kirpa.toml` fixes the seed, the population and the generation count, and no polishing step follows.

The variables are the schematic's width parameters, on a 0.01 um grid from 0.42 um to the widest device that the slice draws, which the spec gives as `slice.nfet_width_max` (1.19 um) and `slice.pfet_width_max` (0.63 um). The `[sizing]` table of a cell's `cell.toml` names the widths that its layout source ties or orders. The AND2 and the XOR2 tie and order nothing, since every contact column of their networks sits at least 0.56 um from the next. Each pair's rails keep equal gate width because each width parameter sizes both rails' devices.

Every candidate is checked by `kirpa.dpdn`, sized, drawn by the layout source and extracted by `signoff extract` in its worker's own folder under `build/sizing/`, then run through the energy bench's `clock` and `offset` arrival cases at every fall offset and through a CLK-to-output delay deck, at tt and ss, fourteen decks side by side. A candidate whose network check, layout, extraction or bench fails is recorded as failed with its reason and can never be chosen. The cost leaves the skew cases out, so before the run adopts its best candidate it draws it again and runs every skew case at every fall offset at tt and ss. A candidate with a wrong cycle is passed over for the next in cost, and the report's section Skew check lists each candidate that the check reached (R35).

| term of the cost | how it is taken |
|---|---|
| energy-delay product | mean energy per evaluation times the slowest CLK-to-output rise at 100 ps slew and 5 fF, at the corner where the product is larger |
| penalty factor | 1 plus 10 times the summed excess of NED, NSD and the absolute spread over half their bounds and of the input ratio and the mean energy over their bounds, each the worst over both arrival cases, the fall sweep and both corners, as the rows take them |

The run of commit eaf8f8e sized the tree AND2. One candidate at its starting widths took 50 s with two at once, so the spec's 112 candidates would have taken about 50 minutes of the eight cores, and `--population 16 --generations 7` gave 128 within the issue's 90 minutes. The run took 71 min while other runs shared the machine, each candidate in 37 to 129 s, and none failed. 122 of the 128 met the NED, NSD, spread and input bounds at both corners (NED 0.69 to 2.17 % at tt), and 42 drew more than 150 fJ at tt. It chose candidate 122. The run came before the loop checked its choice under skew, so before the widths were adopted `python -m kirpa.energy cells/and2` ran the full bench on them at tt and ss as a run of its own, skew cases included, and gave no wrong cycle.

| candidate | widths (w_precharge to w_out_n, um) | NED tt / ss | energy tt / ss | slowest CLK-to-output rise tt / ss |
|---|---|---|---|---|
| 122, chosen | 0.5 0.56 0.9 0.49 0.74 0.67 0.54 1.17 0.53 0.66 | 0.78 / 0.81 % | 149.9 / 120.2 fJ | 370 / 597 ps |
| 97, next in cost | 0.52 0.55 1.13 0.53 0.76 0.67 0.47 1.15 0.47 0.5 | 0.73 / 0.78 % | 150.1 / 120.4 fJ | 372 / 604 ps |

These are the sizing run's own figures, at the bridged AND2's offsets of the spec (265 ps at tt and 405 ps at ss). `make offsets` then moved the offsets, and the energy figures above are taken at the new ones. The `clock` arrival case binds NED, and it does not depend on the rise offset, so the figures agree. The bridged AND2's run of commit ab5919a, whose report this one replaced, scored 112 candidates and found none that met 2.0 % at both corners (R29).

The run of commit ff934c3 scored 112 candidates of kirpa_xor2_1 in 66 min on eight cores, two at a time, each in 57 to 86 s while other runs shared the machine. Every candidate met the NED, NSD, spread and input bounds (NED 0.64 to 1.55 %), and 55 of them drew more than 150 fJ at tt. It chose candidate 65.

| candidate | widths (w_precharge to w_out_n, um) | NED tt / ss | energy tt / ss | CLK to Y rise tt / ss |
|---|---|---|---|---|
| 65, chosen | 0.44 0.48 0.74 0.42 0.78 0.73 0.43 1.11 0.57 0.62 | 0.82 / 0.82 % | 146.9 / 117.9 fJ | 346 / 555 ps |
| 59, next in cost | 0.43 0.48 0.61 0.42 0.83 0.83 0.42 1.12 0.57 0.6 | 0.79 / 0.78 % | 148.8 / 119.4 fJ | 347 / 555 ps |

The XOR2's widths list w_b before w_a, in the order of its schematic. Its top bridge has run in series since the run (R38), at the widths that the run chose. A first XOR2 run at commit 1f6cbb3 had a cost that left out the energy budget. It was stopped after 62 candidates, leading with a candidate that drew 154.7 fJ at tt, and the budget joined the penalty before this run.

The XOR2's run scored the input energy as the signed sum of every rail, which the energy bench used before R33, and its report keeps those figures. The AND2's run of commit eaf8f8e took the bench's figures with the input energy counted over rising rails only, as the rows do.

After a sizing run you rebuild the cell's views with `make rebuild`. It runs `make lib`, `make lib-ff`, `make views`, the offsets bench, `make energy` and `make datasheets` in that order. `LIB_CELLS=cells/and2` limits the tables to the sized cell, since no other cell's tables depend on its widths or on the offsets. The tree AND2's rebuild renewed its own tables alone in this way. When a measured offset lies more than 5 ps from the spec's, it stops after the offsets bench and prints the spec lines to copy into `[bench.offsets]`. Then you run `make rebuild FROM=offsets`, which skips the tables and views, since they do not depend on the offsets. Then run `make test`. CI does not run the optimiser. `tests/test_sizing.py` runs one candidate end to end at tt, and the sign-off's rows judge the committed widths.

## Kit comparison

`make compare` puts each KIRPA cell beside the sky130_fd_sc_hd cell of the same function at tt and ss and writes `reports/kit_comparison.md`. The pairs are one table, `PAIRS` in `kirpa/compare.py`. The Makefile lists them again as `KIT_PAIRS` for the rule that extracts the kit cells with `signoff extract signoff/kirpa.toml CELL`, and a test checks that both lists agree.

| KIRPA cell | kit cell |
|---|---|
| kirpa_xor2_1 | sky130_fd_sc_hd__xor2_1 |
| kirpa_and2_1 | sky130_fd_sc_hd__and2_1 |

The KIRPA figures are read from committed files and the kit figures are measured on the extracted kit netlists, with the kit's combined models, as the energy bench does.

| figure | KIRPA cell | kit cell |
|---|---|---|
| energy per operation, NED, NSD | the bounded rows `mean_fj`, `ned_pct` and `nsd_pct` of its energy report at tt and ss | the kit energy bench |
| delay at 100 ps input slew and 5 fF | its Liberty, the slowest data arc (a rail's rise with CLK high) | the kit delay bench, the slowest arc over both input edges and every state of the other input in which the output follows |
| area | its Liberty | the kit Liberty of the corner |

For a KIRPA cell one operation is one evaluation cycle, a precharge and an evaluation with one output rising. For a kit cell it is one change of the input vector, or none. The kit energy bench runs the KIRPA bench's 16-cycle de Bruijn order over the four vectors of (A, B) after two warm-up cycles, with the same 4 ns cycle, 50 ps ramp and 5 fF load. A cycle that changes both inputs ramps them at once. The energy of a cycle is VDD times the charge from VPWR (which also feeds VPB) over the cycle, plus VDD times the charge from each input source in the cycles that leave that input high. That is what a driver on the same supply draws, as the KIRPA bench counts its rails from rise to fall. The four cycles without a change draw leakage alone, so a kit cell's NED is close to 100 %.

The delay point, 100 ps and 5 fF, is the centre of the KIRPA grid and lies inside the kit's tables. The kit delay bench drives each input with a straight ramp from rail to rail, as the characteriser does, and measures between the 50 % points. The kit netlists carry wiring capacitance and no wire resistance, while the KIRPA figures come from netlists with both.

### Second opinion on the kit delay

The run looks up the slowest arc of each kit cell in the kit's own Liberty table, interpolated at the same slew and load, and fails when the tt delay lies more than 10 % from it. The ss difference is printed and reported, and not judged, because the process section ss of the combined library is faster than the models that the kit's ss Liberty follows. A scratch run at commit 2ac32bb ran the kit delay decks once with the combined library and once with the kit's `libs.tech/ngspice` library.

| kit cell, slowest arc | corner | combined library | ngspice library | kit Liberty |
|---|---|---|---|---|
| sky130_fd_sc_hd__and2_1, B fall to X fall (A=1) | tt | 192.6 ps, +3.5 % | 178.9 ps, -3.8 % | 186.0 ps |
| sky130_fd_sc_hd__and2_1, B fall to X fall (A=1) | ss | 291.5 ps, -16.5 % | 338.3 ps, -3.1 % | 349.1 ps |
| sky130_fd_sc_hd__xor2_1, A fall to X rise (B=1) | tt | 203.7 ps, +4.9 % | 191.2 ps, -1.5 % | 194.2 ps |
| sky130_fd_sc_hd__xor2_1, A fall to X rise (B=1) | ss | 284.7 ps, -5.6 % | 323.0 ps for A fall to X fall (B=0), +0.0 % against 322.9 ps | 301.5 ps |

### Running it

`make compare` compares every pair and fails with a message while a KIRPA cell of a pair has no cell folder, energy report or Liberty cell. To compare some pairs you name their KIRPA cells, as in `.venv/bin/python -m kirpa.compare --cells kirpa_and2_1 --report reports/kit_comparison.md`. The report lists the pairs that were left out. The committed report compares both pairs, and its first lines name the command and the commit.

| cell | area | energy per operation tt / ss | NED tt | NSD tt | delay tt / ss |
|---|---|---|---|---|---|
| kirpa_xor2_1 | 53.958 um2 | 146.7 / 117.7 fJ | 0.88 % | 0.36 % | 314.8 / 481.0 ps |
| sky130_fd_sc_hd__xor2_1 | 8.758 um2 | 18.4 / 14.7 fJ | 100 % | 70.5 % | 203.7 / 284.7 ps |
| kirpa_and2_1 | 53.958 um2 | 150.0 / 120.2 fJ | 0.78 % | 0.28 % | 365.6 / 579.0 ps |
| sky130_fd_sc_hd__and2_1 | 6.256 um2 | 9.5 / 7.5 fJ | 100 % | 116.7 % | 192.6 / 291.5 ps |

These come from `python -m kirpa.compare --report reports/kit_comparison.md` at commit 9ea2e2e. A KIRPA cell draws eight to sixteen times the energy of the kit cell for one operation, on six to nine times its area, and takes 1.5 to 2.0 times as long from its slowest input. In exchange its energy per operation varies by 0.88 % at most, where the kit cell's runs from leakage alone to its full switching energy.

`make test` runs `make compare-built`, which compares the pairs of the cells in `CELLS` and writes `build/compare/kit_comparison.md`. At commit 2ac32bb it took 37 s on two cores for the AND2 pair, and reading one kit Liberty file takes about 9 s of that. `tests/test_compare.py` checks the figures and picks with hand-made cases, and counts one switching cycle of the extracted kit AND2 against C V2 from its extracted wiring, gate areas and load.

## Datasheets

`make datasheets` writes `doc/datasheets/CELL.rst` and a layout picture beside it, and renders them to one PDF page in `build/datasheets/`. The page takes its pins, capacitances and CLK-to-output timing from the committed Liberty files, its energy figures from `reports/energy/CELL.md` (written by `make energy`), its size from the LEF, and its widths from the sizing report, and names each source with its run. A cell that replaced an earlier network keeps that network's last figures in `predecessor.toml` in its cell folder, which names their energy report and the commit of its delays and area, and the page sets them beside its own. kirpa_and2_1 does so for the bridged AND2. The generator fails when the page would run past one page, and `tests/test_datasheet.py` checks every number on the committed page against its source.

## Set up and test

You need the machine's EDA tools on `PATH` (`signoff`, `magic`, `netgen`, `ngspice`, `klayout`), `PDK_ROOT` pointing at the process kits, and Python 3.11.

| command | what it does |
|---|---|
| `make` | creates `.venv`, installs the Python packages of `requirements.txt`, runs the network checks, and builds the sized CDL, GDS, LEF, extracted netlist, CI copy of the Liberty tables and Verilog of every cell into `build/` |
| `make test` | runs the network checks, pytest, the kit comparison of the built cells, then `signoff run signoff/kirpa.toml` |

`signoff` is the project's sign-off command and a tool that this project needs. It is not part of the repository. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Other targets

| command | what it does |
|---|---|
| `make views` | copies the built LEF, sized CDL and Verilog into `views/`, which the sign-off's `rebuilt` check compares with a fresh build |
| `make lib` | measures every grid point of the tt and ss tables into `views/lib/`, with each library's `.slowest` file of data-arc side states beside it; run `make views` afterwards to renew the Verilog |
| `make lib-ff` | measures the ff library and its `.slowest` file into `views/lib/` |
| `make lib LIB_CELLS=cells/sum` | measures only the named cells' tables and keeps every other cell of `views/lib/` as committed; `lib-ff` takes the same variable |
| `make dpdn` | checks every cell's network against its function and the fully connected and equal-width rules; no view waits on it, so that a schematic fault still builds |
| `make offsets` | measures the input offsets of the benches on the extracted kirpa_and2_1 (see `reports/offsets.md`) |
| `make energy` | runs the energy bench of every cell at tt and ss on `build/extracted/` and writes `reports/energy/CELL.md` |
| `make datasheets` | writes the one-page datasheet of every cell to `doc/datasheets/` (rst and layout picture) and `build/datasheets/` (PDF) from the committed Liberty, LEF, energy and sizing reports and the built GDS |
| `make size CELL=NAME` | runs the sizing loop on one cell and writes `sizes/NAME.toml` and `reports/sizing/NAME.md` |
| `make rebuild` | renews every view after a sizing run (full tables, views, offsets, energy reports, datasheets), and stops where the spec's offsets must be renewed |
| `make mutants` | runs the core mutants through the energy bench and the delay deck at tt and writes `reports/core_mutants.md` |
| `make compare` | compares every KIRPA cell of the kit comparison's pairs with its kit cell at tt and ss and writes `reports/kit_comparison.md` |
| `make clean` | removes `build/` |

## Repository

| path | content |
|---|---|
| `spec/kirpa.toml` | supply, corners, width bounds, slice geometry, bench settings and targets |
| `cells/NAME/` | hand-written CDL with widths as parameters, `cell.toml` (ports, rail pairs, functions) and the layout source |
| `sizes/` | chosen widths of each cell |
| `kirpa/` | the Python package: spec, netlist, dpdn, layout (rule table, gdstk and PDKMaster back ends), lef, array, offsets, characterise, liberty, verilog, energy, raw, balance, mutants, sizing, datasheet, compare, records |
| `benches/` | ngspice deck templates of the characteriser, the energy bench, the offsets bench and the kit comparison's benches, and the early-evaluation bench |
| `views/` | committed LEF, sized CDL, Liberty and Verilog |
| `doc/` | the design review table, and the datasheets that `make datasheets` writes |
| `reports/` | short reports |
| `signoff/` | the sign-off configuration and the pending list |
| `tests/` | pytest, with own inputs in `tests/cases/` and fault patches in `tests/faults/` |
