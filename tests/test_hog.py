import numpy as np
import pytest

from bazra_meas import MeasError
from bazra_meas.hog import hog_figures
from bazra_meas.raw import read_raw
from bazra_meas.tran import mean_over
from helpers import run_cli, write_raw

CORE = "xdut.xcore.xcb"
JUNCTIONS = f"{CORE}.xq[pn]*.t"
SIDES = {"xdut.xcore.e_p": f"{CORE}.ep*", "xdut.xcore.e_n": f"{CORE}.en*"}
WINDOW = (10e-9, 12e-9)


def core_record(path, rises, drops, extra=None):
    """Eight devices with constant rises, constant ballast drops and a 24 GHz ripple on each."""
    time = np.concatenate(([0.0], np.linspace(9e-9, 12e-9, 3001)))
    ripple = 0.02 * np.sin(2 * np.pi * 24e9 * time)
    vectors = {"v(xdut.xcore.e_p)": 0.03 + ripple, "v(xdut.xcore.e_n)": 0.03 - ripple}
    for index, side in enumerate("pn"):
        for slice in range(4):
            number = 4 * index + slice
            vectors[f"v({CORE}.xq{side}{slice + 1}.t)"] = rises[number] + 0 * time
            common = vectors[f"v(xdut.xcore.e_{side})"]
            vectors[f"v({CORE}.e{side}{slice + 1})"] = common + drops[number] + 0.5 * ripple
    # the replica and the shunt diode have thermal nodes too, outside the pattern
    vectors[f"v({CORE}.xqr.t)"] = 70 + 0 * time
    vectors[f"v({CORE}.xqsh.t)"] = 3 + 0 * time
    vectors.update(extra or {})
    write_raw(path, time, vectors)


def test_mean_over_of_a_ramp_and_whole_cycles():
    time = np.linspace(0, 10e-9, 7)
    assert mean_over(time, time * 1e9, 2e-9, 6e-9) == pytest.approx(4.0)
    time = np.linspace(0, 2e-9, 4801)
    tone = 1.5 + np.sin(2 * np.pi * 24e9 * time)
    assert mean_over(time, tone, 0, 2e-9) == pytest.approx(1.5, abs=1e-9)


def test_known_rise_and_share(tmp_path):
    rises = [40, 41, 42, 43, 44, 45, 46, 47]
    drops = [0.04, 0.04, 0.04, 0.06, 0.05, 0.05, 0.05, 0.05]
    core_record(tmp_path / "hog.raw", rises, drops)
    figures = hog_figures(tmp_path / "hog.raw", WINDOW, JUNCTIONS, SIDES, 8)
    assert figures["tj_rise_max_k"] == pytest.approx(47)
    # 0.06 over the side's mean of 0.045
    assert figures["slice_max_ratio"] == pytest.approx(4 / 3, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picked_in_either_order(tmp_path, order):
    rises = [30, 55, 31, 32, 33, 34, 35, 36][::order]
    drops = [0.05, 0.05, 0.05, 0.05, 0.02, 0.08, 0.05, 0.05][::order]
    core_record(tmp_path / "hog.raw", rises, drops)
    figures = hog_figures(tmp_path / "hog.raw", WINDOW, JUNCTIONS, SIDES, 8)
    assert figures["tj_rise_max_k"] == pytest.approx(55)
    assert figures["slice_max_ratio"] == pytest.approx(1.6, rel=1e-6)


def test_cli_prints_both_figures(tmp_path):
    core_record(tmp_path / "hog.raw", [50] * 8, [0.045] * 8)
    result = run_cli("hog", tmp_path / "hog.raw", "--window", "10e-9:12e-9", "--junctions", JUNCTIONS,
                     "--side", f"xdut.xcore.e_p={CORE}.ep*", "--side", f"xdut.xcore.e_n={CORE}.en*",
                     "--count", 8)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["tj_rise_max_k = 50.0000", "slice_max_ratio = 1.0000"]


def test_no_thermal_node_fails(tmp_path):
    core_record(tmp_path / "hog.raw", [50] * 8, [0.045] * 8)
    with pytest.raises(MeasError, match="0 vectors match"):
        hog_figures(tmp_path / "hog.raw", WINDOW, "xdut.xcore.xcb.q[pn]*.t", SIDES, 8)


def test_count_other_than_eight_fails(tmp_path):
    core_record(tmp_path / "hog.raw", [50] * 8, [0.045] * 8,
                extra={f"v({CORE}.xqp5.t)": np.full(3002, 50.0)})
    with pytest.raises(MeasError, match="9 vectors match"):
        hog_figures(tmp_path / "hog.raw", WINDOW, JUNCTIONS, SIDES, 8)


def test_missing_ballast_nets_fail(tmp_path):
    core_record(tmp_path / "hog.raw", [50] * 8, [0.045] * 8)
    with pytest.raises(MeasError, match="no vector matches"):
        hog_figures(tmp_path / "hog.raw", WINDOW, JUNCTIONS, {"xdut.xcore.e_p": f"{CORE}.rp*"}, 8)


def test_window_outside_record_fails(tmp_path):
    core_record(tmp_path / "hog.raw", [50] * 8, [0.045] * 8)
    with pytest.raises(MeasError, match="outside the record"):
        hog_figures(tmp_path / "hog.raw", (10e-9, 14e-9), JUNCTIONS, SIDES, 8)


def test_missing_file_fails(tmp_path):
    result = run_cli("hog", tmp_path / "none.raw", "--window", "10e-9:12e-9", "--junctions", JUNCTIONS,
                     "--side", f"xdut.xcore.e_p={CORE}.ep*", "--count", 8)
    assert result.returncode != 0 and "none.raw" in result.stderr and not result.stdout


def test_truncated_file_fails(tmp_path):
    core_record(tmp_path / "hog.raw", [50] * 8, [0.045] * 8)
    content = (tmp_path / "hog.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(content[:-100])
    with pytest.raises(MeasError, match="bytes of data"):
        read_raw(tmp_path / "cut.raw")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "hog.raw").write_text("Title: hog\nPlotname: Transient Analysis\nno data\n")
    with pytest.raises(MeasError, match="not an ngspice raw file"):
        read_raw(tmp_path / "hog.raw")


def test_nan_fails(tmp_path):
    core_record(tmp_path / "hog.raw", [50] * 7 + [np.nan], [0.045] * 8)
    with pytest.raises(MeasError, match="NaN"):
        read_raw(tmp_path / "hog.raw")
