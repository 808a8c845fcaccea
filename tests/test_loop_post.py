# Loop post-processing tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "loop_post.py"
PERIOD = 488.28125e-9
GRID = PERIOD / 16
OFFSET_POINTS = 3
CYCLES = 448
COLUMNS = ["time", "p1"] + [f"t{k}" for k in range(1, 9)] + [f"sel{k}" for k in range(1, 9)]


def step_codes(windows, fill=4, cycles=CYCLES):
    """Codes per cycle with each step's 128-code window set and the rest at fill."""
    codes = np.full(cycles, fill, dtype=int)
    for step, window in enumerate(windows):
        first = 16 + 144 * step + 16
        codes[first:first + 128] = window
    return codes


def follow(counts):
    """Select counts that repeat the thermometer count one cycle late, reset to 4."""
    return np.concatenate(([4], counts[:-1]))


def write_samples(folder, t_counts, sel_counts=None, late_t_counts=None, vdd=1.8,
                  columns=COLUMNS):
    """Write a linearized loop_samples.txt with P1 high for the first half of each cycle."""
    t_counts = np.asarray(t_counts)
    sel_counts = follow(t_counts) if sel_counts is None else np.asarray(sel_counts)
    late_t_counts = t_counts if late_t_counts is None else np.asarray(late_t_counts)
    cycles = len(t_counts)
    rows = []
    for index in range(OFFSET_POINTS + 16 * cycles):
        cycle, phase = divmod(index - OFFSET_POINTS, 16)
        first_half = cycle >= 0 and phase < 8
        if cycle < 0:
            t_count, sel_count = 0, 4
        else:
            t_count = t_counts[cycle] if first_half else late_t_counts[cycle]
            later = sel_counts[cycle + 1] if cycle + 1 < cycles else sel_counts[cycle]
            sel_count = sel_counts[cycle] if first_half else later
        values = {"time": index * GRID, "p1": vdd if first_half else 0.0}
        for k in range(8):
            values[f"t{k + 1}"] = vdd if t_count > k else 0.0
            values[f"sel{k + 1}"] = vdd if sel_count > (k + 3) % 8 else 0.0
        rows.append(" ".join(f"{values[name]:.8e}" for name in columns))
    path = Path(folder) / "loop_samples.txt"
    path.write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")
    return path


def write_log(folder, vrefp=(18.0, 18.0, 18.0), vrefn=(-17.5, -17.5, -17.5), lines=None):
    """Write the reference current lines of a loop run's log."""
    if lines is None:
        lines = ["Total analysis time (seconds) = 1500"]
        for step, (plus, minus) in enumerate(zip(vrefp, vrefn), start=1):
            lines += [f"vrefp_step{step}_ua = {plus!r}", f"vrefn_step{step}_ua = {minus!r}"]
    path = Path(folder) / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, vdd="1.8", arguments=()):
    if not (Path(folder) / "run.log").exists():
        write_log(folder)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


def assert_fails(result, figures, text):
    assert result.returncode != 0
    assert text in result.stderr
    assert figures == {}


# Known answers

def test_held_codes_give_exact_steps(tmp_path):
    codes = step_codes([-2, 0, 2])
    write_samples(tmp_path, codes + 4)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["mean_m500_mv"] == pytest.approx(-500.0, abs=1e-9)
    assert figures["mean_0_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["mean_p500_mv"] == pytest.approx(500.0, abs=1e-9)
    assert figures["sel_count_max_diff"] == 0


def test_sinc2_weights_and_windows(tmp_path):
    spike = np.zeros(128, dtype=int)
    spike[63:65] = -4
    edge = np.zeros(128, dtype=int)
    edge[0] = 4
    halves = np.where(np.arange(128) < 64, 1, 3)
    write_samples(tmp_path, step_codes([spike, edge, halves]) + 4)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr

    # Weights 64 at the centre, 1 at the ends, 4160 in all
    assert figures["mean_m500_mv"] == pytest.approx(-250.0 * 512 / 4160, abs=1e-9)
    assert figures["mean_0_mv"] == pytest.approx(250.0 * 4 / 4160, abs=1e-9)
    assert figures["mean_p500_mv"] == pytest.approx(500.0, abs=1e-9)


def test_samples_after_rising_edge(tmp_path):
    codes = step_codes([2, 2, 2])
    late = np.zeros(CYCLES, dtype=int)
    write_samples(tmp_path, codes + 4, late_t_counts=late)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr

    # Sampling after the falling edge would read code -4
    assert figures["mean_m500_mv"] == pytest.approx(500.0, abs=1e-9)
    assert figures["mean_p500_mv"] == pytest.approx(500.0, abs=1e-9)


def test_startup_cycles_not_compared(tmp_path):
    counts = step_codes([-2, 0, 2]) + 4
    sel = follow(counts)
    sel[:17] = 0
    write_samples(tmp_path, counts, sel_counts=sel)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sel_count_max_diff"] == 0


# Select count check

def test_sel_count_mismatch_fails(tmp_path):
    counts = step_codes([-2, 0, 2]) + 4
    sel = follow(counts)
    sel[200] += 1
    write_samples(tmp_path, counts, sel_counts=sel)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert figures["sel_count_max_diff"] == 1
    assert "first at cycle 200" in result.stderr


def test_first_compared_cycle_mismatch_fails(tmp_path):
    counts = step_codes([-2, 0, 2]) + 4
    sel = follow(counts)
    sel[17] = 0
    write_samples(tmp_path, counts, sel_counts=sel)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert figures["sel_count_max_diff"] == 8


def test_inverted_thermometer_fails(tmp_path):
    counts = step_codes([-2, 0, 2]) + 4
    write_samples(tmp_path, counts, sel_counts=8 - follow(counts))
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert figures["sel_count_max_diff"] == 8


def test_same_cycle_sel_fails(tmp_path):
    counts = step_codes([-2, 0, 2]) + 4
    write_samples(tmp_path, counts, sel_counts=counts)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert figures["sel_count_max_diff"] > 0


# Missing or garbled input

def test_missing_file_fails(tmp_path):
    result, figures = run(tmp_path)
    assert_fails(result, figures, "no sample file")


def test_missing_vdd_fails(tmp_path):
    write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    result, figures = run(tmp_path, vdd=None)
    assert_fails(result, figures, "SIGNOFF_VDD")


def test_missing_column_fails(tmp_path):
    write_samples(tmp_path, step_codes([-2, 0, 2]) + 4, columns=COLUMNS[:-1])
    result, figures = run(tmp_path)
    assert_fails(result, figures, "sel8")


def test_garbled_line_fails(tmp_path):
    path = write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(tmp_path)
    assert_fails(result, figures, "cannot parse")


def test_short_line_fails(tmp_path):
    path = write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(tmp_path)
    assert_fails(result, figures, "fields")


def test_nan_fails(tmp_path):
    path = write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    lines = path.read_text().splitlines()
    fields = lines[2000].split()
    fields[5] = "nan"
    lines[2000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(tmp_path)
    assert_fails(result, figures, "NaN")


@pytest.mark.parametrize("cycles", [CYCLES - 1, CYCLES + 1])
def test_wrong_cycle_count_fails(tmp_path, cycles):
    write_samples(tmp_path, step_codes([-2, 0, 2], cycles=cycles) + 4)
    result, figures = run(tmp_path)
    assert_fails(result, figures, f"found {cycles} rising edges")


def test_levels_rename_the_means(tmp_path):
    write_samples(tmp_path, step_codes([np.full(128, 4), np.full(128, 4), np.full(128, 5)]))
    result, figures = run(tmp_path, arguments=["--levels=-0.5,0,0.31"])
    assert result.returncode == 0, result.stderr
    assert figures["mean_step3_mv"] == 250.0
    assert "mean_p500_mv" not in figures


def test_levels_of_wrong_length_fail(tmp_path):
    write_samples(tmp_path, step_codes([np.full(128, 4)] * 3))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(SCRIPT), "--levels=0,0.31"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0


# Reference currents

def test_equal_currents_give_no_spread(tmp_path):
    write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vrefp_current_spread_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["vrefn_current_spread_pct"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("vrefp", [(18.0, 18.0, 18.18), (18.18, 18.0, 18.0), (18.0, 18.18, 18.0)])
def test_spread_is_worst_step_against_mean(tmp_path, vrefp):
    # Mean 18.06, worst 0.12 away, wherever the odd step stands
    write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    write_log(tmp_path, vrefp=vrefp)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vrefp_current_spread_pct"] == pytest.approx(100 * 0.12 / 18.06, rel=1e-9)
    assert figures["vrefn_current_spread_pct"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("vrefn", [(-17.0, -18.0, -19.0), (-19.0, -18.0, -17.0)])
def test_negative_currents_spread_against_magnitude(tmp_path, vrefn):
    write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    write_log(tmp_path, vrefn=vrefn)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vrefn_current_spread_pct"] == pytest.approx(100 / 18, rel=1e-9)
    assert figures["vrefp_current_spread_pct"] == pytest.approx(0.0, abs=1e-12)


def test_spread_with_levels(tmp_path):
    write_samples(tmp_path, step_codes([2, -2, 0]) + 4)
    write_log(tmp_path, vrefp=(20.0, 20.0, 21.5))
    result, figures = run(tmp_path, arguments=["--levels=0.5,-0.5,0"])
    assert result.returncode == 0, result.stderr
    assert figures["mean_step2_mv"] == pytest.approx(-500.0, abs=1e-9)
    assert figures["vrefp_current_spread_pct"] == pytest.approx(100 * 1.0 / 20.5, rel=1e-9)


def test_missing_log_fails(tmp_path):
    write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "no log" in result.stderr
    assert result.stdout == ""


def test_missing_step_current_fails(tmp_path):
    write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    lines = write_log(tmp_path).read_text().splitlines()
    write_log(tmp_path, lines=[line for line in lines if not line.startswith("vrefn_step3")])
    result, figures = run(tmp_path)
    assert_fails(result, figures, "lacks vrefn_step3_ua")


def test_garbled_current_fails(tmp_path):
    write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    lines = write_log(tmp_path).read_text().splitlines()
    write_log(tmp_path, lines=[line.replace("18.0", "$&vrefp_step2_ua") if "vrefp_step2" in line
                               else line for line in lines])
    result, figures = run(tmp_path)
    assert_fails(result, figures, "cannot parse")


def test_nan_current_fails(tmp_path):
    write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    write_log(tmp_path, vrefp=(18.0, float("nan"), 18.0))
    result, figures = run(tmp_path)
    assert_fails(result, figures, "not finite")


def test_current_printed_twice_fails(tmp_path):
    write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    lines = write_log(tmp_path).read_text().splitlines()
    write_log(tmp_path, lines=lines + ["vrefp_step1_ua = 18.0"])
    result, figures = run(tmp_path)
    assert_fails(result, figures, "printed twice")


def test_fourth_step_current_fails(tmp_path):
    write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    lines = write_log(tmp_path).read_text().splitlines()
    write_log(tmp_path, lines=lines + ["vrefp_step4_ua = 18.0"])
    result, figures = run(tmp_path)
    assert_fails(result, figures, "expected 3 steps")


def test_zero_mean_current_fails(tmp_path):
    write_samples(tmp_path, step_codes([-2, 0, 2]) + 4)
    write_log(tmp_path, vrefp=(1.0, -1.0, 0.0))
    result, figures = run(tmp_path)
    assert_fails(result, figures, "mean current is zero")
