import numpy as np
import pytest

from bazra_meas import MeasError
from bazra_meas.rapp import (compression_point, drive_peak, fit_limiter, fit_supply, pae_pct,
                             response)
from helpers import run_cli


def test_drive_peak_of_zero_dbm():
    # 1 mW available from 50 ohm gives 0.316 V peak at a matched input
    assert drive_peak(0.0) == pytest.approx(np.sqrt(0.1), rel=1e-12)


def test_linear_region_gives_half_the_thevenin_gain():
    pout, mean_square = response(10.0, 1e3, 2.0, -20.0)
    assert pout[0] == pytest.approx(-20 + 20 * np.log10(5), abs=1e-6)
    assert mean_square[0] == pytest.approx((5 * drive_peak(-20.0)) ** 2 / 2, rel=1e-6)


def test_hard_limit_is_the_square_wave_fundamental():
    # far into saturation the load sees a square wave of vsat / 2, whose fundamental is
    # 4 / pi of it: 2.1 dB above what the envelope formula gives
    vsat = 1.2
    pout, _ = response(20.0, vsat, 30.0, 20.0)
    expected = 10 * np.log10((4 / np.pi * vsat / 2) ** 2 / 100 / 1e-3)
    assert pout[0] == pytest.approx(expected, abs=0.05)


def test_fit_recovers_a_known_limiter():
    gain, vsat, p = 12.0, 1.5, 1.7
    pin = np.array([-40.0, -10.0, -6.0, 2.0, 4.0])
    pout, _ = response(gain, vsat, p, pin)
    fitted = fit_limiter(pin, pout)
    assert fitted[:3] == pytest.approx((gain, vsat, p), rel=1e-3)
    assert np.max(np.abs(fitted[3])) < 1e-4


def test_fit_does_not_depend_on_point_order():
    pin = np.array([4.0, -40.0, 2.0, -10.0, -6.0])
    pout, _ = response(9.0, 0.8, 2.5, pin)
    forward = fit_limiter(pin, pout)[:3]
    backward = fit_limiter(pin[::-1], pout[::-1])[:3]
    assert forward == pytest.approx(backward, rel=1e-4)
    assert forward == pytest.approx((9.0, 0.8, 2.5), rel=1e-3)


def test_held_gain_fits_vsat_and_p_alone():
    pin = np.array([-10.0, -6.0, 2.0, 4.0])
    pout, _ = response(12.0, 1.5, 1.7, pin)
    fitted = fit_limiter(pin, pout, gain=12.0)
    assert fitted[:3] == pytest.approx((12.0, 1.5, 1.7), rel=1e-3)


def test_held_gain_above_the_points_leaves_a_residual():
    pin = np.array([-10.0, -6.0, 2.0, 4.0])
    pout, _ = response(12.0, 1.5, 1.7, pin)
    gain, _, _, residuals = fit_limiter(pin, pout, gain=12.0 * 10 ** (1.5 / 20))
    assert gain == pytest.approx(12.0 * 10 ** (1.5 / 20))
    assert np.max(np.abs(residuals)) > 0.1


def test_held_gain_must_be_positive():
    with pytest.raises(MeasError):
        fit_limiter([-10.0, 0.0, 2.0], [5.0, 10.0, 12.0], gain=0.0)


def test_fit_refuses_too_few_or_bad_points():
    with pytest.raises(MeasError):
        fit_limiter([-10.0, 0.0], [5.0, 12.0])
    with pytest.raises(MeasError):
        fit_limiter([-10.0, 0.0, 2.0], [5.0, np.nan, 12.0])


def test_supply_fit_recovers_iq_and_a():
    mean_square = np.array([0.0, 0.02, 0.05, 0.3, 0.4])
    current = 0.045 + 0.08 * mean_square
    iq, a, residuals = fit_supply(current, mean_square)
    assert (iq, a) == pytest.approx((0.045, 0.08), rel=1e-9)
    assert np.max(np.abs(residuals)) < 1e-12
    assert fit_supply(current[::-1], mean_square[::-1])[:2] == pytest.approx((iq, a), rel=1e-9)


def test_pae_of_known_powers():
    # 100 mW out for 1 mW in from 500 mW of supply
    assert pae_pct(0.0, 20.0, 0.5) == pytest.approx(19.8, rel=1e-9)


def test_compression_point_of_a_known_limiter():
    pin = np.arange(-30.0, 8.5, 0.5)
    pout, _ = response(12.0, 1.5, 2.0, pin)
    fine = np.arange(-30.0, 8.0, 0.001)
    fine_out, _ = response(12.0, 1.5, 2.0, fine)
    drop = (fine_out[0] - fine[0]) - (fine_out - fine)
    expected = fine_out[np.nonzero(drop >= 1.0)[0][0]]
    assert compression_point(pin, pout) == pytest.approx(expected, abs=0.02)


def test_compression_point_needs_compression_and_order():
    pin = np.arange(-30.0, -10.0, 1.0)
    with pytest.raises(MeasError, match="falls at most"):
        compression_point(pin, pin + 15.0)
    with pytest.raises(MeasError, match="increasing"):
        compression_point(pin[::-1], pin[::-1] + 15.0)


def test_model_command_fails_outside_signoff():
    result = run_cli("model", "--osdi", "build/model/bazra_pa.osdi")
    assert result.returncode == 1
    assert "not set" in result.stderr
