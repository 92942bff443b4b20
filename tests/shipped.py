import os
from pathlib import Path


def kit_folder() -> Path:
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home, "FLOW_HOME is not set"
    folder = Path(flow_home) / "platforms" / "asap7" / "lib" / "NLDM"
    assert folder.is_dir(), f"{folder} is missing"
    return folder
