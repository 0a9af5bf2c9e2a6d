import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))


def write_wrdata(path, columns):
    """A file laid out as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    length = len(columns[names[0]])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for k in range(length):
        lines.append(" " + " ".join(f"{float(columns[name][k]): .8e}" for name in names))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


@pytest.fixture
def cases():
    return CASES
