# Encoder bench tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    "rtl/encoder.sv",
    "rtl/switching_block.sv",
    "model/encoder.sv",
    "bench/encoder_reset.sv",
    "bench/encoder_reset.f",
    "bench/encoder_tb.sv",
    "bench/encoder_tb.f",
]


def copy_sources(folder):
    for name in SOURCES:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {path.name}"
    path.write_text(text.replace(old, new))


def run_bench(folder, bench):
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", f"{bench}.vvp", "-f", f"bench/{bench}.f"],
        cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        return build
    return subprocess.run(["vvp", "-n", f"{bench}.vvp"], cwd=folder,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line)
        if match:
            values[match.group(1)] = int(match.group(2))
    return values


# known answer on the encoder as written
def test_reset_bench_passes_encoder(tmp_path):
    copy_sources(tmp_path)
    result = run_bench(tmp_path, "encoder_reset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 0}


# outputs left out of reset
@pytest.mark.parametrize("line, unknown", [
    ("            code <= 4'd0;\n", 4),
    ("            sel <= SEL_RESET;\n", 8),
])
def test_reset_bench_counts_outputs_without_reset(tmp_path, line, unknown):
    copy_sources(tmp_path)
    edit(tmp_path / "rtl" / "encoder.sv", line, "")
    result = run_bench(tmp_path, "encoder_reset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["unknown_outputs"] == unknown


# missing source
@pytest.mark.parametrize("bench", ["encoder_reset", "encoder_tb"])
def test_bench_fails_without_switching_block(tmp_path, bench):
    copy_sources(tmp_path)
    (tmp_path / "rtl" / "switching_block.sv").unlink()
    result = run_bench(tmp_path, bench)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
    assert "failures" not in result.stdout


# model with the halves of layer 3 swapped
def test_encoder_bench_counts_swapped_model(tmp_path):
    copy_sources(tmp_path)
    edit(tmp_path / "model" / "encoder.sv",
         "shaped[2 * k + 1] = ((quarter[k] + step) / 2) != 0;\n"
         "                shaped[2 * k] = ((quarter[k] - step) / 2) != 0;",
         "shaped[2 * k] = ((quarter[k] + step) / 2) != 0;\n"
         "                shaped[2 * k + 1] = ((quarter[k] - step) / 2) != 0;")
    result = run_bench(tmp_path, "encoder_tb")
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["checked_cycles"] == 103001
    assert values["failures"] > 1000
    assert "first failure: cycle 1 after the edge" in result.stdout
