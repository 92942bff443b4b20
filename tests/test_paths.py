import pytest

from poplin.char import paths
from poplin.char.checks import CheckError

VERILOG = """// test chain
module chain (in, out);
  input in;
  output out;
  wire n1;
  BUFx8_ASAP7_75t_R u1 (.A(in), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(n1), .B(1'b1), .C(1'b0), .Y(out));
endmodule
"""


def chain_files(tmp_path, verilog=VERILOG):
    (tmp_path / "chain.v").write_text(verilog)
    description = tmp_path / "chain.toml"
    description.write_text(f'verilog = "{tmp_path / "chain.v"}"\ntop = "chain"\ninput = "in"\n'
                           'output = "out"\ninput_slew_ps = 20\nwindow_ps = 1000\n\n'
                           '[net_load_ff]\nn1 = 2.0\nout = 4.0\n')
    return description


def test_instances_are_read(tmp_path):
    chain = paths.read_chain(chain_files(tmp_path))
    assert chain["instances"] == [
        ("BUFx8_ASAP7_75t_R", "u1", {"A": "in", "Y": "n1"}),
        ("NAND3xp33_ASAP7_75t_R", "u2", {"A": "n1", "B": "1'b1", "C": "1'b0", "Y": "out"}),
    ]


def test_chain_without_cells_fails(tmp_path):
    with pytest.raises(CheckError):
        paths.read_chain(chain_files(tmp_path, "module chain (in, out);\nendmodule\n"))


def netlists(tmp_path, nand3_ports="A B C Y"):
    folder = tmp_path / "build" / "netlist"
    folder.mkdir(parents=True)
    (folder / "BUFx8_ASAP7_75t_R.sp").write_text(".subckt BUFx8_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    (folder / "NAND3xp33_ASAP7_75t_R.sp").write_text(
        f".subckt NAND3xp33_ASAP7_75t_R VSS VDD {nand3_ports}\n.ends\n")


def test_deck_ties_each_constant_to_its_own_source(tmp_path):
    chain = paths.read_chain(chain_files(tmp_path))
    netlists(tmp_path)
    lines, vdd = paths.chain_deck(chain, "tt", build=tmp_path / "build")
    assert vdd == 0.7
    assert "xu1 vss vdd in n1 BUFx8_ASAP7_75t_R" in lines
    assert "xu2 vss vdd n1 tie1 tie0 out NAND3xp33_ASAP7_75t_R" in lines
    assert "vtie1 tie1 0 0.7" in lines and "vtie0 tie0 0 0" in lines
    assert "cload_n1 n1 0 2e-15" in lines


def test_deck_with_an_open_pin_fails(tmp_path):
    chain = paths.read_chain(chain_files(tmp_path))
    netlists(tmp_path, nand3_ports="A B C D Y")
    with pytest.raises(CheckError):
        paths.chain_deck(chain, "tt", build=tmp_path / "build")


def test_deck_without_netlists_fails(tmp_path):
    chain = paths.read_chain(chain_files(tmp_path))
    with pytest.raises(CheckError):
        paths.chain_deck(chain, "tt", build=tmp_path / "build")


def test_path_bound_just_past():
    assert abs(paths.relative(109.9, 100.0)) <= paths.PATH_BOUND
    assert abs(paths.relative(110.1, 100.0)) > paths.PATH_BOUND
    assert abs(paths.relative(89.9, 100.0)) > paths.PATH_BOUND


def test_rows_print_error_and_bound_in_percent(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "sta_arrivals", lambda *args: {"rise": 112.3e-12, "fall": 89.0e-12})
    monkeypatch.setattr(paths, "spice_arrivals", lambda *args: {"rise": 111.3e-12, "fall": 100.0e-12})
    rise, fall = paths.path_rows({"top": "chain"}, "tt", [], build=tmp_path)
    assert rise.line() == ("pass timed_path chain/tt/rise: 112.3 ps against 111.3 ps, "
                           "error +0.8985 % (bound 10 %)")
    assert fall.line() == ("FAIL timed_path chain/tt/fall: 89 ps against 100 ps, "
                           "error -11 % (bound 10 %)")
