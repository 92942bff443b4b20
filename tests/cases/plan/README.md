# Plan cases

`function_truncated.json` is the first half of the NAND3xp33 R tt `function.json` from `poplin plan`.
