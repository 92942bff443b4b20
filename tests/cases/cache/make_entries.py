import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from poplin.spice.runner import record_digest  # noqa: E402

GENERATOR = "tests/cases/cache/make_entries.py"


def entries():
    points = {str(index): {"delay": 1.2e-11 + index * 1e-12, "transition": 2.5e-12 + index * 1e-13}
              for index in range(3)}
    complete = {"cell": "NAND3xp33_ASAP7_75t_R", "corner": "tt", "cpu_s": 0.5,
                "deck": "timing_Y_A_rise_B1C1", "generator": GENERATOR, "points": points}
    complete["digest"] = record_digest(complete)
    text = json.dumps(complete, sort_keys=True, indent=1)

    short = json.loads(text)
    del short["points"]["2"]
    short["digest"] = record_digest(short)

    edited = json.loads(text)
    edited["points"]["0"]["delay"] = 9.99e-11

    return {
        "complete.json": text,
        "truncated.json": text[:len(text) // 2],
        "missing_point.json": json.dumps(short, sort_keys=True, indent=1),
        "edited.json": json.dumps(edited, sort_keys=True, indent=1),
    }


if __name__ == "__main__":
    folder = Path(__file__).parent
    for name, text in entries().items():
        (folder / name).write_text(text)
