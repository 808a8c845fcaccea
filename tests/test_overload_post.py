# Overload recovery tests
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import loop_post  # noqa: E402
import overload_post  # noqa: E402
from test_loop_post import write_samples  # noqa: E402

SCRIPT = ROOT / "scripts" / "overload_post.py"
CYCLES = 352
RETURN = overload_post.RETURN_CYCLE


def record(settled_from, cycles=CYCLES, before=4, after=2):
    """Codes at +4 through the overload and until settled_from, then held at after."""
    codes = np.zeros(cycles, dtype=int)
    codes[overload_post.START_CYCLES:RETURN + settled_from] = before
    codes[RETURN + settled_from:] = after
    return codes


def run(folder, swing=False):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    arguments = [sys.executable, str(SCRIPT), "--cycles", str(CYCLES)] + (["--swing"] if swing else [])
    result = subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


# Known answers

def test_clean_return_counts_zero():
    assert overload_post.recovery_cycles(record(0)) == 0


def test_count_follows_the_last_high_code():
    # One +4 code at the front of a window adds 500/4160 mV, so twelve late
    # codes still read within 10 mV and thirteen do not
    assert overload_post.recovery_cycles(record(40)) == 40 - 12
    assert overload_post.recovery_cycles(record(80)) == 80 - 12


def test_low_codes_count_as_well():
    assert overload_post.recovery_cycles(record(40, before=0)) == 40 - 12


def test_excursion_after_settling_restarts_the_count():
    codes = record(0)
    codes[RETURN + 100] = -4
    # A -4 in place of +2 moves a window by 1500 w / 4160 mV, which passes 10 mV
    # for w >= 28, so the last window to miss holds it 27 codes from its start
    count = overload_post.recovery_cycles(codes)
    assert count == 100 - 27 + 1
    assert overload_post.recovery_cycles(record(0)) < count


def test_level_and_tolerance_are_used():
    codes = record(0, after=-2)
    assert overload_post.recovery_cycles(codes) is None
    assert overload_post.recovery_cycles(codes, level_mv=-500.0) == 0
    assert overload_post.recovery_cycles(record(20), tolerance_mv=1000.0) == 0


def test_window_means_are_sinc2_weighted():
    codes = record(0)
    codes[RETURN] = 4
    means = overload_post.window_means(codes)
    assert means[0] == pytest.approx(500.0 + 500.0 / 4160, abs=1e-9)
    assert means[1] == pytest.approx(500.0, abs=1e-9)
    assert len(means) == CYCLES - RETURN - loop_post.WINDOW + 1


def test_stuck_loop_has_not_recovered():
    codes = record(CYCLES)
    assert overload_post.recovery_cycles(codes) is None


def test_saturated_cycles_count_full_scale_codes_of_either_sign():
    assert overload_post.saturated_cycles(record(0)) == 0
    assert overload_post.saturated_cycles(record(40)) == 40
    low = -record(25)
    assert overload_post.saturated_cycles(low) == 25
    assert overload_post.saturated_cycles(record(CYCLES)) == CYCLES - RETURN


def test_sequence_matches_the_deck_levels():
    signal = overload_post.overload_input(CYCLES)
    assert signal[15] == 0.0
    assert signal[16] == 1.2 and signal[79] == 1.2
    assert signal[80] == 0.5 and signal[-1] == 0.5


# Garbled input

@pytest.mark.parametrize("codes", [np.full(300, 5), np.full(300, 1.5), np.full(300, np.nan),
                                   np.full((300, 2), 1), ["a"] * 300])
def test_garbled_codes_fail(codes):
    with pytest.raises(loop_post.PostError):
        overload_post.recovery_cycles(codes)


def test_record_without_a_window_fails():
    with pytest.raises(loop_post.PostError):
        overload_post.recovery_cycles(record(0, cycles=RETURN + 127))


# Whole script

def test_script_prints_the_count(tmp_path):
    write_samples(tmp_path, record(40) + 4)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["overload_recovery_cycles"] == 28
    assert figures["overload_saturated_cycles"] == 40
    assert figures["overload_full_codes"] == 64
    assert figures["last_window_mv"] == pytest.approx(500.0)


def test_script_fails_when_not_recovered(tmp_path):
    write_samples(tmp_path, record(CYCLES) + 4)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "has not recovered" in result.stderr
    assert "overload_recovery_cycles" not in figures


def test_script_fails_without_samples(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "no sample file" in result.stderr
    assert figures == {}


def test_script_fails_on_a_short_run(tmp_path):
    write_samples(tmp_path, record(0, cycles=300) + 4)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_swing_file_gives_both_peaks(tmp_path):
    write_samples(tmp_path, record(0) + 4)
    time = np.arange(5) * 1e-6
    table = np.column_stack([time, [0.1, -0.7, 0.4, 0.2, 0.0], [0.3, 0.2, -1.1, 1.25, 0.0]])
    np.savetxt(tmp_path / overload_post.SWING_FILE, table, header="time int1 int2", comments="")
    result, figures = run(tmp_path, swing=True)
    assert result.returncode == 0, result.stderr
    assert figures["int1_high_v"] == pytest.approx(0.4)
    assert figures["int1_low_v"] == pytest.approx(-0.7)
    assert figures["int2_high_v"] == pytest.approx(1.25)
    assert figures["int2_low_v"] == pytest.approx(-1.1)


@pytest.mark.parametrize("text", [None, "time int1\n0 1\n1 2\n", "time int1 int2\n0 1 x\n1 2 3\n"])
def test_missing_or_garbled_swing_file_fails(tmp_path, text):
    write_samples(tmp_path, record(0) + 4)
    if text is not None:
        (tmp_path / overload_post.SWING_FILE).write_text(text)
    result, figures = run(tmp_path, swing=True)
    assert result.returncode != 0
    assert figures == {}
