import argparse
import gzip
import importlib.util
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time
import zlib
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

KIT_LIBRARIES = Path("platforms", "asap7", "lib", "NLDM")
SAMPLE = "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"
RUNS = 3
STA = ["sta", "-no_init", "-no_splash", "-exit"]
LIBRARY_COUNT = "libraries read:"


class BenchError(Exception):
    pass


# ARITHMETIC

def best(seconds: list[float]) -> float:
    if not seconds:
        raise BenchError("no timed runs")
    return min(seconds)


def rate(size: int, seconds: float) -> float:
    if seconds <= 0:
        raise BenchError(f"a run took {seconds} s of CPU time, too little to give a rate")
    return size / 1e6 / seconds


def sta_read_seconds(reading: float, idle: float) -> float:
    if reading <= idle:
        raise BenchError(f"OpenSTA took {reading:.3f} s reading the file and {idle:.3f} s reading "
                         f"nothing, so the read itself cannot be measured")
    return reading - idle


def unpacked_size(path: Path) -> int:
    # The last four bytes of a gzip file hold the unpacked size modulo 2**32,
    # which is exact for every library under 4 GB.
    if path.name.endswith(".gz"):
        with open(path, "rb") as stream:
            stream.seek(-4, os.SEEK_END)
            return int.from_bytes(stream.read(4), "little")
    return path.stat().st_size


def largest(paths: list[Path]) -> Path:
    if not paths:
        raise BenchError("no Liberty files to pick the largest from")
    return max(paths, key=unpacked_size)


def table(size: int, rows: list[tuple[str, float]]) -> str:
    ours = rate(size, rows[0][1])
    lines = [f"{'tool':<16}{'CPU s':>8}{'MB/s':>9}{'ratio to ours':>15}"]
    for tool, seconds in rows:
        speed = rate(size, seconds)
        lines.append(f"{tool:<16}{seconds:>8.3f}{speed:>9.2f}{speed / ours:>15.2f}")
    return "\n".join(lines)


# CHILD PROCESSES
# Each measurement runs in a fresh interpreter, so that ru_maxrss is the peak
# of that measurement alone and one tool's imports do not slow another.

def _parser(tool: str):
    if tool == "poplin":
        from poplin.liberty.parser import parse
        return parse
    from liberty.parser import parse_liberty
    return parse_liberty


def _parse_times(tool: str, path: str, runs: int) -> list[float]:
    parse = _parser(tool)
    text = Path(path).read_text()
    seconds = []
    for _ in range(runs):
        start = time.process_time()
        parse(text)
        seconds.append(time.process_time() - start)
    return seconds


def _peak_ours(path: str) -> int:
    from poplin.liberty.parser import parse_file

    parse_file(path)
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss


def _peak_peer(path: str) -> int:
    from liberty.parser import parse_liberty

    opener = gzip.open if path.endswith(".gz") else open
    with opener(path, "rt") as stream:
        parse_liberty(stream.read())
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss


def in_child(function, *args):
    with ProcessPoolExecutor(max_workers=1, mp_context=get_context("spawn")) as pool:
        try:
            return pool.submit(function, *args).result()
        except Exception as error:
            what = function.__name__.strip("_")
            if args and isinstance(args[0], str):
                what += f" {args[0]}"
            raise BenchError(f"{what} failed: {error!r}") from None


# OPENSTA

def sta_seconds(script: Path, libraries: int) -> float:
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run([*STA, str(script)], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode != 0:
        raise BenchError(f"sta exited with {run.returncode} on {script.name}: "
                         f"{(run.stderr or run.stdout).strip()[-300:]}")
    if f"{LIBRARY_COUNT} {libraries}\n" not in run.stdout:
        raise BenchError(f"sta did not report {libraries} libraries read for {script.name}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def sta_timing(library: Path, folder: Path) -> tuple[float, float]:
    count = f'puts "{LIBRARY_COUNT} [llength [get_libs *]]"\n'
    reading = folder / "read.tcl"
    reading.write_text(f"read_liberty {{{library}}}\n{count}")
    idle = folder / "idle.tcl"
    idle.write_text(count)
    return (best([sta_seconds(reading, 1) for _ in range(RUNS)]),
            best([sta_seconds(idle, 0) for _ in range(RUNS)]))


# REPORT

def kit_folder() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set, so the ASAP7 libraries cannot be found")
    folder = Path(home) / KIT_LIBRARIES
    if not (folder / SAMPLE).is_file():
        raise BenchError(f"missing Liberty file {folder / SAMPLE}")
    return folder


def check_tools() -> None:
    if shutil.which(STA[0]) is None:
        raise BenchError("OpenSTA (sta) is not on PATH")
    if importlib.util.find_spec("liberty") is None:
        raise BenchError("liberty-parser is not installed (pip install liberty-parser)")


def unpack(packed: Path, folder: Path) -> Path:
    target = folder / packed.name.removesuffix(".gz")
    try:
        with gzip.open(packed, "rb") as source, open(target, "wb") as out:
            shutil.copyfileobj(source, out)
    except (OSError, EOFError, zlib.error) as error:
        raise BenchError(f"cannot unpack {packed}: {error}") from None
    return target


def report(peer_memory: bool) -> str:
    folder = kit_folder()
    check_tools()
    libraries = sorted(path for path in folder.iterdir() if path.name.endswith((".lib", ".lib.gz")))
    biggest = largest(libraries)

    with tempfile.TemporaryDirectory(prefix="poplin-bench-") as scratch:
        sample = unpack(folder / SAMPLE, Path(scratch))
        size = sample.stat().st_size
        ours = best(in_child(_parse_times, "poplin", str(sample), RUNS))
        peer = best(in_child(_parse_times, "liberty-parser", str(sample), RUNS))
        reading, idle = sta_timing(sample, Path(scratch))
    opensta = sta_read_seconds(reading, idle)

    lines = [
        f"Parse speed on {sample.name} ({size / 1e6:.2f} MB unpacked), CPU time, best of {RUNS}",
        table(size, [("poplin", ours), ("liberty-parser", peer), ("OpenSTA", opensta)]),
        f"OpenSTA process CPU time: {reading:.3f} s reading the file, {idle:.3f} s reading nothing",
        "",
        f"Peak memory (ru_maxrss of a child process) on {biggest.name} "
        f"({unpacked_size(biggest) / 1e6:.2f} MB unpacked)",
        f"{'poplin':<16}{in_child(_peak_ours, str(biggest)) / 1024:>8.0f} MB",
    ]
    if peer_memory:
        lines.append(f"{'liberty-parser':<16}{in_child(_peak_peer, str(biggest)) / 1024:>8.0f} MB")
    else:
        lines.append("liberty-parser not measured, give --peer-memory to measure it")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m poplin.liberty.bench",
        description="Compare Liberty parse speed with liberty-parser and OpenSTA on an ASAP7 library.")
    parser.add_argument("--peer-memory", action="store_true",
                        help="also measure liberty-parser's peak memory on the largest library (slow)")
    args = parser.parse_args(argv)
    try:
        print(report(args.peer_memory))
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
