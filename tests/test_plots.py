# Datasheet plot script tests

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
CASES = ROOT / "tests" / "cases" / "spectrum"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def run(script, *arguments):
    return subprocess.run([sys.executable, str(SCRIPTS / script), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def write_codes(path, count=4096):
    n = np.arange(count)
    codes = np.round(3 * np.sin(2 * np.pi * 33 * n / count)).astype(int)
    path.write_text("\n".join(str(code) for code in codes) + "\n")
    return path


# Spectrum plot

def test_spectrum_plot_written(tmp_path):
    tree = write_codes(tmp_path / "tree.txt")
    thermometer = write_codes(tmp_path / "thermometer.txt")
    result = run("plot_spectrum.py", tmp_path / "out.png", tree, thermometer, "--title", "test")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.png").read_bytes().startswith(PNG_SIGNATURE)
    assert "read 4096 codes" in result.stderr


def test_spectrum_plot_missing_file_fails(tmp_path):
    tree = write_codes(tmp_path / "tree.txt")
    result = run("plot_spectrum.py", tmp_path / "out.png", tree, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no code file" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_spectrum_plot_garbled_file_fails(tmp_path):
    tree = write_codes(tmp_path / "tree.txt")
    result = run("plot_spectrum.py", tmp_path / "out.png", CASES / "garbled.txt", tree)
    assert result.returncode != 0
    assert "cannot parse" in result.stderr


def test_spectrum_plot_unequal_records_fail(tmp_path):
    tree = write_codes(tmp_path / "tree.txt")
    thermometer = write_codes(tmp_path / "thermometer.txt", count=2048)
    result = run("plot_spectrum.py", tmp_path / "out.png", tree, thermometer)
    assert result.returncode != 0
    assert "4096 and 2048" in result.stderr


# Loop code plot

def write_step_codes(folder, levels=(-2, 0, 2), count=136, garble=None):
    """Write step1 to step3/codes.txt with each run's code held."""
    for index, level in enumerate(levels, start=1):
        path = folder / f"step{index}" / "codes.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = [str(level)] * count
        if garble == index:
            lines[50] = "2x"
        path.write_text("\n".join(lines) + "\n")
    return folder


def test_loop_plot_written(tmp_path):
    folder = write_step_codes(tmp_path / "loop")
    result = run("plot_loop_codes.py", tmp_path / "out.png", folder)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.png").read_bytes().startswith(PNG_SIGNATURE)
    assert "step -0.5 V: sinc2 mean -500.00 mV" in result.stderr
    assert "step +0.5 V: sinc2 mean 500.00 mV" in result.stderr


def test_loop_plot_missing_file_fails(tmp_path):
    folder = write_step_codes(tmp_path / "loop")
    (folder / "step2" / "codes.txt").unlink()
    result = run("plot_loop_codes.py", tmp_path / "out.png", folder)
    assert result.returncode != 0
    assert "no codes file" in result.stderr


def test_loop_plot_garbled_file_fails(tmp_path):
    folder = write_step_codes(tmp_path / "loop", garble=3)
    result = run("plot_loop_codes.py", tmp_path / "out.png", folder)
    assert result.returncode != 0
    assert "cannot parse" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_loop_plot_short_run_fails(tmp_path):
    folder = write_step_codes(tmp_path / "loop", count=132)
    result = run("plot_loop_codes.py", tmp_path / "out.png", folder)
    assert result.returncode != 0
    assert "holds 132 codes, expected 136" in result.stderr


# Words' noise plot

def write_noise_log(path, drop=None, garble=None):
    lines = ["sndr_db = 88.8"]
    for mode, scale in (("normal", 1.0), ("chopped", 0.5)):
        for ratio in (128, 256, 512, 1024, 2048, 4096):
            name = f"words_noise_{mode}_r{ratio}_uv"
            if name == drop:
                continue
            value = "nan" if name == garble else f"{scale * 40 / ratio ** 0.5:.4f}"
            lines.append(f"{name} = {value}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_plot_written_with_noise_free_bits(tmp_path):
    log = write_noise_log(tmp_path / "command.log")
    result = run("plot_words_noise.py", tmp_path / "out.png", log)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.png").read_bytes().startswith(PNG_SIGNATURE)
    # 40/sqrt(128) = 3.54 uV rms gives log2(2 V / 23.3 uV) = 16.4 bits
    assert "3.54 uV (16.4 bits)" in result.stderr


def test_noise_plot_missing_log_or_ratio_fails(tmp_path):
    result = run("plot_words_noise.py", tmp_path / "out.png", tmp_path / "absent.log")
    assert result.returncode != 0
    assert "no model bench log" in result.stderr
    log = write_noise_log(tmp_path / "command.log", drop="words_noise_chopped_r4096_uv")
    result = run("plot_words_noise.py", tmp_path / "out.png", log)
    assert result.returncode != 0
    assert "chopped at R = 4096" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_noise_plot_garbled_figure_fails(tmp_path):
    log = write_noise_log(tmp_path / "command.log", garble="words_noise_normal_r512_uv")
    result = run("plot_words_noise.py", tmp_path / "out.png", log)
    assert result.returncode != 0
    assert "not a positive noise" in result.stderr
