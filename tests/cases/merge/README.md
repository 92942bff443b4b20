# Merge cases

The per-cell files under `tt`, `ss` and `ff` were written by `poplin cell` in `make sample` at commit
1f84f91. The merge tests copy them into a build folder of their own, so a change to the library header
that `poplin cell` writes needs them written again.

The files under `bad` are the tt file with one edit each:

| file | edit |
|---|---|
| `capacitance_with_unit.lib` | `capacitance : 0.542055ff;` on pin A |
| `cell_twice.lib` | the cell group repeated |
