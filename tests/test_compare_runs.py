# Run comparison tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import compare_runs  # noqa: E402

PERIOD = 488.28125e-9
CYCLES = 40


def swing(int1, int2):
    time = 10e-9 + PERIOD / 16 * np.arange(16 * CYCLES)
    return np.column_stack([time, np.full(len(time), int1), np.full(len(time), int2)])


# Known answers

def test_first_integrator_difference_is_referred_by_c1():
    codes = np.zeros(CYCLES, dtype=int)
    result = compare_runs.compare(codes, codes, swing(0.1, 0.2), swing(0.1 + 2e-6, 0.2), CYCLES)
    assert result["same_codes_until"] == CYCLES
    assert result["int1_difference_uv"] == pytest.approx(2.0)
    assert result["input_referred_uv"] == pytest.approx(8.0)


def test_second_integrator_difference_is_referred_by_both():
    codes = np.zeros(CYCLES, dtype=int)
    result = compare_runs.compare(codes, codes, swing(0.1, 0.2), swing(0.1, 0.2 - 5e-6), CYCLES)
    assert result["int2_difference_uv"] == pytest.approx(5.0)
    assert result["input_referred_uv"] == pytest.approx(10.0)


def test_stops_at_first_differing_code():
    codes_a = np.zeros(CYCLES, dtype=int)
    codes_b = codes_a.copy()
    codes_b[30] = 1
    late = swing(0.1, 0.2)
    late[16 * 30:, 1] += 0.05
    result = compare_runs.compare(codes_a, codes_b, swing(0.1, 0.2), late, CYCLES)
    assert result["same_codes_until"] == 30
    assert result["int1_difference_uv"] == pytest.approx(0.0, abs=1e-9)

    # The same difference one cycle earlier is seen
    early = swing(0.1, 0.2)
    early[16 * 29:, 1] += 0.05
    result = compare_runs.compare(codes_a, codes_b, swing(0.1, 0.2), early, CYCLES)
    assert result["int1_difference_uv"] == pytest.approx(5e4)


# Missing and garbled input

def test_codes_parting_before_start_fail():
    codes_a = np.zeros(CYCLES, dtype=int)
    codes_b = codes_a.copy()
    codes_b[3] = 1
    with pytest.raises(compare_runs.loop_post.PostError):
        compare_runs.compare(codes_a, codes_b, swing(0, 0), swing(0, 0), CYCLES)


def test_other_grid_fails():
    codes = np.zeros(CYCLES, dtype=int)
    other = swing(0, 0)
    other[:, 0] *= 1.01
    with pytest.raises(compare_runs.loop_post.PostError):
        compare_runs.compare(codes, codes, swing(0, 0), other, CYCLES)


def test_missing_and_garbled_swing_fail(tmp_path):
    with pytest.raises(compare_runs.loop_post.PostError):
        compare_runs.read_swing(tmp_path / "none.txt")
    path = tmp_path / "loop_swing.txt"
    path.write_text("time int1 int2\n0 1\n1 2 3\n")
    with pytest.raises(compare_runs.loop_post.PostError):
        compare_runs.read_swing(path)


def test_missing_run_folder_fails(tmp_path):
    assert compare_runs.main([str(tmp_path / "a"), str(tmp_path / "b"), "--cycles", "40"]) == 1
