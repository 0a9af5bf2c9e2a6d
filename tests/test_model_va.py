import re
import subprocess

import pytest

from measure.data import read_wrdata
from model.__main__ import SOURCE, compile_model

FORBIDDEN = ["cross", "above", "timer", "transition", "idtmod", "absdelay", "last_crossing", "slew", "laplace_"]


def test_model_is_continuous_time():
    text = re.sub(r"//.*", "", SOURCE.read_text())
    used = [word for word in FORBIDDEN if re.search(rf"\b{word}\w*\s*\(", text)]
    assert not used


def operating_point(folder, osdi, rtop, rbot, load):
    deck = folder / "op.sp"
    deck.write_text("\n".join([
        "model operating point", ".control", f"pre_osdi {osdi}", ".endc",
        "vvin vin 0 1.8", "vref vref 0 0.6", f"iload vout 0 {load}",
        "nldo vin 0 vout vref 0 ldo", f".model ldo ldo_model rtop={rtop} rbot={rbot}",
        ".control", "set num_threads=1", "optran 0 0 0 1u 100u 0", "tran 10n 2u",
        "set wr_singlescale", "set wr_vecnames", "wrdata op.dat v(vout)", ".endc", ".end", "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return read_wrdata(folder / "op.dat")["v(vout)"][-1]


@pytest.mark.parametrize("rtop, rbot, expected", [(300e3, 300e3, 1.2), (150e3, 300e3, 0.9)])
@pytest.mark.parametrize("load", [10e-6, 4e-3])
def test_model_regulates_to_its_ladder(tmp_path, rtop, rbot, expected, load):
    osdi = compile_model(tmp_path)
    assert operating_point(tmp_path, osdi, rtop, rbot, load) == pytest.approx(expected, abs=0.005)
