# Flash threshold spread tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flash_spread.py"
CASES = ROOT / "tests" / "cases" / "flash_spread"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def write_samples(folder, samples):
    for number, thresholds in enumerate(samples, start=1):
        sample = folder / f"tt_sample_{10000 + number}"
        sample.mkdir(parents=True)
        lines = [f"th{k}_mv = {value}" for k, value in enumerate(thresholds, start=1)]
        lines.append("missing_samples = 0")
        (sample / "run.log").write_text("\n".join(lines) + "\n")


# known answer
def test_known_mean_and_sigma():
    result = run(CASES / "known", "--expect", 4)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # sample sigma of -2, +2, 0, 0 is 1.633 mV, scaled by k for comparator k
    for k in range(1, 9):
        assert values[f"th{k}_mean_mv"] == pytest.approx(-437.5 + 125 * (k - 1), abs=1e-3)
        assert values[f"th{k}_sigma_mv"] == pytest.approx(1.633 * k, abs=2e-3)
    assert values["th_sigma_max_mv"] == pytest.approx(13.064, abs=2e-3)
    assert values["samples"] == 4


# worst sigma in either order
@pytest.mark.parametrize("wide", [1, 8])
def test_largest_sigma_found_in_either_order(tmp_path, wide):
    samples = []
    for offset in (-1.0, 1.0, -1.0, 1.0):
        thresholds = [-437.5 + 125 * k + offset for k in range(8)]
        thresholds[wide - 1] += 3 * offset
        samples.append(thresholds)
    write_samples(tmp_path, samples)
    values = figures(run(tmp_path).stdout)
    assert values[f"th{wide}_sigma_mv"] == pytest.approx(4.619, abs=2e-3)
    assert values["th_sigma_max_mv"] == pytest.approx(4.619, abs=2e-3)


# inputs that must fail
def test_garbled_threshold_fails():
    result = run(CASES / "garbled")
    assert result.returncode != 0
    assert "th5_mv" in result.stderr


def test_missing_threshold_fails(tmp_path):
    write_samples(tmp_path, [[0.0] * 8, [1.0] * 8])
    log = tmp_path / "tt_sample_10002" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("th3_mv")) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "th3_mv" in result.stderr


def test_missing_decision_fails(tmp_path):
    write_samples(tmp_path, [[0.0] * 8, [1.0] * 8])
    log = tmp_path / "tt_sample_10001" / "run.log"
    log.write_text(log.read_text().replace("missing_samples = 0", "missing_samples = 2"))
    assert run(tmp_path).returncode != 0


def test_wrong_sample_count_fails():
    result = run(CASES / "known", "--expect", 30)
    assert result.returncode != 0
    assert "expected 30" in result.stderr


def test_empty_folder_fails(tmp_path):
    assert run(tmp_path).returncode != 0
    assert run(tmp_path / "absent").returncode != 0


def test_single_sample_fails(tmp_path):
    write_samples(tmp_path, [[0.0] * 8])
    assert run(tmp_path).returncode != 0
