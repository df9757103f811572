import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from bazra_meas import MeasError
from bazra_meas.loop import loop_figures, loop_gain, phase_margin, read_ac
from helpers import CASES, run_cli

# the loop of known_loop.sp: a transconductor from b into y, and y back to b through a
# series resistor into a capacitive input
GM = 1e-3
RY = 1e6
CY = 15e-12
RS = 10e3
CB = 1e-12


def return_ratio(freq, pole=True, scale=1.0):
    s = 2j * np.pi * np.asarray(freq)
    node = 1 / (1 / RY + s * CY + 1 / (RS + 1 / (s * CB)))
    divider = 1 + s * RS * CB if pole else 1
    return scale * GM * node / divider


def exact_margin(**shape):
    crossing = brentq(lambda f: abs(return_ratio(f, **shape)) - 1, 1e5, 1e9, xtol=1e-3)
    return crossing, 180 + float(np.angle(return_ratio(crossing, **shape), deg=True))


def test_the_case_tells_a_left_out_pole_and_a_factor_of_two():
    # the tolerances below are far tighter than either slip moves the margin
    _, margin = exact_margin()
    assert margin == pytest.approx(62.60, abs=0.01)
    assert exact_margin(pole=False)[1] - margin > 25
    assert margin - exact_margin(scale=2)[1] > 10


@pytest.mark.parametrize("name, tolerance", [("split", 1e-5), ("across", 1e-3)])
def test_both_breaks_read_the_return_ratio(name, tolerance):
    freq, gain = loop_gain(CASES, name)
    assert np.max(np.abs(gain / return_ratio(freq) - 1)) < tolerance


def test_margins_of_the_known_loop():
    crossing, margin = exact_margin()
    figures = loop_figures(CASES, ["split", "across"])
    for name in ("split", "across"):
        assert figures[f"fu_{name}_hz"] == pytest.approx(crossing, rel=1e-3)
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["pm_min_deg"] == min(figures["pm_split_deg"], figures["pm_across_deg"])


def test_margin_read_across_the_phase_seam():
    # the phase falls through -180 degrees at the crossing, 1.05 MHz, between two
    # points, where np.angle jumps from -180 to +180
    freq = np.logspace(5, 7, 41)
    phase = -180 - 10 * np.log10(freq / 1.05e6)
    gain = (1.05e6 / freq) * np.exp(1j * np.radians(phase))
    crossing, margin = phase_margin(freq, gain)
    assert crossing == pytest.approx(1.05e6, rel=1e-9)
    assert margin == pytest.approx(0, abs=1e-9)


def test_cli_prints_each_loop():
    result = run_cli("loop", CASES, "split", "across")
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["fu_split_hz", "pm_split_deg", "fu_across_hz", "pm_across_deg", "pm_min_deg"]


def test_missing_run_fails(tmp_path):
    shutil.copy(CASES / "loop_across_series.dat", tmp_path)
    result = run_cli("loop", tmp_path, "across")
    assert result.returncode != 0 and "loop_across_shunt.dat" in result.stderr and not result.stdout


def test_real_column_fails(tmp_path):
    (tmp_path / "a.dat").write_text(" frequency  y  y  b\n 1e3  1 0 2\n 1e4  1 0 2\n")
    with pytest.raises(MeasError, match="'b' is not a real and imaginary pair"):
        read_ac(tmp_path / "a.dat")


def test_loop_without_crossing_fails():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(MeasError, match="never falls through 1"):
        phase_margin(freq, 0.5 / (1 + 1j * freq / 1e6))


def test_series_resistor_that_reads_reactive_fails(tmp_path):
    for run in ("series", "shunt"):
        shutil.copy(CASES / f"loop_across_{run}.dat", tmp_path / f"loop_bad_{run}.dat")
    path = tmp_path / "loop_bad_series.dat"
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    # b's imaginary part, so that b - y reads a capacitor at the first frequency
    fields[4] = f"{float(fields[2]) + 5e3:.8e}"
    path.write_text("\n".join([lines[0], " " + "  ".join(fields), *lines[2:]]) + "\n")
    with pytest.raises(MeasError, match="not a resistance"):
        loop_gain(tmp_path, "bad")
