Design review
=============

Before design work, readers who had only the specification and the plan worked concrete cases through it.
Each finding below is a failing case they showed, with the fix we carry and the test or run that covers it.
Later cases from a second reading of the plan are listed as S1 and S2. Rows whose part is not built yet
name the step of the plan's order of work that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - FAx1_ASAP7_75t_R at tt with A=0, B=1, CI=0: the plain operating point did not finish in 100 s,
       so a sample build would hang until CI's limit.
     - high
     - The truth table comes from a transient walk. Every deck kind takes its search settings and recipe
       from ``deck.RECIPES``: Newton, dynamic gmin and source stepping, then a transient operating point of
       10 ps steps for 2 ns. The convergence study runs every candidate on the walks and operating points
       of all six cells in R, L and SL at three corners, and the adopted recipe on every timing and
       capacitance deck of all 54. Where the search converges without the recipe the recipe changes
       nothing. In the 47 FAx1 states that need it, it moves delays and charges by up to 5.5 % against
       a settled reference, and those states stand in ``signoff/pending``.
     - ``tests/test_convergence.py`` (the stalled state fails by name without the recipe and converges
       with it); ``make convergence``; ``doc/simulation_settings.md``.
   * - DR2
     - The run-time budget was taken from NAND3xp33. FAx1 costs 10 to 25 times as much per point.
     - high
     - Make runs one target per deck, one single-threaded ngspice each, under one job server. FAx1 joins
       the CI sample only when its measured cost fits. With the numerics of DR36 to DR40 and its shared
       decks it took 0.199 to 0.220 CPU-s a timing point and 1,325 ngspice CPU-s at three corners, half of
       the six cells' 2,623, and ``make`` of the six R cells at three corners took 412 s on 8 cores. On
       two cores its build alone took 764 s, and with its own checks and ``signoff`` reruns it would add
       about 22 minutes to a CI run of 29, so FAx1 is built by ``make`` and signed off by
       ``signoff/poplin-full.toml`` but stays out of the CI sample.
     - ``Makefile``; ``poplin budget``; the CI time on two cores is measured on every change of the
       sample (``doc/results.md``).
   * - DR3
     - The round trip of 106 shipped files (558 MB) was missing from the CI budget.
     - medium
     - The parser lexes whole groups up to four levels deep as single tokens and reads about 14 MB/s on
       one core. CI runs the round trip and the OpenSTA compare on every shipped file and every file of
       the sample, and liberty-parser on a fixed list that holds every family and flavour.
     - ``make roundtrip stacompare peer-ci`` in ``.ci/run``; ``make bench``; figures in
       ``doc/results.md``.
   * - DR4
     - ``signoff`` plants faults in a copy under another root, and a cache key holding absolute include
       paths missed for every deck there.
     - medium
     - The key hashes the deck with every include path replaced by the hash of the file's contents, the
       ``.spiceinit`` with the OSDI path replaced likewise, and the ngspice version line.
     - ``tests/test_runner.py`` (same file under two folders, same key; changed content, other key);
       the ``signoff`` fault runs.
   * - DR5
     - XOR2xp5_ASAP7_75t_R B at tt: rise 0.969 fF and fall 0.859 fF. A swap of the two scalars passed
       every planned check.
     - high
     - Each written ``rise_capacitance`` and ``fall_capacitance`` is rerun at its own edge, slew and side
       state in a single-point deck that bypasses the cache, within 0.5 %.
     - ``poplin check`` (scalar rows) in CI. The ``[[fault]]`` swapped_capacitance swaps the two scalars
       of XOR2xp5 B at ss, where our values lie furthest apart (0.8951 against 0.7970 fF, 12.3 %), and
       ``make check-own ONLY=scalar`` must fail on it. ``tests/test_faults.py`` applies every patch to a
       clean copy.
   * - DR6
     - NAND3xp33 A at tt: small-signal AC gave 0.36 to 2.2 fF against a written 0.539 fF, with no edge.
     - medium
     - The second simulation is a transient of the same edge, slew and side state that reads the charge
       as the voltage step on a 100 fF capacitor in the source's ground return.
     - ``poplin check`` (series rows, 2 %); ``tests/test_measure.py`` (hand case).
   * - DR7
     - BUFx8 A, XOR2xp5 A and B and FAx1 A, B and CI have no side state that holds every output, so their
       Miller part could not be measured.
     - medium
     - A clamp method, validated against the side-state method on NAND3xp33 A and AOI22xp5 A1. Not built
       yet.
     - Step 5. BUFx8 A stands on the pending list.
   * - DR8
     - Two fins and two capacitors with 100 Ω branches gave 75.0 Ω in ngspice against 88.9 Ω from the
       recursion.
     - high
     - An n-fin device has n+1 trenches, each a branch ending in an equal capacitor. Not built yet.
     - Step 6, on the pending list.
   * - DR9
     - FAx1 at tt, SN at 5.76 fF: 129.6 ps with CON at 5.76 fF, 78.2 ps with CON at 0.72 fF.
     - medium
     - Every output carries the index load in every timing point, and the timed path loads every output
       by the same rule. The README states the limit. FAx1's decks load CON and SN alike and measure
       both in the same run wherever both toggle.
     - ``tests/test_deck.py`` (both outputs of a two-output deck loaded at every point, each toggling
       output measured); the FAx1 libraries of ``make``, signed off by ``signoff/poplin-full.toml``.
   * - DR10
     - XOR2xp5 B at tt: rise and fall 12 % apart with 0.72 fF on Y, 5.7 % apart with 1.44 fF.
     - medium
     - Every output carries the smallest load of the cell's grid in the capacitance runs. For XOR2xp5
       that is 0.36 fF, where B's rise and fall values lie 11.9 % apart at tt, 12.3 % at ss and 10.9 % at
       ff (``doc/results.md``).
     - ``tests/test_plan.py`` (capacitance specs carry the first load).
   * - DR11
     - ``method=gear`` cut one FAx1 point from 5.7 s to 0.24 s and raised another from 1.3 s to 181 s.
     - medium
     - No option is taken on general grounds. The transient settings are measured against a fine
       reference on NAND3xp33 and BUFx8 at every corner. The first measurement failed 160 of 1344
       transitions, and a step ceiling of 0.75 ps brought all 1344 within 0.2 % or 0.1 ps. On AOI22xp5,
       XOR2xp5 and MAJIxp5 at every corner the ceiling passed 660 of 660 points at the corners and centre
       of each grid, the worst at 0.49 of the bound. Above a switch-over load the step now follows the
       expected output transition, adopted by the step study (DR38 to DR40).
     - ``python3 -m poplin.spice.settings``; figures in ``doc/simulation_settings.md``.
   * - DR12
     - Every shipped SIMPLE library draws ten ``Warning 1212`` in OpenSTA for FAx1 arcs related to CON,
       so a compare that fails on any warning fails on 13 correct files. An original and its rewrite
       also declare the same library name.
     - high
     - Each file is read in its own OpenSTA process. A rewrite must draw exactly the original's messages
       by id and count, and our own files none at all.
     - ``tests/test_sta_compare.py`` (one more or one fewer message, a warning on one of our files);
       ``make stacompare`` in CI; ``doc/opensta_messages.md``.
   * - DR13
     - The decks stated ``itl1=100 itl2=50 itl4=10``, ngspice's defaults, and a ``tran`` deck of the DR1
       state hung for more than nine minutes in ngspice's own transient operating point (10 us in 100 ns
       steps).
     - high
     - Every deck names its transient operating point (10 ps steps for 2 ns) or leaves it out, so the
       search ends by its settings, and every transient is interrupted by a breakpoint (``stop after N``)
       after ten times the points its window needs at the largest step. Without the recipe the DR1 state
       fails by name on the netlist without the resistor floor (DR37), where it hung. With the floor it
       converges without a recipe. Dynamic gmin and source stepping still end by their factor floors rather than a
       stated count, and that row stands in ``signoff/pending``.
     - ``tests/test_convergence.py``; ``doc/simulation_settings.md``.
   * - DR14
     - The rule "delay and slew move less than 0.2 % or 0.1 ps against a run without the recipe" compares
       nothing where the recipe is needed, because there the run without it does not converge.
     - medium
     - Where the run without the recipe fails, the study builds a reference that starts at the nearest input
       vector whose operating point converges without the recipe, moves to the deck's state and holds it
       1 ns plus two settle windows before the edge. A deck with no such reference is a failed row.
     - ``tests/test_convergence.py`` (a row without a reference fails, the bound just past its limit);
       ``make convergence``.
   * - DR15
     - ``signoff`` runs a command fault once in a clean copy and once in the faulted copy, so a fault
       whose command is the 106-file round trip costs two more full round trips of CI time.
     - medium
     - The dropped-when fault round-trips one shipped file with 148 ``when`` strings
       (``asap7sc7p5t_INVBUF_RVT_TT_nldm_220122``). The CI sample grew by measured cost. At 0.09 to 0.19
       CPU-s per point, XOR2xp5, MAJIxp5 and AOI22xp5 all fit beside the first two cells, 1,867 ngspice
       CPU-s for the five at three corners, and CI took 1,753 to 2,470 s on two cores in three runs,
       within the 2,700 s budget but with 230 s to spare at the slowest. FAx1 does not fit.
     - ``[[fault]]`` dropped_when in ``signoff/poplin.toml``; the budget table and CI times in
       ``doc/results.md``.
   * - DR16
     - Timing decks were made per output, arc, state and edge, so FAx1 would plan 12 CON and 24 SN decks
       a corner, 2,016 timing points instead of 1,344, and the CON decks repeat stimuli of the SN decks.
     - medium
     - A timing deck is keyed by input pin, side state and input edge and measures every output that
       toggles there, with each output's delay and transition kept under its own name
       (``delay_CON``, ``transition_SN``). FAx1 plans 24 timing decks a corner, 12 of them measuring
       both outputs. The default arcs and the grid study take each output's figures from the decks that
       measure it.
     - ``tests/test_plan.py`` (24 shared decks, 12 with CON); ``tests/test_assemble.py`` (each output's
       tables from shared decks, the slower of two unequal states in both orders).
   * - DR17
     - Six of the 54 function walks failed in ngspice: NAND3xp33 L at tt, AOI22xp5 R and SL, FAx1 R and SL,
       and XOR2xp5 SL at ff.
     - high
     - The walk takes steps of at most 0.75 ps. In the study five of the six failed again with the walk's
       10 ps step, and so did AOI22xp5 L and FAx1 L at ff. XOR2xp5 SL at ff did not fail again. All six
       converge with the adopted recipe. FAx1 L at ff did not at 1e-12 A (its step collapsed at 1.46 ns),
       and does at the adopted current tolerance of 1e-11 A (DR25).
     - ``tests/test_convergence.py`` runs the six walks; ``make convergence``.
   * - DR18
     - The settled reference of the recipe study held each state about 3 ns, which does not settle FAx1's
       nodes that no transistor drives: SN delay of FAx1 R at ff, A rising, B=CI=0, was 448.9 ps after
       3 ns, 453.8 ps after 20 ns and 453.87 ps after 100 ns, while the adopted recipe gave 434.2 ps.
     - high
     - The state a table assumes is the DC operating point of the vector, solved once per cell and corner
       and saved in the plan, and every deck starts from it. Run from that state, the same deck gave
       453.85 ps in the static-state study, and 434.25 ps with its own search at ngspice's current
       tolerance of 1e-12 A. At the adopted 1e-11 A (DR25) its own search agrees with the static state.
       Held 100 ns from 101, 110 and 0 V, the deck comes within the study bound of the static state at ff, tt
       and ss, at both grid points, and every hold at the last point lies within 0.25 of the bound. From VDD
       its first point stays 0.91 to 1.53 of the bound away after 100 ns, and that stands in
       ``signoff/pending``. The last-point holds that had landed 19 to 32 ps short at 1e-12 A do not recur.
     - ``make static-states``; ``make hold-checks``; ``tests/test_states.py``; ``tests/test_holds.py``;
       ``doc/simulation_settings.md`` (Static states, Holds).
   * - DR19
     - Holding does not settle a NAND3xp33 stack node at tt: after 64 ns the first-half charge still moved
       by 0.7 to 3 times the 0.001 fF bound per doubling, and two node sets put the node 2.5 mV apart.
     - high
     - The static state is proven by solving it again from both rails and running each deck with a listed
       node from the solution farthest from the saved one. A node set is released after the first
       iterations of the operating point, and the listed nodes are held by ``.ic`` only until the
       transient starts. The hold check confirms the finding: on ``cap_C_rise_holding_A1B0`` the charges
       after 100 ns from 110 are still 39 to 46 times the bound from the static state and move 1.5 to 2 times
       it a doubling, with the stack node 255 mV above its static voltage. The two other decks of the state
       pass from every start.
     - ``tests/test_states.py`` (the stack node of state 100 at 26.42 mV from both rails; a deck keeps a
       held node at its saved voltage up to its edge; a proof run just past a tenth of the bound fails);
       ``tests/test_holds.py`` (a hold still moving after its last doubling is not settled); ``make
       hold-checks``.
   * - DR20
     - No pair of predecessor vectors drives every undriven node of FAx1's states 000 and 111 to both levels.
     - high
     - Each listed node is started at 0 V and at VDD directly, all together and each alone at the other
       rail, as node sets of the operating point. The hold check starts the listed nodes at each rail as
       well as from the two vectors that leave them farthest apart. On FAx1 000 the start from VDD is the
       only one that misses after 100 ns, with the nodes still 560 to 715 mV from the static state.
     - ``tests/test_states.py`` (the starts of two listed nets; FAx1 000 lists four floating nodes);
       ``tests/test_holds.py`` (the pair of vectors in both orders; the rail start).
   * - DR21
     - Moving the edge of a capacitance deck by 3 to 10 ps moved the 5 ps charges by up to 0.0025 fF.
     - medium
     - Every charge window ends on a breakpoint of its transient. The moves were not reproduced, on the
       current decks or on those of the commit before fd85aeb. With breakpoints the largest move for an
       edge moved by 1 to 10 ps is 0.000019 fF, and the 5 and 7.5 ps charges come within 0.000042 fF of a
       finer run, where interpolated ends were up to 0.00031 fF off.
     - ``tests/test_charge_windows.py``; ``make charge-noise``; ``doc/simulation_settings.md`` (Charge
       windows).
   * - DR22
     - Settling every deck by holds would cost hundreds of thousands of CPU-s for FAx1 alone.
     - high
     - One operating point per start and rung of each vector, 0.115 CPU-s a run on average (228 CPU-s for
       the 138 vectors of the six R cells at three corners), and one proof run of two points per deck with
       a listed node (20 per corner on NAND3xp33).
     - ``make static-states`` (CPU per cell and corner in ``doc/simulation_settings.md``).
   * - DR23
     - A switch-level pass that joins nodes through any on transistor finds no floating node in NAND3xp33
       state 101, yet the stack node is held only through the threshold drop of the A device.
     - medium
     - A net counts as driven only through a full-swing path: NMOS from a low, PMOS from a high. Nets held
       through a threshold drop are listed with the floating ones.
     - ``tests/test_states.py`` (NAND3xp33 100 and 101, BUFx8, FAx1 000, and a NAND2 case of our own).
   * - DR25
     - FAx1_ASAP7_75t_R at tt, vector 010, from the rail start: Newton fails at itl1 100 to 200 with
       ``abstol`` at ngspice's 1e-12 A and converges in 0.1 CPU-s at 1e-10 A. At 1e-12 A four FAx1 R
       vectors have no operating point and FAx1 decks crawl to their point limit.
     - high
     - The current tolerance is a setting of its own, measured on every timing and capacitance deck of the
       six R cells at three corners, first and last points, at 1e-12, 1e-11, 1e-10 and 1e-9 A against the
       fine reference. 1e-11 A is adopted on every deck kind. Four FAx1 decks at ss from vector 001 missed at
       every candidate, and the cause was r16, a 10 uOhm resistor on a net of that vector, in the fine
       reference (DR37). With the resistor floor FAx1 was measured again at every candidate (FAx1 after the
       floor, in ``doc/simulation_settings.md``), and the stalled state of DR1 and vector 001 at tt now
       converge at 1e-12 A as well.
     - ``make tolerance``; ``tests/test_tolerance.py``; ``tests/test_convergence.py`` (the stalled state
       fails by name at 1e-12 A on the netlist without the floor, converges without a recipe at the adopted
       tolerance, and at 1e-12 A with the floor); ``tests/test_states.py`` (FAx1 tt vector 001, both
       netlists); ``doc/simulation_settings.md`` (Current tolerance).
   * - DR36
     - Vector 000 at ff, solved from every start with 10 uOhm resistors floored at 1 mOhm: with the reference
       at VDD, NAND3xp33 N_7_1 spread 1.20 mV and FAx1 0.70 mV, where the reference at ground gave 0.037 and
       0.016 mV. FAx1 111 is the mirror, and "nets near VDD" cannot choose, because 000 holds a net at 699 mV
       beside floating nets at 11 to 39 mV.
     - high
     - Each vector is solved with the reference on the side of its floating nets: at VDD (every source moved
       down by VDD) where they lie between PMOS devices, at ground otherwise, recorded in ``states.json``.
       Nets held through a threshold drop do not choose. A vector with floating nets on both sides, or on a
       net that devices of both kinds reach, fails by name. None of the six cells has one in R, L or SL. With
       the floor, every deck state of the six R cells is proven at every corner, the largest share 0.049.
     - ``tests/test_states.py`` (NAND3xp33 000, FAx1 000 and 111 at ff solved with both references, the
       chosen one narrower and a capacitance deck proven from it; a made-up cell with floating nets on both
       sides and one with a net that both kinds reach); ``make static-states``.
   * - DR37
     - ``timing_CON_B_rise_A0CI1`` at ss, point 0: ours 22.3166 ps against a fine reference of 22.0503 ps
       on the kit netlist, 2.74 times the bound at every current tolerance.
     - high
     - Netlist preparation raises resistors below 1 mOhm to 1 mOhm. The six R cells hold three, 10 uOhm
       stubs (FAx1 r16 and r19, NAND3xp33 r29). On the floored netlist the pair gives 22.3164 against
       22.3171 ps (0.010 of the bound), with r16 on N_7_1, a net of vector 001. Against the kit netlist the
       floor moves no figure of NAND3xp33 by more than 0.013 of the bound and none of the four other cells
       at all. It moves seven FAx1 decks from vector 111 by 0.13 to 0.83 of the bound, the decks whose
       proof had missed on the kit netlist.
     - ``tests/test_kit.py`` (the floor changes only resistors below it, a netlist without one is unchanged,
       a resistor without a value fails); ``make floor``; ``doc/simulation_settings.md`` (Resistor floor).
   * - DR38
     - Over FAx1's ss grid the step rule of the time took about 2,618 steps a point (2.2 CPU-s), and
       lifting the 0.75 ps ceiling alone left about 1,484, because the ramp/20 term held the 5 and 10 ps
       rows and the settle of 8 ps/fF made 59 % of the points grow their window.
     - medium
     - Each timing point's step limit follows a lower bound of its output transition above a switch-over
       load (the transition over 20 steps), and the input edge is written in ten pieces whose PWL corners
       carry it, so the ramp/20 term is gone. FAx1's settle is 60 ps/fF, sized from its own delays at ss,
       and the cache records and ``poplin budget`` count window growths. On the study's subset FAx1 takes
       501 steps and 0.26 to 0.36 CPU-s a point against 3,508 steps and 1.6 to 1.8 CPU-s with the ceiling.
       Over its whole timing grid, in its 24 shared decks, it took 0.199 to 0.220 CPU-s a timing point at the
       three corners with no window growth, against 1.95 CPU-s and 1,406 of 2,016 points grown at ss
       before, so it meets the goal of 0.3 CPU-s a point.
     - ``make step-study``; ``poplin budget``; ``doc/simulation_settings.md`` (Step rule);
       ``doc/results.md``.
   * - DR39
     - A step taken from the previous load point would differ between a deck and its proof run, which
       holds points 0 and 55 alone, by up to 26 times, and again in the runner's retries and the studies.
     - medium
     - Each timing point's step limit is planned with the point from its own settle time and load and
       stored in the spec, and a window growth changes the settle alone.
     - ``tests/test_step.py`` (point 55's ``tran`` line in the deck, its proof, a retry, the settings study
       and the step study; a point just past the switch-over takes the other branch); ``tests/test_runner.py``
       (a retry keeps the planned step).
   * - DR40
     - The fine reference is costliest at the large loads where the step rule changes the step: 300 to over
       1,000 CPU-s a FAx1 deck at its last point.
     - medium
     - The rule is measured on a fixed subset of points that holds the switch-over of every candidate and
       the largest load, at three slews, on four FAx1 decks at every corner and on every timing deck of the
       five other cells at ff, after the floor, so the reference runs at 1e-12 A. Its fine runs took 175 to
       215 CPU-s a FAx1 deck of 12 points and 3,444 CPU-s in all. The rule with 20 steps kept all 792 points
       within 0.2 % or 0.1 ps, the worst at 0.59 of the bound, and with 10 steps six points missed.
     - ``make step-study``; ``doc/simulation_settings.md`` (Step rule).
   * - S1
     - A falling edge on NAND3xp33 A: with group 1 defined as lower threshold to delay threshold, the two
       falling receiver tables are exchanged, and no planned check would see it.
     - medium
     - Group 1 runs from the first slew threshold the edge crosses to the delay threshold, group 2 from
       there to the last.
     - ``tests/test_deck.py`` (falling windows on 20/50/90 thresholds, whose halves differ).
   * - S2
     - The kit's ``.sp`` netlists carry extracted R and C, but only the 25 % bound for plain netlists was
       applied to the timing tables. A median delay error of 18 % would have passed.
     - medium
     - A ``[[goal]]`` bounds ``kit_median_error_CORNER_plain_pct`` from ``signoff`` at 10 % for every
       corner. Pin capacitance keeps 25 %.
     - ``signoff/poplin.toml``; ``signoff run`` in CI.

Three more cases came up while building, each a grid that gained points.

- On the doubling slew grid, linear interpolation of ``receiver_capacitance2_rise`` on NAND3xp33 A at ss
  missed a direct run at 120 ps by 0.0335 fF against a bound of 0.0318 fF. Pin capacitance runs now take a
  grid with midpoints (5, 7.5, 10, 15 up to 320 ps).
- On XOR2xp5 B at ss the same table dips between 80 and 120 ps, where the second part of the A=0 state
  falls and that of the A=1 state rises, and at 100 ps it missed a direct run by 0.0460 fF against a bound
  of 0.0456 fF. The capacitance grid gained 100 ps, and every unseen point of the five R cells now lies
  within 0.55 of its bound (``poplin check default``).
- The default arcs of XOR2xp5 take the slower of two side states whose delays cross between loads of the
  grid, so between grid points the table lies above both. At ss, 5 ps and 4.32 fF, B's default
  ``cell_fall`` read 53.50 ps against 50.52 ps from direct runs, 1.18 of the unseen bound
  (``make grid-study``). XOR2xp5 gained a load of 4.32 fF (``doc/grid_study.md``).

Two more came up while building the numerics of step 3c.

- With the input edge of a timing deck in one PWL piece, the step rule's larger steps (3.19 to 6 ps) ended
  in "timestep too small" inside a 10 ps edge of NAND3xp33 at ff on the floored netlist. The edge is now
  written in ten pieces, and every step tried from 0.75 to 6 ps runs (``doc/simulation_settings.md``,
  Transient settings). ``tests/test_step.py`` checks that the pieces lie on the straight edge.
- A deck result was taken by the cell step when its spec was unchanged, so a result from before the
  ten-piece edge passed for the new deck. Each result now records the cache key of the deck it was run
  from, and a result from another rendering is refused and run again (``tests/test_cli.py``).
