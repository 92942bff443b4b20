from pathlib import Path

from shipped import kit_folder

from poplin.liberty import parse, parse_file, read_header, write


def kit_libraries() -> list[Path]:
    folder = kit_folder()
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

