import re

import numpy as np
import pytest

from bazra_meas import MeasError, s21_spread, sparam_figures
from helpers import CASES, run_cli, two_port, write_s2p

GRID = np.arange(1, 123) * 0.5e9


def test_known_amplifier():
    # S11 = 0.3+0.4j, S21 = -2.4+3.2j, S12 = 0.05, S22 = -0.2 at every point
    # D = S11 S22 - S12 S21 = (-0.06-0.08j) - (-0.12+0.16j) = 0.06-0.24j, |D|^2 = 0.0612
    # K = (1 - 0.25 - 0.04 + 0.0612) / (2 * 0.05 * 4) = 0.7712 / 0.4 = 1.928
    # B1 = 1 + 0.25 - 0.04 - 0.0612 = 1.1488
    # S21 = 20 log10(4) = 12.0412 dB, S11 = 20 log10(0.5) = -6.0206 dB
    figures = sparam_figures(CASES / "known_amp.s2p")
    assert figures["s21_db"] == pytest.approx(12.0412, abs=1e-3)
    assert figures["k_min"] == pytest.approx(1.928, abs=1e-4)
    assert figures["b1_min"] == pytest.approx(1.1488, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_ngspice_series_resistor():
    # 50 ohm in series between 50 ohm ports: S11 = S22 = 1/3, S21 = S12 = 2/3
    # D = 1/9 - 4/9 = -1/3, K = (1 - 2/9 + 1/9) / (8/9) = 1, B1 = 1 - 1/9 = 0.8889
    figures = sparam_figures(CASES / "series50.s2p")
    assert figures["s21_db"] == pytest.approx(-3.5218, abs=1e-3)
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-4)
    assert figures["b1_min"] == pytest.approx(0.8889, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-9.5424, abs=1e-3)


def test_s21_interpolated_in_complex_plane(tmp_path):
    # S21 goes from 4 at 20 GHz to 4j at 28 GHz, so 2+2j at 24 GHz: 9.0309 dB
    # (a magnitude interpolation would read 12.04 dB)
    freq = [1e9, 20e9, 28e9, 60e9]
    s = [two_port(0.1, s21, 0.01, 0.1) for s21 in (4, 4, 4j, 4j)]
    write_s2p(tmp_path / "rotate.s2p", freq, s)
    assert sparam_figures(tmp_path / "rotate.s2p")["s21_db"] == pytest.approx(9.0309, abs=1e-3)


# base: S11 = 0.5, S21 = 4, S12 = 0.05, S22 = -0.2, D = -0.3, K = 0.8 / 0.4 = 2, B1 = 1.12
# worse: S12 = 0.1, D = -0.5, K = (0.71 + 0.25) / 0.8 = 1.2, B1 = 1.21 - 0.25 = 0.96
# worst, out of band: S12 = 0.2, D = -0.9, K = (0.71 + 0.81) / 1.6 = 0.95, B1 = 0.40
BASE = two_port(0.5, 4, 0.05, -0.2)


@pytest.mark.parametrize("inside, outside", [(1e9, 0.5e9), (60e9, 60.5e9)],
                         ids=["first", "last"])
def test_stability_worst_at_band_edge(tmp_path, inside, outside):
    s = np.array([BASE] * len(GRID))
    s[GRID == inside] = two_port(0.5, 4, 0.1, -0.2)
    s[GRID == outside] = two_port(0.5, 4, 0.2, -0.2)
    write_s2p(tmp_path / "edge.s2p", GRID, s)
    figures = sparam_figures(tmp_path / "edge.s2p")
    assert figures["k_min"] == pytest.approx(1.2, abs=1e-4)
    assert figures["b1_min"] == pytest.approx(0.96, abs=1e-4)


@pytest.mark.parametrize("inside, outside", [(23e9, 22.5e9), (25e9, 25.5e9)],
                         ids=["first", "last"])
def test_match_worst_at_band_edge(tmp_path, inside, outside):
    # 20 log10(0.7) = -3.0980 dB in band, 0.9 just outside must be ignored
    s = np.array([BASE] * len(GRID))
    s[GRID == inside] = two_port(0.7, 4, 0.05, -0.2)
    s[GRID == outside] = two_port(0.9, 4, 0.05, -0.2)
    write_s2p(tmp_path / "edge.s2p", GRID, s)
    assert sparam_figures(tmp_path / "edge.s2p")["s11_max_db"] == pytest.approx(-3.0980, abs=1e-3)


@pytest.mark.parametrize("gains", [(8, 2, 4), (2, 4, 8)], ids=["high_first", "low_first"])
def test_spread(tmp_path, gains):
    # 20 log10(8 / 2) = 12.0412 dB
    paths = []
    for index, gain in enumerate(gains):
        paths.append(tmp_path / f"t{index}.s2p")
        write_s2p(paths[-1], GRID, [two_port(0.5, gain, 0.05, -0.2)] * len(GRID))
    assert s21_spread(paths) == pytest.approx(12.0412, abs=1e-3)


def test_spread_needs_two_files():
    with pytest.raises(MeasError):
        s21_spread([CASES / "known_amp.s2p"])


def test_cli_format():
    result = run_cli("sparams", "tests/cases/series50.s2p")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["s21_db", "k_min", "b1_min", "s11_max_db"]
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?\d+\.\d+", line) for line in lines)

    result = run_cli("spread", "tests/cases/series50.s2p", "tests/cases/known_amp.s2p")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "s21_spread_db" and float(value) == pytest.approx(15.563, abs=1e-3)


def test_cli_label():
    plain = run_cli("sparams", "tests/cases/series50.s2p").stdout.splitlines()
    labelled = run_cli("sparams", "tests/cases/series50.s2p", "--label", "bare").stdout.splitlines()
    assert labelled == ["bare_" + line for line in plain]


def garble(text, how):
    lines = text.splitlines(keepends=True)
    if how == "empty":
        return ""
    if how == "header_only":
        return "".join(line for line in lines if line[0] in "!#")
    if how == "short_row":
        lines[10] = " ".join(lines[10].split()[:-1]) + "\n"
        return "".join(lines)
    if how == "text_value":
        return "".join(lines).replace("6.666667e-01", "6.6666x7e-01", 1)
    if how == "nan":
        return "".join(lines).replace("3.333333e-01", "nan", 1)
    if how == "frequency_order":
        lines[10], lines[11] = lines[11], lines[10]
        return "".join(lines)
    if how == "band_short":
        return "".join(lines[:-10])
    if how == "no_options":
        return "".join(line for line in lines if not line.startswith("#"))
    if how == "binary":
        return "\x00\x01\x02garbage\x7f\n"


GARBLES = {
    "empty": "no '#' option line",
    "header_only": "0 data lines",
    "short_row": "line 11 has 8 fields",
    "text_value": "not a readable Touchstone file",
    "nan": "NaN",
    "frequency_order": "frequency does not increase at line 12",
    "band_short": "does not cover 1 to 60 GHz",
    "no_options": "no '#' option line",
    "binary": "line 1 has 1 fields",
}


@pytest.mark.parametrize("how", GARBLES)
def test_garbled_file_fails(tmp_path, how):
    path = tmp_path / f"{how}.s2p"
    path.write_text(garble((CASES / "series50.s2p").read_text(), how))
    with pytest.raises(MeasError, match=re.escape(path.name)) as error:
        sparam_figures(path)
    assert GARBLES[how] in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="absent.s2p"):
        sparam_figures(tmp_path / "absent.s2p")


@pytest.mark.parametrize("how", ["missing", "short_row"])
def test_cli_failure(tmp_path, how):
    path = tmp_path / f"{how}.s2p"
    if how != "missing":
        path.write_text(garble((CASES / "series50.s2p").read_text(), how))
    result = run_cli("sparams", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert path.name in result.stderr and len(result.stderr.splitlines()) == 1
