import copy
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

from poplin.kit import asap7
from poplin.spice import deck

RETRIES = 3              # window growths for a point whose measurement did not cross
GROWTH = 4.0
INCLUDE = re.compile(r'^(\.include\s+")([^"]+)(")', re.M | re.I)
FATAL = re.compile(r"timestep too small|op failed|fatal error|Simulation interrupted|"
                   r"operating point could not be simulated|"
                   r"Could not find include|aborted|Error on line|no such vector", re.I)


class SimulationError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SimulationError("ngspice -v printed no version line")


def spiceinit_text():
    return (
        "set num_threads=1\n"
        "set numdgt=10\n"
        f"osdi {asap7.osdi_path()}\n"
    )


@lru_cache(maxsize=None)
def _digest(path, size, mtime):
    return asap7.file_digest(path)


def content_digest(path):
    stat = os.stat(path)
    return _digest(str(path), stat.st_size, stat.st_mtime_ns)


def deck_key(text):
    """Hash of the deck with every include path replaced by the hash of its file, so that a
    copy of the project under another root finds the same key."""
    keyed = INCLUDE.sub(lambda m: m.group(1) + content_digest(m.group(2)) + m.group(3), text)
    init = spiceinit_text().replace(str(asap7.osdi_path()), content_digest(asap7.osdi_path()))
    digest = hashlib.sha256()
    for part in (keyed, init, ngspice_version()):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


# CACHE
# Each entry carries a digest of its own contents. An entry that does not read, does not
# match its digest or does not hold every point of its deck is named on stderr and run again.

def record_digest(record):
    body = {key: value for key, value in record.items() if key != "digest"}
    return hashlib.sha256(json.dumps(body, sort_keys=True).encode()).hexdigest()


class Cache:
    def __init__(self, root):
        self.root = Path(root)

    def path(self, key):
        return self.root / key[:2] / f"{key}.json"

    def reject(self, key, reason):
        print(f"poplin: cache entry {self.path(key)} {reason}; not used", file=sys.stderr)

    def get(self, key):
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            record = json.loads(path.read_bytes())
        except (ValueError, UnicodeDecodeError) as error:
            self.reject(key, f"does not read as JSON ({error})")
            return None
        if not isinstance(record, dict) or not isinstance(record.get("points"), dict):
            self.reject(key, "holds no points")
            return None
        if record.get("digest") != record_digest(record):
            self.reject(key, "does not match its digest")
            return None
        return record

    def put(self, key, record):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        record = dict(record, digest=record_digest(record))
        temporary = path.with_suffix(f".tmp{os.getpid()}")
        temporary.write_text(json.dumps(record, sort_keys=True, indent=1))
        temporary.replace(path)


# RUNS

def parse_output(text):
    """Values echoed as 'poplin POINT name value ...'; a value ngspice could not measure is None.
    A line that does not read that way stops the run."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("poplin "):
            continue
        words = line.split()[1:]
        if not words or not re.fullmatch(r"\d+", words[0]):
            raise SimulationError(f"garbled result line: {line!r}")
        values = points.setdefault(int(words[0]), {})
        pairs = words[1:]
        position = 0
        while position < len(pairs):
            name = pairs[position]
            if not re.fullmatch(r"[A-Za-z_]\w*", name):
                raise SimulationError(f"garbled result line: {line!r}")
            following = pairs[position + 1] if position + 1 < len(pairs) else None
            try:
                values[name] = float(following)
                position += 2
            except (TypeError, ValueError):
                values[name] = None
                position += 1
    return points


def first_error(log):
    for line in log.splitlines():
        if FATAL.search(line) or re.match(r"\s*error\b", line, re.I):
            return line.strip()
    return "no error line in the log"


def run_ngspice(text, folder, name, label=None):
    return parse_output(run_log(text, folder, name, label))


def run_log(text, folder, name, label=None):
    """The log of one ngspice run; SimulationError names the deck when the run fails."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                            text=True, env=environment, check=False)
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    if result.returncode != 0 or FATAL.search(log):
        where = f"{label}: " if label else ""
        tail = "\n".join(log.splitlines()[-15:])
        raise SimulationError(f"{where}deck {name} failed in ngspice (exit {result.returncode}): "
                              f"{first_error(log)}\nlog: {folder / f'{name}.out'}\n{tail}")
    return log


def missing(values, wanted):
    return [name for name in wanted if values is None or values.get(name) is None]


def incomplete(points, spec, wanted):
    """Why a stored result does not serve a deck point for point, or None when it does."""
    def listed(keys):
        return ", ".join(sorted(keys, key=lambda key: (len(key), key)))

    if not isinstance(points, dict):
        return "holds no points"
    expected = {str(point["id"]) for point in spec["points"]}
    if set(points) - expected:
        return f"holds points {listed(set(points) - expected)} that the deck does not have"
    if expected - set(points):
        return f"lacks points {listed(expected - set(points))} of the deck"
    for key, values in points.items():
        if not isinstance(values, dict):
            return f"point {key} is not a set of measurements"
        for name in wanted:
            value = values.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                return f"point {key} has no value for {name}"
    return None


def rendered(spec, project_root):
    """Deck text with the netlist and model card by absolute path, and the two paths."""
    netlist = str((Path(project_root) / spec["netlist"]).resolve())
    model_card = str(asap7.model_card(spec["corner"]))
    return deck.render(spec, netlist, model_card), netlist, model_card


def cached_record(spec, project_root, cache):
    return cache.get(deck_key(rendered(spec, project_root)[0]))


def simulate(spec, project_root, run_folder, cache, wanted, use_cache=True, transform=None):
    """Runs a deck spec, growing the window of any point whose measurement did not cross.
    Returns {point id: {name: value}}; stores in the cache only a complete result. A transform
    (a study's fine reference) rewrites every rendered text before it is keyed and run."""
    transform = transform or (lambda text: text)
    text, netlist, model_card = rendered(spec, project_root)
    text = transform(text)
    key = deck_key(text)
    label = f"{spec['cell']['name']} at {spec['corner']}"
    if use_cache:
        record = cache.get(key)
        if record is not None:
            problem = incomplete(record["points"], spec, wanted)
            if problem is None:
                return {int(k): v for k, v in record["points"].items()}
            cache.reject(key, problem)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = run_ngspice(text, run_folder, spec["name"], label=label)
    pending = [p for p in spec["points"] if missing(results.get(p["id"]), wanted)]
    growths = {p["id"]: 0 for p in spec["points"]}
    for attempt in range(RETRIES):
        if not pending:
            break
        retry = grown(spec, pending, attempt + 1)
        retry_text = transform(deck.render(retry, netlist, model_card))
        more = run_ngspice(retry_text, Path(run_folder) / f"retry{attempt + 1}", spec["name"],
                           label=label)
        results.update({k: v for k, v in more.items() if not missing(v, wanted)})
        for point in pending:
            growths[point["id"]] = attempt + 1
        pending = [p for p in pending if missing(results.get(p["id"]), wanted)]
    if pending:
        names = ", ".join(f"point {p['id']} (slew {p['slew']} ps, load {p.get('load')} fF)" for p in pending)
        raise SimulationError(f"{label}: deck {spec['name']}: {'/'.join(wanted)} not measured at "
                              f"{names} after {RETRIES} window growths; logs in {run_folder}")

    points = {p["id"]: results[p["id"]] for p in spec["points"]}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - used.ru_utime) + (after.ru_stime - used.ru_stime)
    if use_cache:
        cache.put(key, {"deck": spec["name"], "cell": spec["cell"]["name"], "corner": spec["corner"],
                        "cpu_s": round(cpu, 3), "growths": {str(k): v for k, v in growths.items() if v},
                        "points": {str(k): v for k, v in points.items()}})
    return points


def grown(spec, points, growth):
    """The deck at these points with each window grown GROWTH**growth times. A planned step limit
    stays as it is, so a point's step does not depend on the run that measured it."""
    retry = copy.deepcopy(spec)
    retry["points"] = [dict(p, settle=p["settle"] * GROWTH ** growth) for p in points]
    return retry
