# Results of the R cells

We characterised NAND3xp33, BUFx8, AOI22xp5, XOR2xp5 and MAJIxp5 R at tt, ss and ff and held the
libraries to `signoff` and to our own checks. The figures of this section come from one `make` build of
the default list at commit 7368617 on 8 cores. Its decks came from the run cache of the builds made while
the capacitance grid and the XOR2xp5 loads changed, with 5 to 7 jobs. These commands made the figures:

```
make JOBS=6
python3 -m poplin.cli check default
python3 -m poplin.cli budget default
signoff run signoff/poplin-full.toml
python3 -m poplin.char.slowest build/cells/*/AOI22xp5_ASAP7_75t_R.lib
```

`signoff run signoff/poplin-full.toml` ended in `SIGNOFF PASS`, with 57 liberty, 15 logic and 879 arcs
items passed. Its arcs check reran one grid point and one point between grid points of every arc and edge,
and the worst came to 0.26 of its bound (5 % or 2 ps) on the grid and 0.60 between grid points.

## Against the kit's tables

`signoff` takes the median error of our delays and slews against the shipped tables of each corner. Its
bound for ASAP7 is 25 %, and our `[[goal]]` holds it to 10 %, the bound for netlists with parasitics. The
median per cell comes from the same comparison (`models/reference.CORNER.csv` of the run).

| corner | entries | median error | NAND3xp33 | BUFx8 | AOI22xp5 | XOR2xp5 | MAJIxp5 |
|---|---|---|---|---|---|---|---|
| tt | 7,028 | 2.53 % | 3.09 % | 2.69 % | 2.40 % | 2.66 % | 2.45 % |
| ss | 7,028 | 3.67 % | 3.86 % | 4.08 % | 3.61 % | 4.02 % | 3.64 % |
| ff | 7,028 | 1.87 % | 2.43 % | 1.73 % | 1.89 % | 1.76 % | 1.86 % |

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
| scalar rerun, 0.5 % | 78 | every rerun gave the written value within 0.0004 % | 0.001 |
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

CPU time of the ngspice runs per cell and corner, from the cache records of the CI run of commit 7368617
on two cores (below). A point is one slew and load of a timing deck or one slew of a capacitance or proof
deck.

| cell | corner | decks | points | CPU s | s per point |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | tt | 50 | 712 | 48.5 | 0.068 |
| NAND3xp33_ASAP7_75t_R | ss | 50 | 712 | 63.1 | 0.089 |
| NAND3xp33_ASAP7_75t_R | ff | 50 | 712 | 52.8 | 0.074 |
| BUFx8_ASAP7_75t_R | tt | 4 | 140 | 20.3 | 0.145 |
| BUFx8_ASAP7_75t_R | ss | 4 | 140 | 32.8 | 0.234 |
| BUFx8_ASAP7_75t_R | ff | 4 | 140 | 29.0 | 0.207 |
| XOR2xp5_ASAP7_75t_R | tt | 32 | 648 | 78.0 | 0.120 |
| XOR2xp5_ASAP7_75t_R | ss | 32 | 648 | 101.0 | 0.156 |
| XOR2xp5_ASAP7_75t_R | ff | 32 | 648 | 73.4 | 0.113 |
| MAJIxp5_ASAP7_75t_R | tt | 62 | 1060 | 140.4 | 0.132 |
| MAJIxp5_ASAP7_75t_R | ss | 62 | 1060 | 198.9 | 0.188 |
| MAJIxp5_ASAP7_75t_R | ff | 62 | 1060 | 199.9 | 0.189 |
| AOI22xp5_ASAP7_75t_R | tt | 158 | 2380 | 217.9 | 0.092 |
| AOI22xp5_ASAP7_75t_R | ss | 158 | 2380 | 340.1 | 0.143 |
| AOI22xp5_ASAP7_75t_R | ff | 158 | 2380 | 270.4 | 0.114 |

Over the three corners that is 164 CPU-s for NAND3xp33, 82 for BUFx8, 252 for XOR2xp5, 539 for MAJIxp5
and 828 for AOI22xp5, 1,867 CPU-s in all, or about 930 s of the sample's time on two cores. Decks run
one ngspice each under make's job server, so the two cores stay busy while the sample builds.

The CI sample holds all five cells. `.ci/run` on a clean clone, run as
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, took these times on two cores:

| part | commit 79a3462 | commit 7368617 | commit e83def3 |
|---|---|---|---|
| tests | 63 s | 57 s | 74 s |
| sample build, own checks and the second build from the cache | 1,256 s | 1,427 s | 1,737 s |
| Liberty invariants | 156 s | 248 s | 265 s |
| `signoff run`, of which the five planted faults | 277 s, 264 s | 408 s, 388 s | 394 s, 378 s |
| whole | 1,753 s | 2,141 s | 2,470 s |

The first run had eight loads on XOR2xp5 and ran beside two studies on the other six cores. The other two
had nine loads, ran the same decks and ran mostly alone. The third took 2,423 ngspice CPU-s for the
1,867 of the second, so the spread is the machine's speed more than the change. The slowest run leaves
230 s of the 45 minutes (2,700 s) that CI may take. AOI22xp5, the costliest of the five, is the cell to
move out of the sample if a run passes 45 minutes. Before this step, with NAND3xp33 and BUFx8 alone, the
same command took 751 s at commit aadf40d.

FAx1 does not fit beside them. At the 1.32 to 2.11 CPU-s per point that its decks took at the adopted
current tolerance (`doc/simulation_settings.md`, Current tolerance) and 24 timing decks of 56 points, its
timing decks alone would need 1,800 to 2,800 CPU-s per corner.

## The first two cells from static states

Rebuilt at commit 98799a7, every deck starts from the static state of its vector and NAND3xp33 runs 20
proof decks of two points per corner (`doc/simulation_settings.md`, Static states). The figures below come
from `make sample JOBS=2`, `python3 -m poplin.cli check sample`, `python3 -m poplin.cli budget sample` and
`signoff run signoff/poplin.toml --only reference` on that build, on 8 cores shared with other runs, and are
compared with a build of commit fdeb47a made with the same commands.

| figure | before | after |
|---|---|---|
| `signoff` kit median at tt, ss, ff | 2.9109, 3.9401, 2.1032 % | 2.9109, 3.9401, 2.1034 % |
| pin-capacitance median, SIMPLE RVT at tt, ss, ff | 4.1620, 4.5171, 4.0361 % | 4.1630, 4.5171, 4.0362 % |
| pin-capacitance median, INVBUF RVT at tt, ss, ff | 4.1987, 3.6629, 3.8641 % | 4.1986, 3.6629, 3.8639 % |
| largest move of a delay or transition | | 0.003 % |
| largest move of a receiver table entry | | 0.134 % |
| NAND3xp33 decks and points per corner | 30, 648 | 50, 688 |

The own checks passed 621 of 621 rows before and after. Per point, NAND3xp33 took 0.166 to 0.225 CPU-s and
BUFx8 0.318 to 0.802 CPU-s, from the cache records of runs made while other runs shared the machine.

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
