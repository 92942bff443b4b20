import re
import subprocess
import tomllib
from pathlib import Path

from poplin.char.checks import CheckError, Row, relative
from poplin.kit import asap7
from poplin.spice import deck, runner

PATH_BOUND = 0.10             # OpenSTA path delay against ngspice of the same chain
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^)\s]+)\s*\)")


def read_chain(path):
    with open(path, "rb") as handle:
        chain = tomllib.load(handle)
    text = Path(chain["verilog"]).read_text()
    instances = []
    for cell, name, pins in INSTANCE.findall(text):
        if cell in ("module", "input", "output", "wire"):
            continue
        instances.append((cell, name, dict(PIN.findall(pins))))
    if not instances:
        raise CheckError(f"{chain['verilog']} holds no cell instance")
    chain["instances"] = instances
    return chain


# OPENSTA

def sta_arrivals(chain, libraries, folder):
    """Arrival at the output for a rising and a falling input, in seconds, from OpenSTA."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    loads = " ".join(f"{net} {load:g}" for net, load in chain["net_load_ff"].items())
    setup = "\n".join([
        f"set libs {{{' '.join(str(Path(p).resolve()) for p in libraries)}}}",
        f"set verilog {Path(chain['verilog']).resolve()}",
        f"set top {chain['top']}",
        f"set input {chain['input']}",
        f"set output {chain['output']}",
        f"set slew {chain['input_slew_ps']:g}",
        f"set net_loads {{{loads}}}",
        f"source {Path('sta/timed_path.tcl').resolve()}",
        "",
    ])
    script = folder / "path.tcl"
    script.write_text(setup)
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                                text=True, check=False)
    except FileNotFoundError as error:
        raise CheckError("sta is not on PATH") from error
    log = result.stdout + result.stderr
    (folder / "sta.out").write_text(log)
    problems = [line for line in log.splitlines() if re.search(r"warning|error", line, re.I)]
    if result.returncode != 0 or problems:
        raise CheckError(f"OpenSTA failed or warned on the timed path:\n" + "\n".join(problems or log.splitlines()[-10:]))
    arrivals = dict(re.findall(r"^poplin path (rise|fall) (\S+)$", log, re.M))
    if set(arrivals) != {"rise", "fall"}:
        raise CheckError("OpenSTA printed no arrival for both edges")
    return {edge: float(value) for edge, value in arrivals.items()}


# NGSPICE

def subcircuit_ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CheckError(f"{cell} has no subcircuit in its prepared netlist")


def chain_deck(chain, corner, build="build"):
    vdd = asap7.CORNERS[corner].vdd
    temperature = asap7.CORNERS[corner].temperature
    cells = sorted({cell for cell, _, _ in chain["instances"]})
    netlists = {cell: Path(build, "netlist", f"{cell}.sp") for cell in cells}
    for cell, path in netlists.items():
        if not path.is_file():
            raise CheckError(f"{path} is missing; build the libraries first")
    ties = {}
    lines = [f"* timed path {chain['top']} at {corner}",
             f'.include "{asap7.model_card(corner)}"']
    lines += [f'.include "{path.resolve()}"' for path in netlists.values()]
    lines += [f".temp {temperature:g}", f".options {deck.options_line({})}", "",
              f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for cell, name, pins in chain["instances"]:
        nodes = []
        for port in subcircuit_ports(netlists[cell].read_text(), cell):
            if port in ("VDD", "VSS"):
                nodes.append(port.lower())
                continue
            net = pins.get(port)
            if net is None:
                raise CheckError(f"{name} leaves {cell} pin {port} open")
            if net in ("1'b1", "1'b0"):
                tie = f"tie{net[-1]}"
                ties[tie] = vdd if net == "1'b1" else 0.0
                net = tie
            nodes.append(net.lower())
        lines.append(f"x{name} {' '.join(nodes)} {cell}")
    # Tie-offs get sources of their own, as every input in the characterisation decks does.
    lines += [f"v{tie} {tie} 0 {level:g}" for tie, level in sorted(ties.items())]
    lines += [f"cload_{net.lower()} {net.lower()} 0 {deck.farads(load)}"
              for net, load in chain["net_load_ff"].items()]
    return lines, vdd


def spice_arrivals(chain, corner, folder, build="build"):
    body, vdd = chain_deck(chain, corner, build)
    source = chain["input"].lower()
    sink = chain["output"].lower()
    thresholds = deck.Thresholds()
    results = {}
    for edge in ("rise", "fall"):
        ramp = deck.Ramp(chain["input_slew_ps"], edge, thresholds, vdd)
        window = ramp.end + chain["window_ps"]
        tran = f"tran {deck.seconds(0.1)} {deck.seconds(window)} 0 {deck.seconds(1.0)}"
        lines = body + [
            f"v{source} {source} 0 pwl({ramp.pwl()})",
            ".control",
            deck.recipe({}).search_line() + deck.point_limit(tran),
            tran,
            f"meas tran arrival trig v({source}) val={vdd / 2:g} {edge}=1 targ v({sink}) val={vdd / 2:g} cross=last",
            'echo "poplin 0 arrival $&arrival"',
            ".endc", ".end", ""]
        points = runner.run_ngspice("\n".join(lines), Path(folder) / edge, f"path_{edge}")
        value = points.get(0, {}).get("arrival")
        if value is None:
            raise CheckError(f"ngspice measured no {edge} arrival on the timed path at {corner}")
        results[edge] = value
    return results


def path_rows(chain, corner, libraries, build="build"):
    folder = Path(build, "paths", corner)
    sta = sta_arrivals(chain, libraries, folder / "sta")
    spice = spice_arrivals(chain, corner, folder / "spice", build)
    rows = []
    for edge in ("rise", "fall"):
        error = relative(sta[edge], spice[edge])
        rows.append(Row("timed_path", f"{chain['top']}/{corner}/{edge}", sta[edge] * 1e12,
                        spice[edge] * 1e12, "ps", error * 100, PATH_BOUND * 100, "%", abs(error) <= PATH_BOUND))
    return rows
