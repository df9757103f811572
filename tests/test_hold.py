import numpy as np
import pytest

from bazra_meas import MeasError, hold_figures, sliding_means
from helpers import run_cli, write_wrdata

F0 = 24e9
IDLE = (0.5e-9, 1e-9)
DRIVE = (1e-9, 41e-9)
WINDOW = 1e-9


def uneven_time(stop, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 3e-12, int(stop / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def bump(time, centre, height, half_width=5e-9):
    return height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)


def record(path, bumps, idle=40e-3, line_idle=0.8, line_gain=2.0, ripple=20e-3):
    # a triangle of half width 5 ns, averaged over 1 ns at its apex, keeps 95% of its height
    # the 24 GHz ripple has whole cycles in every 1 ns window, so it averages out
    time = uneven_time(DRIVE[1])
    excess = sum(bump(time, centre, height) for centre, height in bumps)
    ripple = ripple * np.sin(2 * np.pi * F0 * time) * (time > DRIVE[0])
    write_wrdata(path, time, {"i_pair": idle + excess + ripple, "v(v_line)": line_idle + line_gain * excess})
    return time


def test_triangle_of_known_peak(tmp_path):
    record(tmp_path / "hold.dat", [(20e-9, 40e-3)])
    figures = hold_figures(tmp_path / "hold.dat", IDLE, DRIVE, WINDOW)
    assert figures["pair_idle_ma"] == pytest.approx(40, rel=1e-4)
    assert figures["pair_peak_ma"] == pytest.approx(78, rel=1e-3)
    assert figures["hold_ratio"] == pytest.approx(1.95, rel=1e-3)
    assert figures["peak_start_ns"] == pytest.approx(19.5, abs=0.02)
    assert figures["line_idle_v"] == pytest.approx(0.8, rel=1e-4)
    assert figures["line_peak_v"] == pytest.approx(0.876, rel=1e-3)


@pytest.mark.parametrize("first, second", [(30e-3, 20e-3), (20e-3, 30e-3)],
                         ids=["first_higher", "second_higher"])
def test_highest_of_two(tmp_path, first, second):
    record(tmp_path / "hold.dat", [(12e-9, first), (30e-9, second)])
    figures = hold_figures(tmp_path / "hold.dat", IDLE, DRIVE, WINDOW)
    higher = max(first, second)
    assert figures["pair_peak_ma"] == pytest.approx(40 + 0.95e3 * higher, rel=1e-3)
    assert figures["peak_start_ns"] == pytest.approx(11.5 if first > second else 29.5, abs=0.02)


def test_peak_at_the_end_of_the_drive(tmp_path):
    # a rise that is still going at 41 ns peaks in the last window
    time = uneven_time(DRIVE[1])
    current = 40e-3 + 1e6 * np.clip(time - 1e-9, 0, None)
    write_wrdata(tmp_path / "hold.dat", time, {"i_pair": current, "v_line": np.full_like(time, 0.8)})
    figures = hold_figures(tmp_path / "hold.dat", IDLE, DRIVE, WINDOW)
    assert figures["pair_peak_ma"] == pytest.approx(40 + 39.5, rel=1e-4)
    assert figures["peak_start_ns"] == pytest.approx(40, abs=1e-6)


def test_sliding_means_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    starts, ends, means = sliding_means(time, time, 0, 10e-9, 1e-9, 0.25e-9)
    assert len(starts) == 37 and ends[-1] == 10e-9
    assert np.allclose(means, starts + 0.5e-9)


def test_reversed_current_fails(tmp_path):
    time = record(tmp_path / "hold.dat", [(20e-9, 40e-3)])
    write_wrdata(tmp_path / "reversed.dat", time, {"i_pair": np.full_like(time, -40e-3),
                                                   "v_line": np.full_like(time, 0.8)})
    with pytest.raises(MeasError, match="sign is reversed"):
        hold_figures(tmp_path / "reversed.dat", IDLE, DRIVE, WINDOW)


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 41e-9, 101)
    write_wrdata(tmp_path / "hold.dat", time, {"i_pair": np.full_like(time, 40e-3)})
    with pytest.raises(MeasError, match="no 'v_line'"):
        hold_figures(tmp_path / "hold.dat", IDLE, DRIVE, WINDOW)


def test_short_record_fails(tmp_path):
    time = np.linspace(0, 30e-9, 101)
    write_wrdata(tmp_path / "hold.dat", time, {"i_pair": np.full_like(time, 40e-3),
                                               "v_line": np.full_like(time, 0.8)})
    with pytest.raises(MeasError, match="outside the record"):
        hold_figures(tmp_path / "hold.dat", IDLE, DRIVE, WINDOW)


def test_cli_prints_figures(tmp_path):
    record(tmp_path / "hold.dat", [(20e-9, 40e-3)])
    result = run_cli("hold", tmp_path / "hold.dat", "--idle", "0.5e-9:1e-9", "--drive", "1e-9:41e-9",
                     "--window", "1e-9")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["hold_ratio"]) == pytest.approx(1.95, rel=1e-3)


def test_cli_garbled_file_fails(tmp_path):
    record(tmp_path / "hold.dat", [(20e-9, 40e-3)])
    text = (tmp_path / "hold.dat").read_text().splitlines()
    text[500] = text[500].replace("e-", "x-", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(text) + "\n")
    for name in ("garbled.dat", "none.dat"):
        result = run_cli("hold", tmp_path / name, "--idle", "0.5e-9:1e-9", "--drive", "1e-9:41e-9",
                         "--window", "1e-9")
        assert result.returncode != 0 and name in result.stderr and not result.stdout
