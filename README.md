# Poplin

Poplin characterises standard cells with ngspice and writes Liberty that OpenSTA and Yosys read. The
first kit is ASAP7. Every number in a written table comes from our own ngspice runs on the kit's
transistor netlists. The shipped NLDM Liberty is read for its header (thresholds, derate, units and
operating conditions) and as the reference our error is measured against, never as a source of values.

## Set-up and use

On a fresh machine with the tools listed below, two commands do all the set-up and work. Each makes a
`.venv` with the package and its dependencies on first use.

```
make          # characterise the default cell list at every corner
make check    # pass the tests
```

`make sample` builds the CI sample instead of the default list, and `make check-own LIST=sample` runs our
own checks on it. `make` uses every core (`JOBS=N` sets another count).

The cell list `cells/asap7.toml` is checked whole when it is read. An unknown or missing key, a grid that
is empty, not positive or not strictly increasing, an extra load outside a cell's load grid or already on
it, an unknown corner or family and a listed cell without its `[cell.BASE]` entry each stop the command
with the file and the key named, before anything is written.

| output | contents |
|---|---|
| `build/cells/CORNER/CELL.lib` | one cell at one corner, with `CELL.json` recording where each pin capacitance came from |
| `build/lib/CORNER/*_poplin.lib` | one library per shipped library (for example `asap7sc7p5t_SIMPLE_RVT_TT_poplin`) |
| `build/checks/LIST.txt` | every row of our own checks |
| `build/cache/` | measurements keyed by the hash of each deck and its included files |

Bad input stops a command with one line on stderr (`poplin: ...`) that names the file and, where there is
one, the cell, pin, attribute, point or line, and exit status 1. Nothing already written is replaced by it.

- Merge checks every per-cell file of every corner before it writes: the file must hold exactly the cell it
  is named after, its header must be the one we derive from its corner's shipped header (units, thresholds,
  voltage, temperature, operating conditions), every table must fit its index, and every numeric attribute
  (`capacitance`, `area`, the `define`d floats and the like) must read as a finite number. It then writes
  each new library beside its target and replaces them only when all are written, so merge replaces all of
  its libraries or none. A folder that cannot be written gives `poplin: cannot write PATH (Permission
  denied)`.
- A deck spec is checked before it is rendered, by `poplin run`, the plan and cell steps and the studies
  alike. It must read as JSON, and every point must have a unique whole-number id and a positive finite
  slew, load and settle time. Every deck kind but timing takes one load for the whole deck.
- A plan file (`function.json`, `states.json`) that does not read says so and asks for the cell to be
  planned again. `poplin check --only` takes only the names of our own checks, so a misspelt one is refused
  before any check runs and `build/checks/LIST.txt` is kept.
- The Liberty reader refuses a byte that is not UTF-8, a group nested deeper than 64 levels and a cell
  that a library holds twice, each with its line, so `make roundtrip` and `make peer` give a FAIL line for
  such a file and never a pass with changed text. The shipped ASAP7 files are plain ASCII, nest 6 levels
  deep at most and name each cell once.
- A cache entry holds a SHA-256 digest of its own contents. An entry that does not read as JSON, does not
  match its digest or lacks a point or a value of its deck is named on stderr (`poplin: cache entry PATH
  ...; not used`) and its deck is run again, which replaces the entry. The cell step takes deck results
  only when each records the digest of the deck spec it was run from and the cache key of the deck as the
  code renders it now, and holds every point of that spec. The plan step removes any other result so that
  make runs its deck again, which a change of the deck templates alone also does.

Neither merge nor the writer accepts an empty or ragged table. A table has as many axes as the highest
`index_N` that it or its template declares (a CCS noise `vector` has four). It must hold one quoted row for
each combination of points on every axis but the last, and each row as many numbers as the last axis has
points. `read_table` reads such a table for a lookup on all its axes.

## Tools

| tool | use |
|---|---|
| ngspice 45 with OSDI | every simulation (BSIM-CMG from `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`) |
| OpenSTA (`sta`) | the timed path check and the OpenSTA compare of each Liberty file with its rewrite |
| `signoff` | the project's sign-off: `signoff run signoff/poplin.toml` |
| Python 3.11 | lark, numpy, pandas, matplotlib, liberty-parser (the peer parser); pytest for the tests |

`$PDK_ROOT` must hold `asap7` and `$FLOW_HOME` the ORFS flow with `platforms/asap7`. Only a last line
`SIGNOFF PASS` from `signoff run` counts as signed off. `.ci/run` installs what it needs, runs the tests,
builds the sample, runs our own checks and `signoff run signoff/poplin.toml` whole, and prints
`signoff/pending`, the list of what is not built or not met yet. `signoff run signoff/poplin-full.toml`
judges a `make` build of the default list in the same way. It is not run in CI.

## Method

A cell is prepared from the kit's `.sp` netlist, the same netlist `signoff` simulates. Preparation keeps the
cell and its `PM_` parasitic subcircuits, renames `M` devices to `N` for the OSDI model and drops `W`,
which BSIM-CMG does not take. It also raises every resistor below 1 mOhm to 1 mOhm. Three such resistors
exist in the six R cells, 10 uOhm stubs (FAx1 r16 and r19, NAND3xp33 r29), and the rounding steps of their
matrix entries exceed the leakage currents that hold FAx1's floating nets. One ngspice transient walks the
inputs through every vector to give the truth table, the Liberty `function` and the arcs with their side
states and senses.

Each timing deck covers one input pin, side state and input edge, measures every output that toggles
there in the same run (`delay_CON`, `transition_SN` and so on in its results), and steps through the grid
with one `.tran` per point after one model load. Every output carries the point's load. FAx1 gets 24 timing
decks a corner this way, where one deck per output would give 36. Inputs are straight ramps whose
lower-to-upper threshold time is the index slew, each input on its own source. Each timing point carries its own step limit, planned from its settle
time and a lower bound of its output transition (`transition_ps_per_ff` times the load in the cell list):
0.75 ps or settle/100, whichever is less, until the expected transition spans more than 20 such steps, and
the transition over 20 above that (`deck.step_limit`). The input edge of a timing deck is written as ten
straight pieces on one line, and ngspice cuts its step at each corner, so the edge needs no term of its own.
A point's step is the same in its deck, its proof run, a window growth and the settings studies.
`make step-study` measures the rule against a fine reference on a fixed subset of points, and `make floor`
measures what the resistor floor moves. Both are design measurements, not part of CI, and their figures
are in `doc/simulation_settings.md`. `poplin budget default` prints the CPU time, points and window growths
of every cell and corner from the cache records. Delay runs from the input's delay threshold to the output's last
crossing of its own, and transition between the slew thresholds, all read from the shipped header. A
point whose output does not cross is rerun with a window four times longer, up to three times, and then
fails the run.

An input whose output follows it in several side states gets one timing group per state, with its `when`
string and sense, and a default group without `when` that holds at each grid point the greatest delay and,
taken separately, the greatest transition of those states. Its sense is the union of theirs, so XOR2xp5 A
and B, which follow in one state and invert in the other, get `non_unate` default arcs with both output
edges from both input edges. `python3 -m poplin.char.slowest LIB` prints, for every such input, the state
that sets each entry of the default tables and its margin over the next.

Grids are in `cells/asap7.toml`. Slews double from 5 to 320 ps, and loads double seven times from a first
load per cell. A cell can take extra loads (`extra_loads_ff`) where the error between grid points needs
them. `make grid-study` runs every timing deck at the midpoints of its grid and compares our tables with
the direct runs. It is a design measurement, not part of CI, and `doc/grid_study.md` gives its figures.

Every deck takes its operating-point search and convergence recipe from one place (`deck.ADOPTED`):
Newton, then ngspice's dynamic gmin and source stepping, then a transient operating point of 10 ps steps
for 2 ns, and every transient is interrupted after ten times the time points its window needs at its
largest step. The current tolerance is 1e-11 A (`deck.ABSTOL`) on every deck kind. At ngspice's own
1e-12 A, Newton did not meet the current test on FAx1's nodes that only leakage holds, before the resistor
floor. `make tolerance` measures each candidate against a fine reference, and with the floor every
candidate meets the rule on FAx1 (`doc/simulation_settings.md`, Current tolerance). A search that runs out
fails the run with the deck's name and the log's tail. `make convergence`
runs the convergence study behind that choice, on every cell of the cell list in R, L and SL at every
corner. It is a design measurement, not part of CI, and its figures are in `doc/simulation_settings.md`.

Every deck starts from the static state of the input vector it holds before its edge: the DC operating
point, with leakage balanced at every node. A switch-level pass over the prepared netlist lists the nodes
that no path of on transistors ties to a supply or an input at full swing (NMOS passing a low, PMOS a
high), which takes in floating stack nodes and nodes behind a threshold drop. `poplin plan` solves each
vector once with the driven nodes started at their rails and the listed ones free, and again with the
listed ones started at 0 V, at VDD and, where there are several, each alone at the other rail. A vector
whose floating nets lie between PMOS devices is solved with the circuit's reference on the VDD rail (every
source moved down by VDD), so that those nets are solved near 0 V, and every other vector with it at
ground. A vector with floating nets on both sides, or on a net that devices of both kinds reach, stops the
plan with the nets named. The first solution and the reference are saved in
`build/plan/CORNER/CELL/states.json`. Each deck holds the listed nodes at their saved
voltages through its operating point (`.ic`) and starts every other node of the cell there (`.nodeset`),
so no deck searches on its own. The state is proven deck by deck: a deck with a listed node runs its first
and last grid points again from the solution farthest from the saved one, and `poplin cell` refuses the
cell unless the two agree within a tenth of the bound (0.2 % or 0.1 ps, 0.2 % or 0.001 fF). A vector whose
search fails stops the plan. `make static-states` does the same for the six cells of the specification in
R at every corner and compares each deck with a start from the deck's own search.

Two studies hold the static states against what a cell does when it holds a vector (`poplin/study/holds.py`).
`make hold-checks` holds FAx1 R in the state of DR18 at each corner and the NAND3xp33 R stack node at tt
for 20 to 100 ns after two other vectors and from each rail, and compares the figures after each hold with
those from the static state. `make history` gives the history sensitivity: how far every deck state with a
listed node moves after a 1 ns hold that follows two different vectors. Neither runs in CI, and their
figures are in `doc/simulation_settings.md` (Holds).

Pin capacitance is the input charge between the slew thresholds over the voltage swing between them. It is
run at the smallest load of the cell's grid, once with side inputs that switch an output and once with side
inputs that hold every output. We write on every input pin:

| Liberty item | value |
|---|---|
| `rise_capacitance`, `fall_capacitance` | largest switching value over slews and switching side states |
| `capacitance` | the larger of the two |
| `rise_capacitance_range`, `fall_capacitance_range` | smallest and largest value over slews and all side states |
| `receiver_capacitance1_rise` and the other three | switching capacitance against slew, group 1 from the first slew threshold the edge crosses to the delay threshold, group 2 from there to the last |
| `miller_rise_capacitance`, `miller_fall_capacitance` | switching value less the value in the nearest holding state, at the slew of the scalar |

The Miller attributes are declared with `define`. A pin with no holding state (BUFx8 A, XOR2xp5 A and B)
has no Miller figure yet and stands in `signoff/pending`.

## Checks

`signoff` reads the libraries with OpenSTA and Yosys, simulates delays and slews on and off the grid, and
compares them with the kit's tables. Our own checks cover what it does not judge, and each fails CI:

| check | bound |
|---|---|
| written `rise_capacitance` and `fall_capacitance` against a fresh run of their own edge, slew and side state (the planted swap on XOR2xp5 B at ss must fail it) | 0.5 % |
| pin capacitance and Miller part against a transient that reads the charge on a series capacitor | 2 % (Miller: 2 % or 0.005 fF) |
| receiver tables against direct runs at the midpoints of their slew grid | 5 % or 0.02 fF |
| median pin-capacitance error against the shipped tables, per library and corner | 25 % |
| OpenSTA delay of a chain of the sample cells (`sta/chain.v`) against ngspice of the same chain | 10 % |
| median delay and slew error against the kit's tables (a `[[goal]]` on signoff's figure) | 10 % |

## Liberty invariants

Every shipped ASAP7 Liberty under `$FLOW_HOME/platforms/asap7/lib` and every file we write is held to three
invariants. Each make target runs one job per file under the job server, writes one result line per file
under `build/`, and ends in a summary that fails on a failed or a missing line.

| target | invariant | fails when |
|---|---|---|
| `make roundtrip` | parse, write and parse again give an equal tree; our own files also come back byte for byte | a file differs (the line names the first differing group and item) or does not read |
| `make stacompare` | OpenSTA reads each original and its rewrite, each in its own process, and reports the same pin capacitances and arc delays | a value or a message count differs, nothing is compared, or one of our own files draws a message |
| `make peer` | liberty-parser reads the same file and agrees on every group, attribute and value | an item differs or is on one side only |
| `make peer-ci` | the same over the fixed list `tests/cases/peer_files.txt`, one whole file of every family and flavour | as above |
| `make bench` | our parser's speed against liberty-parser and OpenSTA, and its peak memory | a tool or file is missing; the figures gate nothing |

CI runs `make roundtrip`, `make stacompare` and `make peer-ci`. What the OpenSTA compare covers is in
`doc/opensta_compare.md`, and the figures of the full runs are in `doc/results.md`.

## Limits

- FAx1 drives its sum stage from CON, so the SN delay depends on the CON load. NLDM cannot carry that, so
  every output carries the index load in each run, the kit's convention, and a user who loads CON
  differently gets another delay. FAx1 R is built by `make` and signed off by
  `signoff/poplin-full.toml`, but it is not in the CI sample, whose two cores it would keep busy for
  about 20 minutes more.
- The cells in `signoff/pending` are not written. Each row there says why.
