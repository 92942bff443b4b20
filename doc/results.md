# Results of the R cells

We characterised NAND3xp33, BUFx8, AOI22xp5, XOR2xp5 and MAJIxp5 R at tt, ss and ff and held the
libraries to `signoff` and to our own checks. The figures of this section come from one `make` build of
the default list with the resistor floor, the reference per vector and the step rule, with the code of
commit d7a5c3e, on 6 of 8 cores while CI ran on the other two. These commands made the figures:

```
make JOBS=6
python3 -m poplin.cli check default
signoff run signoff/poplin-full.toml
python3 -m poplin.char.slowest build/cells/*/AOI22xp5_ASAP7_75t_R.lib
```

`signoff run signoff/poplin-full.toml` ended in `SIGNOFF PASS`, with 57 liberty, 15 logic and 879 arcs
items passed. Its arcs check reran one grid point and one point between grid points of every arc and edge,
and the worst came to 0.26 of its bound (5 % or 2 ps) on the grid (the rising transition of AOI22xp5 A2 at
tt, 160 ps and 0.72 fF) and 0.60 between grid points (the rising transition of NAND3xp33 C at ss, 240 ps and
0.54 fF, 69.19 against 71.32 ps), as before these changes.

## Against the kit's tables

`signoff` takes the median error of our delays and slews against the shipped tables of each corner. Its
bound for ASAP7 is 25 %, and our `[[goal]]` holds it to 10 %, the bound for netlists with parasitics. The
median per cell comes from the same comparison (`models/reference.CORNER.csv` of the run).

| corner | entries | median error | NAND3xp33 | BUFx8 | AOI22xp5 | XOR2xp5 | MAJIxp5 |
|---|---|---|---|---|---|---|---|
| tt | 7,028 | 2.53 % | 3.10 % | 2.70 % | 2.40 % | 2.65 % | 2.45 % |
| ss | 7,028 | 3.67 % | 3.86 % | 4.08 % | 3.61 % | 4.02 % | 3.64 % |
| ff | 7,028 | 1.87 % | 2.42 % | 1.74 % | 1.88 % | 1.76 % | 1.86 % |

The median error of our `rise_capacitance` and `fall_capacitance` against the shipped values is held to
25 % for each shipped library.

| corner | SIMPLE RVT (16 values) | AO RVT (8 values) | INVBUF RVT (2 values) |
|---|---|---|---|
| tt | 3.21 % | 3.09 % | 4.20 % |
| ss | 3.88 % | 3.40 % | 3.66 % |
| ff | 3.37 % | 3.08 % | 3.86 % |

## Side states

An input that switches the output in several side states gets a timing group per state and a default
group that takes the greatest delay and the greatest transition of those states at each grid point.
On AOI22xp5 A1 at ss the slowest state for a rising output is `A2 * !B1 * B2`, at every one of the 56 grid
points and in both delay and transition. For a falling output the slowest delay comes from
`A2 * !B1 * !B2` and the slowest transition from `A2 * !B1 * B2`, again at every grid point. The same holds
at tt and ff. At ss the margin of the slowest state over the next is greatest at the smallest slew and load
(11.1 % on the rising delay) and least at the largest slew and load (0.06 % on the falling delay).

Because the delay and the transition are taken separately, the default falling transition of AOI22xp5 A2
is up to 11.5 % (1.10 ps, at ff) longer than that of the state with the slowest falling delay. On
MAJIxp5 B and C and on both XOR2xp5 pins the slowest state changes across the grid in some tables (for
example, the rising delay of MAJIxp5 B at ss: `A * !C` at 50 points and `!A * C` at 6).

## Own checks

| check | rows | worst row | share of its bound |
|---|---|---|---|
| scalar rerun, 0.5 % | 78 | every rerun gave the written value within 0.0003 % | 0.001 |
| series capacitor, 2 % | 15 | XOR2xp5 B rise at ss, 0.8951 against 0.8921 fF | 0.17 |
| Miller part against the series pair, 2 % or 0.005 fF | 9 | MAJIxp5 B fall at ff, 0.4032 against 0.4006 fF | 0.32 |
| receiver tables at unseen slews, 5 % or 0.02 fF | 2,028 | BUFx8 A `receiver_capacitance2_fall` at ss and 200 ps, 0.9103 against 0.8858 fF | 0.55 |
| pin capacitance against the kit, median per library, 25 % | 9 | INVBUF RVT at tt, 4.20 % | 0.17 |
| timed path, 10 % | 6 | `sta/chain.v` falling at ff, 112.3 against 111.3 ps | 0.09 |

XOR2xp5 A and B have no side state that holds the output, so they have no Miller figure and stand in
`signoff/pending`, as BUFx8 A does. Before the capacitance grid gained 100 ps, XOR2xp5 B
`receiver_capacitance2_rise` at ss missed the direct run at 100 ps by 1.01 of its bound
(`doc/design_review.rst`). The grid study of the three new cells is in `doc/grid_study.md`.

## Run time and the CI budget

CPU time of the ngspice runs per cell and corner, from the cache records of a CI run on two cores
(`poplin budget sample`), before and after the resistor floor, the reference per vector and the step rule.
The column before is the CI run of commit 7368617, and the column after the CI run of commit d7a5c3e. A
point is one slew and load of a timing deck or one slew of a capacitance or proof deck. Window growths are
counted over the timing points, and the run before did not record them.

| cell | corner | points | s per point, before | s per point, after | timing points grown, after |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | tt | 712 | 0.068 | 0.062 | 72 of 336 |
| NAND3xp33_ASAP7_75t_R | ss | 712 | 0.089 | 0.052 | 145 of 336 |
| NAND3xp33_ASAP7_75t_R | ff | 712 | 0.074 | 0.045 | 18 of 336 |
| BUFx8_ASAP7_75t_R | tt | 140 | 0.145 | 0.121 | 0 of 112 |
| BUFx8_ASAP7_75t_R | ss | 140 | 0.234 | 0.128 | 27 of 112 |
| BUFx8_ASAP7_75t_R | ff | 140 | 0.207 | 0.105 | 0 of 112 |
| XOR2xp5_ASAP7_75t_R | tt | 648 | 0.120 | 0.077 | 103 of 504 |
| XOR2xp5_ASAP7_75t_R | ss | 648 | 0.156 | 0.088 | 207 of 504 |
| XOR2xp5_ASAP7_75t_R | ff | 648 | 0.113 | 0.070 | 30 of 504 |
| MAJIxp5_ASAP7_75t_R | tt | 1060 | 0.132 | 0.088 | 179 of 672 |
| MAJIxp5_ASAP7_75t_R | ss | 1060 | 0.188 | 0.093 | 292 of 672 |
| MAJIxp5_ASAP7_75t_R | ff | 1060 | 0.189 | 0.082 | 47 of 672 |
| AOI22xp5_ASAP7_75t_R | tt | 2380 | 0.092 | 0.063 | 306 of 1344 |
| AOI22xp5_ASAP7_75t_R | ss | 2380 | 0.143 | 0.068 | 554 of 1344 |
| AOI22xp5_ASAP7_75t_R | ff | 2380 | 0.114 | 0.060 | 53 of 1344 |

Over the three corners that is 113 CPU-s for NAND3xp33, 50 for BUFx8, 152 for XOR2xp5, 278 for MAJIxp5 and
454 for AOI22xp5, 1,047 CPU-s in all against 1,867 before. The settle figures of these cells are the first
estimates of the cell list, and at ss a third to two fifths of their timing points still grow their window
once. Decks run one ngspice each under make's job server, so the two cores stay busy while the sample
builds.

FAx1 R was planned and run at every corner with the same commands (`poplin plan`, its `decks.mk` and
`poplin cell`) on six cores, and its cache records give its cost. Every deck state was proven, the largest
share 0.011 at ff. Its settle of 60 ps/fF leaves no timing point to grow. The column before is the same
run at commit e677550, at ss only, with the settle of 8 ps/fF, on seven cores shared with other runs.

| corner | timing points | s per timing point, before | after | timing points grown, before | after | s per point of every deck, after |
|---|---|---|---|---|---|---|
| tt | 2,016 | | 0.193 | | 0 | 0.218 |
| ss | 2,016 | 1.948 | 0.214 | 1,406 | 0 | 0.230 |
| ff | 2,016 | | 0.231 | | 0 | 0.257 |

That is 1,743 CPU-s for FAx1 at three corners, within the goal of 0.3 CPU-s a point at every corner. It
has 36 timing decks a corner today, since the shared decks of its two outputs come with its
characterisation. The figures after were taken with other runs on the machine, and a quiet machine gives
lower ones.

The CI sample holds the five cells. `.ci/run` on a clean clone, run as
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, took these times on two cores:

| part | commit 7368617 | commit e83def3 | commit 277c22c | commit d7a5c3e |
|---|---|---|---|---|
| tests | 57 s | 74 s | 130 s | 108 s |
| sample build, own checks and the second build from the cache | 1,427 s | 1,737 s | 1,161 s | 992 s |
| Liberty invariants | 248 s | 265 s | 215 s | 234 s |
| `signoff run`, of which the five planted faults | 408 s, 388 s | 394 s, 378 s | 330 s, 303 s | 312 s, 288 s |
| whole | 2,141 s | 2,470 s | 1,836 s | 1,647 s |

The run of commit 277c22c shared the machine with builds on the other six cores, and that of d7a5c3e, for
its last ten minutes, with a second CI run on two other cores.

The tests now include three state solves of FAx1 at ff with both references and their proof decks, which
take about a minute. AOI22xp5, the costliest of the five, stays the cell to move out of the sample if a run
passes 45 minutes.

## The five cells with the floor, the reference per vector and the step rule

Every value of the per-cell libraries of the build above was compared with a `make` build of the default
list at commit e677550, before these changes, from a script outside the repository. The delay and
transition tables moved by at most 0.28 % (the rising transition of BUFx8 at ff, 9.804 to 9.832 ps) and by
at most 0.22 ps (the rising delay of XOR2xp5 at tt, 381.98 to 382.20 ps), within the settings rule of 0.2 %
or 0.1 ps. `rise_capacitance`, `fall_capacitance` and their ranges moved by at most 0.0085 % (AOI22xp5 B1 at
ff), the receiver tables by at most 0.0057 % and the Miller parts by at most 0.018 % (MAJIxp5 C at ff). The
`signoff` kit medians went from 2.527, 3.667 and 1.872 % to 2.526, 3.667 and 1.873 % at tt, ss and ff, the
pin-capacitance medians of our own check by at most 0.0008 of a point (SIMPLE RVT at tt). The own checks
passed 2,145 of 2,145 rows after, as they did at commit 7368617, with the same worst share for every check.

# Liberty invariants

Every shipped ASAP7 Liberty under `$FLOW_HOME/platforms/asap7/lib` (106 files, 558.4 MB unpacked) and every
library of the sample is parsed, written and parsed again, read by liberty-parser, and read by OpenSTA
before and after the rewrite. The figures below come from the code of commit 53e8638 on 8 cores, from these
two runs:

```
make roundtrip stacompare peer-ci JOBS=6     # 149 s wall, 738 CPU-s with process start-up
make peer JOBS=4                             # 224 s wall, 934 CPU-s
```

| invariant | files | compared | disagreements | CPU s of the work itself |
|---|---|---|---|---|
| round trip | 106 shipped, 6 merged and 6 per-cell files of ours | 1,435,070 groups and 3,946,598 attributes of the shipped files | 0 | 145.9 in parse, write and parse again |
| liberty-parser as peer, all files | 106 shipped | 5,381,668 groups and attributes, 7,753,602 values | 0 | ours 59.5, liberty-parser 611.3 |
| liberty-parser as peer, CI list | 11 shipped, 6 of ours | 440,889 groups and attributes, 638,029 values | 0 | ours 5.5, liberty-parser 58.5 |
| OpenSTA compare | 106 shipped, 12 of ours | 2,579 cells, 21,344 pins, 142,372 arcs, 876,915 values (635,470 delays, 73,330 checks) | 0 | 307.7, of which 176.7 in OpenSTA |

Our own files also come back byte for byte. The 13 shipped SIMPLE files each draw ten `Warning 1212`
(FAx1 arcs related to CON) in OpenSTA, and each rewrite draws the same ten. The other 93 files and all of our
files draw no message. `doc/opensta_messages.md` lists the messages by file, and `doc/opensta_compare.md`
says what the compare covers.

The peer could read every shipped file and every file we write. It cannot read a bare simple value with an
inner space, which our parser keeps whole. Three of our hand-written cases hold one, and each is reported as
a failed peer run with its line, not skipped: `tests/cases/liberty/compact.lib` line 6,
`tests/cases/liberty/spread.lib` line 7 (reported at line 8, where the continued value ends) and
`tests/cases/liberty/peer/peer_cannot_read.lib` line 6.

The planted fault that drops the first `when` string in the writer is caught by the round trip of
`asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz` (148 `when` strings):
`rewrite differs at library (asap7sc7p5t_INVBUF_RVT_TT_nldm_211120) / cell (BUFx10_ASAP7_75t_R) /
leakage_power (): item 2 is when : "(A * Y)" against related_pg_pin : VDD`.

## Parser speed

`make bench` parses `asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120` (2.31 MB unpacked) with each parser and
reports the best of three runs in CPU time. OpenSTA's figure is the CPU time of a process that reads the
file less that of one that reads nothing. Four runs at commit 53e8638 on an idle machine gave:

| parser | MB/s | ratio to ours |
|---|---|---|
| Poplin | 8.7 to 14.3 | 1 |
| liberty-parser | 0.80 to 1.28 | 0.06 to 0.13 |
| OpenSTA `read_liberty` | 12.7 to 15.6 | 0.89 to 1.75 |

The lowest of our four figures came from the first run, started while the load average was still 4 from
the runs above. Peak memory
(`ru_maxrss`) on the largest file, `asap7sc7p5t_AO_SRAM_SS_nldm_211120` (22.2 MB unpacked), was 170 MB for
our parser and 211 MB for liberty-parser (`python3 -m poplin.liberty.bench --peer-memory`). Before this
change our parser read the same file at about 3.3 MB/s. The tree still keeps every value's source text.
