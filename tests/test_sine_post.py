# Sine run harmonics tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sine_post  # noqa: E402

SCRIPT = ROOT / "scripts" / "sine_post.py"
AMPLITUDE = 10 ** (-2 / 20)
CYCLES = 1230


def ideal_loop(inputs):
    """Codes of an ideal 9-level loop with noise transfer (1 - z^-1)^2."""
    last = before = 0.0
    codes = []
    for sample in inputs:
        wanted = sample - 2 * last + before
        code = int(np.clip(np.round(wanted / 0.25), -4, 4))
        before, last = last, code * 0.25 - wanted
        codes.append(code)
    return np.array(codes)


def sine(cycles=CYCLES, phase=0.3):
    return AMPLITUDE * np.sin(2 * np.pi * np.arange(cycles) / sine_post.PERIOD_CYCLES + phase)


# Known answers

def test_clean_sine_has_no_harmonics():
    result = sine_post.harmonics(ideal_loop(sine())[16:])
    assert result["signal_dbfs"] == pytest.approx(-2.0, abs=0.01)
    assert result["h2_dbc"] < -100
    assert result["h3_dbc"] < -100


def test_cubic_compression_gives_third_in_antiphase():
    # x - k x^3 puts k A^2 / 4 of the fundamental at 3f, in antiphase
    signal = sine()
    strength = 0.004
    result = sine_post.harmonics(ideal_loop(signal - strength * signal ** 3)[16:])
    expected = 20 * math.log10(strength * AMPLITUDE ** 2 / 4)
    assert result["h3_dbc"] == pytest.approx(expected, abs=0.3)
    assert abs(abs(result["h3_phase_deg"]) - 180) < 5
    assert result["h2_dbc"] < -100


def test_expansion_gives_third_in_phase():
    signal = sine()
    result = sine_post.harmonics(ideal_loop(signal + 0.004 * signal ** 3)[16:])
    assert abs(result["h3_phase_deg"]) < 5


def test_square_law_gives_second():
    # x + k x^2 puts k A / 2 of the fundamental at 2f
    signal = sine(phase=1.1)
    strength = 0.002
    result = sine_post.harmonics(ideal_loop(signal + strength * signal ** 2)[16:])
    assert result["h2_dbc"] == pytest.approx(20 * math.log10(strength * AMPLITUDE / 2), abs=0.3)
    assert result["h3_dbc"] < -100
    assert result["dc_v"] == pytest.approx(strength * AMPLITUDE ** 2 / 2, rel=0.02)


def test_filter_gain_is_corrected():
    # A half-scale sine reads 6 dB lower, whatever the filter does to it
    half = sine_post.harmonics(ideal_loop(0.5 * sine())[16:])
    assert half["signal_dbfs"] == pytest.approx(-2.0 - 20 * math.log10(2), abs=0.01)
    assert sine_post.sinc3_gain(16000, 128) == pytest.approx(0.0, abs=1e-12)
    assert sine_post.sinc3_gain(1e-3, 64) == pytest.approx(1.0, abs=1e-9)


# Missing and garbled input

def test_short_record_fails():
    with pytest.raises(sine_post.loop_post.PostError):
        sine_post.harmonics(np.zeros(600, dtype=int))


def run(folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPT), "--cycles", str(CYCLES)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_missing_samples_fail(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no sample file" in result.stderr
    assert result.stdout == ""


def test_garbled_samples_fail(tmp_path):
    (tmp_path / "loop_samples.txt").write_text("time p1\n0 1.8\nnonsense\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_supply_fails(tmp_path):
    result = run(tmp_path, vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
