# Simulation settings

## Operating point search and recipe

Every deck kind (function walk, operating point, timing, capacitance, series, the fine reference of
the settings check and the timed path) takes its search settings and recipe from `deck.RECIPES`,
named by `deck.ADOPTED`. The `.options` line holds the iteration counts, and the control block starts
with an `optran` command, which sets the rest of the operating-point search, and a `stop after` line,
which bounds every transient of the deck.

| Setting | Value |
|---|---|
| Newton iterations of the operating point (`itl1`) | 100 |
| iterations of each gmin or source step (`itl2`) | 50 |
| iterations of each time point (`itl4`) | 10 |
| current tolerance (`abstol`) | 1e-11 A, chosen by the tolerance study below |
| gmin stepping | ngspice's dynamic stepping (`optran` field 2 = 1), which ends when its step factor falls below 1.00005 |
| source stepping | Gillespie's stepping (`optran` field 3 = 1), which ends when its raise becomes too small |
| transient operating point | 10 ps steps for 2 ns, supplies not ramped (`optran 1 1 1 1e-11 2e-09 0`) |
| time points of each transient | at most ten times the window over the largest step (`stop after N`) |
| largest step of the function walk | 0.75 ps, the step ceiling of the timing decks |

ngspice's own transient operating point runs 10 us in 100 ns steps. That is what kept the FAx1 R
deck at tt (A on a ramp, B=1, CI=0) busy for more than nine minutes. With the transient operating
point left out (`optran 1 1 1 0 1e-09 0`, the recipe `none`) the same deck fails by name (4.1 CPU-s for
two grid points in one probe), and with the adopted one it converges (`tests/test_convergence.py`).

A transient whose step collapses to a few femtoseconds is not stopped by any iteration count, and
ngspice ignores `itl5`. In a first trial of the study, runs with `rshunt=1e12` crawled that way for more
than ten minutes on FAx1 R decks at tt. The `stop after N` breakpoint interrupts each transient after N
time points, and the run then fails with "tran simulation interrupted" and the deck's name. N is ten
times the largest ratio of window to largest step over the deck's transients (42,667 for a walk of
eight vectors). The number of dynamic gmin and source steps is still bounded by their factor floors
rather than by a stated count, and that row stands in `signoff/pending`.

In probes outside the study, plain Newton, the first step of every search, failed on 238 of the 414
input vectors of the six cells in R, L and SL at three corners, because BSIM-CMG through OSDI gives NaN
node voltages from a zero start. The fixed gmin and source ladders of SPICE3 (`gminsteps=10`,
`srcsteps=10`) start from that NaN state and failed on 178 of 414 in the same probes. Dynamic gmin
stepping and Gillespie's source stepping reset the node voltages first, so they are kept. The function
walks failed in a different way: their time step collapsed at an input edge (`Timestep too small`) with
the walk's step of 10 ps, on the same cell, corner and flavour each time.

### Candidate recipes

| Recipe | What it adds to the search settings |
|---|---|
| `none` | nothing, the transient operating point left out |
| `shunt` | `rshunt=1e12` on every node |
| `step` | walk steps of at most 0.75 ps instead of the walk's 10 ps edge |
| `tranop` | the transient operating point above |
| `tranop-step` | both, adopted |
| `long-step` | a transient operating point of 100 ps steps for 10 ns, and the walk step |
| `ramp-step` | the transient operating point with the supplies ramped over 200 ps, and the walk step |
| `shunt-tranop-step` | `rshunt=1e12`, the transient operating point and the walk step |
| `fine-shunt-tranop-step` | `rshunt=1e15`, the transient operating point and the walk step |

### Study

`make convergence` plans and runs the study in three phases under make's job server, one run folder and
one single-threaded ngspice per run. The first phase runs the function walk of every cell in R, L and SL
at every corner under each candidate, and the operating point of every input vector without a recipe and
under every candidate with a transient operating point. Each walk under the adopted recipe is checked
against the operating points of its vectors: every output level must agree in logic value and lie within
10 % of VDD of the operating point. The second phase runs every timing and capacitance deck of the 54
cell-corners at the first and the last point of its grid, without a recipe, with the adopted one and with
the two shunt candidates. The third phase gives each deck that fails without a recipe a settled reference
(the nearest input vector whose operating point converges without a recipe, moved to the deck's state and
held 1 ns plus two settle windows before the edge) and runs the other candidates on it.

The figures below come from `make convergence` and its phases run one by one on the code of this change,
on 8 cores shared with CI runs, and from `python3 -m poplin.study.convergence report --partial`. The runs
were stopped when the time set aside for the study ran out. At that point the shunt candidates had run on
part of the decks, `ramp-step` on 2 of the 47 deck states that need a recipe, and 43 of the 47 settled
references had finished. The truth tables of FAx1 L at ff, whose adopted walk fails, come from its
`shunt-tranop-step` walk.

| Runs | Recipe | Cases | Run | Converged | CPU s |
|---|---|---|---|---|---|
| operating point of each vector | `none` | 414 | 414 | 409 | 30 |
| operating point of each vector | each of the six with a transient operating point | 414 | 414 | 414 | 24 to 31 each |
| function walk | `none` | 54 | 54 | 47 | 22 |
| function walk | `shunt` | 54 | 54 | 48 | 16 |
| function walk | `step` | 54 | 54 | 52 | 125 |
| function walk | `tranop` | 54 | 54 | 48 | 25 |
| function walk | `tranop-step` (adopted) | 54 | 54 | 53 | 680 |
| function walk | `long-step` | 54 | 54 | 53 | 716 |
| function walk | `ramp-step` | 54 | 54 | 54 | 136 |
| function walk | `shunt-tranop-step` | 54 | 54 | 54 | 237 |
| function walk | `fine-shunt-tranop-step` | 54 | 54 | 53 | 525 |
| capacitance decks | `none` | 1,314 | 1,314 | 1,290 | 6,130 |
| capacitance decks | `tranop-step` (adopted) | 1,314 | 1,314 | 1,305 | 6,580 |
| capacitance decks | `shunt-tranop-step` | 1,314 | 1,124 | 1,123 | 1,764 |
| capacitance decks | `fine-shunt-tranop-step` | 1,314 | 1,146 | 1,146 | 752 |
| timing decks | `none` | 792 | 792 | 769 | 5,871 |
| timing decks | `tranop-step` (adopted) | 792 | 792 | 790 | 6,100 |
| timing decks | `shunt-tranop-step` | 792 | 530 | 527 | 1,735 |
| timing decks | `fine-shunt-tranop-step` | 792 | 567 | 566 | 1,238 |

The five operating points that need the transient operating point are all FAx1 (R and L). Without a
recipe the walks of NAND3xp33 L at tt and of AOI22xp5 and FAx1 in all three flavours at ff fail. The
adopted recipe converges on the other 53 walks, the six of the design review among them, and each of the
53 agrees with the operating points of its vectors. Its 54th walk, FAx1 L at ff, crawls from 1.46 ns and
stops at its point limit.

On the timing and capacitance decks the adopted recipe converges on 2,095 of 2,106 cases. The eleven that
fail are FAx1 decks whose transient crawls at a step of a few femtoseconds until it reaches its point
limit, some of them after an operating point that converged. In one probe `rshunt=1e12`, `rshunt=1e15`
and `method=gear` each ended such a crawl in about 5 s, and `rshunt=1e13` did not.

| Adopted recipe against | Cases | Passed | Worst move |
|---|---|---|---|
| the run without a recipe, where that converged (capacitance) | 1,290 | 1,290 | none, every value equal |
| the run without a recipe, where that converged (timing) | 769 | 769 | none, every value equal |
| the settled reference, where the run without a recipe fails (capacitance) | 24 | 0 | first half +0.1153 fF (5.5 %), bound 0.0042 fF |
| the settled reference, where the run without a recipe fails (timing) | 23 | 3 | delay +35.2 ps (4.2 %), bound 1.69 ps |

Where the run without a recipe converges, the search reaches the same operating point before the
transient operating point is tried, so the adopted recipe changes nothing. Where it is needed, it fails
the bound. All 47 such states are FAx1, and the moves come from internal nodes that no transistor drives
in that state: the transient operating point leaves them where 2 ns from zero put them, while the settled
reference leaves them where the previous vector put them. A DC operating point of the same FAx1 R state
at tt, found with `rshunt=1e12` in a probe, put one such node at 0.664 V, where the 2 ns transient put it
at 0.588 V and a 20 ns one at 0.641 V. So the recipe is not yet adopted in the sense of the design
review. Those states are now measured against their static state below, and the rows of the recipe study
for FAx1 R have left `signoff/pending`.

The shunt candidates converge more often but move the results where no recipe is needed. Against the
runs without a recipe, `shunt-tranop-step` moved 12 of 1,367 compared cases past the bound, the worst
being the second half of the falling charge of MAJIxp5 R A at ff in a holding state at 320 ps, 0.0113 fF
(4.0 %) against 0.001 fF. `fine-shunt-tranop-step` moved 8 of 1,685, all FAx1, the worst a delay of
FAx1 R SN at ff by 0.24 ps (1.9 %) against 0.1 ps.

Rebuilt with the adopted settings (`make sample`, with the fix below), NAND3xp33 R and BUFx8 R at tt, ss
and ff gave all 5,730 values of their decks as before, to the last printed digit.

The capacitance decks of the study were rendered with a fault that this change had brought in and then
removed: the loop over the charge windows reused the name of the edge's start time, so every point after
the first started its edge where the last charge window of the point before began (22.5 ps instead of
10 ps at 5 ps slew). The recipe runs, the runs without a recipe and the settled references of the study
all carry it at their last point, so the equality with and without the recipe stands, while the
capacitance moves against the settled references were measured with edges that start later than the
flow's. A rebuild of the sample before the fix moved 1,751 charges by up to 0.14 %, and after it none.
`tests/test_deck.py` now checks that every point starts its edge at the same time.

## Current tolerance

Newton accepts a time point or an operating point only once every node's current is within `abstol` (and
`reltol` of the largest current), and ngspice's default is 1e-12 A. FAx1's internal nodes that only leakage
holds did not meet that test on this BSIM-CMG build, so four FAx1 R vectors had no operating point and
several decks crawled to their point limit (DR25). The current tolerance is therefore a setting like the
step ceiling, taken on measurement. `make tolerance` (`python3 -m poplin.study.tolerance`) runs, for each
candidate, the function walk and the static states of the six R cells at tt, ss and ff, and every timing
and capacitance deck at its first and last grid point from that candidate's own static states. Each deck is
compared with a fine reference with the study's rule (0.2 % or 0.1 ps for delay and transition, 0.2 % or
0.001 fF for charge). The fine reference keeps its tenth of the step and `reltol=1e-5 vntol=1e-8
chgtol=1e-18`, and tries the candidates from the tightest: it runs at the tightest at which the deck's own
run finished, and at the next where it fails there.

The figures below come from `python3 -m poplin.study.tolerance --jobs 8` at commit 552efc7 (report in
`build/study/tolerance/report.md`), on 8 cores.

| abstol (A) | vectors solved | decks finished | crawled | without a state | decks within the rule | worst share of the bound | worst share past the four decks below | CPU s |
|---|---|---|---|---|---|---|---|---|
| 1e-12 | 134 of 138 | 664 of 702 | 6 | 32 | 657 of 664 | 2.88 | 2.88 | 3,084 |
| 1e-11 | 138 of 138 | 702 of 702 | 0 | 0 | 698 of 702 | 2.74 | 0.998 | 915 |
| 1e-10 | 138 of 138 | 702 of 702 | 0 | 0 | 698 of 702 | 2.74 | 0.998 | 896 |
| 1e-9 | 138 of 138 | 702 of 702 | 0 | 0 | 698 of 702 | 2.74 | 0.998 | 880 |

Every walk finished at every candidate with the flow's truth table. At 1e-12 A the four vectors that failed
in the static-state study fail again (FAx1 tt 001, 010, 011 and ff 010), so 32 decks have no state, and six FAx1 capacitance decks at ss and ff
crawl to their point limit. Its worst figure is the SN delay of FAx1 at ff, CI rising with A=B=0, at the
first point, 0.288 ps (3.0 %) below the fine reference, which ran at 1e-11 A there because its run at
1e-12 A crawled.

No candidate met the rule on every figure. Four FAx1 decks at ss, all of vector 001 (A or B rising into
CON and SN), missed at every candidate by 2.15 to 2.74 times the bound at the first point, with our delays
0.21 to 0.28 ps (0.4 to 1.2 %) above the reference and the four candidates within 0.03 of the bound of each
other. The fine reference moved only where 1e-12 A and its tight voltage and charge tolerances came
together, and the step did not move it. The cause was r16, a 10 uOhm resistor on a net of vector 001, in
the fine reference (Resistor floor below, DR37).

Past those four decks, 1e-11, 1e-10 and 1e-9 A gave the same worst figure, the second-half charge of FAx1
`cap_A_rise_switching_B0CI1` at ss at the first point, 0.998 of the bound. Among the candidates that finish
every run, the study takes the least worst figure and the tighter tolerance on a tie. That was 1e-11 A,
adopted for every deck kind (`deck.ABSTOL`). The state solves take it too, and their refinement rungs
tighten `reltol` alone.

The fine reference of that run ran at 1e-11 A on 57 FAx1 decks, because at 1e-12 A the deck had no state,
the deck's own run crawled, or the fine run crawled. Six of those fine runs were ended after 384 to 473 CPU-s
by a judgement of wall-clock time, not by their count of time points. On those decks the reference could
not show an error of the current tolerance.

### FAx1 after the resistor floor

The study was run again on FAx1 R alone, with the floor, the reference per vector, the step rule and the
settle of 60 ps/fF, by `python3 -m poplin.study.tolerance --cells FAx1_ASAP7_75t_R --jobs 3` on 8 cores
shared with other runs, in 1,700 CPU-s. Every fine run is bounded by a count of time points, ten times the
deck's own `stop after` count (`settings.fine`), and none was stopped otherwise.

| abstol (A) | vectors solved | decks finished | decks within the rule | worst share of the bound | CPU s |
|---|---|---|---|---|---|
| 1e-12 | 24 of 24 | 180 of 180 | 180 of 180 | 0.267 | 228 |
| 1e-11 | 24 of 24 | 180 of 180 | 180 of 180 | 0.267 | 180 |
| 1e-10 | 24 of 24 | 180 of 180 | 180 of 180 | 0.267 | 232 |
| 1e-9 | 24 of 24 | 180 of 180 | 180 of 180 | 0.267 | 226 |

The fine reference ran at 1e-12 A on all 180 decks, at the first point of the timing decks and both points
of the capacitance decks, in 918 CPU-s, the longest 17.9 CPU-s. Every walk finished with the flow's truth
table. The worst figure at every candidate is the transition of `timing_SN_A_fall_B0CI1` at ff at the first
point, 0.027 ps above the reference. The four decks of vector 001 at ss lie 0.011 to 0.093 of the bound
from it at every candidate. Against 1e-12 A, 1e-11 A moves no figure by more than 0.015 of the bound,
1e-10 A none by more than 0.059 and 1e-9 A none by more than 0.179, the last points included.

On FAx1 the rule now takes 1e-12 A, the tighter tolerance on a tie, where 1e-11 A costs 0.32 to 0.36 CPU-s
a point of these decks against 0.37 to 0.41. The study was not run again on the other five cells, whose
netlists the floor leaves unchanged but NAND3xp33's, so 1e-11 A stays adopted, and a change would move no
FAx1 figure by more than 0.015 of the bound.

CPU per point of the first and last grid points, every deck of each cell (ngspice CPU of the finished runs
divided by two points):

| cell | tt, 1e-12 | tt, 1e-11 | ss, 1e-12 | ss, 1e-11 | ff, 1e-12 | ff, 1e-11 |
|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | 0.15 | 0.14 | 0.22 | 0.21 | 0.16 | 0.15 |
| BUFx8_ASAP7_75t_R | 0.46 | 0.48 | 0.48 | 0.47 | 0.44 | 0.44 |
| AOI22xp5_ASAP7_75t_R | 0.19 | 0.18 | 0.25 | 0.24 | 0.20 | 0.19 |
| XOR2xp5_ASAP7_75t_R | 0.23 | 0.23 | 0.36 | 0.35 | 0.19 | 0.18 |
| MAJIxp5_ASAP7_75t_R | 0.22 | 0.20 | 0.34 | 0.31 | 0.23 | 0.21 |
| FAx1_ASAP7_75t_R | 1.93 | 1.66 | 2.81 | 2.11 | 1.78 | 1.32 |

These figures are from the run at commit 552efc7, with the step ceiling and before the floor. The 1e-12
column counts the decks that finished and leaves out the crawls. The cost of FAx1 with the step rule is in
Step rule below.

NAND3xp33 R and BUFx8 R were built again at 1e-11 A (`make sample` at commit adec79b) and every value of
their per-cell libraries compared with the build at commit ab1f91a, from a script outside the repository.
The largest moves are 0.025 % on a Miller part (NAND3xp33 A `miller_fall_capacitance` at ss, a difference of
two charges), 0.016 % on a capacitance range, 0.011 % on a receiver table, 0.0064 % on a transition table
(BUFx8 at tt), 0.0012 % on a delay table and 0.0022 % on `rise_capacitance` and `fall_capacitance`. The kit
medians of `signoff` went from 2.9109, 3.9401 and 2.1034 % to 2.9109, 3.9384 and 2.1021 % at tt, ss and ff,
and the pin-capacitance medians of our own check moved by less than 0.001 of a point.

## Resistor floor

Netlist preparation raises every resistor below 1 mOhm to 1 mOhm (`asap7.RESISTOR_FLOOR_OHM`) in the copy
that the state solves and every deck use. The six R cells hold exactly three such resistors, all 10 uOhm
stubs: FAx1 r16 in the `PM_` network of net 7, r19 in that of net 8, and NAND3xp33 r29 on Y. The next
smallest is 30.9 mOhm. The L and SL netlists hold the same three. At 0.68 V the matrix entry of a 10 uOhm
resistor is near 68 kA, whose rounding step of about 15 pA exceeds the leakage currents (0.1 to 7 nS times
millivolts) that hold FAx1's floating nets. `signoff` simulates the kit's own netlist, so a floor that
moved a figure would show in its arcs check.

`make floor` (`python3 -m poplin.study.floor`) prepares each R cell twice, as the kit writes it and with the
floor, solves the static states of both with the reference at ground, and runs every timing and
capacitance deck at its first and last grid point from each, with the step ceiling that every deck used
before the step rule. A move is the difference of the floored netlist's figure from the kit netlist's, as a
share of the study bound (0.2 % or 0.1 ps, 0.2 % or 0.001 fF). The figures below come from
`python3 -m poplin.study.floor --jobs 2` on 8 cores shared with other runs. It took 787 CPU-s, with the kit
netlist's decks found in the run cache of a baseline run of `make static-states` on the commit before the
floor.

| cell | tt | ss | ff |
|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | 0.005 | 0.002 | 0.013 |
| FAx1_ASAP7_75t_R | 0.217 | 0.012 | 0.826 |
| BUFx8, AOI22xp5, XOR2xp5, MAJIxp5 | 0 | 0 | 0 |

Each entry is the largest share over the cell's decks. The four cells without such a resistor have the same
netlist text and the same figures. On NAND3xp33 no figure moves by more than 0.013 of the bound. On FAx1
seven decks move by more than a tenth, and all seven start from vector 111 at tt and ff: the three
falling-edge capacitance decks of A, B and CI with the other two high at both corners (0.13 to 0.83, the
largest `cap_A_fall_switching_B1CI1` at ff, +0.0033 fF at 320 ps) and `timing_SN_CI_fall_A1B1` at ff
(-0.015 ps, 0.15). These are the decks whose proof missed before the floor (0.12 to 0.70 of the bound
between the saved and alternate solutions), so the kit netlist's figure there was not resolved to begin
with. Every other FAx1 deck moves by at most 0.060 of the bound at tt (`cap_A_rise_switching_B0CI1`), 0.003
at ss and 0.056 at ff.

### The ss gap of vector 001

The tolerance study found four FAx1 decks at ss, all from vector 001, 2.2 to 2.7 times the bound above the
fine reference at every current tolerance. The same study runs the deck `timing_CON_B_rise_A0CI1` at its first
point (5 ps, 0.72 fF) on both netlists, ours at the adopted settings and the fine reference at 1e-12 A:

| netlist | ours (ps) | fine reference at 1e-12 A (ps) | share of the bound |
|---|---|---|---|
| kit | 22.3166 | 22.0434 | 2.73 |
| floored | 22.3164 | 22.3171 | 0.010 |

Our figure moves by 0.0002 ps with the floor, and the fine reference moves by 0.27 ps to meet it. Vector 001
lists N_7_1, the net that holds r16, and not net 8, which holds r19. So the converged figure is
22.317 ps, and the gap came from r16 in the fine reference, not from the current tolerance (DR37).

## Static states

A table assumes that the cell has held its input vector indefinitely, so every deck starts from the DC
operating point of the vector it holds before its edge, with leakage balanced at every node. Nodes that a
transistor drives reach that state at once. The others reach it only by leakage: nodes between two off
devices of a stack, FAx1's internal nodes, and nodes held only through the threshold drop of a pass device
(DR18, DR19, DR23). They are found by a switch-level pass over the prepared netlist (`poplin/char/nodes.py`).
The `PM_` resistor networks join their nodes into one net, and a net counts as driven only when a path of
on transistors ties it to a supply or an input at a level that the path passes at full swing: an NMOS path
from a low, a PMOS path from a high. Every other net is listed, as floating when no on transistor touches
it and as held through a threshold drop otherwise. NAND3xp33 R in state 100 lists N_8_1 (floating) and
N_7_1 (behind the A device), in state 101 N_7_1 alone, BUFx8 nothing, and FAx1 in state 000 four floating
nets (N_12_1, N_13_1, N_14_1, N_7_1) and N_10_1 behind a threshold drop.

`poplin plan` solves each vector once per cell and corner (`poplin/char/states.py`). The free solve starts
the driven nets at their rails as node sets and leaves the listed ones to Newton. It is solved again with
the listed nets started at 0 V, at VDD and, where there are several, each alone at the other rail, so that
no pair of earlier vectors is needed to bracket them (DR20). Each solve runs Newton, ngspice's dynamic gmin
stepping and Gillespie's source stepping, and no transient operating point. A log that shows a transient
operating point fails the solve, because a transient from zero does not reach the static state (DR18). Where the solve fails from the
rail start, it is tried once more with the driven nets left to ngspice's own first guess. Each solution is
then solved again from itself, first with `reltol=1e-4` and then with `reltol=1e-5`, which tighten the
voltage test at the adopted current tolerance. Where a rung does not converge,
the solution before it stands. The free solution is saved in `build/plan/CORNER/CELL/states.json`, together
with the solution of another start that lies farthest from it (the alternate).

Every timing, capacitance and series deck holds the listed nodes at their saved voltages through its
operating point with `.ic` (no `uic`) and starts every other node of the cell at its saved voltage with
`.nodeset`, so no deck searches on its own. ngspice releases a node set after the first iterations of the
operating point and an `.ic` when the transient starts. The function walk and the timed paths do not use
static states. On NAND3xp33 R at tt a B-rising deck of state 101 kept N_7_1 at its saved voltage to within
10 uV at 1 ps and at 9 ps, one picosecond before its edge (`tests/test_states.py`).

### Proof

A voltage tolerance on the solutions from different starts would not serve as the proof. In a first study
run the listed nodes of each deck state were moved by 1 mV towards mid-rail. That moved a charge by up to
0.70 of the 0.001 fF bound (NAND3xp33 R at ff, `cap_B_fall_holding_A0C0`, second half at 5 ps), so a
tolerance that moves no figure by more than a tenth of the bound would be 0.14 mV. The solutions of one
vector land up to 0.15 mV apart on NAND3xp33 at tt even after the refinement, and a tighter `reltol` than
1e-5 does not converge (with `reltol=1e-6` one start of seven converged on NAND3xp33 R at ff in state 110,
and none on FAx1). So the proof is made on the figures themselves. Each deck whose state has a listed node
runs its first and last grid points once more from the alternate solution (`proof_` decks in the plan),
and `poplin cell` writes the cell only when every delay, transition and charge agrees with the deck's own
within a tenth of the study bound (0.2 % or 0.1 ps, 0.2 % or 0.001 fF). The largest share goes into the
cell's provenance file. In the study below the largest share on NAND3xp33 R was 0.049 (ff), and BUFx8 R
has no listed node.

### Reference per vector

A state solve can put the circuit's reference on the VDD rail. Every source then moves down by VDD, the
node sets with it, and the printed voltages are read back up, so nets that sit near VDD are solved near
0 V, where the rounding of their currents and Newton's voltage test are finer. A floating net lies between
devices of one kind that are all off, and it sits near the rail of that kind: near ground between NMOS
devices, near VDD between PMOS devices. So each vector is solved with the reference on the side of its
floating nets (`states.reference_side`), and `states.json` records the choice. Nets held through a threshold
drop do not choose: at ff FAx1's vector 000 holds N_10_1, reached only through NMOS devices, at 699 mV
beside four floating nets at 12 to 39 mV. A vector whose floating nets lie on both sides, or on a net that devices of both kinds reach, stops
the plan with the nets named. None of the six cells has such a vector in R, L or SL. The reference is at VDD
for AOI22xp5 1111, XOR2xp5 11, MAJIxp5 110 and 111, and FAx1 011, 101, 110 and 111, and at ground for
every other vector.

One reference for every vector spreads the other side's nets. Solved from every start at ff with the floor,
NAND3xp33 000 (floating nets between NMOS devices) spreads 0.091 mV with the reference at ground and
1.25 mV at VDD, FAx1 000 0.069 and 3.09 mV, and FAx1 111 (floating nets between PMOS devices) 2.32 mV at
ground and 0.217 mV at VDD (`tests/test_states.py`, which also proves a capacitance deck of each state from
its alternate solution with the chosen reference).

Before the floor, FAx1 missed the proof in state 111 at tt and ff, with solutions up to 3.4 mV (tt) and
11.3 mV (ff) apart on N_8_1. Probes from scripts outside the repository traced that to r19: with N_8_1
held by a source its current read only in steps of 14.55 pA over a 5 mV sweep, and the listed nets are held
by 0.44 to 6.8 nS at tt and 0.12 to 2.3 nS at ff, so one step is about 7 mV at tt and 17 mV at ff. Refinement
at `reltol=1e-6` and `1e-7` failed from every solution, and the current tolerance did not cure it (0.96 of
the bound at 1e-12 A, 0.70 at 1e-10 A).

### Study

`make static-states` runs the same on the six cells of the specification in R at tt, ss and ff, and every
timing and capacitance deck of a state with a listed node at the first and last point of its grid three
times: from the saved state, from the alternate and with each deck's own search (the adopted recipe). The
figures below come from `python3 -m poplin.study.states --jobs 3`, with the floor, the reference per vector
and the step rule, on 8 cores shared with other runs. The column before comes from the same command at
commit e677550, before those changes.

| figure, six R cells at three corners | before | with the floor and the reference per vector |
|---|---|---|
| vectors solved from every start | 138 of 138 | 138 of 138 |
| deck states with a listed node | 576 | 576 |
| proven within a tenth of the bound | 569 | 576 |
| largest proof share | 0.70 (FAx1 ff, vector 111) | 0.049 (NAND3xp33 ff) |
| largest proof share on FAx1 | 0.70 | 0.011 (ff) |
| decks that crawl from the saved or alternate state | 0 | 0 |
| moves against the deck's own search over the bound | 3 | 0 |

| cell | largest spread at tt, ss, ff before (mV) | with the floor and the reference per vector (mV) |
|---|---|---|
| NAND3xp33_ASAP7_75t_R | 0.153, 0.019, 0.213 | 0.138, 0.016, 0.153 |
| BUFx8_ASAP7_75t_R | 0, 0, 0 | 0, 0, 0 |
| AOI22xp5_ASAP7_75t_R | 0.082, 0.006, 0.741 | 0.082, 0.006, 0.138 |
| XOR2xp5_ASAP7_75t_R | 0.179, 0.005, 0.789 | 0.033, 0.004, 0.240 |
| MAJIxp5_ASAP7_75t_R | 0.205, 0.012, 1.127 | 0.067, 0.006, 0.158 |
| FAx1_ASAP7_75t_R | 3.405, 0.157, 11.264 | 0.099, 0.009, 0.217 |

The spread is the widest gap between the solutions of one vector on any node. The seven proofs that missed
before were all FAx1 R from vector 111, three at tt (0.12 to 0.20) and four at ff (0.17 to 0.70), and the
three moves over the bound were FAx1 R at tt falling from 111, charges 1.5 to 1.8 % below those of the
deck's own search. Both are gone. The largest proof share of each of the other cells is 0.015 (AOI22xp5),
0.011 (XOR2xp5) and 0.011 (MAJIxp5), and BUFx8 has no listed node.

The static state reproduces the settled state of DR18. With FAx1 R at ff, A rising and B=CI=0, the SN delay
at 320 ps and 92.16 fF was 453.85 ps from the saved state and from the alternate at commit 98799a7, where
holds of 20 and 100 ns had given 453.8 and 453.84 to 453.87 ps and a shunted operating point 453.86 ps,
while the deck's own search at 1e-12 A gave 434.25 ps.

### Search counts

The state solves print their Newton iterations (`rusage totiter`) and each gmin and source step
(`set ngdebug`), and `poplin plan` keeps the largest counts of each vector in `states.json`. The table was
measured over the converged solves of the six R cells and FAx1 L at three corners at 1e-11 A, before the
floor, and the itl1=300 column comes from a script outside the repository over the same starts.

| figure | at itl1=100 (2,685 solves) | at itl1=300 (2,736 solves) |
|---|---|---|
| largest Newton iterations of a solve without steps | 100 | 293 |
| solves that went on to gmin stepping | 147 | 105 |
| largest gmin steps of a solve | 191 (NAND3xp33 ff) | 191 |
| largest iterations of a solve | 6,550 | 6,750 |
| source steps | 0 | 0 |

Newton from these starts either converges or wanders to its limit, so raising itl1 leaves no margin over
the largest count, and itl1 stays at 100. ngspice raises any count below 100 to 100 in each Newton search,
so `itl2=50` and `itl4=10` take 100 iterations too, while itl2 still sets the thresholds at which a gmin step
grows or shrinks. Every solve that stepped converged by gmin stepping, whose count is bounded by its factor
floor and not by a stated number. In the study above, with the floor and the reference per vector, the six
R cells' 2,011 solves took at most 100 Newton iterations without steps, 111 went on to gmin stepping, the
largest took 138 gmin steps (FAx1 tt) and 5,125 iterations, and none took a source step. The operating
points of the walks and of the decks' own transients were not counted.

### NAND3xp33 and BUFx8 from static states

The sample was built before and after this change (`make sample` at commit fdeb47a and at 98799a7) and
every value of the cell libraries compared. Timing moved by at most 0.003 %, the scalars by at most 0.007 %
(NAND3xp33 C `miller_rise_capacitance` at tt, 0.122379 to 0.122388 fF), and the receiver tables by up to
0.134 % (NAND3xp33 B `receiver_capacitance1_rise` at ss, 0.283781 to 0.284161 fF). BUFx8 has no listed node,
and its receiver tables moved by up to 0.040 %, so the receiver moves come mostly from the charge windows
below. The kit medians of `signoff` moved only at ff, from 2.1032 % to 2.1034 %, and the pin-capacitance
medians by less than 0.001 of a point.

## Holds

The static state is a DC operating point, so two studies hold it against transients of the cell holding a
vector (`poplin/study/holds.py`). A hold runs in two decks. The hold run starts the cell in one state, moves
the inputs to the held vector with a 10 ps edge, and reads every listed node at each hold time. The
measured deck then starts from those voltages as it does from a static state, with the listed nodes held
through `.ic` and every other node started from the static state. Driven nodes restart from their DC
levels, so a hold carries the memory of the listed nodes and not an output that is still settling. In
one deck the whole hold would run at the edge's step ceiling of 0.75 ps, while the hold run takes steps
of up to 10 ps. A hold run is tried with ngspice's defaults, then with a print step of 0.01 ps, then by
Gear's method, and the first that finishes stands. With a print step of 1 ps ngspice stopped with
"timestep too small" during the input move on XOR2xp5 and AOI22xp5, and the trapezoidal runs of FAx1 at
ff can crawl while their listed nodes leak back from below ground.

Figures are compared with the study bound (0.2 % or 0.1 ps, 0.2 % or 0.001 fF) and given as a share of
it. The starts are the two other vectors whose static states put the listed nodes farthest apart, entered
from their own static states, and for the hold check also the listed nodes held at 0 V and at VDD
through the operating point of the held vector (DR20).

### Hold check

`make hold-checks` (`python3 -m poplin.study.holds check`) holds FAx1 R in DR18's state (000, A rising,
B=CI=0, SN) at ff, tt and ss, and NAND3xp33 R at tt in DR19's state (100) on its three decks. Each deck runs
at its first and last grid point after holds of 20, 25, 50 and 100 ns from four starts. The shares below
are the largest over delay and slew, or over the three charges, against the figures from the static
state. A start counts as settled when the last doubling (50 to 100 ns) moves no figure by more than the
bound. It passes when it is settled and lies within the bound after 20 and after 100 ns, and a settled
start that lies outside is a miss. The figures come from `python3 -m poplin.study.holds check --jobs 6`
at commit a22bc6e (resistor floor, step rule, FAx1's settle of 60 ps/fF and its shared decks), at the
adopted current tolerance of 1e-11 A, on six cores beside a CI run. Every hold run and deck finished in
the first rung. The checks took 41 (FAx1 ff), 36 (tt) and 37 (ss) CPU-s and 16 CPU-s each on NAND3xp33. At
1e-12 A the same checks had taken 1,186 to 3,858 CPU-s each on FAx1, counting only the runs that finished,
with one hold run and one deck that crawled in every rung.

| cell, corner, deck | start | point | 20 ns | 100 ns | last doubling | listed nodes off at 100 ns (mV) | verdict |
|---|---|---|---|---|---|---|---|
| FAx1 ff, timing_A_rise_B0CI0 | from 101 | 0 | 0.80 | 0.15 | 0.23 | 320 | pass |
| FAx1 ff, timing_A_rise_B0CI0 | from 110 | 0 | 0.79 | 0.15 | 0.22 | 60 | pass |
| FAx1 ff, timing_A_rise_B0CI0 | 0 V | 0 | 0.76 | 0.13 | 0.21 | 30 | pass |
| FAx1 ff, timing_A_rise_B0CI0 | VDD | 0 | 2.03 | 1.30 | 0.44 | 714 | miss |
| FAx1 ff, timing_A_rise_B0CI0 | from 101 | 55 | 0.11 | 0.02 | 0.03 | 320 | pass |
| FAx1 ff, timing_A_rise_B0CI0 | from 110 | 55 | 0.11 | 0.02 | 0.03 | 60 | pass |
| FAx1 ff, timing_A_rise_B0CI0 | 0 V | 55 | 0.10 | 0.02 | 0.03 | 30 | pass |
| FAx1 ff, timing_A_rise_B0CI0 | VDD | 55 | 0.24 | 0.15 | 0.06 | 714 | pass |
| FAx1 tt, timing_A_rise_B0CI0 | from 101 | 0 | 1.16 | 0.18 | 0.33 | 282 | miss |
| FAx1 tt, timing_A_rise_B0CI0 | from 110 | 0 | 1.15 | 0.18 | 0.32 | 42 | miss |
| FAx1 tt, timing_A_rise_B0CI0 | 0 V | 0 | 1.10 | 0.16 | 0.31 | 23 | miss |
| FAx1 tt, timing_A_rise_B0CI0 | VDD | 0 | 2.56 | 1.52 | 0.59 | 646 | miss |
| FAx1 tt, timing_A_rise_B0CI0 | from 101 | 55 | 0.13 | 0.02 | 0.04 | 282 | pass |
| FAx1 tt, timing_A_rise_B0CI0 | from 110 | 55 | 0.13 | 0.02 | 0.04 | 42 | pass |
| FAx1 tt, timing_A_rise_B0CI0 | 0 V | 55 | 0.13 | 0.02 | 0.04 | 23 | pass |
| FAx1 tt, timing_A_rise_B0CI0 | VDD | 55 | 0.25 | 0.13 | 0.06 | 646 | pass |
| FAx1 ss, timing_A_rise_B0CI0 | from 101 | 0 | 0.13 | 0.00 | 0.01 | 29 | pass |
| FAx1 ss, timing_A_rise_B0CI0 | from 110 | 0 | 0.13 | 0.00 | 0.01 | 1 | pass |
| FAx1 ss, timing_A_rise_B0CI0 | 0 V | 0 | 0.11 | 0.00 | 0.00 | 1 | pass |
| FAx1 ss, timing_A_rise_B0CI0 | VDD | 0 | 1.81 | 0.90 | 0.33 | 563 | miss |
| FAx1 ss, timing_A_rise_B0CI0 | from 101 | 55 | 0.01 | 0.00 | 0.00 | 29 | pass |
| FAx1 ss, timing_A_rise_B0CI0 | from 110 | 55 | 0.01 | 0.00 | 0.00 | 1 | pass |
| FAx1 ss, timing_A_rise_B0CI0 | 0 V | 55 | 0.02 | 0.00 | 0.00 | 1 | pass |
| FAx1 ss, timing_A_rise_B0CI0 | VDD | 55 | 0.11 | 0.05 | 0.02 | 563 | pass |
| NAND3xp33 tt, cap_A_fall_holding_B0C0 | from 011 | 0 | 0.00 | 0.00 | 0.00 | 20 | pass |
| NAND3xp33 tt, cap_A_fall_holding_B0C0 | from 110 | 0 | 0.00 | 0.00 | 0.00 | 255 | pass |
| NAND3xp33 tt, cap_A_fall_holding_B0C0 | 0 V | 0 | 0.00 | 0.00 | 0.00 | 11 | pass |
| NAND3xp33 tt, cap_A_fall_holding_B0C0 | VDD | 0 | 0.00 | 0.00 | 0.00 | 612 | pass |
| NAND3xp33 tt, cap_A_fall_holding_B0C0 | from 011 | 13 | 0.02 | 0.00 | 0.00 | 20 | pass |
| NAND3xp33 tt, cap_A_fall_holding_B0C0 | from 110 | 13 | 0.01 | 0.00 | 0.00 | 255 | pass |
| NAND3xp33 tt, cap_A_fall_holding_B0C0 | 0 V | 13 | 0.00 | 0.00 | 0.00 | 11 | pass |
| NAND3xp33 tt, cap_A_fall_holding_B0C0 | VDD | 13 | 0.00 | 0.00 | 0.00 | 612 | pass |
| NAND3xp33 tt, cap_B_rise_holding_A1C0 | from 011 | 0 | 0.98 | 0.33 | 0.26 | 20 | pass |
| NAND3xp33 tt, cap_B_rise_holding_A1C0 | from 110 | 0 | 0.59 | 0.59 | 0.00 | 255 | pass |
| NAND3xp33 tt, cap_B_rise_holding_A1C0 | 0 V | 0 | 0.36 | 0.17 | 0.09 | 11 | pass |
| NAND3xp33 tt, cap_B_rise_holding_A1C0 | VDD | 0 | 0.59 | 0.59 | 0.00 | 612 | pass |
| NAND3xp33 tt, cap_B_rise_holding_A1C0 | from 011 | 13 | 0.02 | 0.00 | 0.00 | 20 | pass |
| NAND3xp33 tt, cap_B_rise_holding_A1C0 | from 110 | 13 | 0.05 | 0.05 | 0.00 | 255 | pass |
| NAND3xp33 tt, cap_B_rise_holding_A1C0 | 0 V | 13 | 0.00 | 0.00 | 0.00 | 11 | pass |
| NAND3xp33 tt, cap_B_rise_holding_A1C0 | VDD | 13 | 0.03 | 0.04 | 0.00 | 612 | pass |
| NAND3xp33 tt, cap_C_rise_holding_A1B0 | from 011 | 0 | 9.54 | 3.35 | 2.46 | 20 | not settled |
| NAND3xp33 tt, cap_C_rise_holding_A1B0 | from 110 | 0 | 41.58 | 39.10 | 1.55 | 255 | not settled |
| NAND3xp33 tt, cap_C_rise_holding_A1B0 | 0 V | 0 | 3.65 | 1.82 | 0.94 | 11 | miss |
| NAND3xp33 tt, cap_C_rise_holding_A1B0 | VDD | 0 | 73.85 | 71.46 | 1.49 | 612 | not settled |
| NAND3xp33 tt, cap_C_rise_holding_A1B0 | from 011 | 13 | 10.14 | 3.59 | 2.61 | 20 | not settled |
| NAND3xp33 tt, cap_C_rise_holding_A1B0 | from 110 | 13 | 49.37 | 46.05 | 2.06 | 255 | not settled |
| NAND3xp33 tt, cap_C_rise_holding_A1B0 | 0 V | 13 | 3.91 | 1.96 | 1.01 | 11 | not settled |
| NAND3xp33 tt, cap_C_rise_holding_A1B0 | VDD | 13 | 119.41 | 110.64 | 5.35 | 612 | not settled |

On FAx1 at all three corners, every start at the last point lies within 0.25 of the bound after every hold.
The SN delay that single holds had put 19.5 to 32 ps (4.3 to 5.0 %) short at 1e-12 A, at ff after 100 ns
from 101, at tt after 20 to 50 ns from 0 V and at ss after 50 ns from 101, does not recur, so it came from
the current tolerance. At the first point, the starts from the two predecessors and from 0 V come within
the bound after 100 ns at every corner, although the listed nodes are still 1 to 320 mV from their static
voltages, and at tt they lie 1.10 to 1.16 of the bound away after 20 ns. The starts from VDD miss at the
first point at every corner (1.30 of the bound at ff after 100 ns, 1.52 at tt, 0.90 at ss but 1.81 after
20 ns), with the listed nodes still 563 to 714 mV from the static state and moving by about 30 mV a
doubling. These misses stand in `signoff/pending`. The holds have not reached the static state in them, and
the study does not show whether they would.

The NAND3xp33 stack node of DR19 does not settle, as at 1e-12 A. On `cap_C_rise_holding_A1B0` the charges
after a hold from 110 are 39 to 46 times the bound from the static state after 100 ns and move by 1.5 to 2
times the bound a doubling, and from VDD by 71 to 111 times. The stack node is still 255 mV (from 110) and
612 mV (from VDD) above its static voltage. From 0 V the charge at the first point moves from 3.65 to 1.82
of the bound between 20 and 100 ns, so this start counts as settled and misses. The other two decks of the
state pass from every start, so most figures of this state depend little on the node.

A second simulation checks the two-deck hold. One deck that holds 20 ns from the first predecessor,
with every node carried by the transient, gives the last-point figures of the two decks within 0.001 of
the bound on FAx1 at each corner and within 0.004 on NAND3xp33. With the step rule that deck's planned step
at the last point is 27 ps, and at tt and ff it stopped with "timestep too small" at 14.9 ps, inside the
10 ps move of the preroll, until the preroll's moves took the ten pieces of the deck's edge.

### History sensitivity

`make history` (`python3 -m poplin.study.holds history`) runs every deck state with a listed node of the
six R cells at tt, ss and ff after a 1 ns hold from each of the two predecessors, against the static state,
at the first and the last grid point. The figures below come from `python3 -m poplin.study.holds history
--jobs 6` at commit a22bc6e, at 1e-11 A, on six cores beside a CI run. Of 540 deck states, 493 have
figures, in 882 CPU-s of ngspice. There are fewer deck states than the 576 of the run before the shared
decks, because FAx1 has 24 timing decks a corner, not 36. The others are 10 AOI22xp5 deck states at tt
whose hold runs from 0000 and 1100 stop with "timestep too small" during the input move in every rung,
12 FAx1 deck states at ff whose hold runs from 101 and 001 stop the same way at 14.6 ps, and 25 FAx1 deck
states at tt (12), ss (11) and ff (2) whose decks after the hold do not measure an output at the last point
(320 ps, 92.16 fF) within three window growths. A shared deck gives no figure when either output goes
unmeasured. A rerun of one such deck (ss, A rising with B=0 and CI=1, from 101) with CON printed shows
that CON, loaded with 92.16 fF, had risen only to 0.555 V of 0.63 V in the 1 ns hold, so it started the
measured edge below the 90 % threshold of 0.567 V, peaked at 0.566 V and never crossed it. SN took 2.9 ns for its edge in the same run, so at the
last point a 1 ns hold is shorter than the outputs' own edges and holds no state. At 1e-12 A, FAx1 at ss and ff had run at the first point only, because their
decks after holds crawled at the last point for 20 to 40 CPU-min each, and 32 deck states had no static
state.

| cell | corner | largest delay or slew move | share of the bound | deck, from | largest charge move | share of the bound | deck, from |
|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | ff | delay_Y -0.2174 ps (-2.663 %) at point 0 | 2.2 | timing_C_rise_A1B1, from 011 | second -0.1687 fF (-34.909 %) at point 13 | 168.7 | cap_B_fall_holding_A0C0, from 100 |
| NAND3xp33_ASAP7_75t_R | tt | delay_Y -0.3284 ps (-2.938 %) at point 0 | 3.3 | timing_C_rise_A1B1, from 011 | second -0.1191 fF (-29.650 %) at point 13 | 119.1 | cap_B_fall_holding_A0C0, from 100 |
| NAND3xp33_ASAP7_75t_R | ss | delay_Y -0.3343 ps (-2.023 %) at point 0 | 3.3 | timing_C_rise_A1B1, from 011 | second -0.0878 fF (-25.151 %) at point 13 | 87.8 | cap_B_fall_holding_A0C0, from 100 |
| FAx1_ASAP7_75t_R | ff | transition_SN +34.7130 ps (+3.473 %) at point 55 | 17.4 | timing_A_fall_B0CI1, from 001 | second +0.1842 fF (+8.164 %) at point 13 | 40.8 | cap_A_rise_switching_B1CI1, from 010 |
| AOI22xp5_ASAP7_75t_R | tt | delay_Y +0.2201 ps (+2.395 %) at point 0 | 2.2 | timing_A1_fall_A21B10B20, from 1101 | first -0.0398 fF (-12.625 %) at point 13 | 39.8 | cap_B1_rise_holding_A11A21B20, from 0010 |
| AOI22xp5_ASAP7_75t_R | ff | delay_Y +0.1647 ps (+2.407 %) at point 0 | 1.6 | timing_A1_fall_A21B10B20, from 1101 | first -0.0393 fF (-7.863 %) at point 13 | 39.3 | cap_A2_rise_holding_A10B11B21, from 0100 |
| AOI22xp5_ASAP7_75t_R | ss | delay_Y +0.2496 ps (+1.934 %) at point 0 | 2.5 | timing_A2_fall_A11B10B20, from 1101 | first -0.0351 fF (-11.534 %) at point 13 | 35.1 | cap_B1_rise_holding_A11A21B20, from 0010 |
| FAx1_ASAP7_75t_R | ss | delay_SN -67.5930 ps (-6.972 %) at point 55 | 34.9 | timing_CI_rise_A0B0, from 110 | second -0.0906 fF (-5.090 %) at point 13 | 25.4 | cap_A_fall_switching_B0CI0, from 101 |
| FAx1_ASAP7_75t_R | tt | transition_CON +0.6523 ps (+1.918 %) at point 0 | 6.5 | timing_B_fall_A1CI0, from 101 | second +0.1378 fF (+6.971 %) at point 13 | 34.9 | cap_A_rise_switching_B1CI1, from 010 |
| MAJIxp5_ASAP7_75t_R | tt | transition_Y +0.6937 ps (+4.353 %) at point 0 | 6.9 | timing_B_fall_A0C1, from 011 | first +0.0589 fF (+6.902 %) at point 13 | 34.5 | cap_C_rise_holding_A0B0, from 011 |
| MAJIxp5_ASAP7_75t_R | ff | transition_Y +0.4808 ps (+4.210 %) at point 0 | 4.8 | timing_B_fall_A0C1, from 011 | first +0.0314 fF (+6.888 %) at point 13 | 31.4 | cap_A_rise_holding_B0C0, from 011 |
| XOR2xp5_ASAP7_75t_R | ss | delay_Y -0.1229 ps (-0.749 %) at point 0 | 1.2 | timing_B_fall_A1, from 10 | first +0.0457 fF (+5.505 %) at point 13 | 27.5 | cap_A_fall_switching_B1, from 10 |
| MAJIxp5_ASAP7_75t_R | ss | transition_Y +0.8521 ps (+3.341 %) at point 0 | 8.5 | timing_B_fall_A0C1, from 011 | first +0.0404 fF (+5.168 %) at point 13 | 25.8 | cap_C_rise_holding_A0B0, from 011 |
| XOR2xp5_ASAP7_75t_R | tt | delay_Y -0.1597 ps (-1.467 %) at point 0 | 1.6 | timing_B_fall_A1, from 10 | first +0.0439 fF (+4.912 %) at point 13 | 24.6 | cap_A_fall_switching_B1, from 10 |
| XOR2xp5_ASAP7_75t_R | ff | delay_Y -0.1266 ps (-1.636 %) at point 0 | 1.3 | timing_B_fall_A1, from 10 | first +0.0443 fF (+4.422 %) at point 13 | 22.1 | cap_A_fall_switching_B1, from 10 |

The largest charge moves are NAND3xp33 input charges at the 320 ps point, as at 1e-12 A: B falling with
A=C=0, second half, 34.9 % at ff after a hold from 100. The largest delay and slew moves are now FAx1's SN
delays at the last point at ss, 67.6 to 67.9 ps (7.0 %) short after a hold from 110 with A, B or CI rising
from 000. The decks from 101 with A or B rising and CI=1, which had given SN 175 to 177 ps (6.3 %) short
when each output had its own deck, are among those without a figure. At the first point the largest is
1.16 ps (4.2 %) on the SN delay of FAx1 at ss with A rising and B=CI=1 after a hold from 101, and on the
other cells 0.85 ps (3.3 %) on the slew of MAJIxp5 B falling at ss. So a table that assumes the static
state leaves out up to 35 % of an input charge on NAND3xp33, and up
to 7 % of a FAx1 SN delay at the last point, 1 ns after the inputs last moved. One deck that holds 1 ns and
carries every node gives the largest move within 0.00 of the bound of the two decks.

## Transient settings

Each timing deck covers one arc, side state and input edge. It loads the models once and runs one `tran`
per slew and load point, with the print step a tenth of the step limit tmax and the window the end of the
input ramp plus the point's settle time. The options line holds the iteration bounds and the current
tolerance in `deck.SEARCH_OPTIONS`, so ngspice runs with its default voltage and charge tolerances and
trapezoidal integration. A point whose output has not finished inside the window is run again with the
window grown fourfold, up to three times, and the cache record keeps each point's count of growths.

Every timing point carries its own tmax, planned with the point from its settle time and a lower bound of
its output transition, T = `transition_ps_per_ff` x load from the cell list (`deck.step_limit`):

- tmax = max(0.05 ps, min(settle / 100, 0.75 ps)) while T / 20 is at most 0.75 ps (the ceiling branch);
- tmax = min(settle / 100, T / 20) above that (the transition branch).

The switch-over load is 15 ps divided by `transition_ps_per_ff`: 2.5 fF for NAND3xp33, MAJIxp5 and FAx1,
2.7 fF for AOI22xp5, 4.4 fF for XOR2xp5 and 31 fF for BUFx8. `transition_ps_per_ff` is 80 % of the least
10-90 % transition per fF measured at the last load in SL at ff, the fastest flavour and corner, to two
figures. SL ran 13 to 21 % below R there (from scripts outside the repository, on the deck of each cell whose R transition per
fF at ff was least, and on every FAx1 timing deck). Because tmax is fixed when the point is planned, a point
takes the same `tran` line in its deck, its proof run, a retry (the window apart) and every study
(`tests/test_step.py`). Capacitance and series decks plan no step and keep the rule that every deck had
before, max(0.05 ps, min(full ramp / 20, settle / 100, 0.75 ps)).

The input edge of a timing deck is written as ten straight pieces on one PWL line. ngspice makes each
corner a breakpoint and cuts its step there, so the edge needs no ramp/20 term of its own. With the edge
in one piece, a NAND3xp33 deck at ff (`timing_Y_C_rise_A1B1`, 10 ps and 23.04 fF) ended in "timestep too
small" inside the edge at steps of 3.19, 3.4 and 6 ps and ran at 3.0 and 4.0 ps, and with two pieces it
still failed at 3.19 and 3.4 ps. With four or ten pieces it ran at every step from 0.75 to 6 ps, with delays
within 0.01 ps of each other at ten pieces. On the kit netlist without the floor the same point ran at
3.19 ps, so which step fails is not a property of the step alone.

The 0.75 ps ceiling was added after the first measurement below, which failed without it, and the
transition branch and the pieces of the edge after the step study (Step rule). The measurements of the next
three sections were made with the ceiling alone and before the current tolerance was set, at ngspice's
1e-12 A.

## Reference and bound

`python3 -m poplin.spice.settings` measures these settings against a fine reference. For
every timing deck of a cell at a corner it takes the four corners and the centre of the
slew and load grid, and any further points given with `--points`. It renders the deck as
the flow does and runs it twice with the same window growth as the runner, without the
cache. The second run is the reference. Its text is rewritten so that every `tran` line has
a tenth of our step limit and print step, and the options line gains tighter tolerances.

| Setting | Ours | Reference |
|---|---|---|
| tmax | the point's step limit (Transient settings), the ceiling rule in the runs below | a tenth of ours |
| tstep | tmax / 10 | a tenth of ours |
| reltol | 1e-3 (default) | 1e-5 |
| abstol | 1e-12 (default) at the time of this run, 1e-11 now | 1e-12 |
| vntol | 1e-6 (default) | 1e-8 |
| chgtol | 1e-14 (default) | 1e-18 |
| method | trap (default) | trap |
| itl1, itl2, itl4 | 100, 50, 10 | 100, 50, 10 |

The reference leaves abstol at the default because tighter values stop ngspice. With
abstol at 1e-15, 1e-14 or 1e-13 the reference runs of some decks end with "timestep too
small" at a source branch, which the runner treats as a failed deck.

| Reference abstol | Decks whose reference run failed |
|---|---|
| 1e-15 | 20 of 24 |
| 1e-14 | 4 of 24 |
| 1e-13 | 3 of 24 |
| 1e-12 | 0 of 24 |

Where the tighter runs finished, their delays and transitions differ from the reference at
1e-12 by no more than 0.002 ps.

A point passes when |ours - fine| <= max(0.2 % of fine, 0.1 ps) for both delay and
transition. A point fails when either run stops with an error or leaves a measurement
missing. CPU time is the user and system time of the ngspice processes of a deck,
window growths included, divided by the number of points in the deck. It therefore
carries a share of one model load per deck, which is larger with five points per deck
than with the whole grid.

## Results with the step ceiling

With the ceiling in place, every point of the whole grid passes, 1344 of 1344 on the 24
decks of NAND3xp33_ASAP7_75t_R and BUFx8_ASAP7_75t_R at tt, ss and ff.

| Cell | Corner | Points | Failed | Worst delay difference | Worst transition difference | CPU per point, ours | CPU per point, fine |
|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | tt | 336 | 0 | 0.006 ps (0.03 %) | 0.032 ps (0.20 %) | 0.25 s | 2.59 s |
| NAND3xp33_ASAP7_75t_R | ss | 336 | 0 | 0.006 ps (0.02 %) | 0.021 ps (0.10 %) | 0.31 s | 2.95 s |
| NAND3xp33_ASAP7_75t_R | ff | 336 | 0 | 0.007 ps (0.07 %) | 0.038 ps (0.32 %) | 0.13 s | 1.61 s |
| BUFx8_ASAP7_75t_R | tt | 112 | 0 | 0.007 ps (0.02 %) | 0.048 ps (0.39 %) | 0.29 s | 4.58 s |
| BUFx8_ASAP7_75t_R | ss | 112 | 0 | 0.008 ps (0.01 %) | 0.030 ps (0.18 %) | 0.63 s | 7.44 s |
| BUFx8_ASAP7_75t_R | ff | 112 | 0 | 0.005 ps (0.02 %) | 0.078 ps (0.98 %) | 0.34 s | 4.03 s |

A transition difference above 0.2 % passes where it is below 0.1 ps. The check covers the
timing decks only. The capacitance decks were not run against a fine reference. Their
values are compared with the series-capacitor transient instead, within 2 %. This run was made at
commit 0329437 with `python3 -m poplin.spice.settings --jobs 4 --points $(seq 0 55)`, while
other builds shared the machine, so its CPU times run higher than a quiet machine gives.

## Results on AOI22xp5, XOR2xp5 and MAJIxp5

The adopted settings (the step ceiling and 1e-11 A) were measured the same way on every timing deck of
AOI22xp5, XOR2xp5 and MAJIxp5 R at tt, ss and ff, at the four corners and the centre of each deck's grid.
All 660 points pass. The worst figure of every cell and corner is a transition at the largest slew, our
value the longer one.

| Cell | Corner | Points | Failed | Worst delay difference | Worst transition difference | Worst share of the bound | CPU per point, ours | CPU per point, fine |
|---|---|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | tt | 120 | 0 | 0.010 ps (0.04 %) | 0.020 ps (0.04 %) | 0.19 | 0.21 s | 2.25 s |
| AOI22xp5_ASAP7_75t_R | ss | 120 | 0 | 0.003 ps (0.02 %) | 0.015 ps (0.02 %) | 0.11 | 0.26 s | 3.20 s |
| AOI22xp5_ASAP7_75t_R | ff | 120 | 0 | 0.008 ps (0.14 %) | 0.021 ps (0.07 %) | 0.21 | 0.13 s | 1.38 s |
| XOR2xp5_ASAP7_75t_R | tt | 40 | 0 | 0.006 ps (0.02 %) | 0.039 ps (0.27 %) | 0.40 | 0.22 s | 2.23 s |
| XOR2xp5_ASAP7_75t_R | ss | 40 | 0 | 0.007 ps (0.02 %) | 0.022 ps (0.10 %) | 0.22 | 0.34 s | 3.47 s |
| XOR2xp5_ASAP7_75t_R | ff | 40 | 0 | 0.007 ps (0.02 %) | 0.049 ps (0.44 %) | 0.49 | 0.21 s | 2.01 s |
| MAJIxp5_ASAP7_75t_R | tt | 60 | 0 | 0.004 ps (0.02 %) | 0.021 ps (0.04 %) | 0.21 | 0.27 s | 3.92 s |
| MAJIxp5_ASAP7_75t_R | ss | 60 | 0 | 0.004 ps (0.02 %) | 0.015 ps (0.02 %) | 0.11 | 0.35 s | 4.21 s |
| MAJIxp5_ASAP7_75t_R | ff | 60 | 0 | 0.017 ps (0.07 %) | 0.020 ps (0.05 %) | 0.20 | 0.19 s | 2.14 s |

The worst share is 0.49, the fall transition of XOR2xp5 `timing_Y_A_fall_B0` at ff, 320 ps and 0.36 fF:
11.329 ps against 11.280 ps. XOR2xp5 ran with its nine loads, so its centre point is 40 ps and 4.32 fF.
The run was made at commit 0dd9608 with this command, three jobs on eight cores shared with other runs,
in 10 min 37 s:

```
python3 -m poplin.spice.settings --cells AOI22xp5_ASAP7_75t_R XOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R \
    --corners tt ss ff --jobs 3 --csv build/settings/step3b.csv
```

## Results without the ceiling

We first ran the check with tmax = max(0.05 ps, min(full ramp / 20, settle / 100)). The
first table covers the default points, five per deck. The worst difference
in ps and the worst in per cent may come from different points.

| Cell | Corner | Points | Failed | Worst delay difference | Worst transition difference | CPU per point, ours | CPU per point, fine |
|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | tt | 30 | 6 | 0.050 ps (0.13 %) | 0.463 ps (0.84 %) | 0.35 s | 3.78 s |
| NAND3xp33_ASAP7_75t_R | ss | 30 | 6 | 0.160 ps (0.07 %) | 0.339 ps (0.51 %) | 0.36 s | 3.38 s |
| NAND3xp33_ASAP7_75t_R | ff | 30 | 6 | 0.097 ps (0.27 %) | 0.594 ps (1.28 %) | 0.26 s | 2.25 s |
| BUFx8_ASAP7_75t_R | tt | 10 | 2 | 0.113 ps (0.04 %) | 0.529 ps (2.37 %) | 0.38 s | 4.36 s |
| BUFx8_ASAP7_75t_R | ss | 10 | 2 | 0.071 ps (0.02 %) | 0.696 ps (2.27 %) | 1.22 s | 10.79 s |
| BUFx8_ASAP7_75t_R | ff | 10 | 2 | 0.165 ps (0.09 %) | 1.304 ps (7.87 %) | 0.35 s | 3.32 s |

All 24 failures are the transition at the point with the largest slew, 320 ps, and the
smallest load. Our transition is longer than the reference there in every deck, by 0.22
to 1.30 ps (0.31 to 7.9 %). No delay fails. Every reference run finished.

The second run covers the whole grid, 56 points per deck.

| Cell | Corner | Points | Failed | Worst delay difference | Worst transition difference | CPU per point, ours | CPU per point, fine |
|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | tt | 336 | 31 | 0.063 ps (0.13 %) | 0.463 ps (0.84 %) | 0.15 s | 1.55 s |
| NAND3xp33_ASAP7_75t_R | ss | 336 | 19 | 0.160 ps (0.07 %) | 0.339 ps (0.51 %) | 0.18 s | 1.74 s |
| NAND3xp33_ASAP7_75t_R | ff | 336 | 44 | 0.097 ps (0.27 %) | 0.594 ps (1.28 %) | 0.09 s | 0.89 s |
| BUFx8_ASAP7_75t_R | tt | 112 | 21 | 0.113 ps (0.07 %) | 0.882 ps (3.57 %) | 0.21 s | 2.27 s |
| BUFx8_ASAP7_75t_R | ss | 112 | 16 | 0.071 ps (0.04 %) | 0.696 ps (2.27 %) | 0.51 s | 4.55 s |
| BUFx8_ASAP7_75t_R | ff | 112 | 29 | 0.165 ps (0.12 %) | 1.304 ps (7.87 %) | 0.19 s | 1.78 s |

Of the 1344 points, 160 fail, all on transition and all with our value the longer one.
They lie at input slews of 80 ps and above and at the smaller loads. At every one of them
the step limit comes from settle / 100 and lies between 1.3 and 7.1 ps, while the
reference output transition spans only 3.8 to 24 such steps.

| Input slew | Load 1 | Load 2 | Load 3 | Load 4 | Load 5 | Load 6 | Load 7 | Load 8 |
|---|---|---|---|---|---|---|---|---|
| 80 ps | 3 | 2 | 1 | 1 | 0 | 0 | 0 | 0 |
| 160 ps | 21 | 19 | 11 | 6 | 2 | 1 | 0 | 0 |
| 320 ps | 24 | 23 | 21 | 13 | 8 | 3 | 1 | 0 |

Loads are numbered from the smallest in each cell's grid, and the counts are over the
24 decks.

Those settings did not meet the bound. Delays were within it everywhere, but transition
tables at large input slews and small loads were too long by up to 1.3 ps (7.9 %). Dividing
the step by ten with the default tolerances passed every point, while reltol at 1e-5 with
the old step left all 160 failing, so the step limit was the cause.

| Change to the step | Failed points | Worst transition, share of bound | Timing-deck CPU |
|---|---|---|---|
| settle / 300 | 4 | 1.30 | 1.38 times |
| settle / 350 | 0 | 0.99 | 1.46 times |
| settle / 400 | 0 | 0.71 | 1.56 times |
| ceiling of 0.75 ps | 0 | 0.78 | 1.68 times |

We took the ceiling. It leaves the capacitance decks, whose settle time is 20 ps, at their
step, where settle / 400 would have made them 3.3 times slower.

## Step rule

The step ceiling held every point at 0.75 ps at most and the 5 and 10 ps rows at the ramp/20 term, so a
point of a large load spent thousands of steps on an output that moves slowly. Counted over FAx1's ss grid,
that rule took about 2,618 steps a point (DR38). The step rule above keeps the ceiling branch where the
expected transition is short and lets the step follow the transition where it is long.

`make step-study` (`python3 -m poplin.study.step`) measures it on a fixed subset of points (DR40): in every
chosen deck, the first, middle and last slew (5, 40 and 320 ps) at the last grid load at or below the
switch-over of the rule with 20 steps, the first load past the switch-over of each rule with 10, 20 and 40
steps, and the largest load. The five cells signed off before are measured at ff with all their timing
decks, because their transitions lie nearest the lower bound there and the settings check found their
worst shares at ff. FAx1 is measured at every corner with one deck for each output and output edge, the
first in name order (`timing_CON_A_fall_B0CI1`, `timing_CON_A_rise_B0CI1`, `timing_SN_A_fall_B0CI0` and
`timing_SN_A_fall_B0CI1`, the last of which reaches SN through CON). Each point runs with the ceiling
rule, with the transition rule at 10, 20 and 40 steps per expected transition, and as the fine reference:
the ceiling deck with a tenth of its step and print step and `reltol=1e-5 vntol=1e-8 chgtol=1e-18` at
1e-12 A, so the reference does not depend on the rule it judges. A point passes when its delay and its
transition each lie within 0.2 % or 0.1 ps of the reference. The study adopts the rule whose every point
passes with the fewest CPU seconds. Each run counts its time points (`length(time)` after every `tran`),
and its windows grow as the runner grows them.

The figures come from `python3 -m poplin.study.step --jobs 4` with the floor, the reference per vector and
FAx1's settle of 60 ps/fF, on 8 cores shared with other runs. The study took 4,060 CPU-s, 3,444 of them in
the fine reference, whose FAx1 decks took 175 to 215 CPU-s for 12 points.

| cell | corner | points | worst share, ceiling | 10 steps | 20 steps | 40 steps | CPU s a point, ceiling | 20 steps | steps a point, ceiling | 20 steps |
|---|---|---|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | ff | 72 | 0.173 | 0.512 | 0.221 | 0.165 | 0.122 | 0.048 | 1,300 | 419 |
| BUFx8_ASAP7_75t_R | ff | 24 | 0.181 | 1.608 | 0.588 | 0.178 | 0.250 | 0.113 | 898 | 353 |
| AOI22xp5_ASAP7_75t_R | ff | 288 | 0.247 | 0.587 | 0.234 | 0.234 | 0.137 | 0.064 | 1,045 | 413 |
| XOR2xp5_ASAP7_75t_R | ff | 120 | 0.241 | 1.685 | 0.585 | 0.276 | 0.172 | 0.083 | 1,132 | 447 |
| MAJIxp5_ASAP7_75t_R | ff | 144 | 0.196 | 0.680 | 0.185 | 0.185 | 0.189 | 0.083 | 1,176 | 418 |
| FAx1_ASAP7_75t_R | tt | 48 | 0.121 | 0.744 | 0.180 | 0.127 | 1.836 | 0.358 | 3,508 | 501 |
| FAx1_ASAP7_75t_R | ss | 48 | 0.087 | 0.248 | 0.102 | 0.102 | 1.601 | 0.351 | 3,508 | 501 |
| FAx1_ASAP7_75t_R | ff | 48 | 0.212 | 1.066 | 0.346 | 0.211 | 1.671 | 0.264 | 3,508 | 501 |

With 10 steps six points miss: two of BUFx8 (the worst the rising transition at 320 ps and 92.16 fF, 83.950
against 83.681 ps), one of XOR2xp5 (the falling transition of B at 320 ps and 11.52 fF) and three of FAx1 at
ff (the worst the SN transition at 5 ps and 92.16 fF, 1000.86 against 998.73 ps). With 20 steps every point
of every cell and corner passes, the worst at 0.588 of the bound (the BUFx8 rising delay at 320 ps and
368.64 fF, 190.545 against 190.321 ps), and it takes 0.39 to 0.48 of the ceiling's CPU on the five cells and
0.16 to 0.22 on FAx1. 40 steps also passes every point, at up to 1.37 times the CPU of 20. The rule with 20
steps is adopted (`deck.TRANSITION_STEPS`). The window growths are the same under every rule, because the
settle does not change. The subset leans to the large loads and slews, where the rule changes the step, so
its CPU figures are not those of a whole grid, which `doc/results.md` gives for the builds.

After the adoption the settings check of DR11 ran on every timing deck of the six R cells at tt, ss and ff,
at the four corners and the centre of each grid, with the flow's planned steps and its own fine reference (a
tenth of our step): `python3 -m poplin.spice.settings --cells NAND3xp33_ASAP7_75t_R BUFx8_ASAP7_75t_R
AOI22xp5_ASAP7_75t_R XOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R FAx1_ASAP7_75t_R --corners tt ss ff --jobs 4`,
1,950 CPU-s on four cores. All 1,320 points pass. The worst is again the BUFx8 rising delay at ff, 320 ps and
368.64 fF (0.59 of the bound), then XOR2xp5 at ff (0.59) and tt (0.46). FAx1's worst is 0.34 (ff), and the
five cells' first points, where the ceiling branch lost its ramp/20 term, pass as well.

The L and SL flavours were not measured. Their transitions per fF lie 13 to 21 % below R at ff, within the
20 % margin that `transition_ps_per_ff` keeps below SL. Step 4a, which characterises them, measures them.

## Deck names

The studies of this note ran while a timing deck measured one output, and they name the decks as they
were then, with the output first (`timing_SN_A_rise_B0CI0`, `timing_Y_C_rise_A1B1`). A timing deck is now
keyed by input pin, side state and edge and measures every output that toggles there, so the same stimulus
is the deck `timing_A_rise_B0CI0` or `timing_C_rise_A1B1`. Its sources, loads and `tran` lines are those
of the deck it replaces, and only its `meas` and `echo` lines differ.

## Commands

The figures without the ceiling come from these runs at commit 6463197, with ngspice-45
and 4 parallel jobs. The comparison of step changes was made with a scratch script over
the same 1344 points and is not kept.

```
python3 -m poplin.spice.settings
python3 -m poplin.spice.settings --points $(seq 0 55) --csv build/settings/full.csv
python3 -m poplin.spice.settings --abstol 1e-15 --csv build/settings/abstol15.csv
python3 -m poplin.spice.settings --abstol 1e-14 --csv build/settings/abstol14.csv
python3 -m poplin.spice.settings --abstol 1e-13 --csv build/settings/abstol13.csv
```

Each run prints its table and writes it, one row per point, to the CSV file named, with
the summary beside it. The command exits non-zero when any point fails.

## Charge windows

Each capacitance deck integrates the current of the input source, `i(v<pin>)`, with `meas tran ... integ`
over three windows of the input ramp: lower to upper threshold (whole) and its two halves split at the
delay threshold (first and second). A falling edge crosses the upper threshold first, so its windows run
from upper to lower.

Every window opens and closes on a time point of its transient. The deck carries a spare source,
`vcharge_window`, held at 0 V on a node of its own, with a PWL corner at every window end. ngspice makes
each PWL corner a breakpoint whether or not the value changes there, and the source is altered with the
input at each point. The corners and the `from=` and `to=` values are written with the same text, and the
measure names and result lines (`poplin <id> whole <q> first <q> second <q>`) are unchanged.

ngspice does not land on a breakpoint bit for bit. In a probe of 207 corners on a resistor and capacitor
it landed between 21 ulps before and 3 ulps after its own reading of the corner, and it reads some
decimals an ulp apart from Python. The `integ` code (`com_measure2.c`) takes a point within 100 ulps of a
window end as the end, but skips every point before `from=`, so a start that lands early merges the first
two steps of the window, which are short after a breakpoint. `tests/test_charge_windows.py` runs a 5 ps
deck at tt on both edges and checks that every start has a time point 0 to 100 ulps after it and every
stop one within 100 ulps. The points found lie 0 or 1 ulp from the ends.

### Noise

`python -m poplin.study.charge_noise` renders the two switching decks of NAND3xp33_ASAP7_75t_R pin A
(B=C=1, rising and falling) at slews of 5, 10 and 320 ps with the edge start (10 ps in the flow) moved by
0, 1, 2, 3, 5 and 10 ps through `edge_start_ps`. Each deck runs as rendered (breakpoints) and with the
window source removed (interpolated). Removing the source gives back the previous rendering, which we
checked text for text against the parent commit on both decks at tt with the edge unmoved. A move is the
largest difference of a charge from the unmoved edge, in fF of charge / (share x VDD) as
`bound.moves` takes it. Result lines carry six significant digits, so one step of the last digit is
at most 0.000004 fF.

| Slew | tt, interpolated | tt, breakpoints | ss, interpolated | ss, breakpoints | ff, interpolated | ff, breakpoints |
|---|---|---|---|---|---|---|
| 5 ps | 0.000000 | 0.000009 | 0.000000 | 0.000010 | 0.000000 | 0.000019 |
| 10 ps | 0.000017 | 0.000004 | 0.000017 | 0.000002 | 0.000016 | 0.000003 |
| 320 ps | 0.000002 | 0.000000 | 0.000000 | 0.000000 | 0.000003 | 0.000003 |

Each figure is the largest move in fF over both edges and the three windows. None is above 0.0001 fF,
before or after the change.

We could not reproduce the moves of DR21 (0.0006 to 0.0025 fF at 5 ps). The interpolated 5 ps charges did
not move in their six digits at any corner, nor in scratch runs of the rising deck at tt that patched
`START_PS` itself by 3, 5 and 10 ps on the parent commit and on the commit before fd85aeb. ngspice starts
its step sequence afresh at the breakpoint of the edge start, so a moved edge meets the same time points
relative to itself and the same interpolation at its window ends. Fractional moves (`--moves 0 0.05 0.13
0.37 0.5 0.77 1.5 2.9 7.3`) gave at most 0.000003 fF interpolated and 0.000019 fF with breakpoints. Over
all 13 capacitance slews the largest moves were 0.000064 fF interpolated (20 ps) and 0.000019 fF with
breakpoints (5 ps at ff).

A move of the edge therefore does not show the interpolation error. The change between the renderings
does. At the unmoved edge the breakpoints change charges at 5 and 7.5 ps by up to 0.00036 fF (0.12 %,
first half of ss rising at 7.5 ps) and at 10 ps and above by at most 0.000054 fF. In a scratch run at tt
on 5, 7.5 and 10 ps, with `settings.fine` applied to both renderings and the point limit raised twentyfold
(`fine` keeps the limit of the coarse step), the interpolated decks were up to 0.00031 fF from the fine
run and the decks with breakpoints up to 0.000042 fF. The two fine runs agreed within 0.000002 fF. On
these decks a rebuild will move the 5 and 7.5 ps charges by up to 0.12 %, inside the 0.2 % or 0.001 fF
bound.

With two jobs the default run took 23 s. Its ngspice CPU time was 2 s for the walks, 19 s for the
interpolated decks and 19 s for the decks with breakpoints. Over all 13 slews the breakpoints cost 79 s
against 70 s. These runs were made at commit 7b14500 with ngspice-45, while other flows shared the
machine.

```
python -m poplin.study.charge_noise --corners tt ss ff
python -m poplin.study.charge_noise --corners tt ss ff --moves 0 0.05 0.13 0.37 0.5 0.77 1.5 2.9 7.3 \
    --csv build/study/charge_noise_fractional.csv
python -m poplin.study.charge_noise --corners tt ss ff --slews 5 7.5 10 15 20 30 40 60 80 120 160 240 320 \
    --csv build/study/charge_noise_all_slews.csv
```

Each run prints the largest move per deck, slew and window, and per slew, and writes every charge to the
CSV file named (`build/study/charge_noise.csv` by default). It exits non-zero when a run fails or a move
with breakpoints exceeds 0.0001 fF.
