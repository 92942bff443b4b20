import os
from pathlib import Path


def stem(path) -> str:
    """The path without .lib or .lib.gz, which names its result line."""
    name = os.fspath(path)
    for suffix in (".gz", ".lib"):
        if name.endswith(suffix):
            name = name[:-len(suffix)]
    return name


def record(line: str, out) -> None:
    """One result line, written whole or not at all."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    partial.write_text(line + "\n")
    partial.replace(out)
