import gzip
import os
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from poplin.liberty import Attr, Group, parse, parse_file, read_header, write


def kit_libraries() -> list[Path]:
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home, "FLOW_HOME is not set"
    folder = Path(flow_home) / "platforms" / "asap7" / "lib" / "NLDM"
    assert folder.is_dir(), f"{folder} is missing"
    paths = sorted(folder.glob("*.lib")) + sorted(folder.glob("*.lib.gz"))
    assert paths, f"no Liberty files in {folder}"
    return paths


def smallest_invbuf(count: int) -> list[Path]:
    paths = [path for path in kit_libraries() if "INVBUF" in path.name and path.name.endswith(".lib.gz")]
    assert len(paths) >= count, "INVBUF libraries are missing"
    return sorted(paths, key=lambda path: path.stat().st_size)[:count]


def test_every_header_round_trips():
    failed = []
    for path in kit_libraries():
        header = read_header(path)
        cells = header.groups("cell")
        if header.kind != "library" or cells or header.value("delay_model") is None:
            failed.append(f"{path.name}: not a header")
        elif parse(write(header)) != header:
            failed.append(f"{path.name}: round trip differs")
    assert not failed, failed


def test_invbuf_libraries_round_trip():
    for path in smallest_invbuf(2):
        library = parse_file(path)
        assert len(library.groups("cell")) > 10, path.name
        assert parse(write(library)) == library, path.name

        first_cell = library.items.index(library.group("cell"))
        assert read_header(path).items == library.items[:first_cell], path.name


# PEER PARSER

def peer_text(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def same_argument(ours: str, theirs) -> bool:
    try:
        return float(ours) == float(peer_text(theirs))
    except ValueError:
        return ours == peer_text(theirs)


def compare(ours: Group, theirs, where: str, differences: list[str]) -> None:
    where = f"{where}/{ours.kind}({','.join(ours.args)})"
    if ours.kind != theirs.group_name or len(ours.args) != len(theirs.args) or not all(
            same_argument(a, b) for a, b in zip(ours.args, theirs.args)):
        differences.append(f"{where}: group {theirs.group_name} {theirs.args}")
        return

    attrs = [item for item in ours.items if isinstance(item, Attr) and item.name != "define"]
    their_attrs = [(attr.name, len(attr.value) if isinstance(attr.value, list) else 1)
                   for attr in theirs.attributes]
    if [(attr.name, len(attr.values)) for attr in attrs] != their_attrs:
        differences.append(f"{where}: attributes differ")
    defines = [item for item in ours.items if isinstance(item, Attr) and item.name == "define"]
    if len(defines) != len(theirs.defines) or any(len(define.values) != 3 for define in defines):
        differences.append(f"{where}: defines differ")

    groups = [item for item in ours.items if isinstance(item, Group)]
    if len(groups) != len(theirs.groups):
        differences.append(f"{where}: {len(groups)} groups, peer has {len(theirs.groups)}")
        return
    for group, their_group in zip(groups, theirs.groups):
        compare(group, their_group, where, differences)


def test_peer_parser_agrees():
    path = smallest_invbuf(1)[0]
    text = gzip.open(path, "rt").read()
    differences: list[str] = []
    compare(parse(text), parse_liberty(text), "", differences)
    assert not differences, differences[:10]
