import pytest

from bazra_meas import MeasError
from bazra_meas.samples import run_figures, sample_record
from helpers import run_cli

NAMES = ["tj_rise_max_k", "slice_max_ratio"]


def write_run(runs, folder, text):
    (runs / folder).mkdir(parents=True)
    (runs / folder / "run.log").write_text(text)


def log_of(rise, share):
    return f"Circuit: ps_hog\nNote: no compatibility mode\ntj_rise_max_k = {rise}\nslice_max_ratio = {share}\n"


@pytest.mark.parametrize("rises", [(31.5, 44.25), (44.25, 31.5)], ids=["second_hotter", "first_hotter"])
def test_highest_of_the_samples(tmp_path, rises):
    runs = tmp_path / "ps_hog"
    write_run(runs, "ff_cold_temp_125.0_vdd_2.2", log_of(20.0, 1.0))
    write_run(runs, "ff_cold_temp_125.0_vdd_2.2_sample_1", log_of(rises[0], 1.08))
    write_run(runs, "ff_cold_temp_125.0_vdd_2.2_sample_2", log_of(rises[1], 1.31))
    assert sample_record(runs, 2, NAMES, tmp_path / "out") == []
    table = (tmp_path / "out" / "record.txt").read_text().splitlines()
    assert table[0].split() == ["sample", *NAMES]
    assert table[1].split() == ["1", f"{rises[0]:.3f}", "1.080"]
    assert table[3].split() == ["max", "44.250", "1.310"]
    assert table[-1] == "2 of 2 samples gave every figure"


def test_failed_and_absent_samples_are_written_in(tmp_path):
    runs = tmp_path / "ps_hog"
    write_run(runs, "ff_cold_sample_1", log_of(30.0, 1.1))
    write_run(runs, "ff_cold_sample_2", "tj_rise_max_k = 28.0\nError: timestep too small\n")
    write_run(runs, "ff_cold_sample_13", log_of(80.0, 2.0))
    failures = sample_record(runs, 3, NAMES, tmp_path / "out")
    assert failures == [2, 3]
    table = (tmp_path / "out" / "record.txt").read_text()
    assert "2  failed: no slice_max_ratio in ff_cold_sample_2" in table
    assert "3  failed: 0 run folders end in _sample_3" in table
    assert [row.split() for row in table.splitlines() if row.split()[0] == "max"] == [["max", "30.000", "1.100"]]
    assert "80.000" not in table
    assert table.splitlines()[-1] == "1 of 3 samples gave every figure"


def test_garbled_and_missing_logs(tmp_path):
    (tmp_path / "run.log").write_text("tj_rise_max_k = hot\ntj_rise_max_k = 1e3x\nslice_max_ratio = 1.2\n")
    assert run_figures(tmp_path / "run.log") == {"slice_max_ratio": 1.2}
    with pytest.raises(MeasError, match="absent.log"):
        run_figures(tmp_path / "absent.log")


def test_cli_fails_on_a_failed_sample(tmp_path):
    runs = tmp_path / "ps_hog"
    write_run(runs, "ff_cold_sample_1", log_of(30.0, 1.1))
    result = run_cli("samples", runs, "--count", "2", "--figure", "tj_rise_max_k",
                     "--figure", "slice_max_ratio", "--out", tmp_path / "out")
    assert result.returncode == 1
    assert "1 runs failed" in result.stderr
    assert "2  failed: 0 run folders" in result.stdout
    result = run_cli("samples", runs, "--count", "1", "--figure", "tj_rise_max_k", "--out", tmp_path / "out")
    assert result.returncode == 0, result.stderr


def test_post_figures_are_read_from_post_log(tmp_path):
    # the deck prints an early figure into run.log and the post script the final ones
    runs = tmp_path / "ps_hog"
    write_run(runs, "ff_cold_sample_1", "Circuit: ps_hog\ntj_rise_max_k = 99.0\n")
    (runs / "ff_cold_sample_1" / "post.log").write_text(log_of(12.5, 1.15))
    write_run(runs, "ff_cold_sample_2", "Circuit: ps_hog\n")
    (runs / "ff_cold_sample_2" / "post.log").write_text("bazra_meas hog: hog.raw: no vector\n")
    assert sample_record(runs, 2, NAMES, tmp_path / "out") == [2]
    table = (tmp_path / "out" / "record.txt").read_text().splitlines()
    assert table[1].split() == ["1", "12.500", "1.150"]
    assert table[2].split()[1] == "failed:"
