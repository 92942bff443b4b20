import os
import subprocess
import sys
from pathlib import Path

import pytest

from poplin import config
from poplin.config import ConfigError

CASES = Path(__file__).parent / "cases" / "cell_lists"
ROOT = Path(__file__).parent.parent


def test_good_list():
    data = config.load(CASES / "good.toml")
    plan = config.cell_plan(data, "NAND3xp33_ASAP7_75t_R")
    assert plan.slews == (5.0, 10.0, 20.0)
    assert plan.loads == (0.36, 0.72, 1.44)
    assert config.cells(data, "sample") == ["NAND3xp33_ASAP7_75t_R"]


def test_extra_loads_join_the_doubling_grid(tmp_path):
    path = tmp_path / "list.toml"
    path.write_text((CASES / "good.toml").read_text() + "extra_loads_ff = [0.54, 1.08]\n")
    plan = config.cell_plan(config.load(path), "NAND3xp33_ASAP7_75t_R")
    assert plan.loads == (0.36, 0.54, 0.72, 1.08, 1.44)


def test_project_list():
    data = config.load()
    for which in config.LISTS:
        for cell in config.cells(data, which):
            config.cell_plan(data, cell)


# BAD LISTS
# Each message names the file and the key.

@pytest.mark.parametrize("case, key, words", [
    ("negative_slew", "slews_ps", "-5 is not positive"),
    ("negative_capacitance_slew", "capacitance_slews_ps", "-5 is not positive"),
    ("empty_slews", "slews_ps", "is empty"),
    ("unsorted_slews", "slews_ps", "not strictly increasing at 20, 10"),
    ("text_slew", "slews_ps", "'10' is not a number"),
    ("misspelt_slews", "top level", "unknown key 'slew_ps'"),
    ("misspelt_family", "cell.NAND3xp33", "unknown key 'families'"),
    ("misspelt_load_steps", "top level", "unknown key 'load_step'"),
    ("misspelt_first_load", "cell.NAND3xp33", "unknown key 'first_load_pf'"),
    ("extra_key", "top level", "unknown key 'settle_floor_ps'"),
    ("empty_sample", "sample", "is empty"),
    ("unknown_corner", "corners", "unknown corner 'xx' (known: tt, ss, ff)"),
    ("zero_load", "cell.NAND3xp33.first_load_ff", "0 is not positive"),
    ("unknown_family", "cell.NAND3xp33.family", "unknown family 'SIMPEL'"),
    ("cell_without_entry", "sample", "BUFx8_ASAP7_75t_R has no [cell.BUFx8] entry"),
    ("nokit", "kit", "'nokit' is not on this machine"),
    ("extra_load_on_grid", "cell.NAND3xp33.extra_loads_ff", "0.72 is already on the load grid"),
    ("extra_load_outside", "cell.NAND3xp33.extra_loads_ff", "2 lies outside the load grid (0.36 to 1.44 fF)"),
    ("extra_load_text", "cell.NAND3xp33.extra_loads_ff", "'0.5' is not a number"),
    ("extra_load_unsorted", "cell.NAND3xp33.extra_loads_ff", "not strictly increasing at 1, 0.5"),
])
def test_bad_list(case, key, words):
    path = CASES / f"{case}.toml"
    with pytest.raises(ConfigError) as caught:
        config.load(path)
    assert str(caught.value).startswith(f"{path}: {key}: ")
    assert words in str(caught.value)


def test_missing_key(tmp_path):
    path = tmp_path / "list.toml"
    path.write_text((CASES / "good.toml").read_text().replace("load_steps = 3\n", ""))
    with pytest.raises(ConfigError, match=r"list.toml: load_steps: is missing"):
        config.load(path)


def test_garbled_list():
    with pytest.raises(ConfigError, match=r"garbled.toml: does not read as TOML"):
        config.load(CASES / "garbled.toml")


def test_missing_list(tmp_path):
    with pytest.raises(ConfigError, match="does not exist"):
        config.load(tmp_path / "none.toml")


def test_unknown_list_name():
    with pytest.raises(ConfigError, match=r"no cell list named 'nonexistent' \(known: default, sample\)"):
        config.cells(config.load(CASES / "good.toml"), "nonexistent")


# MAKEFILE

def test_make_with_unknown_list():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    result = subprocess.run(["make", "-n", "sample", "LIST=nonexistent"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "no cell list named 'nonexistent'" in result.stderr
    assert "Traceback" not in result.stdout + result.stderr


def test_config_command():
    result = subprocess.run([sys.executable, "-m", "poplin.config", "sample", str(CASES / "good.toml")],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert (result.returncode, result.stdout) == (0, "NAND3xp33_ASAP7_75t_R\n")
    result = subprocess.run([sys.executable, "-m", "poplin.config", "sample",
                             str(CASES / "empty_sample.toml")],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "sample: is empty" in result.stderr
