import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session", autouse=True)
def _xschem_home(tmp_path_factory):
    """xschem needs a .xschem folder in HOME before it writes a netlist."""
    home = Path(os.environ.get("HOME") or tmp_path_factory.mktemp("home"))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)


def need(tool: str):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH; the tests of the layout flow cannot run")
