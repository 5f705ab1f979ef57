Design review table
===================

This table keeps the findings of the plan's design review, of the review
of the revised plan and of a second reading of the plan, in the project's
own words. Each row names the test or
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
     - Not built yet. The carry, sum and adder cells and the rail-balance
       reader are pending rows.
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
       ``input_balance_and2`` row bounds each pair's charge ratio. It
       fails at the starting widths (B pair 1.115 at tt) and stands in
       the pending list for the sizing loop.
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
     - The ``missing_bridge`` entry in ``signoff run`` at commit 53bb5ba,
       on the widths that the sizing loop chose. Without the bridge NED is
       4.12% at tt and 4.16% at ss, against 1.84% and 1.80% intact, and the
       spread row catches it. ``missing_bridge_deviation`` catches the same
       patch by the deviation row (NSD 1.63% against 0.55% at tt). At the
       starting widths the spread row failed at ss without the fault, and
       the entry stood in the pending list.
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
     - ``.ci/run`` prints each stage's time. With two workers on 8 cores,
       ``make lib`` at commit b753c9a ran one deck of 595 transients per
       corner for kirpa_and2_1, tt in 154 s and ss in 158 s side by side,
       159 s in all, and ``make lib-ff`` took 153 s. A clean clone of
       commit 32b4296 with an empty HOME, run as ``taskset -c 0,1
       .ci/run``, took 160 s on two cores: 85 s to set up and build, of
       which the CI path's two decks of 67 transients took 21 s (tt) and
       22 s (ss) side by side, then 47 s of pytest and 28 s of ``signoff
       run``. The five central cells have about 7 times the AND2's
       transients in all, since the carry and sum each have about three
       times its arcs. That estimates the CI path at 2.5 min on two
       cores, ``logic`` and ``arcs`` at 2.5 min, the whole CI without
       the energy benches and faults at about 10 min, and ``make lib`` at
       about 20 min per corner. The energy bench runs its three fall
       offsets side by side. ``python -m kirpa.energy`` on kirpa_and2_1
       under ``taskset -c 0,1`` at commit ee92a83 took 17.1 s at tt and
       16.7 s at ss. A clean clone of commit 8f1e5b1 with an empty HOME,
       run as ``taskset -c 0,1 .ci/run``, took 310 s: 120 s to set up
       and build, 84 s of pytest (the energy physics runs included) and
       106 s of ``signoff run``, whose ``spec`` check took 35 s and
       ``faults`` 56 s for six entries. Commit b7aba0e took 247 s the
       same way, and ``.ci/run`` printed the sign-off's energy bench at
       8.0 s for tt and 5.5 s for ss, whose decks read the sign-off's
       model header. The carry and sum benches have 64
       cycles each, so the energy benches of the five cells are estimated
       at about 4 min of the sign-off on two cores. The adder benches are
       not built, so their share of the 2-core budget stays a pending
       row. The sizing run of commit cf246b4 scored 200 candidates in
       59 min on eight cores, two candidates at a time, each in 28 to
       49 s (median 35 s) with its eight decks side by side.
       ``tests/test_sizing.py`` runs one candidate at tt in CI, which took
       25 s under ``taskset -c 0,1`` at commit d633ab8. ``make lib`` took
       191 s and ``make lib-ff`` 186 s side by side at the chosen widths.
       A clean clone of commit c3b15ef with an empty HOME, run as
       ``taskset -c 0,1 .ci/run``, took 294 s: 81 s to set up and build
       and 212 s of tests, of which pytest took 112 s and ``faults`` 59 s.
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
     - The ``faults`` check of ``signoff run``: ``swapped_rails`` (caught
       by ``logic``), ``long_rail`` (rail balance 1.44), the two
       ``make dpdn`` twins and ``missing_bridge_deviation`` are caught;
       ``missing_bridge`` stands in the pending list (R4).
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
       as the rows do, the worst over the sweep at tt and ss from six decks
       run side by side, and ``tests/test_sizing.py`` checks each penalty
       just past its threshold. After the sizing run of commit cf246b4,
       ``make offsets`` moved the fall offsets to 335 ps at tt, 475 ps at
       ss and 240 ps at ff, all inside the fixed sweeps, so the sweep
       points stayed. The run did not reach the margin it aims for. NED
       is 1.84% at tt and 1.80% at ss, above the 1.0% where its penalty
       starts, which the pending list records. The AND2's rows are to be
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
       which only weakens the cell, is a listed miss. The sizing cost keeps the energy-delay product and a
       penalty on the absolute spread above half its bound, and
       ``reports/sizing/kirpa_and2_1.md`` shows each candidate's energy per
       evaluation and absolute spread at both corners.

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
