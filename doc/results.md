# Results of the first two cells

We characterised NAND3xp33_ASAP7_75t_R and BUFx8_ASAP7_75t_R at tt, ss and ff and held the libraries to
`signoff` and to our own checks. Every figure on this page comes from one build at commit 0329437 (the step
ceiling of 0.75 ps in place), made with these commands on 8 cores:

```
make sample JOBS=8
python3 -m poplin.cli check sample
python3 -m poplin.cli budget sample
signoff run signoff/poplin.toml
```

## Against the kit's tables

`signoff` takes the median error of our delays and slews against the shipped tables of each corner, 784
entries each. Its bound for ASAP7 is 25 %, and our `[[goal]]` holds it to 10 %, the bound for netlists
with parasitics.

| corner | median error | furthest cell |
|---|---|---|
| tt | 2.91 % | NAND3xp33_ASAP7_75t_R, 3.09 % |
| ss | 3.94 % | BUFx8_ASAP7_75t_R, 4.08 % |
| ff | 2.10 % | NAND3xp33_ASAP7_75t_R, 2.43 % |

The median error of our `rise_capacitance` and `fall_capacitance` against the shipped values is held to
25 %.

| corner | SIMPLE RVT (6 values) | INVBUF RVT (2 values) |
|---|---|---|
| tt | 4.16 % | 4.20 % |
| ss | 4.52 % | 3.66 % |
| ff | 4.04 % | 3.86 % |

Our scalars are the largest switching value over slews up to 320 ps. On NAND3xp33 A at tt our `capacitance`
is 0.5418 fF against the kit's 0.5168 fF.

## Own checks

| check | rows | worst row | share of its bound |
|---|---|---|---|
| scalar rerun, 0.5 % | 24 | every rerun gave the written value to 1e-6 | 0.00 |
| series capacitor, 2 % | 6 | NAND3xp33 C rise at ss, 0.4675 against 0.4655 fF | 0.22 |
| Miller part against the series pair, 2 % or 0.005 fF | 3 | NAND3xp33 C rise at ss, 0.1174 against 0.1159 fF | 0.29 |
| receiver tables at unseen slews, 5 % or 0.02 fF | 576 | BUFx8 A `receiver_capacitance2_fall` at ss and 200 ps, 0.9103 against 0.8858 fF | 0.55 |
| timed path, 10 % | 6 | `sta/chain.v` falling at ff, 112.3 against 111.3 ps | 0.09 |

## Run time

CPU time of the ngspice runs per cell and corner, from the cache records, with the step ceiling in place.
A point is one slew and load of a timing deck or one slew of a capacitance deck.

| cell | corner | decks | points | CPU s | s per point |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | tt | 30 | 648 | 125.2 | 0.193 |
| NAND3xp33_ASAP7_75t_R | ss | 30 | 648 | 150.4 | 0.232 |
| NAND3xp33_ASAP7_75t_R | ff | 30 | 648 | 105.8 | 0.163 |
| BUFx8_ASAP7_75t_R | tt | 4 | 138 | 62.3 | 0.451 |
| BUFx8_ASAP7_75t_R | ss | 4 | 138 | 100.9 | 0.731 |
| BUFx8_ASAP7_75t_R | ff | 4 | 138 | 60.7 | 0.440 |

The sample took 89 s on 8 cores (651 CPU-s with the walks and Python). The whole of `.ci/run` on a clean
clone, run as `HOME= CI=true taskset -c 0,1 bash .ci/run`, took 798 s on two cores. The faults check of
`signoff run`, which runs the sample build once for each planted fault, took 369 s of that. With the Liberty
invariants in place (commit 34d177d) the same command took 1,254 s on two cores, 424 s of it the faults
check, which now holds the dropped-when fault as its fourth entry.

## From static states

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
