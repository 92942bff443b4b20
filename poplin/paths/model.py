import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from poplin.kit import asap7

CORNERS = ("tt", "ss", "ff")
STATES = ("switching", "holding")
NAME = re.compile(r"[a-z]{2}_\d{2,}")


class ChainError(ValueError):
    pass


@dataclass(frozen=True)
class Receiver:
    cell: str
    pin: str
    side: dict            # level of every other input of the cell, 0 or 1
    state: str            # switching or holding, from the cell's function at this side state


@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str
    output: str
    side: dict
    load_ff: float        # capacitance on the output net beside the receivers' pins
    receivers: tuple = ()  # extra receivers on the output net, beside the next stage
    kit_extrapolated: bool = False


@dataclass(frozen=True)
class Chain:
    name: str
    corner: str
    input_slew_ps: float
    stages: tuple
    ci: bool = False
    survivor: str = ""    # the held-out path whose structure the chain takes, if any
    notes: dict = field(default_factory=dict)

    def net(self, index):
        """The net driven by stage `index`: n1, n2, ... and out for the last stage."""
        return "out" if index == len(self.stages) - 1 else f"n{index + 1}"

    def input_net(self, index):
        return "in" if index == 0 else f"n{index}"


# READER

def _levels(where, side):
    if not isinstance(side, dict):
        raise ChainError(f"{where}: side must be a table of pin levels")
    for pin, level in side.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise ChainError(f"{where}: side level of {pin} must be 0 or 1, not {level!r}")
    return dict(side)


def _positive(where, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
        raise ChainError(f"{where}: {name} must be a number of at least 0, not {value!r}")
    return float(value)


def _cell(where, name):
    if not isinstance(name, str):
        raise ChainError(f"{where}: cell must be a name, not {name!r}")
    try:
        asap7.split_name(name)
    except Exception:
        raise ChainError(f"{where}: {name!r} is no ASAP7 cell name") from None
    return name


def _text(where, name, value):
    if not isinstance(value, str) or not value:
        raise ChainError(f"{where}: {name} must be a name, not {value!r}")
    return value


def _receiver(where, entry):
    missing = {"cell", "pin", "side", "state"} - set(entry)
    if missing:
        raise ChainError(f"{where}: missing {', '.join(sorted(missing))}")
    if entry["state"] not in STATES:
        raise ChainError(f"{where}: state must be one of {', '.join(STATES)}, not {entry['state']!r}")
    return Receiver(_cell(where, entry["cell"]), _text(where, "pin", entry["pin"]),
                    _levels(where, entry["side"]), entry["state"])


def _stage(where, entry):
    missing = {"cell", "pin", "output", "side", "load_ff"} - set(entry)
    if missing:
        raise ChainError(f"{where}: missing {', '.join(sorted(missing))}")
    receivers = tuple(_receiver(f"{where} receiver {k + 1}", item)
                      for k, item in enumerate(entry.get("receiver", [])))
    extrapolated = entry.get("kit_extrapolated", False)
    if not isinstance(extrapolated, bool):
        raise ChainError(f"{where}: kit_extrapolated must be true or false")
    return Stage(_cell(where, entry["cell"]), _text(where, "pin", entry["pin"]),
                 _text(where, "output", entry["output"]), _levels(where, entry["side"]),
                 _positive(where, "load_ff", entry["load_ff"]), receivers, extrapolated)


def chain_from(entry, where="chain"):
    if not isinstance(entry, dict):
        raise ChainError(f"{where}: not a table")
    missing = {"name", "corner", "input_slew_ps", "stage"} - set(entry)
    if missing:
        raise ChainError(f"{where}: missing {', '.join(sorted(missing))}")
    name = entry["name"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ChainError(f"{where}: name {name!r} is not a corner and a number (tt_01)")
    where = f"chain {name}"
    if entry["corner"] not in CORNERS:
        raise ChainError(f"{where}: corner must be one of {', '.join(CORNERS)}, not {entry['corner']!r}")
    if not name.startswith(entry["corner"] + "_"):
        raise ChainError(f"{where}: the name does not start with its corner {entry['corner']}")
    stages = entry["stage"]
    if not isinstance(stages, list) or not stages:
        raise ChainError(f"{where}: holds no stage")
    slew = _positive(where, "input_slew_ps", entry["input_slew_ps"])
    if slew == 0:
        raise ChainError(f"{where}: input_slew_ps must be above 0")
    ci = entry.get("ci", False)
    if not isinstance(ci, bool):
        raise ChainError(f"{where}: ci must be true or false")
    survivor = entry.get("survivor", "")
    if not isinstance(survivor, str):
        raise ChainError(f"{where}: survivor must be text")
    return Chain(name, entry["corner"], slew,
                 tuple(_stage(f"{where} stage {k + 1}", item) for k, item in enumerate(stages)),
                 ci, survivor, dict(entry.get("notes", {})))


def read_list(path):
    """Every chain of a list file; ChainError names the first garbled or missing entry."""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ChainError(f"{path} does not read as TOML ({error})") from None
    entries = data.get("chain")
    if not isinstance(entries, list) or not entries:
        raise ChainError(f"{path} holds no chain")
    chains = [chain_from(entry, f"{path} chain {k + 1}") for k, entry in enumerate(entries)]
    names = [chain.name for chain in chains]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ChainError(f"{path}: chain {', '.join(repeated)} is listed more than once")
    return chains


# WRITER

def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, dict):
        if not value:
            return "{}"
        return "{ " + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + " }"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def chain_text(chain):
    lines = ["[[chain]]", f"name = {_value(chain.name)}", f"corner = {_value(chain.corner)}",
             f"input_slew_ps = {_value(chain.input_slew_ps)}", f"ci = {_value(chain.ci)}"]
    if chain.survivor:
        lines.append(f"survivor = {_value(chain.survivor)}")
    if chain.notes:
        lines.append(f"notes = {_value(chain.notes)}")
    for stage in chain.stages:
        lines += ["", "[[chain.stage]]", f"cell = {_value(stage.cell)}", f"pin = {_value(stage.pin)}",
                  f"output = {_value(stage.output)}", f"side = {_value(stage.side)}",
                  f"load_ff = {_value(stage.load_ff)}"]
        if stage.kit_extrapolated:
            lines.append("kit_extrapolated = true")
        for receiver in stage.receivers:
            lines += ["[[chain.stage.receiver]]", f"cell = {_value(receiver.cell)}",
                      f"pin = {_value(receiver.pin)}", f"side = {_value(receiver.side)}",
                      f"state = {_value(receiver.state)}"]
    return "\n".join(lines) + "\n"


def list_text(chains, header):
    """The list file: comment lines of `header`, then every chain."""
    top = "".join(f"# {line}".rstrip() + "\n" for line in header.splitlines())
    return top + "\n" + "\n".join(chain_text(chain) for chain in chains)


# LOGIC
# A cell's truth is (inputs in port order, {output: {vector: level}}), as in its plan's
# function.json; vectors are the input levels in port order.

def output_level(truth, output, levels):
    inputs, table = truth
    if output not in table:
        raise ChainError(f"the cell has no output {output}")
    missing = [pin for pin in inputs if pin not in levels]
    if missing:
        raise ChainError(f"no level for input {', '.join(missing)}")
    return table[output]["".join(str(levels[pin]) for pin in inputs)]


def toggles(truth, output, pin, side):
    """Whether `output` changes when `pin` moves with the other inputs at `side`."""
    return output_level(truth, output, dict(side, **{pin: 0})) != output_level(truth, output, dict(side, **{pin: 1}))


def receiver_state(truth, pin, side):
    """switching when any output of the receiver follows the pin at this side state."""
    _, table = truth
    return "switching" if any(toggles(truth, output, pin, side) for output in table) else "holding"


def vectors(chain, edge, truths):
    """The input vector of every instance before the chain's input edge, stages as s1, s2, ... and
    receivers as r1_1, r1_2, ... on the net of stage 1, and the level of every chain net."""
    level = 0 if edge == "rise" else 1
    nets = {"in": level}
    found = {}
    for index, stage in enumerate(chain.stages):
        truth = truths[stage.cell]
        levels = dict(stage.side, **{stage.pin: nets[chain.input_net(index)]})
        if not toggles(truth, stage.output, stage.pin, stage.side):
            raise ChainError(f"chain {chain.name} stage {index + 1}: {stage.cell} {stage.output} does not "
                             f"follow {stage.pin} at its side state")
        found[f"s{index + 1}"] = "".join(str(levels[pin]) for pin in truth[0])
        nets[chain.net(index)] = output_level(truth, stage.output, levels)
        for number, receiver in enumerate(stage.receivers, 1):
            receiver_truth = truths[receiver.cell]
            levels = dict(receiver.side, **{receiver.pin: nets[chain.net(index)]})
            found[f"r{index + 1}_{number}"] = "".join(str(levels[pin]) for pin in receiver_truth[0])
    return found, nets


def output_edges(chain, edge, truths):
    """The edge at every stage output for an input edge."""
    _, rising = vectors(chain, "rise", truths)
    first = dict(rising) if edge == "rise" else {net: 1 - value for net, value in rising.items()}
    return [("rise" if first[chain.net(index)] == 0 else "fall") for index in range(len(chain.stages))]
