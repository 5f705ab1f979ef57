Design review table
===================

This table keeps the findings of the plan's design review, of the review
of the revised plan, of the reviews after the sized AND2 and after the
carry, and of a second reading of the plan, in the project's own words. Each row names the test or
run that covers it. A row whose part is not built yet says so, and the part
stands in ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 16 8 24 22 25

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Carry ripple breaks the mirror
     - serious
     - CO and CO_N both leave through the top edge, so CO carries about
       3.6 um more li1 and its wiring ratio reaches 2.1.
     - Ripple pairs run as two equal tracks crossing both halves, and the
       rail-balance row also judges the adder's ripple nets.
     - kirpa_carry_1 runs CO and CO_N straight up met2 tracks 6 and 5
       from stubs on the same met1 row in each half to the top edge, where
       CI and CI_N enter at the bottom edge, so both cross both halves.
       CI and CI_N jog over the bottom rail as mirror images, and dummy
       met1 on CO_N's lane makes up for CO's longer stub. The row
       ``python -m kirpa.balance`` gave CO/CO_N 2.4439/2.4504 fF, a ratio
       of 1.0027, and dy/dyn 1.0044 at commit 9aca9ab, and the CI pair's
       input ratio stays open (1.098).
       Two carries stacked join CO to CI by abutment and pass DRC and LVS
       as kirpa_carry_1_stack2. The sum and the adder's ripple nets are
       not built yet.
   * - R2
     - Input pairs load their driver unequally
     - serious
     - The AND2's A_N drives the tree and the bridge, A only the tree, so
       the driver spends 7% more energy when A is low.
     - A dummy gate on A (XMD, foot to foot) matches the bridge's width, so
       each rail of a pair carries equal summed gate width.
     - ``tests/test_dpdn.py`` checks the equal-width rule on the cell and
       fails on copies without the dummy and with a wide dummy. The energy
       bench counts VDD times each input source's charge, and the
       ``input_balance_and2`` row bounds each pair's charge ratio. The
       bridged AND2 failed it (B pair 1.106 at tt at commit 01aaa7c). The
       tree AND2 needs no dummy, since each A rail has one gate and each B
       rail two, and gives 1.039 at tt and ss at commit 76a1c46, so the
       row passes.
   * - R3
     - Sum written with ``^`` and ``!`` on single rails
     - serious
     - With CI high and every A and B rail low, the written function says
       S = 1 while the transistors give 0.
     - Functions in ``cell.toml`` use the rails alone. ``kirpa.dpdn``
       checks every network on all 3^n states, half-arrived ones included.
     - ``tests/test_dpdn.py`` (9 states of the AND2, and broken copies),
       and the sign-off ``logic`` check, which passes on kirpa_and2_1 and
       its two arrays at tt and ss with ``precharge`` and ``legal`` set.
       The Liberty and Verilog functions use the rails alone, which
       ``tests/test_liberty.py`` checks on every committed library.
   * - R4
     - The missing-bridge fault may not be caught
     - serious
     - With the always-on top bridge, n1 discharges in every evaluation,
       and removing the AND2 bridge moved the spread by -1.4 to +0.2
       points in 29 sizings with inputs falling at CLK.
     - The bench lets inputs fall late. The fault is measured at the
       committed widths and becomes a listed miss if it does not show.
     - The ``missing_bridge`` entry in ``signoff run`` at commit 04b5d43,
       on the netlist with wire resistance, both arrival cases and the
       input energy counted over rising rails. Without the bridge NED is
       4.44% at tt and 4.45% at ss, against 2.86% and 3.01% intact, so the
       fault shows clearly, but the spread row fails without it and the
       sign-off cannot credit the catch. The entry stands in the pending
       list. ``missing_bridge_deviation`` caught the same patch by the
       deviation row (NSD 1.70% against 0.90% at tt). The tree AND2 has no
       bridge, so the fault moved to kirpa_carry_1 as
       ``missing_carry_bridge``, which removes XBA1. On a patched copy at
       commit eaf8f8e the carry's NED rose from 4.73% to 5.87% at tt and
       from 4.60% to 5.91% at ss, but its spread row fails intact, so the
       fault stands in the pending list as ``part:missing_carry_bridge_fault`` and is planted with ``--release`` only.
   * - R5
     - Inputs fall with CLK in the bench but late in use
     - serious
     - With inputs falling 150 ps late, an evenly sized AND2's spread rose
       from 2.1% to 4.8%.
     - The spec gives rise and fall offsets per corner, measured on the
       extracted AND2 driving the spec load, and the spread row takes the
       worst of three fall offsets.
     - ``tests/test_offsets.py`` checks the spec's tt offsets against a
       fresh run. The energy rows take the worst over the spec's fixed
       fall sweep (0, 450 and 900 ps at tt, 0, 650 and 1300 ps at ss).
   * - R6
     - Early evaluation makes current timing follow the data
     - serious
     - In the adder, A = B = 0000 fires every CO_N after one stage while
       A = 1111, B = 0000, CI = 1 ripples over four.
     - Kept in the first release and measured by the adder timing-spread
       stretch row. A variant with complete trees is a later study.
     - Not built yet. The adder, its stretch row and the variant are
       pending rows.
   * - R7
     - gdstk fallback repeats PDKMaster's DRC errors
     - serious
     - Magic derives 0.235 um from a poly contact to p-diffusion
       (licon.9 with psdm.5a) where PDKMaster allows 0.19 um.
     - ``kirpa/layout/rules.py`` is the one rule table, holding Magic's
       derived rules, and both back ends read it.
     - ``drc`` in ``signoff run`` on kirpa_and2_1 (gdstk back end).
       ``reports/backend.md`` gives the PDKMaster trial's result.
   * - R8
     - NSD bound inconsistent with NED and the penalty
     - moderate
     - For an even split NSD is about NED / 2, so the old 0.5% bound
       failed the plan's own 1.25% point.
     - The spec bounds NSD at 1.0%. The optimiser's penalties at half of
       each bound come with the optimiser.
     - ``tests/test_spec.py`` reads the bound. ``tests/test_sizing.py``
       checks that each penalty starts just past half of its row's bound.
   * - R9
     - Slice-pitch row fails arrays and the macro
     - moderate
     - A two-slice array is 15.64 um high against "exactly 7.82 um".
     - A single cell is 7.82 um high, an array of n slices n x 7.82 um.
     - The ``slice_pitch`` spec row in ``signoff run``. Arrays and the
       adder are pending rows.
   * - R10
     - Characterisation and candidate budgets do not fit as stated
     - moderate
     - One deck per grid point loads the models 5,880 times.
     - One deck per cell and corner, stepping every arc and grid point
       with ``alter``, a 5 ps step, and a 2-core column in the budget.
     - ``.ci/run`` prints each stage's time, each CI-path deck's time and
       each energy bench's time per corner. The table gives a clean clone
       of commit b848cfb with an empty HOME, run as ``taskset -c 0,1
       .ci/run``, beside the plan's two-core column. It had four logic
       cells, the carry's stack, both full-adder arrays, seven fault
       entries, six of them planted in an ordinary run, every skew case at
       tt and ss, and the mismatch rows of R38, and it passed in 3056 s.
       The sign-off runs its checks side by side on the two cores, so
       their times overlap within its 2496 s.

       .. list-table::
          :header-rows: 1

          * - Stage
            - Plan
            - Measured
          * - set-up, build and extraction
            - 6 min
            - 59 s
          * - CI-path tables, tt / ss, one deck per cell and corner on
              two workers
            - 12 min
            - and2 33 / 29 s, xor2 32 / 27 s, carry 95 / 105 s, sum
              68 / 89 s, 244 s in all
          * - pytest
            - 5 min with the kit comparison
            - 216 s
          * - kit comparison, ``make compare-built``
            -
            - 38 s
          * - energy benches, tt / ss, within ``spec``
            - 27 min
            - and2 50 / 49 s, xor2 56 / 53 s, carry 459 / 443 s, sum
              429 / 401 s
          * - ``spec``, with the balance, early-evaluation and mismatch
              benches
            -
            - 1888 s
          * - ``logic``
            - 8 min with ``arcs`` and the drawn checks
            - 1521 s
          * - ``arcs``
            -
            - 1481 s
          * - ``drc``, ``lvs`` and ``pex``
            -
            - 15, 11 and 14 s
          * - ``faults``, six entries planted
            - 5 min with the column bench
            - 607 s
          * - ``signoff run`` in all
            -
            - 2496 s
          * - column and adder benches
            - 5 min
            - not built
          * - CI total
            - about 68 min
            - 3056 s

       The same decks took 3161 s at commit b7b06cb, 3232 s at a81fa76 and
       2375 s at b017d36, where ``signoff run`` took 1801 s. Two runs of one
       CI on this machine thus differ by up to a third, and the slowest used
       54 of the 60 minutes. Before the mismatch rows, runs of unchanged
       decks took 2378 s at commit 04b5d43, 2698 s at d8ce41d, 2759 s at
       c028c73 and 2939 s at 6bc559a, the last with a ``spec`` group of
       1458 s. The
       fault that moved to the carry is planted only with ``--release``,
       since its carry bench would add about 15 minutes. Against the run
       of commit 92fe871 (3323 s), KLU in the characteriser and each data
       arc in its slowest side state only cut the build stage from 862 s
       to 278 s. The tree carry, the clock buffer and the column and adder
       benches are not built, and
       ``part:ci_two_core_budget`` holds their share open. Earlier
       two-core totals were 294 s at commit c3b15ef with one cell, 1075 s
       at 267b730 with two and 2865 s at f05c3d2 with three. Outside CI,
       the full tt and ss tables of the four cells, committed at d0658a1,
       took 1823 s on four workers, and the ff tables of commit 359f240
       1419 s, the carry's ff deck of 1871 transients alone 1417 s. The
       tree AND2's tt and ss tables took 405 s and its ff table 523 s on
       one deck each at commit 76a1c46. The bridged AND2's sizing run of
       commit ab5919a scored 112 candidates in 91 min on eight cores, the
       XOR2's of commit ff934c3 112 candidates in 66 min, and the tree
       AND2's of commit eaf8f8e 128 candidates in 71 min.
   * - R11
     - The numpy cross-check cannot catch a wrong window or sign
     - moderate
     - numpy and ``.meas integ`` agree exactly on the same samples, also
       with every window shifted by half a cycle.
     - Keep the 0.1% reader test and add a hand count, a doubled-load run
       and a shifted-window test.
     - ``tests/test_energy.py``: both loads 5 fF more raise every cycle by
       C V^2 within 10%, Y's load doubled moves only the cycles that raise
       Y, a half-cycle shift of the supply windows moves single cycles by
       up to 2 fJ while their sum stays within 0.1%, and the numpy reader
       agrees with the measures within 0.1%. The deck takes each window
       from ngspice's running ``integ()``. A trial deck of the harness
       with ``meas integ``, which uses Simpson's rules where steps are
       even, read 5 fF added on CLK as 16.04 to 16.20 fJ per cycle where
       C V^2 is 16.2 fJ, and differed from numpy by 0.17%; the running
       integral reads 16.200 fJ.

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 16 8 24 22 25

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R12
     - Schematic faults crash in the build
     - serious
     - A patched schematic fails ``kirpa.dpdn``, which stops ``make``
       before the GDS exists, and the sign-off counts a crash as no catch.
     - View targets do not depend on the dpdn target, each schematic
       fault remakes only its cell, and a twin entry runs ``make dpdn``.
     - The ``faults`` check of ``signoff run`` at commit b7f4c37, on the
       netlist with wire resistance: ``swapped_rails`` (caught by
       ``logic``), ``long_rail`` (rail balance 1.41), the two ``make dpdn``
       twins and ``missing_bridge_deviation`` are caught.
       ``missing_bridge`` stands in the pending list, because the spread
       row it names fails at ss on the intact cell (R4). On the tree AND2
       the same entries run again: ``swapped_rails`` and ``long_rail``
       were remade on the tree, and the missing-bridge entries moved to the
       carry (R4).
   * - R13
     - The lock freezes rows that must change
     - serious
     - A row locked before its bound is known can never be bound.
     - Lock once the first release's row set is written out.
     - Not taken yet. There is no lock, and ``signoff run`` reports the
       ``lock`` check as not applicable.
   * - R14
     - Two-core CI still over 60 minutes
     - serious
     - Full tables take 98 core-minutes, and a fallback chosen by the
       machine would make ``rebuilt`` judge different tables.
     - One CI path on every machine. ``make lib`` builds and commits the
       full tables, CI re-measures a fixed list of five grid points per
       table into a copy of them, and ``rebuilt`` and ``arcs`` judge it.
     - The ``rebuilt`` check compares ``build/lib/`` with ``views/lib/``
       at tt and ss, and ``arcs`` re-simulates a grid point of each
       table. The README says that the other grid points are rebuilt only
       by ``make lib``. R10 gives the measured times.
   * - R15
     - The optimiser's margin is not the row's figure, and offsets go
       stale
     - moderate
     - Candidates judged at one fall offset, and offsets that move when
       the AND2 is re-sized.
     - The cost takes the rows' figures, and the fall offsets are fixed
       points in the spec.
     - The fall offsets are fixed in the spec, which checks that each
       corner's sweep holds its measured offset, and
       ``tests/test_offsets.py`` checks that the fresh tt fall offset lies
       in the sweep. The sizing cost takes NED, NSD and the absolute spread
       as the rows do, the worst over both arrival cases and the sweep at
       tt and ss from twelve decks run side by side (R22), and
       ``tests/test_sizing.py`` checks each penalty just past its
       threshold. After the sizing run of commit ab5919a on the netlist
       with wire resistance, ``make rebuild`` stopped at the offsets and
       they settled at 350 ps at tt, 485 ps at ss and 255 ps at ff, all
       inside the fixed sweeps, so the sweep points stayed. The run did
       not reach the margin it aims for. NED is 1.92% at tt and 2.04% at
       ss, above the 1.0% where its penalty starts and over its bound at
       ss, which the pending list records. The AND2's rows are to be
       checked again once the other cells are sized.
   * - R16
     - CLK charge over a whole cycle reads about zero
     - moderate
     - An ideal CLK source takes back on the fall what it gave on the
       rise.
     - Integrate CLK charge from its rise to its fall, with a hand count
       and a second simulation.
     - The bench integrates CLK charge from its rise to its fall.
       ``tests/test_energy.py`` compares the CLK term with a hand count of
       the clocked gate areas, overlaps and extracted CLK wiring within
       20%, and a second run with 5 fF more on CLK must add C V^2 within
       10%.
   * - R17
     - A relative spread rewards wasted energy
     - serious
     - A crowbar through the foot kept the AND2's function, lowered NED
       from 2.61% to 0.15% and raised the mean energy from 84 fJ to
       1490 fJ per cycle.
     - Rows for the absolute spread and the mean energy per evaluation,
       and a run of the 17 core mutants.
     - The ``absolute_spread_and2`` (3 fJ) and ``energy_budget_and2``
       (150 fJ) rows. ``make mutants`` runs the 17 core mutants through
       the energy bench at tt, and ``reports/core_mutants.md`` lists each
       catch. At commit 53bb5ba it caught 16 of the 17, and XNF1 deleted,
       which only weakens the cell, was a listed miss. With the delay
       column of R20 the run of commit b7f4c37 caught all 18, XNF2 deleted
       included. The sizing cost keeps the energy-delay product and a
       penalty on the absolute spread above half its bound, and
       ``reports/sizing/kirpa_and2_1.md`` shows each candidate's energy per
       evaluation and absolute spread at both corners.

Findings of the review after the sized AND2
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 16 8 24 22 25

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R18
     - Energy rows bind one arrival time only
     - serious
     - With every pair rising with CLK the AND2's NED was 2.19% at tt
       against 2.0%, and with B rising 240 ps after A it was 5.49%.
     - The bounded rows take the worst over two arrival cases, every pair
       rising with CLK and every pair rising the spec's rise offset after
       it, each at the three fall offsets. A skew case per pair gives NED,
       NSD and absolute spread of its own on stretch rows.
     - The energy bench runs the ``clock`` and ``offset`` arrival cases and
       a ``skew_a`` and ``skew_b`` case at every fall offset, 12 decks per
       corner. ``tests/test_energy.py`` checks the cases, the timing limits
       just past each one with either pair late, the worst of both cases
       and of the skew falls in both orders, and with a hand count that a late
       pair's input window opens at its own rise. In ``python -m
       kirpa.energy cells/and2`` at commit 01aaa7c the ``clock`` case binds
       NED at both corners, 2.86% at tt and 3.01% at ss, where the
       ``offset`` case gives 2.51% and 2.64%, both with inputs falling
       0 ps after CLK. NED stands in the pending list.
   * - R19
     - Capacitance-only extraction makes the views fast
     - moderate
     - CLK to Y rise was 278 ps on the RC netlist against 253 ps with
       capacitance alone.
     - ``parasitics = "rc"`` for the library and both arrays, so that the
       characteriser, the energy bench, the sizing loop and the sign-off
       read one netlist.
     - ``signoff/kirpa.toml``. A scratch run at commit 1ed1762 extracted
       kirpa_and2_1 once with ``parasitics = "c"`` and once with ``"rc"``
       and ran the characteriser's CLK arcs at 100 ps slew and 5 fF on
       each. CLK to Y rise was 271.6 ps and 298.7 ps at tt, 438.0 ps and
       469.6 ps at ss. The Liberty tables, offsets, energy report and
       sizing run now come from the RC netlist.
   * - R20
     - A weakened foot passes the mutant run
     - moderate
     - XNF2 deleted kept the function and the energy rows, while CLK to Y
       rise grew by 9.0%.
     - The mutant run measures each mutant's CLK-to-output rise at the
       centre of the Liberty grid and counts a move beyond 5% as a catch.
       XNF2 deleted is a mutant case.
     - ``reports/core_mutants.md`` with its delay column, and
       ``tests/test_mutants.py`` with moves just past 5% in both
       directions. In the ``make mutants`` run of commit 01aaa7c, with the
       input energy counted over rising rails, all 18 mutants were caught.
       XNF1 deleted and XNF2 deleted are caught by the delay, +10.7% and
       +8.9%, and XNF2 deleted also by the deviation and absolute-spread
       rows. The spread row fails on the intact cell (2.86%) and catches
       neither.
   * - R21
     - Wire resistance splits the nets that rail balance sums
     - serious
     - The balance reader stopped at the first resistor line, and a reader
       that skipped them would sum one piece of a net.
     - ``kirpa.balance`` gives each piece to the net that its resistors
       join it to and sums every piece. The mutant run maps device
       terminals through the same function.
     - ``tests/test_balance.py``, whose netlist ``rc.spice`` puts a
       capacitor on a piece of Y that takes the ratio just past 1.05, and
       cases of a piece joined to two nets, to none and named for another
       net. ``tests/test_mutants.py`` maps a device on a piece. On the RC
       netlist the ``long_rail`` fault gives a ratio of 1.41 against the
       1.05 bound in the ``faults`` check of the ``signoff run`` of commit
       b7f4c37.
   * - R22
     - The optimiser's cost scores one arrival case of two
     - serious
     - A candidate with margin in the scored case could fail the other.
     - The cost takes both arrival cases, 12 energy decks and 2 delay
       decks a candidate.
     - The sizing run of commit ab5919a scored 112 candidates in 91 min
       on eight cores, each with 12 energy decks and 2 delay decks. It
       chose candidate 1, the widths it started from, whose worst NED
       over both cases and the sweep is 1.92% at tt and 2.04% at ss. No
       candidate met 2.0% at both corners, and the next closest gave
       2.09% at ss. The spread row at ss stands in the pending list.
       ``tests/test_sizing.py`` runs one candidate end to end at tt.
   * - R23
     - Adder inputs are timed from the wrong clock
     - serious
     - The cells see CLK about 0.25 ns after the macro's port at ss.
     - The adder and column benches time their inputs from the CLK at the
       bottom cell.
     - Not built yet. The adder, the clock driver and the column bench
       are pending rows.
   * - R24
     - Skew is measured where it costs least
     - moderate
     - Skew at the middle fall offset gave 1.25% where the earliest fall
       gave 5.49%.
     - Each skew case runs at all three fall offsets.
     - The skew stretch rows of ``energy_and2`` take the worst over the
       sweep, and the energy report names the fall offset of each worst.
       In the ``signoff run`` of commit b7f4c37 every skew NED and NSD is
       worst at the earliest fall, with B late 5.46% at tt and 5.79% at
       ss.
   * - R25
     - The two-core budget did not add up
     - moderate
     - Every CI time so far was measured on capacitance-only netlists.
     - Measure the CI on the RC netlists under two cores.
     - R10 gives the two-core time of the CI on the RC netlists.
   * - R26
     - A late pair at the bottom of a complete tree gives wrong outputs
     - serious
     - With the bottom pair 240 ps late and inputs falling at the CLK
       fall, a complete XOR2 tree gave wrong outputs in 8 of 17 cycles.
     - Every skew case checks both outputs of every cycle and counts its
       wrong cycles in a bounded row, at most 0, naming the first wrong
       cycle and vector instead of stopping.
     - The ``skew_wrong_cycles_and2`` and ``skew_wrong_cycles_xor2``
       rows. ``tests/test_energy.py`` checks that a skew deck collects
       every wrong cycle and that a cycle with two wrong outputs counts
       once. No skew case of the AND2 gave a wrong cycle in the ``signoff
       run`` of commit b7f4c37, and none of the XOR2 in ``make energy`` at
       commit 8ad5c13, with either pair late. kirpa_carry_1 puts its CI
       pair next to the tops, and ``skew_wrong_cycles_carry`` counted no
       wrong cycle with any of its three pairs late, at tt and ss, in the
       ``signoff run --only spec`` of commit e20263f. The XOR2 gets through a late
       bottom pair by its node precharge (R27). kirpa_sum_1 puts its CI
       pair at the top of the complete XOR3 tree and counted no wrong
       cycle with any pair late at tt or ss in ``python -m kirpa.energy
       cells/sum`` at commit da2a3c1. The complete majority tree of the
       carry is not built yet.
   * - R27
     - A complete tree's internal nodes go uncharged when inputs fall with
       CLK
     - serious
     - A complete XOR3 tree gave wrong outputs in 2 of 64 cycles at tt and
       16 at ss with every pair arriving together and inputs falling at
       the CLK fall.
     - Every internal node is charged in every precharge whatever the
       input fall.
     - kirpa_xor2_1 charges its two internal nodes from VDD through two
       pfets on CLK, XP5 and XP6, in every precharge. Exactly one node
       discharges in each evaluation, so they draw the same charge for
       every vector. The fault ``missing_node_precharge`` removes them,
       and the row ``skew_wrong_cycles_xor2`` caught it in the ``signoff
       run`` of commit 9d1d448, with 1 wrong cycle at tt and 1 at ss.
       With the XOR2's top bridge in series (R38) no bounded row catches
       it, and it stands in ``signoff/pending``. In a
       scratch run at the starting widths of commit 1f6cbb3, the extracted
       XOR2 without them gave 2 wrong cycles at tt with B late and inputs
       falling 0 ps after CLK, and NED 6.13 % in that skew case.
       kirpa_carry_1 charges its four internal nodes through XP5 to XP8.
       Its sized schematic at the starting widths, through the energy
       bench at commit edec695, gave no wrong cycle at tt or ss. A copy
       without the four pfets gave 16 wrong cycles with A late and 16 with
       B late at each corner, all with inputs falling 0 ps after CLK, and
       none with CI late. kirpa_sum_1 charges its four internal nodes
       through XP5 to XP8. Its sized schematic at the starting widths,
       through the energy bench with and without them on the CDL of
       commit da2a3c1, gave no wrong cycle at tt or ss either way, and
       NED of at most 0.004 % with them in every case, against up to
       0.89 % at tt and 1.00 % at ss with A late without them, so they
       add no data-dependent charge. On the extracted sum at commit
       da2a3c1, a scratch copy with the four pfets deleted gave 7 wrong
       cycles with A late and 3 with B late at tt and 17 with A late at
       ss, with inputs falling 0 ps after CLK, and none with CI late,
       and NED in the ``clock`` case rose from 1.67 % to 3.47 % at tt.
       The intact sum gave no wrong cycle in ``python -m kirpa.energy
       cells/sum`` at that commit (``reports/energy/kirpa_sum_1.md``).

Findings of the review after the carry
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 16 8 24 22 25

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R28
     - Three-pair cells do not fit the two-core CI
     - serious
     - A clean clone of commit f05c3d2 took 2865 s on two cores with three
       logic cells, about 20 minutes of it for the carry alone.
     - Every deck that the project writes selects KLU, with a test against
       Sparse, and the budget is rebuilt from measured two-core times. The
       skew cases stay in CI at both corners.
     - ``tests/test_ngspice.py`` checks that every deck in ``benches/``
       holds ``.options klu`` once, and the deck writers' tests check the
       written decks. ``tests/test_energy.py`` runs a short AND2 energy
       deck with both solvers and compares every term of every cycle
       within 1e-2 %, and ``tests/test_offsets.py`` compares the offsets
       deck's eight delays within 0.1 %. The sign-off's own decks already
       select KLU. R10 gives the measured two-core stages.
   * - R29
     - The bridged form floors near the spread bound
     - serious
     - The sized bridged AND2 gives NED 1.92 % at tt and 2.04 % at ss,
       and no candidate of 112 met 2.0 % at both corners.
     - kirpa_and2_1 becomes the complete tree with node precharge, and
       kirpa_carrytree_1 is added for the adder. kirpa_carry_1 keeps the
       survey's form and the missing-bridge fault.
     - kirpa_and2_1 is the complete tree, with CLK pfets on a1 and a0,
       sized by the run of commit eaf8f8e (candidate 122 of 128). Its
       energy report at commit 76a1c46 gives NED 0.78 % at tt and 0.81 %
       at ss, NSD 0.28 % at both, and an input ratio of 1.039, and every
       AND2 row passes. The missing-bridge fault moved to kirpa_carry_1
       (XBA1) and stands in ``signoff/pending`` while the carry's spread
       row fails on the intact cell. ``cell:kirpa_carrytree_1`` names the
       tree carry.
   * - R30
     - An input held through precharge tips the carry
     - moderate
     - The sign-off's logic check holds B and CI_N high through a
       precharge, and the extracted carry resolves to CO where its model
       says CO_N.
     - CLK pfets on ``sy`` and ``syn`` for a cell whose logic check meets
       the case, with its energy rows measured before and after.
     - The carry's and the sum's XP9 and XP10 precharge ``sy`` and
       ``syn`` (R38), and the carry passes the logic check at tt and ss on
       its cells of commit 51187e8, as do the sum, kirpa_xor2_1 and the
       tree kirpa_and2_1. The carry's mean energy rose from 217.8 to
       234.6 fJ at tt (``reports/energy/kirpa_carry_1.md``).
   * - R31
     - The adder is still tiled from the survey carry
     - serious
     - Tiled from kirpa_carry_1, every generate slice fires 202 ps before
       its CI at tt.
     - The slice's carry is named once for the macro and the column, and
       a test checks that both instance kirpa_carrytree_1 only.
     - Not built yet. ``cell:kirpa_carrytree_1``, ``cell:kirpa_adder4``
       and ``part:column_bench`` stand in ``signoff/pending``.
   * - R32
     - The rise offset is not tied to the committed AND2
     - moderate
     - A tree AND2 moves its CLK to Y delay, and every offset case would
       run at a stale time.
     - A test holds the committed AND2's rise offset within 5 ps of the
       spec's, and ``make rebuild`` re-measures the offsets.
     - ``tests/test_offsets.py`` measures the committed AND2 and holds
       both offsets within the 5 ps rounding step. Its stale-offset test
       has cases just past 5 ps on both edges and in both senses. ``make
       rebuild`` stops at ``python -m kirpa.offsets --check`` when an
       offset is stale. The sized tree moved the offsets at tt from 265
       and 350 ps to 355 and 210 ps (``reports/offsets.md``), and every
       cell's energy report was measured again at the new ones.
   * - R33
     - The energy bench counts a low rail's sunk charge as negative energy
     - serious
     - Counting rising rails only gave the extracted carry NED 4.73 % and
       a spread of 10.05 fJ against the reported 2.24 % and 4.67 fJ.
     - Each input source counts only in the cycles in which its rail
       rises, every row is measured again, and one deck is checked against
       inverter drivers on their own supply.
     - ``tests/test_energy.py`` checks that each cycle has input windows
       for the rails its vector raises and no other, and that a low rail's
       charge stays out of the cycle. Its driver test runs the carry's
       ``clock`` deck at tt with inputs falling 0 ps after CLK, gave
       10.054 fJ against 10.164 fJ behind inverter drivers and 4.669 fJ
       for the signed sum of every rail (``pytest -s`` at commit
       171bec3), and fails if the signed sum lands within 10 % too. The
       energy reports of every cell come from commit 01aaa7c.
   * - R34
     - Wiring, not the network, sets the carry's figure
     - serious
     - The carry's A and B pairs differ by 0.75 fF of cross-coupling and
       its B and CI pairs by 0.36 fF.
     - Balance cross-coupling and internal-node pairs before sizing, and
       draw every new layout to the cross-coupling row.
     - ``kirpa.balance`` prints the agree and differ couplings of every
       two input pairs, and the rows ``cross_coupling_and2`` to
       ``cross_coupling_sum`` bound their difference at the spec's
       0.1 fF. ``tests/test_balance.py`` takes hand-made netlists just past
       and just under the bound with either term larger, pieces of one net
       summed, the worst two pairs first and last, and a garbled line. At
       commit 38a9833 the carry gave 0.745 fF (A and B), the sum 0.601 fF
       (A and CI), the AND2 0.117 fF and the XOR2 0.000 fF. The AND2's
       tree is drawn to the row and gives 0.002 fF at its sized widths
       (``python -m kirpa.balance`` at commit 76a1c46). The carry's and the
       sum's rows stand in ``signoff/pending``, and the issue on the
       full-adder layouts reworks both cells.
   * - R35
     - The optimiser is blind to the skew wrong-cycle rows
     - moderate
     - The sizing cost takes the two arrival cases only, so it can choose
       widths that give a wrong output under skew.
     - The full bench runs on a run's choice before it is adopted, and a
       candidate with a wrong cycle is passed over.
     - ``kirpa.sizing`` draws its best candidate again, runs every skew
       case at every fall offset at tt and ss, and passes over a candidate
       with a wrong cycle for the next in cost. Its report lists each
       candidate that the check reached. ``tests/test_sizing.py`` covers
       both cost orders, a candidate passed over, every candidate wrong, a
       failed skew bench and a check that gives no count. The AND2's run of
       commit eaf8f8e came before the loop did this, so ``python -m
       kirpa.energy`` ran the full bench on its choice as a run of its own
       before it was adopted, and gave no wrong cycle in any skew case at
       tt or ss.
   * - R36
     - The two-core budget is short on its own figures
     - moderate
     - The characterisation line allowed 9 min, where three three-pair
       cells need about 1060 core-seconds with KLU.
     - Measure the budget's lines, and set a run's counts from one
       measured candidate.
     - R10's stage table is measured under ``taskset -c 0,1``.
   * - R37
     - The rail-balance bound leaves most of the spread to the dynamic
       nodes
     - moderate
     - The XOR2's dy and dyn differ by a ratio of 1.027 and its n1 and n2
       by 1.146, about 0.6 of its 0.8 points of NED.
     - Report the internal-node pairs, and aim for 1.01 on dy/dyn and on
       every internal-node pair in new layouts.
     - ``kirpa.balance`` prints each internal-node pair that
       ``network.node_pairs`` names in the cell's description, and a test
       checks the list against the network. At commit 38a9833 the XOR2's
       n1 and n2 gave 1.146, the carry's n1 and n3 1.000 and n2 and n4
       1.019, and the sum's a1 and a0 1.003 and x1 and x0 1.027. The
       bound stays at 1.05 until a release's rows are written out.
   * - R38
     - Mismatch tips the sense pair
     - serious
     - Tops a threshold below VDD let XN3 and XN4 decide on their offset
       when a late pair opens.
     - Precharge pfets on the carry's and sum's tops, series bridges in
       the XOR2.
     - Rows ``mismatch_and2`` to ``mismatch_adder``.
   * - R39
     - Documents give no evaluation phase
     - moderate
     - At ss the 2-bit adder misses a 2 ns evaluation phase with inputs
       one cell delay late.
     - Tell users to hold CLK high until the last output rises.
     - README and every datasheet say so.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - Row
     - Case
     - What was run or read
     - State
   * - S1
     - Early evaluation lets the adder's current timing show the propagate
       bits, and the only row that sees it has no bound.
     - ``ngspice -b benches/early_evaluation.sp`` on the AND2 schematic at
       tt: with A_N arriving 150 ps after CLK and the B pair never
       arriving, Y_N crosses 0.9 V 257 ps after CLK. The AND2 evaluates
       without waiting for every pair, as the carry does.
     - Still open and listed. The plan keeps the bridged family for the
       first release. A bound on the timing spread and the complete-tree
       variant are pending rows.
   * - S2
     - The converter passes a change of A after CLK rises, and the
       precharged cells keep the old value until precharge.
     - Read against the plan: ``Y = CLK & A`` follows A during evaluation,
       and the sense pair holds its first decision.
     - Not built yet. The converter's pending row asks for a latch
       transparent while CLK is low and setup and hold limits on A to the
       CLK rise.
   * - S3
     - No row limits the adder's energy spread, and the cell bench leaves
       out the CI driver's data-dependent charge and the clock driver.
     - Read against the plan's rows.
     - Not built yet. The configuration now holds ``adder_energy_spread``
       (2.0%) and ``adder_energy_deviation`` (1.0%) rows, which fail until
       the adder exists and stand in the pending list.
   * - S4
     - The 2-core CI budget adds up to 73 min, and 5 x 5 tables do not
       bring it under 60.
     - The budget table sums to 3 + 15 + 20 + 35 = 73 min. Of the 20 min
       of characterisation, 240 decks with a 7 s model load take 14 min
       on two cores whatever the grid.
     - Characterisation is answered, the rest stays open and listed.
       ``make lib`` commits the full 7 x 7 tables, and CI re-measures the
       five grid points of ``ci_points`` in one deck per cell and corner,
       so the model loads once per deck. R10 gives the measured times and
       the estimate for five cells.
