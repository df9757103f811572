import numpy as np
import pytest

from bazra_meas import MeasError
from bazra_meas.burst import burst_figures, read_windows, record
from helpers import run_cli

SPANS = [(1e-9, 61e-9), (91e-9, 151e-9)]
SETTLE = (141e-9, 151e-9)
AFTER = 20e-9
CHANGES = {"temp": 125.0, "vdd": 2.2}
RUNS = {"continuous": {"gap": 0.0}, "burst": {"gap": 30.0}}
LABELS = {"continuous": "ff_cold gap=0.0 temp=125.0 vdd=2.2", "burst": "ff_cold gap=30.0 temp=125.0 vdd=2.2"}
FIGURES = "pair_idle_ma=42.591, pout_settled_dbm=15.042, burst1_pair_peak_ma=86.3"


def write_windows(path, power_dbm, current_ma, rise_k, stop=151):
    """burst.dat as the bench writes it, from functions of a window's start in ns.

    The tone's phase turns by 0.7 rad a window, which the power must not see.
    """
    starts = np.concatenate(([0.5], np.arange(1, stop)))
    ends = np.concatenate(([1.0], np.arange(2, stop + 1)))
    lines = ["time stop tone_i tone_q i_pair v_line tj_p1 tj_p2 tj_p3 tj_p4 tj_n1 tj_n2 tj_n3 tj_n4"]
    for index, (start, end) in enumerate(zip(starts, ends)):
        peak = np.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm(start) / 10)) if index else 0.0
        phase = 0.7 * index
        rises = [rise_k(start) - 0.5 * slice for slice in range(8)]
        values = [start * 1e-9, end * 1e-9, peak / 2 * np.cos(phase), -peak / 2 * np.sin(phase),
                  current_ma(start) * 1e-3, 0.82, *rises]
        lines.append(" ".join(f"{value:.6g}" for value in values))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def steady(value):
    return lambda start: value


def keyed(on, off, first=(1, 61), second=(91, 151)):
    return lambda start: on if first[0] <= start < first[1] or second[0] <= start < second[1] else off


def sagging(dip_db, at_ns):
    """15 dBm in each burst, with a 1 ns dip at_ns into each."""
    def power(start):
        if not (1 <= start < 61 or 91 <= start < 151):
            return -90.0
        into = start - (1 if start < 61 else 91)
        return 15.0 - (dip_db if into == at_ns else 0.0)
    return power


def make_runs(folder, burst_power, continuous_power=steady(15.0), log_lines=None):
    """The sim log and both runs' windows, laid out as make burst leaves them."""
    runs = folder / "spec" / "burst"
    write_windows(runs / "ff_cold_gap_0.0_temp_125.0_vdd_2.2" / "burst.dat", continuous_power,
                  lambda start: 42.6 if start < 1 else 54.0, steady(45.0))
    write_windows(runs / "ff_cold_gap_30.0_temp_125.0_vdd_2.2" / "burst.dat", burst_power,
                  keyed(60.0, 43.0), keyed(44.0, 36.0))
    lines = log_lines or [f"burst {LABELS[name]}: {FIGURES}" for name in RUNS]
    (folder / "sim.log").write_text("\n".join(["signoff sim: 2 runs", *lines,
                                               "Not a sign-off. Schematic of bazra_bias; runs in x"]) + "\n")
    return folder / "sim.log"


def write_record(folder, log):
    return record(log, RUNS, "burst", "ff_cold", CHANGES, SPANS, SETTLE, AFTER, 0.5, folder)


def test_window_power_from_the_tone_parts(tmp_path):
    write_windows(tmp_path / "burst.dat", steady(10.0), steady(40.0), steady(30.0))
    windows = read_windows(tmp_path / "burst.dat")
    assert windows["pout_dbm"][0] == -np.inf
    assert np.allclose(windows["pout_dbm"][1:], 10.0, atol=1e-4)
    assert np.allclose(windows["tj_max_k"], 30.0)


def test_figures_of_a_burst_run(tmp_path):
    write_windows(tmp_path / "burst.dat", sagging(0.3, 30), keyed(60.0, 43.0), keyed(44.0, 36.0))
    figures = burst_figures(tmp_path / "burst.dat", dict(zip(("burst1", "burst2"), SPANS)), SETTLE, AFTER)
    assert figures["pair_idle_ma"] == pytest.approx(43.0)
    assert figures["pout_settled_dbm"] == pytest.approx(15.0, abs=1e-4)
    assert figures["burst1_pout_min_dbm"] == pytest.approx(14.7, abs=1e-4)
    assert figures["burst2_pout_max_dbm"] == pytest.approx(15.0, abs=1e-4)
    assert figures["burst1_pair_peak_ma"] == pytest.approx(60.0)
    assert figures["burst2_pair_last_ma"] == pytest.approx(60.0)
    assert figures["burst1_tj_rise_max_k"] == pytest.approx(44.0)


def test_a_dip_before_20_ns_is_not_judged(tmp_path):
    write_windows(tmp_path / "burst.dat", sagging(3.0, 5), steady(40.0), steady(30.0))
    figures = burst_figures(tmp_path / "burst.dat", {"burst1": SPANS[0]}, SETTLE, AFTER)
    assert figures["burst1_pout_min_dbm"] == pytest.approx(15.0, abs=1e-4)


def test_record_of_two_met_bursts(tmp_path):
    log = make_runs(tmp_path, sagging(0.3, 30))
    (tmp_path / "spec" / "burst" / "ff_cold_gap_0.0_temp_125.0_vdd_2.2" / "rusage.txt").write_text(
        "Total elapsed time (seconds) = 1830.5 \nTotal iterations = 5019\n"
        "Total analysis time (seconds) = 1800.0\nTransient analysis time = 1799.9\n")
    assert write_record(tmp_path, log) == []
    text = (tmp_path / "record.txt").read_text()
    assert "vdd=2.2): 150 windows of 1 ns, analysis 30.0 min, elapsed 30.5 min\n" in text
    assert "settled output power: 15.000 dBm" in text
    assert text.count("(target within 0.5 dB), met") == 2
    assert "idle pair current before the first burst: 42.60 mA (continuous), 43.00 mA (burst)" in text
    assert "-0.300 dB (target within 0.5 dB), met" in text
    row = next(line for line in text.splitlines() if "pair current, highest 1 ns" in line)
    assert row.split()[-2:] == ["60.00", "54.00"]


def test_missed_target_is_written_and_does_not_fail(tmp_path):
    log = make_runs(tmp_path, sagging(0.8, 25))
    assert write_record(tmp_path, log) == []
    text = (tmp_path / "record.txt").read_text()
    assert text.count("-0.800 dB (target within 0.5 dB), missed") == 2
    result = run_cli("burst-record", log, "--run", "continuous:gap=0", "--run", "burst:gap=30",
                     "--corner", "ff_cold", "--temp", "125", "--vdd", "2.2", "--span", "1e-9:61e-9",
                     "--span", "91e-9:151e-9", "--settle", "141e-9:151e-9", "--after", "20e-9",
                     "--target", "0.5", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "missed" in result.stdout


def test_failed_run_is_written_and_fails(tmp_path):
    lines = [f"burst {LABELS['continuous']}: {FIGURES}",
             f"burst {LABELS['burst']}: ngspice: Timestep too small; see build/burst/spec/burst/x/run.log"]
    log = make_runs(tmp_path, sagging(0.0, 0), log_lines=lines)
    assert write_record(tmp_path, log) == [LABELS["burst"]]
    text = (tmp_path / "record.txt").read_text()
    assert f"burst run ({LABELS['burst']}): failed: ngspice: Timestep too small" in text
    assert "met" not in text and "missed" not in text
    result = run_cli("burst-record", log, "--run", "continuous:gap=0", "--run", "burst:gap=30",
                     "--corner", "ff_cold", "--temp", "125", "--vdd", "2.2", "--span", "1e-9:61e-9",
                     "--span", "91e-9:151e-9", "--settle", "141e-9:151e-9", "--after", "20e-9",
                     "--target", "0.5", "--out", tmp_path)
    assert result.returncode == 1 and "1 runs failed" in result.stderr


def test_failed_continuous_run_leaves_no_reference(tmp_path):
    lines = [f"burst {LABELS['burst']}: {FIGURES}"]
    log = make_runs(tmp_path, sagging(0.0, 0), log_lines=lines)
    assert write_record(tmp_path, log) == [LABELS["continuous"]]
    text = (tmp_path / "record.txt").read_text()
    assert "failed: no line in the log" in text and "no burst is judged" in text


def test_unparsed_windows_fail_the_run(tmp_path):
    log = make_runs(tmp_path, sagging(0.0, 0))
    damaged = tmp_path / "spec" / "burst" / "ff_cold_gap_30.0_temp_125.0_vdd_2.2" / "burst.dat"
    text = damaged.read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    damaged.write_text("\n".join(text) + "\n")
    assert write_record(tmp_path, log) == [LABELS["burst"]]
    assert "failed: " in (tmp_path / "record.txt").read_text()


def test_short_run_fails(tmp_path):
    write_windows(tmp_path / "burst.dat", steady(15.0), steady(40.0), steady(30.0), stop=100)
    with pytest.raises(MeasError, match="no whole 1 ns window"):
        burst_figures(tmp_path / "burst.dat", {"burst2": SPANS[1]}, SETTLE, AFTER)


def test_windows_with_a_hole_fail(tmp_path):
    write_windows(tmp_path / "burst.dat", steady(15.0), steady(40.0), steady(30.0))
    lines = (tmp_path / "burst.dat").read_text().splitlines()
    del lines[10]
    (tmp_path / "burst.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match="back-to-back"):
        read_windows(tmp_path / "burst.dat")


def test_cli_prints_figures(tmp_path):
    write_windows(tmp_path / "burst.dat", sagging(0.3, 30), keyed(60.0, 43.0), keyed(44.0, 36.0))
    result = run_cli("burst", tmp_path / "burst.dat", "--span", "burst1:1e-9:61e-9",
                     "--span", "burst2:91e-9:151e-9", "--settle", "141e-9:151e-9", "--after", "20e-9")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["burst2_pout_min_dbm"]) == pytest.approx(14.7, abs=1e-3)
    assert float(printed["pair_idle_ma"]) == pytest.approx(43.0)


def test_run_that_stops_short_is_written_as_failed(tmp_path):
    log = make_runs(tmp_path, sagging(0.0, 0))
    write_windows(tmp_path / "spec" / "burst" / "ff_cold_gap_0.0_temp_125.0_vdd_2.2" / "burst.dat",
                  steady(15.0), steady(40.0), steady(30.0), stop=120)
    assert write_record(tmp_path, log) == [LABELS["continuous"]]
    assert "no whole 1 ns window between 1.41e-07 and 1.51e-07 s" in (tmp_path / "record.txt").read_text()
