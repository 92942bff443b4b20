import re
import sys
from pathlib import Path

import pytest

from poplin.kit import asap7
from poplin.spice import runner
from poplin.spice.deck import render as deck_render
from poplin.spice.runner import Cache, SimulationError

sys.path.insert(0, str(Path(__file__).parent / "cases" / "cache"))
import make_entries  # noqa: E402

CACHE_CASES = Path(__file__).parent / "cases" / "cache"

THRESHOLDS = {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
              "lower_rise": 10, "upper_rise": 90, "lower_fall": 10, "upper_fall": 90, "derate": 1}
WANTED = ["delay", "transition"]


# OUTPUT PARSING

def test_parse_output():
    text = ("Circuit: * timing\n"
            "poplin 0 delay 1.25E-11 transition 2.5e-12\n"
            "d1 = 1.3e-11\n"
            "poplin 1 delay 1.3e-11 transition 3e-12\n")
    assert runner.parse_output(text) == {0: {"delay": 1.25e-11, "transition": 2.5e-12},
                                         1: {"delay": 1.3e-11, "transition": 3e-12}}


def test_parse_output_missing_value():
    # ngspice echoes nothing for a measure that failed
    assert runner.parse_output("poplin 0 delay  transition 2.5e-12\n") == {
        0: {"delay": None, "transition": 2.5e-12}}
    assert runner.parse_output("poplin 3 whole -1e-16 first -4e-17 second\n") == {
        3: {"whole": -1e-16, "first": -4e-17, "second": None}}


@pytest.mark.parametrize("line", [
    "poplin delay 1.25e-11 transition 2.5e-12",
    "poplin 0.5 delay 1.25e-11",
    "poplin 2 delay 1.25e-11 2.5e-12",
])
def test_parse_output_garbled_line(line):
    # a line in our own format that does not read as one is an error, not a missing value
    with pytest.raises(SimulationError, match=re.escape(line)):
        runner.parse_output(f"poplin 0 delay 1e-11\n{line}\n")


# DECK KEYS

@pytest.fixture
def osdi(tmp_path, monkeypatch):
    path = tmp_path / "bsimcmg.osdi"
    path.write_bytes(b"osdi")
    monkeypatch.setattr(asap7, "osdi_path", lambda: path)
    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-45")
    return path


def keyed_deck(folder):
    folder.mkdir()
    (folder / "model.pm").write_text("* model card\n")
    (folder / "cell.sp").write_text("* cell netlist\n")
    return (f'* timing\n.include "{folder / "model.pm"}"\n.include "{folder / "cell.sp"}"\n'
            ".options itl1=100\n.end\n")


def test_deck_key_ignores_folder(tmp_path, osdi):
    first = keyed_deck(tmp_path / "one")
    second = keyed_deck(tmp_path / "two")
    assert first != second
    assert runner.deck_key(first) == runner.deck_key(second)


def test_deck_key_follows_include_content(tmp_path, osdi):
    text = keyed_deck(tmp_path / "one")
    before = runner.deck_key(text)
    (tmp_path / "one" / "cell.sp").write_text("* cell netlist, extracted again\n")
    assert runner.deck_key(text) != before


def test_deck_key_follows_text(tmp_path, osdi):
    text = keyed_deck(tmp_path / "one")
    assert runner.deck_key(text) != runner.deck_key(text.replace("itl1=100", "itl1=200"))


# CACHE

def test_cache_round_trip(tmp_path):
    cache = Cache(tmp_path / "cache")
    key = "ab" + "0" * 62
    assert cache.get(key) is None
    record = {"deck": "timing_Y_A_rise_B1C1", "points": {"0": {"delay": 1.25e-11, "transition": None}}}
    cache.put(key, record)
    assert cache.get(key) == dict(record, digest=runner.record_digest(record))
    assert cache.path(key) == tmp_path / "cache" / "ab" / f"{key}.json"
    assert [path.name for path in (tmp_path / "cache" / "ab").iterdir()] == [f"{key}.json"]


# RUNS WITH A FAKE NGSPICE

@pytest.fixture
def project(tmp_path, osdi, monkeypatch):
    (tmp_path / "cell.sp").write_text("* cell netlist\n")
    (tmp_path / "model.pm").write_text("* model card\n")
    monkeypatch.setattr(asap7, "model_card", lambda corner: tmp_path / "model.pm")
    return tmp_path


def timing_spec():
    cell = {"name": "NAND3xp33_ASAP7_75t_R", "ports": ["VSS", "VDD", "A", "B", "C", "Y"],
            "inputs": ["A", "B", "C"], "outputs": ["Y"]}
    return {"kind": "timing", "name": "timing_Y_A_rise_B1C1", "cell": cell, "corner": "tt",
            "netlist": "cell.sp", "thresholds": THRESHOLDS, "outputs": {"Y": "fall"}, "pin": "A",
            "edge": "rise", "side": {"B": 1, "C": 1},
            "points": [{"id": index, "slew": 20.0, "load": 1.44, "settle": 40.0} for index in range(3)]}


class FakeNgspice:
    """Measures every point except those in never, and those in late until the given run."""

    def __init__(self, never=(), late=None):
        self.never = set(never)
        self.late = late or {}
        self.runs = []

    def __call__(self, text, folder, name, label=None):
        ids = [int(index) for index in re.findall(r"^meas tran d(\d+)", text, re.M)]
        stops = [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]
        self.runs.append({"name": name, "ids": ids, "stops": dict(zip(ids, stops))})
        results = {}
        for index in ids:
            measured = index not in self.never and len(self.runs) >= self.late.get(index, 0)
            value = 1e-11 if measured else None
            results[index] = {"delay": value, "transition": value}
        return results


def test_simulate_gives_up(project, monkeypatch):
    fake = FakeNgspice(never={1})
    monkeypatch.setattr(runner, "run_ngspice", fake)
    cache = Cache(project / "cache")
    with pytest.raises(SimulationError, match=r"deck timing_Y_A_rise_B1C1: .*point 1 "):
        runner.simulate(timing_spec(), project, project / "run", cache, WANTED)
    assert len(fake.runs) == 1 + runner.RETRIES
    assert [run["ids"] for run in fake.runs[1:]] == [[1]] * runner.RETRIES
    assert not (project / "cache").exists()


def test_simulate_grows_window(project, monkeypatch):
    fake = FakeNgspice(never={1})
    monkeypatch.setattr(runner, "run_ngspice", fake)
    with pytest.raises(SimulationError):
        runner.simulate(timing_spec(), project, project / "run", Cache(project / "cache"), WANTED)
    # the window after the ramp, which ends at 10 + 20 / 0.8 = 35 ps, starts at 40 ps
    windows = [run["stops"][1] / 1e-12 - 35.0 for run in fake.runs]
    assert windows == pytest.approx([40.0 * runner.GROWTH ** attempt for attempt in range(4)])


def test_simulate_retry_completes(project, monkeypatch):
    fake = FakeNgspice(late={2: 2})
    monkeypatch.setattr(runner, "run_ngspice", fake)
    cache = Cache(project / "cache")
    points = runner.simulate(timing_spec(), project, project / "run", cache, WANTED)
    assert points == {index: {"delay": 1e-11, "transition": 1e-11} for index in range(3)}
    assert [run["ids"] for run in fake.runs] == [[0, 1, 2], [2]]

    again = runner.simulate(timing_spec(), project, project / "run", cache, WANTED)
    assert again == points
    assert len(fake.runs) == 2
    record = runner.cached_record(timing_spec(), project, cache)
    assert record["growths"] == {"2": 1}


def test_retry_keeps_the_planned_step(project, monkeypatch):
    fake = FakeNgspice(late={1: 3})
    monkeypatch.setattr(runner, "run_ngspice", fake)
    spec = timing_spec()
    spec["points"] = [dict(point, step=1.5) for point in spec["points"]]
    seen = []
    monkeypatch.setattr(runner.deck, "render", lambda planned, *paths: seen.append(planned) or
                        deck_render(planned, *paths))
    runner.simulate(spec, project, project / "run", Cache(project / "cache"), WANTED)
    assert [[point["step"] for point in planned["points"]] for planned in seen] == [[1.5] * 3, [1.5], [1.5]]
    assert [planned["points"][-1]["settle"] for planned in seen] == [40.0, 40.0 * runner.GROWTH,
                                                                      40.0 * runner.GROWTH ** 2]
    assert runner.cached_record(spec, project, Cache(project / "cache"))["growths"] == {"1": 2}


# DAMAGED CACHE ENTRIES

def place_entry(project, case):
    cache = Cache(project / "cache")
    key = runner.deck_key(runner.rendered(timing_spec(), project)[0])
    cache.path(key).parent.mkdir(parents=True)
    cache.path(key).write_text((CACHE_CASES / case).read_text())
    return cache, key


def test_cache_cases_match_generator():
    for name, text in make_entries.entries().items():
        assert (CACHE_CASES / name).read_text() == text


def test_complete_entry_is_used(project, monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(runner, "run_ngspice", fake)
    cache, _ = place_entry(project, "complete.json")
    points = runner.simulate(timing_spec(), project, project / "run", cache, WANTED)
    assert fake.runs == []
    assert points[2] == {"delay": 1.4e-11, "transition": 2.7e-12}


@pytest.mark.parametrize("case, reason", [
    ("truncated.json", "does not read as JSON"),
    ("missing_point.json", "lacks points 2 of the deck"),
    ("edited.json", "does not match its digest"),
])
def test_damaged_entry_is_run_again(project, monkeypatch, capsys, case, reason):
    fake = FakeNgspice()
    monkeypatch.setattr(runner, "run_ngspice", fake)
    cache, key = place_entry(project, case)
    points = runner.simulate(timing_spec(), project, project / "run", cache, WANTED)
    assert len(fake.runs) == 1
    assert points == {index: {"delay": 1e-11, "transition": 1e-11} for index in range(3)}
    message = capsys.readouterr().err
    assert f"poplin: cache entry {cache.path(key)} {reason}" in message
    assert message.endswith("; not used\n")
    assert cache.get(key)["points"]["0"] == {"delay": 1e-11, "transition": 1e-11}


def test_entry_without_value_is_run_again(project, monkeypatch, capsys):
    fake = FakeNgspice()
    monkeypatch.setattr(runner, "run_ngspice", fake)
    cache, key = place_entry(project, "complete.json")
    record = cache.get(key)
    record["points"]["1"]["transition"] = None
    cache.put(key, record)
    runner.simulate(timing_spec(), project, project / "run", cache, WANTED)
    assert len(fake.runs) == 1
    assert "point 1 has no value for transition" in capsys.readouterr().err


# REAL NGSPICE

STALL = """* operating point with no solution
.options itl1=1 itl2=1
r1 b 0 1k
b1 b 0 i=1+v(b)*v(b)
.control
tran 1p 100p
echo "poplin 0 level $&v(b)"
.endc
.end
"""


def test_ngspice_stall(tmp_path):
    with pytest.raises(SimulationError) as caught:
        runner.run_ngspice(STALL, tmp_path / "run", "stall")
    message = str(caught.value)
    assert message.startswith("deck stall failed in ngspice")
    assert "Timestep too small" in message
    assert (tmp_path / "run" / "stall.out").is_file()


def test_failed_deck_names_cell_corner_and_log(project):
    # The fake OSDI file and the empty netlist make ngspice fail at once.
    spec = timing_spec()
    with pytest.raises(SimulationError) as caught:
        runner.simulate(spec, project, project / "run", Cache(project / "cache"), WANTED)
    first, second = str(caught.value).splitlines()[:2]
    assert first.startswith("NAND3xp33_ASAP7_75t_R at tt: deck timing_Y_A_rise_B1C1 failed in ngspice")
    assert first.split(": ", 2)[2].lower().count("error") >= 1
    assert second == f"log: {project / 'run' / 'timing_Y_A_rise_B1C1.out'}"


def test_first_error_line():
    log = "Circuit: x\nWarning: a\ndoAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n"
    assert runner.first_error(log) == "doAnalyses: TRAN:  Timestep too small"
    log = "Circuit: x\nan error-free note\nError: unknown subckt\n    Simulation interrupted\n"
    assert runner.first_error(log) == "Error: unknown subckt"
    assert runner.first_error("Circuit: x\n") == "no error line in the log"
