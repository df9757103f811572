import numpy as np
import pytest

from bazra_meas import MeasError
from bazra_meas.settle import settle_figures, settling_time
from helpers import run_cli, write_wrdata

TAU = 20e-9


def exponential(path, rising=True):
    # 1 - exp(-t / tau) is within 1% of its end after tau ln(100) = 92.10 ns
    time = np.linspace(0, 1e-6, 20001)
    shape = 1 - np.exp(-time / TAU)
    current = 1e-3 * (shape if rising else 2 - shape)
    write_wrdata(path, time, {"i_pair": current, "i_drv": np.full_like(time, 5e-3)})
    return time, current


@pytest.mark.parametrize("rising", [True, False])
def test_exponential_settles_at_tau_ln100(tmp_path, rising):
    time, current = exponential(tmp_path / "p.dat", rising)
    found = settling_time(time, current, 0, 1e-6, 0.01)
    assert found == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_figures_name_segment_and_column(tmp_path):
    exponential(tmp_path / "p.dat")
    figures = settle_figures(tmp_path / "p.dat", {"up": (0, 1e-6)}, (0.5e-6, 1e-6), 0.01)
    assert figures["settle_up_pair_ns"] == pytest.approx(92.10, rel=2e-3)
    assert figures["settle_up_drv_ns"] == 0
    # exp(-25) against exp(-50): far below 0.01%
    assert abs(figures["err_pair_pct"]) < 1e-6
    assert figures["err_drv_pct"] == 0


def test_drift_sign(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    write_wrdata(tmp_path / "p.dat", time, {"i_pair": 1e-3 + 1e-4 * (time > 0.6e-6)})
    figures = settle_figures(tmp_path / "p.dat", {"up": (0, 0.5e-6)}, (0.5e-6, 1e-6), 0.01)
    assert figures["err_pair_pct"] == pytest.approx(10)


def test_no_current_column_fails(tmp_path):
    write_wrdata(tmp_path / "p.dat", np.linspace(0, 1e-6, 11), {"vout": np.ones(11)})
    with pytest.raises(MeasError, match="no i_"):
        settle_figures(tmp_path / "p.dat", {"up": (0, 1e-6)}, (0, 1e-6), 0.01)


def test_segment_outside_record_fails(tmp_path):
    exponential(tmp_path / "p.dat")
    result = run_cli("settle", tmp_path / "p.dat", "--segment", "up:0:2e-6", "--compare", "0:1e-6")
    assert result.returncode != 0 and "outside the record" in result.stderr and not result.stdout


def test_missing_file_fails(tmp_path):
    result = run_cli("settle", tmp_path / "none.dat", "--segment", "up:0:1e-6", "--compare", "0:1e-6")
    assert result.returncode != 0 and "none.dat" in result.stderr and not result.stdout
