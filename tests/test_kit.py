import os
from pathlib import Path

import pytest

from poplin.kit import asap7, header
from poplin.kit.asap7 import KitError
from poplin.kit.header import HeaderError
from poplin.liberty import Attr, Group

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def kit():
    return Path(os.environ["PDK_ROOT"]), Path(os.environ["FLOW_HOME"])


# CELL NAMES

@pytest.mark.parametrize("cell, base, flavour", [
    ("NAND3xp33_ASAP7_75t_R", "NAND3xp33", "R"),
    ("BUFx8_ASAP7_75t_L", "BUFx8", "L"),
    ("AOI22xp33_ASAP7_75t_SL", "AOI22xp33", "SL"),
])
def test_split_name(cell, base, flavour):
    assert asap7.split_name(cell) == (base, flavour)


@pytest.mark.parametrize("cell", [
    "NAND3xp33", "NAND3xp33_ASAP7_75t_X", "NAND3xp33_ASAP7_75t_R_A", "_ASAP7_75t_R",
])
def test_split_name_rejects(cell):
    with pytest.raises(KitError, match="not an ASAP7 cell name"):
        asap7.split_name(cell)


def test_check_kit():
    asap7.check_kit("asap7")
    with pytest.raises(KitError, match="'nokit' is not on this machine"):
        asap7.check_kit("nokit")


def test_load_cell_on_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        asap7.load_cell("NAND3xp33_ASAP7_75t_R", kit="nokit")


# NETLIST PREPARATION

def test_extract_takes_cell_and_called_subcircuits():
    blocks = asap7.extract_subcircuits((CASES / "netlist.sp").read_text(), "NOR2xp33_ASAP7_75t_R")
    assert [name for name, _ in blocks] == [
        "PM_NOR2xp33_ASAP7_75t_R%A", "PM_NOR2xp33_ASAP7_75t_R%B", "NOR2xp33_ASAP7_75t_R"]


def test_extract_joins_continuation():
    blocks = dict(asap7.extract_subcircuits((CASES / "netlist.sp").read_text(), "NOR2xp33_ASAP7_75t_R"))
    cell = blocks["NOR2xp33_ASAP7_75t_R"]
    assert "x_PM_NOR2xp33_ASAP7_75t_R%A vss A N_A_1 PM_NOR2xp33_ASAP7_75t_R%A" in cell
    assert not any(line.startswith("+") for line in cell)


def test_prepare_netlist_matches_hand_copy():
    prepared = asap7.prepare_netlist((CASES / "netlist.sp").read_text(), "NOR2xp33_ASAP7_75t_R")
    assert prepared == (CASES / "netlist_nor2.sp").read_text()


@pytest.mark.parametrize("line, expected", [
    ("M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071",
     "N0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071"),
    ("m12 Y A VDD VDD pmos_rvt w=5.4e-08 L=2e-08 nfin=2", "N12 Y A VDD VDD pmos_rvt L=2e-08 nfin=2"),
    ("c1 1 vss  0.00103f $X=0.081", "c1 1 vss  0.00103f $X=0.081"),
    ("* M0 Y A VSS VSS nmos_rvt W=8.1e-08", "* M0 Y A VSS VSS nmos_rvt W=8.1e-08"),
    ("r1 N_M0_d 1 10.5 $w=2e-08", "r1 N_M0_d 1 10.5 $w=2e-08"),
    ("", ""),
])
def test_prepare_line(line, expected):
    assert asap7.prepare_line(line) == expected


@pytest.mark.parametrize("line, expected", [
    ("r16 1 7 1e-05 $l=2e-09 $X=0.054", "r16 1 7 0.001 $l=2e-09 $X=0.054"),
    ("r2 4 5 0.00099", "r2 4 5 0.001"),
    ("R3 4 5 10u", "R3 4 5 0.001"),
    ("r4 4 5 0.001 $w=1e-08", "r4 4 5 0.001 $w=1e-08"),
    ("r5 4 5 1m", "r5 4 5 1m"),
    ("r6 4 5 0.0308642 $w=8.1e-08", "r6 4 5 0.0308642 $w=8.1e-08"),
])
def test_resistor_floor_raises_only_values_below_it(line, expected):
    assert asap7.prepare_line(line) == expected
    assert asap7.prepare_line(line, floor=None) == line


@pytest.mark.parametrize("line", ["r1 4 5", "r1 4 5 ten", "r1 4 5 $w=1e-08"])
def test_resistor_without_a_value_fails(line):
    with pytest.raises(KitError, match="r1"):
        asap7.prepare_line(line)


def test_floor_changes_only_the_stub_of_a_netlist():
    text = (CASES / "netlist.sp").read_text()
    cell = "NOR2xp33_ASAP7_75t_R"
    assert asap7.prepare_netlist(text, cell) == asap7.prepare_netlist(text, cell, floor=None)
    stub = text.replace("\nc1 1 vss 0.00215f", "\nr99 3 1 1e-05 $l=2e-09\nc1 1 vss 0.00215f", 1)
    assert stub != text
    before = asap7.prepare_netlist(stub, cell, floor=None).splitlines()
    after = asap7.prepare_netlist(stub, cell).splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [("r99 3 1 1e-05 $l=2e-09", "r99 3 1 0.001 $l=2e-09")]


def test_netlist_without_cell():
    with pytest.raises(KitError, match="NAND2xp33_ASAP7_75t_R is not in the netlist"):
        asap7.prepare_netlist((CASES / "netlist.sp").read_text(), "NAND2xp33_ASAP7_75t_R")


# LEF

def test_read_lef_macro():
    area, pins = asap7.read_lef_macro((CASES / "macros.lef").read_text(), "NOR2xp33_ASAP7_75t_R")
    assert area == pytest.approx(0.05832)  # 0.216 * 0.27
    assert pins == {"A": ("INPUT", "SIGNAL"), "B": ("INPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
                    "VSS": ("INOUT", "GROUND"), "Y": ("OUTPUT", "SIGNAL")}


def test_lef_without_cell():
    with pytest.raises(KitError, match="not in the LEF"):
        asap7.read_lef_macro((CASES / "macros.lef").read_text(), "NOR2xp33_ASAP7_75t_L")


# KIT LOCATIONS

def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match=r"\$PDK_ROOT is not set"):
        asap7.load_cell("NAND3xp33_ASAP7_75t_R")


def test_missing_flow_home(kit, monkeypatch):
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(KitError, match=r"\$FLOW_HOME is not set"):
        asap7.load_cell("NAND3xp33_ASAP7_75t_R")


def test_pdk_root_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="does not exist"):
        asap7.load_cell("NAND3xp33_ASAP7_75t_R")


# KIT CELLS

def test_load_nand3(kit):
    view = asap7.load_cell("NAND3xp33_ASAP7_75t_R")
    assert (view.base, view.flavour) == ("NAND3xp33", "R")
    assert view.ports == ["VSS", "VDD", "A", "B", "C", "Y"]
    assert (view.inputs, view.outputs) == (["A", "B", "C"], ["Y"])
    assert view.area == pytest.approx(0.0729)  # 0.27 * 0.27


def test_load_bufx8(kit):
    view = asap7.load_cell("BUFx8_ASAP7_75t_R")
    assert view.ports == ["VSS", "VDD", "A", "Y"]
    assert (view.inputs, view.outputs) == (["A"], ["Y"])
    assert view.area == pytest.approx(0.17496)  # 0.648 * 0.27


def test_load_cell_not_in_kit(kit):
    with pytest.raises(KitError, match="NAND9xp33_ASAP7_75t_R is not in the netlist"):
        asap7.load_cell("NAND9xp33_ASAP7_75t_R")


def kit_words(text, name):
    """Words of one subcircuit as the kit writes it, with M devices renamed and W dropped."""
    start = text.index(f".subckt {name} ")
    block = text[start:text.index(".ends", start) + len(".ends")]
    words = []
    for line in block.splitlines():
        line = line[1:] if line.startswith("+") else line
        parts = line.split()
        if parts and parts[0].startswith("M"):
            parts = ["N" + parts[0][1:]] + [p for p in parts[1:] if not p.startswith("W=")]
        words += parts
    return words


def test_prepared_nand3_changes_only_devices(kit):
    pdk, _ = kit
    text = (pdk / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp").read_text()
    cell = "NAND3xp33_ASAP7_75t_R"
    prepared = asap7.prepare_netlist(text, cell)
    blocks = [".subckt" + block for block in ("\n" + prepared).split("\n.subckt")[1:]]
    names = [block.split()[1] for block in blocks]
    assert names[-1] == cell
    assert sorted(names[:-1]) == [f"PM_{cell}%{part}" for part in ("7", "8", "A", "B", "C", "Y")]
    for name, block in zip(names, blocks):
        expected = kit_words(text, name)
        if name.endswith("%Y"):
            # r29, the 10 uOhm stub on Y, is raised to the resistor floor.
            position = expected.index("r29") + 3
            assert expected[position] == "1e-05"
            expected[position] = "0.001"
        assert block.split() == expected
    devices = [line for line in prepared.splitlines() if line.startswith(("M", "m", "N", "n"))]
    assert len(devices) == 6
    assert all(line.startswith("N") and " W=" not in line for line in devices)


def test_shipped_libraries(kit):
    assert "SIMPLE_RVT_TT" in asap7.shipped_library("SIMPLE", "R", "tt").name
    assert "INVBUF_RVT_SS" in asap7.shipped_library("INVBUF", "R", "ss").name


# HEADER

SCALAR_VALUES = {
    "delay_model": "table_lookup", "time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA",
    "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1pW", "default_fanout_load": 1,
    "default_max_transition": 320, "default_output_pin_cap": 0,
    "input_threshold_pct_fall": 55, "input_threshold_pct_rise": 45,
    "output_threshold_pct_fall": 52, "output_threshold_pct_rise": 48, "slew_derate_from_library": 0.6,
    "slew_lower_threshold_pct_fall": 30, "slew_lower_threshold_pct_rise": 20,
    "slew_upper_threshold_pct_fall": 70, "slew_upper_threshold_pct_rise": 80,
    "nom_process": 1, "nom_temperature": 25, "nom_voltage": 0.7,
}


def made_header(without=(), time_unit="1ps", load_unit=(1, "ff")):
    values = dict(SCALAR_VALUES, time_unit=time_unit)
    library = Group("library", ["asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120"])
    library.add(Attr.simple("comment", "", quoted=True))
    for name, value in values.items():
        library.add(Attr.simple(name, value, quoted=name.endswith("_unit")))
    library.add(Attr.complex_("capacitive_load_unit", *load_unit))
    library.add(Attr.complex_("voltage_map", "VDD", 0.7))
    library.add(Attr.complex_("voltage_map", "VSS", 0))
    library.add(Group("operating_conditions", ["PVT_0P7V_25C"], [
        Attr.simple("process", 1), Attr.simple("temperature", 25), Attr.simple("voltage", 0.7)]))
    library.add(Attr.simple("default_operating_conditions", "PVT_0P7V_25C"))
    library.add(Group("lu_table_template", ["delay_template_7x7_x1"]))
    library.items = [item for item in library.items
                     if (item.kind if isinstance(item, Group) else item.name) not in without]
    return library


def test_thresholds():
    assert header.thresholds(made_header()) == {
        "input_rise": 45, "input_fall": 55, "output_rise": 48, "output_fall": 52,
        "lower_rise": 20, "upper_rise": 80, "lower_fall": 30, "upper_fall": 70, "derate": 0.6}


def test_thresholds_missing():
    with pytest.raises(HeaderError, match="slew_derate_from_library"):
        header.thresholds(made_header(without={"slew_derate_from_library"}))


@pytest.mark.parametrize("unit, seconds", [("1ps", 1e-12), ("10ps", 1e-11), ("1ns", 1e-9)])
def test_time_scale(unit, seconds):
    assert header.time_scale(made_header(time_unit=unit)) == pytest.approx(seconds)


def test_time_scale_unknown():
    with pytest.raises(HeaderError, match="1fs"):
        header.time_scale(made_header(time_unit="1fs"))


@pytest.mark.parametrize("unit, farads", [((1, "ff"), 1e-15), ((1, "pf"), 1e-12), ((10, "ff"), 1e-14)])
def test_capacitance_scale(unit, farads):
    assert header.capacitance_scale(made_header(load_unit=unit)) == pytest.approx(farads)


def test_capacitance_scale_missing():
    with pytest.raises(HeaderError, match="capacitive_load_unit"):
        header.capacitance_scale(made_header(without={"capacitive_load_unit"}))


def test_operating_voltage():
    assert header.operating_voltage(made_header()) == 0.7
    with pytest.raises(HeaderError, match="operating_conditions"):
        header.operating_voltage(made_header(without={"operating_conditions"}))


def test_copy_items():
    items = header.copy_items(made_header())
    names = [item.kind if isinstance(item, Group) else item.name for item in items]
    assert names == [*SCALAR_VALUES, "capacitive_load_unit", "voltage_map", "voltage_map",
                     "operating_conditions", "default_operating_conditions"]


@pytest.mark.parametrize("name", [
    "delay_model", "nom_voltage", "capacitive_load_unit", "voltage_map", "operating_conditions",
    "default_operating_conditions",
])
def test_copy_items_missing(name):
    with pytest.raises(HeaderError, match=name):
        header.copy_items(made_header(without={name}))


def test_library_name():
    assert header.library_name(made_header()) == "asap7sc7p5t_SIMPLE_RVT_TT"


def test_shipped_header(kit):
    shipped = header.shipped_header("SIMPLE", "R", "tt")
    assert header.library_name(shipped) == "asap7sc7p5t_SIMPLE_RVT_TT"
    assert header.thresholds(shipped) == {
        "input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
        "lower_rise": 10, "upper_rise": 90, "lower_fall": 10, "upper_fall": 90, "derate": 1}
    assert header.time_scale(shipped) == 1e-12
    assert header.capacitance_scale(shipped) == 1e-15
    assert header.operating_voltage(shipped) == 0.7
    assert len(header.copy_items(shipped)) == 27  # 21 scalars, load unit, 3 voltage maps, conditions, default
