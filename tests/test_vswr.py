import pytest

from bazra_meas import MeasError
from bazra_meas.vswr import COLUMNS, read_log, record
from helpers import run_cli

FIGURES = ("ip=-0.0216, in=0.0193, line_v=0.9117, pair_ma=40.916, pload_dbm=14.78, pdc_drive_mw=118.14, "
           "vce_ce_max=0.8493, vcb_cb_max=3.6683, vcb_cas_max=2.6706, vcb_pair_max=3.6683, "
           "tj_rise_max_k=19.843, slice_max_ratio=1.0203")


def log_of(lines):
    return "\n".join(["signoff sim: 4 runs", *lines, "Not a sign-off. Schematic of bazra_bias; runs in x"]) + "\n"


def test_every_run_in_the_table(tmp_path):
    lines = [f"vswr ff_cold phase={phase:.1f} temp={temp:.1f} vdd=2.2: {FIGURES}"
             for temp in (-40, 125) for phase in (0, 30)]
    (tmp_path / "sim.log").write_text(log_of(lines))
    assert record(tmp_path / "sim.log", "vswr", "ff_cold", [-40, 125], [0, 30], tmp_path, 2.2) == []
    table = (tmp_path / "record.txt").read_text().splitlines()
    assert table[0].split() == ["corner", "temp", "phase", *COLUMNS]
    assert table[4].split() == ["ff_cold", "125", "30", "3.668", "2.671", "0.849", "14.780", "40.916",
                                "0.912", "19.843", "118.140"]


def test_failed_and_absent_runs_are_written_in(tmp_path):
    short = FIGURES.replace("tj_rise_max_k=19.843, ", "")
    lines = [f"vswr ff_cold phase=0.0 temp=-40.0 vdd=2.2: {FIGURES}",
             "vswr ff_cold phase=30.0 temp=-40.0 vdd=2.2: the post of bench vswr exited with 1: "
             "hog.raw: 0 vectors match; see build/vswr/spec/vswr/x/post.log",
             f"vswr ff_cold phase=0.0 temp=125.0 vdd=2.2: {short}"]
    (tmp_path / "sim.log").write_text(log_of(lines))
    failures = record(tmp_path / "sim.log", "vswr", "ff_cold", [-40, 125], [0, 30], tmp_path, 2.2)
    assert failures == ["ff_cold phase=30.0 temp=-40.0 vdd=2.2", "ff_cold phase=0.0 temp=125.0 vdd=2.2",
                        "ff_cold phase=30.0 temp=125.0 vdd=2.2"]
    table = (tmp_path / "record.txt").read_text()
    assert "30  failed: the post of bench vswr exited with 1: hog.raw: 0 vectors match" in table
    assert "0  failed: no tj_rise_max_k" in table
    assert "30  failed: no line in the log" in table


def test_other_bench_and_garbled_figures(tmp_path):
    (tmp_path / "sim.log").write_text(log_of([f"tran_hi ff_cold: {FIGURES}",
                                              "vswr ff_cold phase=0.0: pload_dbm=high, pair_ma=40"]))
    assert read_log(tmp_path / "sim.log", "vswr") == {"ff_cold phase=0.0": "pload_dbm=high, pair_ma=40"}


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasError, match="absent.log"):
        read_log(tmp_path / "absent.log", "vswr")
    result = run_cli("vswr", tmp_path / "absent.log", "--corner", "ff_cold", "--temp", "-40",
                     "--phase", "0", "--out", tmp_path)
    assert result.returncode == 1 and "absent.log" in result.stderr


def test_cli_fails_on_a_failed_run(tmp_path):
    (tmp_path / "sim.log").write_text(log_of([f"vswr ff_cold phase=0.0 temp=-40.0: {FIGURES}"]))
    result = run_cli("vswr", tmp_path / "sim.log", "--corner", "ff_cold", "--temp", "-40",
                     "--phase", "0", "--phase", "30", "--out", tmp_path)
    assert result.returncode == 1
    assert "1 runs failed" in result.stderr
    assert "failed: no line in the log" in result.stdout
