import re

import numpy as np
import pytest

from bazra_meas import MeasError, ring_figures, slowest_ring
from helpers import run_cli, write_wrdata

KICK = 0.2e-9
START = 0.35e-9
STOP = 3.2e-9


def uneven_time(seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-12, 1e-12, int(STOP / 0.3e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < STOP], STOP)


def ring(time, frequency, q, amplitude=1e-3):
    # a damped sinusoid from the kick on, natural frequency and Q as given
    omega = 2 * np.pi * frequency
    decay = omega / (2 * q)
    after = np.clip(time - KICK, 0, None)
    return np.where(time > KICK,
                    amplitude * np.exp(-decay * after) * np.sin(np.sqrt(omega**2 - decay**2) * after),
                    0.0)


def idle_and_slow(time):
    # idle level, plus the base line's rc recovery and a supply ring at 1 GHz
    after = np.clip(time - KICK, 0, None)
    slow = 20e-3 * np.exp(-after / 0.6e-9) + 5e-3 * np.exp(-after / 2e-9) * np.sin(2e9 * np.pi * after)
    return 0.9 + np.where(time > KICK, slow, 0.0)


@pytest.mark.parametrize("frequency, q", [(24e9, 10), (30e9, 40), (12e9, 5)])
def test_damped_sinusoid_of_known_q(tmp_path, frequency, q):
    time = uneven_time()
    write_wrdata(tmp_path / "cm.dat", time, {"cm_e": idle_and_slow(time) + ring(time, frequency, q)})
    found_frequency, found_q = slowest_ring(tmp_path / "cm.dat", START)
    assert found_frequency == pytest.approx(frequency * np.sqrt(1 - 1 / (4 * q**2)), rel=0.02)
    assert found_q == pytest.approx(q, rel=0.1)


@pytest.mark.parametrize("first, second", [((24e9, 4), (33e9, 18)), ((33e9, 18), (24e9, 4))],
                         ids=["slow_second", "slow_first"])
def test_slowest_of_two_rings_in_one_record(tmp_path, first, second):
    # the fast ring is four times larger, so it dominates the start of the record
    time = uneven_time()
    signal = idle_and_slow(time)
    for (frequency, q), amplitude in ((first, 4e-3 if first[1] < 10 else 1e-3),
                                      (second, 4e-3 if second[1] < 10 else 1e-3)):
        signal = signal + ring(time, frequency, q, amplitude)
    write_wrdata(tmp_path / "cm.dat", time, {"cm_e": signal})
    frequency, q = slowest_ring(tmp_path / "cm.dat", START)
    assert frequency == pytest.approx(33e9, rel=0.02)
    assert q == pytest.approx(18, rel=0.1)


@pytest.mark.parametrize("emitters, collectors", [((20e9, 6), (40e9, 25)), ((40e9, 25), (20e9, 6))],
                         ids=["slow_on_collectors", "slow_on_emitters"])
def test_slowest_over_columns(tmp_path, emitters, collectors):
    time = uneven_time(seed=2)
    write_wrdata(tmp_path / "cm.dat", time, {
        "cm_e": idle_and_slow(time) + ring(time, *emitters),
        "cm_c": 2.0 + ring(time, *collectors, amplitude=2e-3)})
    frequency, q = slowest_ring(tmp_path / "cm.dat", START)
    assert frequency == pytest.approx(40e9, rel=0.02)
    assert q == pytest.approx(25, rel=0.1)


def test_ring_that_does_not_decay(tmp_path):
    time = uneven_time()
    omega = 2 * np.pi * 30e9
    oscillation = np.where(time > KICK, 1e-3 * np.sin(omega * (time - KICK)), 0.0)
    write_wrdata(tmp_path / "cm.dat", time, {"cm_e": idle_and_slow(time) + oscillation})
    _, q = slowest_ring(tmp_path / "cm.dat", START)
    assert q > 1e3


def test_cli_format(tmp_path):
    time = uneven_time()
    write_wrdata(tmp_path / "hi.dat", time, {"cm_e": idle_and_slow(time) + ring(time, 24e9, 10)})
    write_wrdata(tmp_path / "lo.dat", time, {"cm_e": idle_and_slow(time) + ring(time, 20e9, 16)})
    result = run_cli("ring", f"hi={tmp_path / 'hi.dat'}", f"lo={tmp_path / 'lo.dat'}",
                     "--start", str(START))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["cm_q_hi", "cm_f_hi_ghz", "cm_q_lo", "cm_f_lo_ghz"]
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?\d+\.\d+", line) for line in lines)
    assert float(lines[0].split(" = ")[1]) == pytest.approx(10, rel=0.1)
    assert float(lines[2].split(" = ")[1]) == pytest.approx(16, rel=0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="absent.dat"):
        ring_figures({"hi": tmp_path / "absent.dat"}, START)


GARBLES = {
    "empty": ("", "empty file"),
    "text_value": (None, "not a number"),
    "binary": ("\x00\x01\x02garbage\x7f\n", "expected time"),
    "no_signal": (" time\n 0\n 1e-9\n", "no signal column"),
}


@pytest.mark.parametrize("how", GARBLES)
def test_garbled_file_fails(tmp_path, how):
    time = uneven_time()
    write_wrdata(tmp_path / "good.dat", time, {"cm_e": idle_and_slow(time) + ring(time, 24e9, 10)})
    text, message = GARBLES[how]
    if text is None:
        lines = (tmp_path / "good.dat").read_text().splitlines(keepends=True)
        lines[50] = lines[50].replace("e", "x", 1)
        text = "".join(lines)
    path = tmp_path / f"{how}.dat"
    path.write_text(text)
    with pytest.raises(MeasError, match=re.escape(path.name)) as error:
        ring_figures({"hi": path}, START)
    assert message in str(error.value)


def test_flat_record_fails(tmp_path):
    # a kick that never arrived must not read as a well-damped ring
    time = uneven_time()
    write_wrdata(tmp_path / "flat.dat", time, {"cm_e": np.full_like(time, 0.9)})
    with pytest.raises(MeasError, match="flat.dat"):
        ring_figures({"hi": tmp_path / "flat.dat"}, START)


@pytest.mark.parametrize("how", ["missing", "text_value"])
def test_cli_failure(tmp_path, how):
    path = tmp_path / f"{how}.dat"
    if how != "missing":
        time = uneven_time()
        write_wrdata(tmp_path / "good.dat", time, {"cm_e": idle_and_slow(time) + ring(time, 24e9, 10)})
        lines = (tmp_path / "good.dat").read_text().splitlines(keepends=True)
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("".join(lines))
    result = run_cli("ring", f"hi={path}", "--start", str(START))
    assert result.returncode != 0
    assert result.stdout == ""
    assert path.name in result.stderr and len(result.stderr.splitlines()) == 1
