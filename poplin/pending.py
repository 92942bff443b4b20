import re
from pathlib import Path

# Checks that bound accuracy. None may stand on the pending list, so a row under any of
# them fails CI.
ACCURACY_CHECKS = ("reference", "goals", "kit_median", "unseen", "timed_path", "scalar", "series")


class PendingError(ValueError):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        key = words[0]
        reason = words[1].strip() if len(words) > 1 else ""
        parts = key.split(":")
        if len(parts) < 2 or not all(parts[:2]):
            raise PendingError(f"{path}:{number}: key {key!r} is not NAME:CHECK[:ITEM]")
        if len(reason.split()) < 3:
            raise PendingError(f"{path}:{number}: {key} needs a reason of three words or more")
        rows.append((key, reason))
    return rows


def accuracy_rows(rows):
    found = []
    for key, reason in rows:
        check = key.split(":")[1]
        words = set(re.split(r"[:/]", key))
        if check in ACCURACY_CHECKS or words & set(ACCURACY_CHECKS):
            found.append((key, reason))
    return found
