# Run time table tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import run_times  # noqa: E402

SCRIPT = ROOT / "scripts" / "run_times.py"


def make_run(folder, bench, corner, text, log="run.log"):
    path = folder / bench / corner
    path.mkdir(parents=True)
    (path / log).write_text(text)


def write_config(folder):
    (folder / "limits.toml").write_text('kind = "models"\n[[bench]]\nname = "loop"\nminutes = 45\n')
    (folder / "main.toml").write_text(f'include = "{folder / "limits.toml"}"\n'
                                      '[[bench]]\nname = "settle"\n[[bench]]\nname = "model"\n'
                                      'minutes = 15\n')
    return folder / "main.toml"


# Known answers

def test_minutes_follow_includes(tmp_path):
    minutes = run_times.bench_minutes(write_config(tmp_path))
    assert minutes == {"loop": 45, "settle": 30, "model": 15}


def test_analysis_time_is_summed():
    text = "Total analysis time (seconds) = 60\nx\nTotal analysis time (seconds) = 30.5\n"
    assert run_times.analysis_seconds(text) == pytest.approx(90.5)
    assert run_times.analysis_seconds("no such line") is None


def test_half_limit_is_marked(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "loop", "tt", "Total analysis time (seconds) = 1200\n")
    make_run(spec, "settle", "ss_hot", "Total analysis time (seconds) = 120\n")
    make_run(spec, "model", "tt", "model_cpu_min = 7\n", log="command.log")
    walls = {"loop": 1380.0, "settle": 900.0 + 1, "model": 420.0}
    rows = run_times.table(spec, run_times.bench_minutes(write_config(tmp_path)),
                           wall=lambda path: walls[Path(path).parts[-3]])
    by_bench = {row[0]: row for row in rows}
    assert by_bench["loop"][2:] == pytest.approx((23.0, 20.0, 45, True))
    assert by_bench["settle"][5] is True
    assert by_bench["model"][3] is None and by_bench["model"][5] is False


def test_real_wall_time(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("x")
    assert 0 <= run_times.wall_seconds(path) < 5


# Missing and garbled input

def test_unknown_bench_fails(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "mystery", "tt", "")
    with pytest.raises(run_times.TimesError):
        run_times.table(spec, {"loop": 45}, wall=lambda path: 1.0)


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(write_config(tmp_path)),
                             str(tmp_path / "none")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no folder" in result.stderr


def test_empty_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT), str(write_config(tmp_path)),
                             str(tmp_path / "spec")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no run logs" in result.stderr


def test_garbled_config_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[[bench]\n")
    (tmp_path / "spec" / "loop" / "tt").mkdir(parents=True)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "bad.toml"),
                             str(tmp_path / "spec")], capture_output=True, text=True)
    assert result.returncode != 0
