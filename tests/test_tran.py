import re

import numpy as np
import pytest

from bazra_meas import MeasError, read_wrdata, tone_power_dbm, tran_figures
from bazra_meas.tran import peak_between
from helpers import CASES, run_cli, write_wrdata

F0 = 24e9
PERIOD = 1 / F0
IDLE = (0.1e-9, 0.9e-9)
WINDOW = 10 * PERIOD


def uneven_time(stop, seed=1):
    rng = np.random.default_rng(seed)
    steps = PERIOD * rng.uniform(1 / 40, 1 / 12, int(stop / PERIOD * 40) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def tone_record(path, stop, amplitude=0.8, seed=1, psup=None, **extra):
    # DC offset and a second harmonic around the tone
    time = uneven_time(stop, seed)
    omega = 2 * np.pi * F0
    vout = 0.3 + amplitude * np.sin(omega * time + 0.4) + 0.2 * np.sin(2 * omega * time + 1.0)
    if psup is None:
        psup = np.full_like(time, 0.05)
    columns = {"v(vout)": vout, "psup": psup(time) if callable(psup) else psup}
    columns.update({name: signal(time) for name, signal in extra.items()})
    write_wrdata(path, time, columns)
    return time


# 0.8 V peak into 50 ohm: 0.64 / 100 = 6.4 mW = 8.0618 dBm
TONE_DBM = 8.0618


@pytest.mark.parametrize("window, stop", [
    (WINDOW, 1e-9 + 25 * PERIOD),
    (10.5 * PERIOD, 1e-9 + 25.3 * PERIOD),
], ids=["whole_cycles", "part_cycles"])
def test_tone_of_known_power(tmp_path, window, stop):
    tone_record(tmp_path / "tone.dat", stop)
    figures = tran_figures(tmp_path / "tone.dat", F0, IDLE, window)
    assert figures["pout_dbm"] == pytest.approx(TONE_DBM, abs=0.05)
    assert figures["pout_prev_dbm"] == pytest.approx(TONE_DBM, abs=0.05)
    assert figures["pout_drift_db"] < 0.02


def test_tone_power_uniform_and_uneven():
    omega = 2 * np.pi * F0
    for time in (np.arange(0, 12.01 * PERIOD, PERIOD / 50), uneven_time(12 * PERIOD, seed=3)):
        values = 0.3 + 0.8 * np.cos(omega * time) + 0.2 * np.cos(3 * omega * time)
        assert tone_power_dbm(time, values, F0, time[-1], 10) == pytest.approx(TONE_DBM, abs=0.05)


def test_ngspice_record():
    # tone.sp: 0.8 V peak at 24 GHz, 0.3 V DC and 0.2 V at 48 GHz across 50 ohm, and
    # psup at 50 mW up to 0.2 ns and 80 mW from 0.21 ns
    figures = tran_figures(CASES / "tone.dat", F0, (0, 0.2e-9), 0.25e-9)
    assert figures["pout_dbm"] == pytest.approx(TONE_DBM, abs=0.05)
    assert figures["pdc_idle_mw"] == pytest.approx(50, abs=0.01)
    assert figures["pdc_drive_mw"] == pytest.approx(80, abs=0.01)
    assert "vce_ce_max" not in figures and "vcb_cb_max" not in figures


@pytest.mark.parametrize("before, after", [(1.0, 0.9), (0.9, 1.0)], ids=["falling", "rising"])
def test_drift(tmp_path, before, after):
    # 1 V peak is 10 dBm and 0.9 V is 10 log10(8.1) = 9.0849 dBm, so the drift is 0.9151 dB
    stop = 50 * PERIOD
    time = uneven_time(stop)
    time = np.union1d(time, [stop - WINDOW])
    amplitude = np.where(time < stop - WINDOW, before, after)
    vout = amplitude * np.sin(2 * np.pi * F0 * time)
    write_wrdata(tmp_path / "drift.dat", time, {"vout": vout, "psup": np.full_like(time, 0.05)})
    figures = tran_figures(tmp_path / "drift.dat", F0, IDLE, WINDOW)
    last, previous = (9.0849, 10.0) if after < before else (10.0, 9.0849)
    assert figures["pout_dbm"] == pytest.approx(last, abs=0.02)
    assert figures["pout_prev_dbm"] == pytest.approx(previous, abs=0.02)
    assert figures["pout_drift_db"] == pytest.approx(0.9151, abs=0.02)


@pytest.mark.parametrize("idle, drive", [(0.050, 0.080), (0.090, 0.080)],
                         ids=["drive_higher", "idle_higher"])
def test_supply_power(tmp_path, idle, drive):
    # idle level up to 1 ns, then the drive level with a 10 mW ripple at 2 f0
    def psup(time):
        ripple = 0.01 * np.sin(4 * np.pi * F0 * time)
        return np.where(time < 1e-9, idle, drive + ripple)

    tone_record(tmp_path / "supply.dat", 1e-9 + 25 * PERIOD, psup=psup)
    figures = tran_figures(tmp_path / "supply.dat", F0, IDLE, WINDOW)
    assert figures["pdc_idle_mw"] == pytest.approx(1e3 * idle, rel=1e-3)
    assert figures["pdc_drive_mw"] == pytest.approx(1e3 * drive, rel=1e-3)
    assert figures["pdc_mw"] == pytest.approx(1e3 * max(idle, drive), rel=1e-3)


def spike(peak, where):
    def signal(time):
        values = np.full_like(time, 0.5)
        values[where] = peak
        return values
    return signal


@pytest.mark.parametrize("order", [(1.2, 1.4), (1.4, 1.2)], ids=["second", "first"])
def test_peak_voltages(tmp_path, order):
    # peaks at row 5, ahead of the idle window, and at the last row
    tone_record(tmp_path / "peaks.dat", 1e-9 + 25 * PERIOD,
                vce_q1=spike(order[0], 5), vce_q2=spike(order[1], -1),
                vcb_q3=spike(order[0] + 2, -1), vcb_q4=spike(order[1] + 2, 5))
    figures = tran_figures(tmp_path / "peaks.dat", F0, IDLE, WINDOW)
    assert figures["vce_ce_max"] == pytest.approx(1.4)
    assert figures["vcb_cb_max"] == pytest.approx(3.4)


@pytest.mark.parametrize("cascode, pair", [((2.8, 2.3), (2.35, 2.2)), ((2.3, 2.2), (2.8, 2.35))],
                         ids=["cascode_higher", "pair_higher"])
def test_cascode_and_pair_peaks(tmp_path, cascode, pair):
    # two cascode and four pair columns, each pair of values in either order, and a
    # common-base column of neither group that only vcb_cb_max reads
    tone_record(tmp_path / "groups.dat", 1e-9 + 25 * PERIOD,
                vcb_cas_a=spike(cascode[0], 5), vcb_cas_b=spike(cascode[1], -1),
                vcb_pair_p1=spike(pair[1], 7), vcb_pair_p2=spike(pair[0], -1),
                vcb_pair_n1=spike(pair[1] - 0.1, 9), vcb_pair_n2=spike(0.9, 9),
                vcb_other=spike(2.0, 11))
    figures = tran_figures(tmp_path / "groups.dat", F0, IDLE, WINDOW)
    assert figures["vcb_cas_max"] == pytest.approx(max(cascode))
    assert figures["vcb_pair_max"] == pytest.approx(max(pair))
    assert figures["vcb_cb_max"] == pytest.approx(2.8)
    assert "vce_ce_max" not in figures


def test_other_common_base_peak_is_worst(tmp_path):
    tone_record(tmp_path / "other.dat", 1e-9 + 25 * PERIOD,
                vcb_cas_q2=spike(2.1, 5), vcb_pair_p1=spike(2.2, 6), vcb_q9=spike(3.1, 7))
    figures = tran_figures(tmp_path / "other.dat", F0, IDLE, WINDOW)
    assert figures["vcb_cas_max"] == pytest.approx(2.1)
    assert figures["vcb_pair_max"] == pytest.approx(2.2)
    assert figures["vcb_cb_max"] == pytest.approx(3.1)


@pytest.mark.parametrize("early, late", [(3.3, 2.9), (2.9, 3.3)], ids=["early_higher", "late_higher"])
def test_peaks_after_ramp(tmp_path, early, late):
    # a peak at 0.2 ns lies before peaks_from and counts only over the whole record
    time = tone_record(tmp_path / "ramp.dat", 1e-9 + 25 * PERIOD,
                       vcb_cas_q2=lambda time: np.where(np.abs(time - 0.2e-9) < 5e-12, early,
                                                        np.where(np.abs(time - 1.5e-9) < 5e-12,
                                                                 late, 0.5)),
                       vce_q1=lambda time: np.where(time < 1.2e-9, 1.6, 0.7))
    assert np.any(np.abs(time - 0.2e-9) < 5e-12) and np.any(np.abs(time - 1.5e-9) < 5e-12)
    whole = tran_figures(tmp_path / "ramp.dat", F0, IDLE, WINDOW)
    after = tran_figures(tmp_path / "ramp.dat", F0, IDLE, WINDOW, peaks_from=1.2e-9)
    assert whole["vcb_cas_max"] == pytest.approx(max(early, late))
    assert after["vcb_cas_max"] == pytest.approx(late)
    assert whole["vce_ce_max"] == pytest.approx(1.6)
    assert after["vce_ce_max"] == pytest.approx(0.7)
    assert after["pout_dbm"] == whole["pout_dbm"]


@pytest.mark.parametrize("start", [-1e-9, 5e-9])
def test_peaks_from_outside_record_fails(tmp_path, start):
    tone_record(tmp_path / "short.dat", 1e-9 + 25 * PERIOD, vcb_cas_q2=spike(2.0, 5))
    with pytest.raises(MeasError, match="short.dat: peaks from"):
        tran_figures(tmp_path / "short.dat", F0, IDLE, WINDOW, peaks_from=start)


def test_cli_peak_groups(tmp_path):
    tone_record(tmp_path / "tone.dat", 1e-9 + 25 * PERIOD, vce_q1=spike(1.2, 5),
                vcb_cas_q2=spike(3.0, 7), vcb_pair_p1=spike(2.4, -1))
    result = run_cli("tran", tmp_path / "tone.dat", "--f0", "24e9", "--idle", "0.1e-9:0.9e-9",
                     "--window", str(WINDOW), "--peaks-from", "1e-9")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed)[-4:] == ["vce_ce_max", "vcb_cb_max", "vcb_cas_max", "vcb_pair_max"]
    assert float(printed["vce_ce_max"]) == pytest.approx(0.5)
    assert float(printed["vcb_cas_max"]) == pytest.approx(0.5)
    assert float(printed["vcb_pair_max"]) == pytest.approx(2.4)
    assert float(printed["vcb_cb_max"]) == pytest.approx(2.4)


def test_cli_format(tmp_path):
    tone_record(tmp_path / "tone.dat", 1e-9 + 25 * PERIOD,
                vce_q1=spike(1.2, 5), vcb_q2=spike(3.0, 7))
    result = run_cli("tran", tmp_path / "tone.dat", "--f0", "24e9", "--idle", "0.1e-9:0.9e-9",
                     "--window", str(WINDOW))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "pout_dbm", "pout_prev_dbm", "pout_drift_db", "pdc_idle_mw", "pdc_drive_mw", "pdc_mw",
        "vce_ce_max", "vcb_cb_max"]
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?\d+\.\d+", line) for line in lines)
    assert float(lines[0].split(" = ")[1]) == pytest.approx(TONE_DBM, abs=0.05)


def garble(text, how):
    lines = text.splitlines(keepends=True)
    if how == "empty":
        return ""
    if how == "no_header":
        return "".join(lines[1:])
    if how == "text_value":
        lines[20] = lines[20].replace("e", "x", 1)
        return "".join(lines)
    if how == "short_row":
        lines[20] = " ".join(lines[20].split()[:-1]) + "\n"
        return "".join(lines)
    if how == "nan":
        fields = lines[20].split()
        fields[1] = "nan"
        lines[20] = " ".join(fields) + "\n"
        return "".join(lines)
    if how == "time_order":
        lines[20], lines[21] = lines[21], lines[20]
        return "".join(lines)
    if how == "no_vout":
        return "".join(lines).replace("v(vout)", "v(vo)  ", 1)
    if how == "no_psup":
        return "".join(lines).replace("psup", "pdc ", 1)
    if how == "too_short":
        return "".join(lines[:len(lines) * 2 // 3])
    if how == "coarse":
        return "".join(lines[:1] + lines[1::12])
    if how == "binary":
        return "\x00\x01\x02garbage\x7f\n"


GARBLES = {
    "empty": "empty file",
    "no_header": "expected time",
    "text_value": "not a number",
    "short_row": "row 21 has 2 columns",
    "nan": "NaN",
    "time_order": "time does not increase at row 22",
    "no_vout": "no 'vout' column",
    "no_psup": "no 'psup' column",
    "too_short": "fewer than two windows",
    "coarse": "time step above 1/8 cycle",
    "binary": "expected time",
}


@pytest.mark.parametrize("how", GARBLES)
def test_garbled_file_fails(tmp_path, how):
    tone_record(tmp_path / "good.dat", 1e-9 + 25 * PERIOD)
    path = tmp_path / f"{how}.dat"
    path.write_text(garble((tmp_path / "good.dat").read_text(), how))
    with pytest.raises(MeasError, match=re.escape(path.name)) as error:
        tran_figures(path, F0, IDLE, WINDOW)
    assert GARBLES[how] in str(error.value)


@pytest.mark.parametrize("idle, window", [
    ((0.1e-9, 1.5e-9), WINDOW),
    ((-1e-9, 0.9e-9), WINDOW),
    (IDLE, 0.5 * PERIOD),
], ids=["window_before_t1", "idle_outside", "window_under_a_cycle"])
def test_bad_request_fails(tmp_path, idle, window):
    tone_record(tmp_path / "good.dat", 1e-9 + 25 * PERIOD)
    with pytest.raises(MeasError, match="good.dat"):
        tran_figures(tmp_path / "good.dat", F0, idle, window)


def test_reversed_supply_sign_fails(tmp_path):
    tone_record(tmp_path / "sign.dat", 1e-9 + 25 * PERIOD, psup=lambda time: -0.05 + 0 * time)
    with pytest.raises(MeasError, match="sign"):
        tran_figures(tmp_path / "sign.dat", F0, IDLE, WINDOW)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="absent.dat"):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("how", ["missing", "short_row"])
def test_cli_failure(tmp_path, how):
    path = tmp_path / f"{how}.dat"
    if how != "missing":
        tone_record(tmp_path / "good.dat", 1e-9 + 25 * PERIOD)
        path.write_text(garble((tmp_path / "good.dat").read_text(), how))
    result = run_cli("tran", path, "--f0", "24e9", "--idle", "0.1e-9:0.9e-9",
                     "--window", str(WINDOW))
    assert result.returncode != 0
    assert result.stdout == ""
    assert path.name in result.stderr and len(result.stderr.splitlines()) == 1


def test_second_harmonic_common_mode(tmp_path):
    # 35 mV peak at 48 GHz beside 0.4 V at 24 GHz and a 1.9 V mean; the 24 GHz tone
    # must not leak in, and halving the 48 GHz tone must halve the figure
    omega = 2 * np.pi * F0
    rng = np.random.default_rng(5)
    time = np.cumsum(PERIOD * rng.uniform(1 / 80, 1 / 30, 4000))
    time = np.concatenate(([0.0], time[time < 1e-9 + 25 * PERIOD], [1e-9 + 25 * PERIOD]))
    readings = []
    for amplitude in (0.035, 0.0175):
        vcm = 1.9 + 0.4 * np.sin(omega * time) + amplitude * np.cos(2 * omega * time + 0.3)
        write_wrdata(tmp_path / "cm.dat", time, {"vout": np.sin(omega * time),
                                                "psup": np.full_like(time, 0.05), "vcm": vcm})
        readings.append(tran_figures(tmp_path / "cm.dat", F0, IDLE, WINDOW)["v2f_cm_mv"])
    assert readings[0] == pytest.approx(35.0, abs=0.5)
    assert readings[1] == pytest.approx(17.5, abs=0.5)


def test_no_common_mode_column(tmp_path):
    tone_record(tmp_path / "plain.dat", 1e-9 + 25 * PERIOD)
    assert "v2f_cm_mv" not in tran_figures(tmp_path / "plain.dat", F0, IDLE, WINDOW)


# 2.3 V peak at 24 GHz on a 1.2 V mean, one crest placed midway between samples 2 ps
# apart, so the samples read 2.3 (1 - cos(pi 2 ps / T)) = 26.1 mV low
SWING = 2.3
CREST = 1.2 + SWING


def crest_between(time, crest_at):
    return 1.2 + SWING * np.cos(2 * np.pi * F0 * (time - crest_at))


@pytest.mark.parametrize("steps", [[2e-12], [1.4e-12, 2e-12, 2.6e-12]], ids=["uniform", "uneven"])
def test_peak_between_samples(steps):
    time = np.cumsum(np.resize(steps, 20))
    crest_at = (time[9] + time[10]) / 2
    values = crest_between(time, crest_at)
    assert 0.020 < CREST - np.max(values) < 0.030
    assert peak_between(time, values) == pytest.approx(CREST, abs=5e-3)


def test_peak_between_picks_the_highest_crest():
    # the first crest is the higher, midway between samples; the second, 10 mV lower,
    # falls 0.67 ps from a sample and so holds the highest sample
    time = np.arange(0, 80e-12, 2e-12)
    values = crest_between(time, 11e-12) - 0.01 * (time > 30e-12)
    assert time[np.argmax(values)] > 30e-12
    assert peak_between(time, values) == pytest.approx(CREST, abs=1e-3)


@pytest.mark.parametrize("end", [0, -1], ids=["first", "last"])
def test_peak_at_an_end_is_taken_as_sampled(end):
    time = np.arange(0, 12e-12, 2e-12)
    values = 2.0 + 0.1 * np.linspace(0, 1, len(time)) ** 2
    values = values if end == -1 else values[::-1]
    assert peak_between(time, values) == pytest.approx(2.1)


def test_peak_between_needs_three_samples():
    with pytest.raises(MeasError, match="at least 3"):
        peak_between(np.array([0.0, 1e-12]), np.array([1.0, 2.0]))


def test_peaks_between_from_the_window_start(tmp_path):
    # a falling column whose highest point in the window is its first sample, and a
    # crest between samples in the window
    time = tone_record(tmp_path / "window.dat", 1e-9 + 25 * PERIOD,
                       vce_q1=lambda time: 1.0 - 1e8 * time,
                       vcb_pair_p1=lambda time: crest_between(time, 1.5e-9))
    figures = tran_figures(tmp_path / "window.dat", F0, IDLE, WINDOW, peaks_from=1.2e-9, between=True)
    first = time[np.searchsorted(time, 1.2e-9)]
    assert figures["vce_ce_max"] == pytest.approx(1.0 - 1e8 * first)
    assert figures["vcb_pair_max"] == pytest.approx(CREST, abs=5e-3)


def test_cli_reads_between_samples_only_when_asked(tmp_path):
    time = np.arange(0, 1e-9 + 25 * PERIOD, 2e-12)
    columns = {"vout": 0.8 * np.sin(2 * np.pi * F0 * time), "psup": np.full_like(time, 0.05),
               "vcb_pair_p1": crest_between(time, time[700] + 1e-12)}
    write_wrdata(tmp_path / "coarse.dat", time, columns)
    readings = []
    for extra in ([], ["--between"]):
        result = run_cli("tran", tmp_path / "coarse.dat", "--f0", "24e9", "--idle", "0.1e-9:0.9e-9",
                         "--window", str(WINDOW), "--peaks-from", "1e-9", *extra)
        assert result.returncode == 0, result.stderr
        readings.append(float(dict(line.split(" = ") for line in result.stdout.splitlines())["vcb_pair_max"]))
    assert readings[0] == pytest.approx(np.max(columns["vcb_pair_p1"][time >= 1e-9]))
    assert readings[1] == pytest.approx(CREST, abs=5e-3)


@pytest.mark.parametrize("how", ["missing", "short_row", "nan"])
def test_cli_between_fails_on_a_bad_file(tmp_path, how):
    path = tmp_path / f"{how}.dat"
    if how != "missing":
        tone_record(tmp_path / "good.dat", 1e-9 + 25 * PERIOD, vcb_pair_p1=spike(2.4, -1))
        path.write_text(garble((tmp_path / "good.dat").read_text(), how))
    result = run_cli("tran", path, "--f0", "24e9", "--idle", "0.1e-9:0.9e-9",
                     "--window", str(WINDOW), "--peaks-from", "1e-9", "--between")
    assert result.returncode != 0
    assert result.stdout == ""
    assert path.name in result.stderr


def test_load_power_from_voltage_and_current(tmp_path):
    # 1.2 V across 57.1 + j37.1 ohm (2:1 at 60 degrees) delivers 0.72 |Y| cos(33 deg) W
    impedance = 400 / 7 + 1j * 300 * np.sin(np.pi / 3) / 7
    time = uneven_time(1e-9 + 25 * PERIOD)
    omega = 2 * np.pi * F0
    current = 1.2 / abs(impedance) * np.sin(omega * time - np.angle(impedance))
    write_wrdata(tmp_path / "load.dat", time, {"vout": 1.2 * np.sin(omega * time), "iload": current,
                                               "psup": np.full_like(time, 0.05)})
    figures = tran_figures(tmp_path / "load.dat", F0, IDLE, WINDOW)
    expected = 10 * np.log10(0.72 * np.real(1 / impedance) / 1e-3)
    assert figures["pload_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["pload_drift_db"] < 0.02
    assert "pout_dbm" not in figures


def test_reversed_load_current_fails(tmp_path):
    time = uneven_time(1e-9 + 25 * PERIOD)
    vout = np.sin(2 * np.pi * F0 * time)
    write_wrdata(tmp_path / "reversed.dat", time, {"vout": vout, "iload": -vout / 50,
                                                   "psup": np.full_like(time, 0.05)})
    with pytest.raises(MeasError, match="reversed.dat: .*sign of iload"):
        tran_figures(tmp_path / "reversed.dat", F0, IDLE, WINDOW)


@pytest.mark.parametrize("idle, drive", [(0.130, 0.300), (0.310, 0.300)],
                         ids=["drive_higher", "idle_higher"])
def test_stage_supply_power(tmp_path, idle, drive):
    # the whole supply at 50 mW and the stage's lead at its own levels
    tone_record(tmp_path / "stage.dat", 1e-9 + 25 * PERIOD,
                psup_ps=lambda time: np.where(time < 1e-9, idle, drive))
    figures = tran_figures(tmp_path / "stage.dat", F0, IDLE, WINDOW)
    assert figures["ps_pdc_idle_mw"] == pytest.approx(1e3 * idle, rel=1e-3)
    assert figures["ps_pdc_drive_mw"] == pytest.approx(1e3 * drive, rel=1e-3)
    assert figures["ps_pdc_mw"] == pytest.approx(1e3 * max(idle, drive), rel=1e-3)
    assert figures["pdc_mw"] == pytest.approx(50, rel=1e-3)


def test_reversed_stage_supply_fails(tmp_path):
    tone_record(tmp_path / "stage.dat", 1e-9 + 25 * PERIOD,
                psup_ps=lambda time: np.full_like(time, -0.2))
    with pytest.raises(MeasError, match="stage.dat: mean psup_ps is not positive"):
        tran_figures(tmp_path / "stage.dat", F0, IDLE, WINDOW)


def port_record(path, impedance, sign=1):
    # 0.4 V at the port, with a DC level and a second harmonic on both columns
    time = uneven_time(1e-9 + 25 * PERIOD)
    omega = 2 * np.pi * F0
    vin = 0.1 + 0.4 * np.sin(omega * time) + 0.05 * np.sin(2 * omega * time)
    iin = sign * (0.4 / abs(impedance) * np.sin(omega * time - np.angle(impedance))
                  + 0.01 * np.sin(2 * omega * time + 0.3))
    write_wrdata(path, time, {"vout": np.sin(omega * time), "psup": np.full_like(time, 0.05),
                              "vin": vin, "iin": iin})


@pytest.mark.parametrize("impedance", [30 + 20j, 2500 / (30 + 20j), 50 - 5j],
                         ids=["low", "its_inverse", "near_match"])
def test_input_return_loss(tmp_path, impedance):
    # 30 + j20 and 2500 / (30 + j20) reflect the same magnitude, so only zin tells them apart
    port_record(tmp_path / "port.dat", impedance)
    figures = tran_figures(tmp_path / "port.dat", F0, IDLE, WINDOW)
    expected = -20 * np.log10(abs((impedance - 50) / (impedance + 50)))
    assert figures["zin_re_ohm"] == pytest.approx(impedance.real, rel=2e-3)
    assert figures["zin_im_ohm"] == pytest.approx(impedance.imag, abs=0.05)
    assert figures["rl_in_db"] == pytest.approx(expected, abs=0.02)


def test_reversed_input_current_fails(tmp_path):
    port_record(tmp_path / "port.dat", 30 + 20j, sign=-1)
    with pytest.raises(MeasError, match="port.dat: .*sign of iin"):
        tran_figures(tmp_path / "port.dat", F0, IDLE, WINDOW)


def test_input_voltage_without_current_fails(tmp_path):
    tone_record(tmp_path / "half.dat", 1e-9 + 25 * PERIOD, vin=lambda time: np.sin(2 * np.pi * F0 * time))
    with pytest.raises(MeasError, match="half.dat: vin and iin go together"):
        tran_figures(tmp_path / "half.dat", F0, IDLE, WINDOW)


@pytest.mark.parametrize("pin_dbm", [-2.0, 3.0])
def test_power_added_efficiency(tmp_path, pin_dbm):
    # 6.4 mW out, 50 mW driven supply
    tone_record(tmp_path / "pae.dat", 1e-9 + 25 * PERIOD)
    figures = tran_figures(tmp_path / "pae.dat", F0, IDLE, WINDOW, pin_dbm=pin_dbm)
    assert figures["pae_pct"] == pytest.approx(100 * (6.4 - 10 ** (pin_dbm / 10)) / 50, abs=0.1)
    assert "pae_pct" not in tran_figures(tmp_path / "pae.dat", F0, IDLE, WINDOW)


@pytest.mark.parametrize("stage", [(3.1, 2.7), (2.7, 3.1)], ids=["p_higher", "n_higher"])
def test_stage_peaks(tmp_path, stage):
    tone_record(tmp_path / "stage.dat", 1e-9 + 25 * PERIOD,
                vcb_pair_p1=spike(2.4, 5), vcb_ps_p1=spike(stage[0], 6), vcb_ps_n7=spike(stage[1], -1))
    figures = tran_figures(tmp_path / "stage.dat", F0, IDLE, WINDOW)
    assert figures["vcb_ps_max"] == pytest.approx(3.1)
    assert figures["vcb_pair_max"] == pytest.approx(2.4)
    assert figures["vcb_cb_max"] == pytest.approx(3.1)


def test_cli_stage_figures(tmp_path):
    port_record(tmp_path / "port.dat", 30 + 20j)
    result = run_cli("tran", tmp_path / "port.dat", "--f0", "24e9", "--idle", "0.1e-9:0.9e-9",
                     "--window", str(WINDOW), "--pin-dbm", "-2")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert ["pae_pct", "zin_re_ohm", "zin_im_ohm", "rl_in_db"] == [name for name in printed if name in (
        "pae_pct", "zin_re_ohm", "zin_im_ohm", "rl_in_db")]
    assert float(printed["rl_in_db"]) == pytest.approx(-20 * np.log10(abs((-20 + 20j) / (80 + 20j))), abs=0.02)
