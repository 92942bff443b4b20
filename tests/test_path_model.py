import pytest

from poplin.paths import model

CASE = "tests/cases/chains/two.toml"

NAND3 = (["A", "B", "C"], {"Y": {f"{k:03b}": int(k != 7) for k in range(8)}})
BUF = (["A"], {"Y": {"0": 0, "1": 1}})
XOR2 = (["A", "B"], {"Y": {"00": 0, "01": 1, "10": 1, "11": 0}})
TRUTHS = {"NAND3xp33_ASAP7_75t_R": NAND3, "BUFx8_ASAP7_75t_R": BUF, "XOR2xp5_ASAP7_75t_R": XOR2}


def test_list_is_read():
    first, second = model.read_list(CASE)
    assert first.name == "tt_01" and first.ci and not second.ci
    assert first.stages[0].receivers[0] == model.Receiver("NAND3xp33_ASAP7_75t_R", "A", {"B": 0, "C": 1}, "holding")
    assert first.stages[1].load_ff == 3.6 and first.stages[1].side == {}
    assert second.stages[0].kit_extrapolated
    assert [first.net(0), first.net(1), first.input_net(1)] == ["n1", "out", "n1"]


def test_written_list_reads_back(tmp_path):
    chains = model.read_list(CASE)
    path = tmp_path / "list.toml"
    path.write_text(model.list_text(chains, "Generated for a test"))
    assert model.read_list(path) == chains
    assert path.read_text().startswith("# Generated for a test\n")


@pytest.mark.parametrize("old, new", [
    ('name = "ff_01"', 'name = "tt_01"'),                       # listed twice
    ('name = "ff_01"', 'name = "tt_02"'),                       # name of another corner
    ('corner = "ff"', 'corner = "nokit"'),
    ('input_slew_ps = 5.0', 'input_slew_ps = 0'),
    ('input_slew_ps = 5.0', 'input_slew_ps = "5"'),
    ('state = "holding"', 'state = "held"'),
    ('side = { A = 1 }', 'side = { A = 2 }'),
    ('side = { A = 1 }', 'side = { A = true }'),
    ('load_ff = 1.44', 'load_ff = -1.44'),
    ('load_ff = 1.44\n', ''),
    ('output = "Y"\nside = { A = 1 }', 'side = { A = 1 }'),
    ('cell = "XOR2xp5_ASAP7_75t_R"', 'cell = "XOR2xp5"'),
    ('kit_extrapolated = true', 'kit_extrapolated = 1'),
    ('ci = true', 'ci = "yes"'),
    ('input_slew_ps = 21.6', 'input_slew_ps = '),
])
def test_garbled_entry_fails(tmp_path, old, new):
    text = open(CASE).read()
    assert old in text
    path = tmp_path / "list.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(model.ChainError):
        model.read_list(path)


def test_missing_or_empty_list_fails(tmp_path):
    with pytest.raises(model.ChainError):
        model.read_list(tmp_path / "none.toml")
    (tmp_path / "empty.toml").write_text("# no chain\n")
    with pytest.raises(model.ChainError):
        model.read_list(tmp_path / "empty.toml")


def test_vectors_before_each_edge():
    chain = model.read_list(CASE)[0]
    vectors, nets = model.vectors(chain, "rise", TRUTHS)
    assert vectors == {"s1": "011", "r1_1": "101", "r1_2": "111", "s2": "1"}
    assert nets == {"in": 0, "n1": 1, "out": 1}
    vectors, nets = model.vectors(chain, "fall", TRUTHS)
    assert vectors == {"s1": "111", "r1_1": "001", "r1_2": "101", "s2": "0"}
    assert model.output_edges(chain, "rise", TRUTHS) == ["fall", "fall"]
    assert model.output_edges(chain, "fall", TRUTHS) == ["rise", "rise"]


def test_receiver_states_follow_the_function():
    assert model.receiver_state(NAND3, "A", {"B": 0, "C": 1}) == "holding"
    assert model.receiver_state(NAND3, "B", {"A": 1, "C": 1}) == "switching"
    assert model.receiver_state(XOR2, "A", {"B": 0}) == "switching"


def test_stage_that_does_not_follow_its_pin_fails():
    chain = model.read_list(CASE)[0]
    stage = chain.stages[0]
    held = model.Stage(stage.cell, stage.pin, stage.output, {"B": 0, "C": 1}, stage.load_ff, stage.receivers)
    broken = model.Chain(chain.name, chain.corner, chain.input_slew_ps, (held, chain.stages[1]))
    with pytest.raises(model.ChainError):
        model.vectors(broken, "rise", TRUTHS)


def test_level_of_a_missing_input_fails():
    with pytest.raises(model.ChainError):
        model.output_level(NAND3, "Y", {"A": 1, "B": 1})
    with pytest.raises(model.ChainError):
        model.output_level(NAND3, "Z", {"A": 1, "B": 1, "C": 1})
