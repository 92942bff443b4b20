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
clone, run as `HOME= CI=true taskset -c 0,1 bash .ci/run`, took 798 s on two cores. The faults check of `signoff run`, which runs
the sample build once for each planted fault, took 369 s of that.
