import math

import numpy as np
import pytest

from measure.data import MeasureError
from measure.noise import body_squares, integrated, noise, read_raw

FREQUENCY = np.logspace(1, 7, 61)


def write_raw(path, vectors):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        for k, name in enumerate(names):
            lines.append(f"{point if k == 0 else ''}\t{vectors[name][point]:.12e}")
    path.write_text("\n".join(lines) + "\n")


def write_case(folder, amplifier=100e-9, head=1e-9, block="xladder", body=40e3, instance="xrt1"):
    flat = np.ones_like(FREQUENCY)
    write_raw(folder / "noise.raw", {
        "frequency": FREQUENCY,
        "onoise_spectrum": amplifier * flat,
        f"onoise_r.xdut.{block}.{instance}.rend1": head * flat,
        f"onoise_r.xdut.{block}.{instance}.rend2": head * flat,
    })
    (folder / "poly.dat").write_text(
        " head_ladder body_ladder head_soft\n 4.0e+01 %.6e 1.1e+02\n" % body)


def figures(folder):
    return dict(noise(folder))


def test_flat_spectrum_with_ladder_bodies(tmp_path):
    write_case(tmp_path)
    result = figures(tmp_path)
    total = math.sqrt(100e-9 ** 2 + (1e-9 * math.sqrt(1000)) ** 2)
    assert result["density_1k_nv"] == pytest.approx(total * 1e9, rel=1e-3)
    assert result["rms_100k_uv"] == pytest.approx(total * math.sqrt(1e5 - 10) * 1e6, rel=1e-3)
    assert result["rms_100k_simulated_uv"] == pytest.approx(100e-9 * math.sqrt(1e5 - 10) * 1e6, rel=1e-3)
    assert result["poly_share_1k_pct"] == pytest.approx(100 * 1000e-18 / total ** 2, rel=1e-3)


def test_soft_start_bodies_scale_by_the_ladder_sheet(tmp_path):
    write_case(tmp_path, block="xsoft")
    result = figures(tmp_path)
    sheet = 40e3 / body_squares(3.2, 60.5)
    ratio = sheet * body_squares(0.35, 15.6) / 110
    total = math.sqrt(100e-9 ** 2 + 1e-18 * ratio)
    assert result["density_10k_nv"] == pytest.approx(total * 1e9, rel=1e-3)


def test_extracted_core_resistor_is_left_as_simulated(tmp_path):
    write_case(tmp_path, block="xcore", instance="x203.x0")
    result = figures(tmp_path)
    assert result["density_1k_nv"] == pytest.approx(100.0, rel=1e-6)
    assert result["poly_share_1k_pct"] == pytest.approx(0.0, abs=1e-9)


def test_integral_of_a_falling_density():
    # 1/f power from 10 Hz to 1 kHz: rms = k sqrt(ln 100)
    frequency = np.logspace(1, 4, 31)
    density = 1e-6 / np.sqrt(frequency)
    assert integrated(frequency, density, 10, 1e3) == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-3)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(MeasureError):
        integrated(FREQUENCY, np.ones_like(FREQUENCY), 1, 1e5)


def test_unknown_poly_resistor_fails(tmp_path):
    write_case(tmp_path, block="xnew")
    with pytest.raises(MeasureError, match="no body to head ratio"):
        noise(tmp_path)


def test_body_not_above_head_fails(tmp_path):
    write_case(tmp_path, body=100.0)
    with pytest.raises(MeasureError, match="out of order"):
        noise(tmp_path)


def test_garbled_raw_fails(tmp_path):
    write_case(tmp_path)
    text = (tmp_path / "noise.raw").read_text().replace("Values:", "Numbers:")
    (tmp_path / "noise.raw").write_text(text)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "noise.raw")


def test_truncated_raw_fails(tmp_path):
    write_case(tmp_path)
    lines = (tmp_path / "noise.raw").read_text().splitlines()
    (tmp_path / "noise.raw").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "noise.raw")


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        noise(tmp_path)
