import glob
import hashlib
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from poplin.spice.numbers import spice_number


class KitError(RuntimeError):
    pass


KITS = ("asap7",)

FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
DEVICE_SUFFIX = {"R": "rvt", "L": "lvt", "SL": "slvt"}

FAMILIES = ("SIMPLE", "AO", "OA", "INVBUF")


@dataclass(frozen=True)
class Corner:
    name: str
    model_card: str
    vdd: float
    temperature: float


CORNERS = {
    "tt": Corner("tt", "7nm_TT.pm", 0.70, 25.0),
    "ss": Corner("ss", "7nm_SS.pm", 0.63, 100.0),
    "ff": Corner("ff", "7nm_FF.pm", 0.77, 0.0),
}


@dataclass
class CellView:
    name: str
    base: str
    flavour: str
    ports: list          # subcircuit port order
    inputs: list
    outputs: list
    area: float
    netlist: str = field(repr=False)   # prepared text: the cell and its PM_ subcircuits


# KIT LOCATIONS

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise KitError(f"${name} is not set; the ASAP7 kit cannot be found")
    return Path(value)


def check_kit(kit):
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not on this machine (known: {', '.join(KITS)})")


def pdk_dir():
    path = _environment("PDK_ROOT") / "asap7"
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def flow_dir():
    path = _environment("FLOW_HOME") / "platforms" / "asap7"
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def netlist_path(flavour):
    return pdk_dir() / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"


def lef_path(flavour):
    matches = sorted(glob.glob(str(flow_dir() / "lef" / f"asap7sc7p5t_28_{flavour}_1x_*.lef")))
    if not matches:
        raise KitError(f"no LEF for flavour {flavour} under {flow_dir() / 'lef'}")
    return Path(matches[-1])


def _kit_file(path, what):
    if not path.is_file():
        raise KitError(f"{what} {path} does not exist")
    return path


def model_card(corner):
    return _kit_file(pdk_dir() / "models" / "ngspice" / CORNERS[corner].model_card, "model card")


def osdi_path():
    return _kit_file(pdk_dir() / "models" / "osdi" / "bsimcmg.osdi", "OSDI model")


def shipped_library(family, flavour, corner):
    """The shipped NLDM file of one family, threshold flavour and corner."""
    pattern = f"asap7sc7p5t_{family}_{FLAVOURS[flavour]}_{corner.upper()}_nldm_*.lib*"
    matches = sorted(glob.glob(str(flow_dir() / "lib" / "NLDM" / pattern)))
    if not matches:
        raise KitError(f"no shipped library matches {pattern}")
    # A family may ship a link beside the file it names; either reads the same.
    return Path(matches[0])


def split_name(cell):
    match = re.fullmatch(r"(\w+?)_ASAP7_75t_(R|L|SL)", cell)
    if not match:
        raise KitError(f"{cell!r} is not an ASAP7 cell name (BASE_ASAP7_75t_R, _L or _SL)")
    return match.group(1), match.group(2)


# NETLIST PREPARATION

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def extract_subcircuits(text, cell):
    """The cell's subcircuit and the PM_ subcircuits it calls, in file order."""
    blocks = {}
    order = []
    current = None
    for line in _logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            name = line.split()[1]
            current = [line]
            blocks[name] = current
            order.append(name)
        elif current is not None:
            current.append(line)
            if lower.startswith(".ends"):
                current = None
    if cell not in blocks:
        raise KitError(f"cell {cell} is not in the netlist")
    wanted = {cell}
    for line in blocks[cell]:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in blocks:
            wanted.add(words[-1])
    return [(name, blocks[name]) for name in order if name in wanted]


# The kit's 10 uOhm stubs (FAx1 r16 and r19, NAND3xp33 r29) put conductances near 1e5 S into the
# matrix, whose rounding steps (about 15 pA at 0.68 V) exceed the leakage currents that hold
# FAx1's floating nets. They are raised to this floor; the next smallest resistor is 30.9 mOhm.
RESISTOR_FLOOR_OHM = 1e-3


def floor_resistor(words, floor=RESISTOR_FLOOR_OHM):
    """A resistor line's words with a value below the floor raised to it."""
    if len(words) < 4:
        raise KitError(f"resistor line too short: {' '.join(words)}")
    try:
        value = spice_number(words[3])
    except ValueError:
        raise KitError(f"resistor {words[0]} has no value: {' '.join(words)}") from None
    if value >= floor:
        return words
    return words[:3] + [f"{floor:g}"] + words[4:]


def prepare_line(line, floor=RESISTOR_FLOOR_OHM):
    """Renames an M device to N for the OSDI model and drops W, which BSIM-CMG does not take.
    Raises a resistor below the floor to it, unless the floor is None."""
    words = line.split()
    if words and words[0][0] in "Rr" and floor is not None:
        kept = floor_resistor(words, floor)
        return line if kept is words else " ".join(kept)
    if not words or not words[0][0] in "Mm":
        return line
    kept = ["N" + words[0][1:]]
    for word in words[1:]:
        if re.fullmatch(r"[Ww]=\S+", word):
            continue
        kept.append(word)
    return " ".join(kept)


def prepare_netlist(text, cell, floor=RESISTOR_FLOOR_OHM):
    blocks = extract_subcircuits(text, cell)
    out = []
    for name, lines in blocks:
        for line in lines:
            out.append(prepare_line(line, floor))
        out.append("")
    return "\n".join(out) + "\n"


def read_lef_macro(lef_text, cell):
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                      lef_text, re.M | re.S)
    if not match:
        raise KitError(f"cell {cell} is not in the LEF")
    body = match.group(1)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
    pins = {}
    for pin, pin_body in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.M | re.S):
        direction = re.search(r"DIRECTION (\w+)", pin_body).group(1)
        use = re.search(r"USE (\w+)", pin_body)
        pins[pin] = (direction, use.group(1) if use else "SIGNAL")
    return float(size.group(1)) * float(size.group(2)), pins


def load_cell(cell, kit="asap7", floor=RESISTOR_FLOOR_OHM):
    check_kit(kit)
    base, flavour = split_name(cell)
    path = _kit_file(netlist_path(flavour), "netlist")
    netlist = prepare_netlist(path.read_text(), cell, floor)
    header = next(line for line in netlist.splitlines()
                  if line.lower().startswith(".subckt") and line.split()[1] == cell)
    ports = header.split()[2:]
    area, pins = read_lef_macro(lef_path(flavour).read_text(), cell)
    inputs = [p for p in ports if pins.get(p, ("", ""))[0] == "INPUT" and pins[p][1] == "SIGNAL"]
    outputs = [p for p in ports if pins.get(p, ("", ""))[0] == "OUTPUT" and pins[p][1] == "SIGNAL"]
    if not inputs or not outputs:
        raise KitError(f"cell {cell}: LEF gives inputs {inputs} and outputs {outputs}")
    return CellView(cell, base, flavour, ports, inputs, outputs, round(area, 6), netlist)


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()
