# Deck spec cases

`good.json` is the first two points of the BUFx8 R tt deck `timing_A_fall_none` from `poplin plan`, with
its `settings` line dropped and its start state cut to three nodes. Each other file changes one thing:

| file | change |
|---|---|
| `load_with_unit.json` | point 1 has the load `"46.08fF"` |
| `point_without_settle.json` | point 1 has no `settle` |
| `zero_slew.json` | point 0 has a slew of 0 |
| `repeated_id.json` | both points have id 0 |
| `truncated.json` | the first half of `good.json` |
