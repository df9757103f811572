import numpy as np

from helpers import run_cli, two_port, write_s2p

GRID = np.arange(1, 61) * 1e9


def runs_tree(root, missing=()):
    for bench in ("sp_hi", "sp_lo"):
        for corner in ("tt", "ff_cold"):
            if (bench, corner) in missing:
                continue
            folder = root / bench / corner
            folder.mkdir(parents=True)
            write_s2p(folder / "sp.s2p", GRID, [two_port(0.1, 2, 0.01, 0.2)] * len(GRID))


def config(root, text='[[cell]]\nname = "bazra_cbcore"\nextracted = "x.spice"\n[[cell]]\nname = "bazra_obal"\n'):
    path = root / "bazra.toml"
    path.write_text(text)
    return path


def views(tmp_path, runs):
    return run_cli("touchstone", runs, "--range", "high=sp_hi", "--range", "low=sp_lo",
                   "--corner", "tt", "--corner", "ff_cold", "--commit", "abc1234",
                   "--config", config(tmp_path), "--out", tmp_path / "out")


def test_header_names_range_corner_commit_and_blocks(tmp_path):
    runs_tree(tmp_path / "runs")
    result = views(tmp_path, tmp_path / "runs")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / "bazra_low_ff_cold.s2p").read_text()
    assert text.splitlines()[:3] == ["! bazra, low range, corner ff_cold", "! commit abc1234",
                                     "! extracted blocks: bazra_cbcore; the others are their schematics"]
    assert text.endswith((tmp_path / "runs" / "sp_lo" / "ff_cold" / "sp.s2p").read_text())
    assert len(list((tmp_path / "out").glob("*.s2p"))) == 4


def test_missing_run_fails_and_is_recorded(tmp_path):
    runs_tree(tmp_path / "runs", missing={("sp_hi", "ff_cold")})
    result = views(tmp_path, tmp_path / "runs")
    assert result.returncode == 1
    assert "bazra_high_ff_cold.s2p: not written" in (tmp_path / "out" / "record.txt").read_text()
    assert not (tmp_path / "out" / "bazra_high_ff_cold.s2p").exists()


def test_garbled_file_fails(tmp_path):
    runs_tree(tmp_path / "runs")
    (tmp_path / "runs" / "sp_lo" / "tt" / "sp.s2p").write_text("# Hz S RI R 50\n 1e9 0.1 0.2\n")
    assert views(tmp_path, tmp_path / "runs").returncode == 1


def test_unreadable_config_fails(tmp_path):
    runs_tree(tmp_path / "runs")
    result = run_cli("touchstone", tmp_path / "runs", "--range", "high=sp_hi", "--corner", "tt",
                     "--commit", "abc1234", "--config", tmp_path / "none.toml", "--out", tmp_path / "out")
    assert result.returncode == 1
