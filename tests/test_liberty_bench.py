import gzip

import pytest

from poplin.liberty import bench
from poplin.liberty.bench import BenchError


# ARITHMETIC

def test_table_gives_rates_and_ratios():
    rows = [("poplin", 0.15), ("liberty-parser", 2.31), ("OpenSTA", 0.21)]
    lines = bench.table(2_310_000, rows).splitlines()
    assert lines[0].split() == ["tool", "CPU", "s", "MB/s", "ratio", "to", "ours"]
    assert lines[1].split() == ["poplin", "0.150", "15.40", "1.00"]
    assert lines[2].split() == ["liberty-parser", "2.310", "1.00", "0.06"]
    assert lines[3].split() == ["OpenSTA", "0.210", "11.00", "0.71"]


@pytest.mark.parametrize("seconds", [[0.30, 0.20, 0.25], [0.20, 0.30], [0.30, 0.20]])
def test_best_is_the_least(seconds):
    assert bench.best(seconds) == 0.20


def test_no_runs_fail():
    with pytest.raises(BenchError, match="no timed runs"):
        bench.best([])


@pytest.mark.parametrize("seconds", [0.0, -0.01])
def test_rate_needs_time(seconds):
    with pytest.raises(BenchError, match="too little to give a rate"):
        bench.rate(1_000_000, seconds)


def test_sta_read_is_the_difference():
    assert bench.sta_read_seconds(0.26, 0.07) == pytest.approx(0.19)
    assert bench.sta_read_seconds(0.071, 0.07) == pytest.approx(0.001)


@pytest.mark.parametrize("reading, idle", [(0.07, 0.26), (0.07, 0.07)])
def test_sta_read_below_idle_fails(reading, idle):
    with pytest.raises(BenchError, match="cannot be measured"):
        bench.sta_read_seconds(reading, idle)


def test_largest_is_by_unpacked_size(tmp_path):
    plain = tmp_path / "plain.lib"
    plain.write_text("x" * 300)
    packed = tmp_path / "packed.lib.gz"
    packed.write_bytes(gzip.compress(b"y" * 400))
    assert packed.stat().st_size < plain.stat().st_size
    assert bench.largest([plain, packed]) == packed
    assert bench.largest([packed, plain]) == packed

    plain.write_text("x" * 401)
    assert bench.largest([plain, packed]) == plain
    assert bench.largest([packed, plain]) == plain


def test_no_libraries_fail():
    with pytest.raises(BenchError, match="no Liberty files"):
        bench.largest([])


# MISSING INPUTS

def test_missing_sample_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert bench.main([]) == 1
    sample = tmp_path / bench.KIT_LIBRARIES / bench.SAMPLE
    assert capsys.readouterr().err == f"bench: missing Liberty file {sample}\n"


def test_unset_flow_home_fails(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert bench.main([]) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err


def test_missing_sta_fails(tmp_path, monkeypatch, capsys):
    folder = tmp_path / bench.KIT_LIBRARIES
    folder.mkdir(parents=True)
    (folder / bench.SAMPLE).write_bytes(b"")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main([]) == 1
    assert capsys.readouterr().err == "bench: OpenSTA (sta) is not on PATH\n"


def test_failed_sta_read_fails(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{tmp_path / 'missing.lib'}}}\n")
    with pytest.raises(BenchError, match="sta exited with 1 on read.tcl: .*cannot read file"):
        bench.sta_seconds(script, 1)


def test_failed_child_run_fails(tmp_path):
    with pytest.raises(BenchError, match="parse_times poplin failed: FileNotFoundError"):
        bench.in_child(bench._parse_times, "poplin", str(tmp_path / "missing.lib"), 1)


def test_sta_without_the_library_count_fails(tmp_path):
    script = tmp_path / "idle.tcl"
    script.write_text("")
    with pytest.raises(BenchError, match="sta did not report 1 libraries read for idle.tcl"):
        bench.sta_seconds(script, 1)
