# Loop bench tests, with a stand-in for ngspice

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "loop_bench.py"
sys.path.insert(0, str(ROOT / "scripts"))

import loop_bench  # noqa: E402

# Writes loop_samples.txt with the input's code held in every cycle, and the
# window figures that FAKE_* select for the run folder step1, step2 or step3.
FAKE_NGSPICE = r'''#!/usr/bin/env python3
import os
import re
import sys

deck = open(sys.argv[-1]).read()
step = int(os.path.basename(os.getcwd())[-1]) - 1
mode = os.environ.get("FAKE_MODE", "ok")
volts = 2 * (float(re.search(r"(?m)^Vip vips 0 pwl\(.*\s(\S+)\)$", deck)[1]) - 0.8)
code = round(volts / 0.25)
cycles = int(os.environ.get("FAKE_CYCLES", "136"))
period, grid, vdd = 488.28125e-9, 488.28125e-9 / 16, 1.8
names = ["time", "p1"] + [f"t{k}" for k in range(1, 9)] + [f"sel{k}" for k in range(1, 9)]
rows = []
for index in range(3 + 16 * cycles):
    cycle, phase = divmod(index - 3, 16)
    first_half = cycle >= 0 and phase < 8
    t_count = 0 if cycle < 0 else code + 4
    sel_count = 4 if cycle < 1 else code + 4
    if mode == "sel_slip" and step == 1 and cycle == 40:
        sel_count += 1
    if mode == "reset_slip" and cycle == 3:
        sel_count -= 1
    values = [index * grid, vdd if first_half else 0.0]
    values += [vdd if t_count > k else 0.0 for k in range(8)]
    values += [vdd if sel_count > (k + 3) % 8 else 0.0 for k in range(8)]
    rows.append(" ".join(f"{value:.8e}" for value in values))
with open("niceness.txt", "w") as handle:
    handle.write(str(os.nice(0)))
if mode != "no_samples":
    with open("loop_samples.txt", "w") as handle:
        handle.write(" ".join(names) + "\n" + "\n".join(rows) + "\n")

power = os.environ.get("FAKE_POWER", "430,430,430").split(",")[step]
vrefp = os.environ.get("FAKE_VREFP", "18,18,18").split(",")[step]
vrefn = os.environ.get("FAKE_VREFN", "-17.5,-17.5,-17.5").split(",")[step]
if mode == "garbled" and step == 2:
    vrefn = "-17.5x"
print("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
if mode == "error" and step == 0:
    print("Error: no such vector isup_window")
if mode == "timestep" and step == 2:
    print("doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-22: trouble with node xm.int1p")
print(f"window_power_uw = {power}")
if not (mode == "no_window" and step == 1):
    print(f"vrefp_window_ua = {vrefp}")
print(f"vrefn_window_ua = {vrefn}")
print("Total analysis time (seconds) = 12.5")
sys.exit(1 if mode == "exit" else 0)
'''


def setup(tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* models\n")
    (tmp_path / "cells.spice").write_text(".subckt tgate a b en enb vdd vss\n.ends\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    return bin_folder, run_folder


def run(tmp_path, arguments=(), vdd="1.8", **fake):
    bin_folder, run_folder = setup(tmp_path)
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}",
                       SIGNOFF_DIR=str(run_folder), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    environment |= {f"FAKE_{key.upper()}": value for key, value in fake.items()}
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures, run_folder


def assert_fails(result, figures, text):
    assert result.returncode != 0
    assert "FAILED" in result.stderr and text in result.stderr
    assert figures == {}


# Runs and decks

def test_run_levels_step_from_previous_input():
    assert loop_bench.run_levels([-0.5, 0.0, 0.5]) == [
        [(0, -0.5)], [(0, -0.5), (4, 0.0)], [(0, 0.0), (4, 0.5)]]


def test_composed_deck(tmp_path):
    text = (ROOT / "bench" / "loop.sp").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tgate a b en enb vdd vss\n.ends\n")
    deck = loop_bench.compose(text, [(0, 0.0), (4, 0.5)], "/h/header.spice", str(netlist), "/project")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /h/header.spice", f".include {netlist}"]
    assert ".include /project/spice/integrator1.sp" in lines
    assert 'simulation="/project/build/encoder/encoder_cosim.so"' in deck
    assert "$ROOT" not in deck

    # 136 cycles, the step a quarter period before cycle 4
    assert "tran 30.517578125n 66228.0n" in lines
    assert re.search(r"(?m)^Vip vips 0 pwl\(0 0.8 1841.055n 0.8 1843.055n 1.05\)$", deck)
    assert re.search(r"(?m)^Vin vins 0 pwl\(0 0.8 1841.055n 0.8 1843.055n 0.55\)$", deck)

    # Window of cycles 8 to 135, half a period early
    assert "meas tran irp_window avg i(Vrp) from=3672.11n to=66172.11n" in lines
    assert ".ic v(xm.xi1.cmfb)=0.7 v(xm.xi2.cmfb)=0.7" in lines
    assert lines.index(".control") + 1 == lines.index("set num_threads=1")
    assert "irp1" not in deck


# Known answers

def test_held_codes_give_exact_means(tmp_path):
    result, figures, folder = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["mean_m500_mv"] == pytest.approx(-500.0, abs=1e-9)
    assert figures["mean_0_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["mean_p500_mv"] == pytest.approx(500.0, abs=1e-9)
    assert figures["sel_count_max_diff"] == 0
    assert figures["vrefp_current_spread_pct"] == 0
    assert (folder / "step3" / "codes.txt").read_text().split()[20] == "2"
    assert result.stderr.count("Total analysis time (seconds) = 12.50") == 3


def test_runs_yield_to_other_benches(tmp_path):
    result, _, folder = run(tmp_path)
    assert result.returncode == 0, result.stderr
    for step in (1, 2, 3):
        assert int((folder / f"step{step}" / "niceness.txt").read_text()) == min(19, os.nice(0) + 10)


def test_levels_rename_the_means(tmp_path):
    result, figures, _ = run(tmp_path, ["--levels=-0.5,0,0.25"])
    assert result.returncode == 0, result.stderr
    assert figures["mean_step3_mv"] == pytest.approx(250.0, abs=1e-9)
    assert "mean_p500_mv" not in figures


def test_power_is_the_mean_of_the_windows(tmp_path):
    result, figures, _ = run(tmp_path, power="400,430,490")
    assert result.returncode == 0, result.stderr
    assert figures["supply_power_uw"] == pytest.approx(440.0)


@pytest.mark.parametrize("vrefp", ["18,18,18.9", "18.9,18,18"])
def test_spread_is_worst_step_in_either_order(tmp_path, vrefp):
    result, figures, _ = run(tmp_path, vrefp=vrefp, vrefn="-17.5,-17.6,-17.5")
    assert result.returncode == 0, result.stderr
    assert figures["vrefp_current_spread_pct"] == pytest.approx(100 * 0.6 / 18.3)
    assert figures["vrefn_current_spread_pct"] == pytest.approx(100 * (0.2 / 3) / (52.6 / 3))


# Failures

def test_sel_slip_fails(tmp_path):
    result, figures, _ = run(tmp_path, mode="sel_slip")
    assert_fails(result, figures, "step 2: count(sel) differs from count(t) one cycle earlier in 1 cycles, "
                                  "first at cycle 40")


def test_cycles_before_the_lead_ends_not_compared(tmp_path):
    result, figures, _ = run(tmp_path, mode="reset_slip")
    assert result.returncode == 0, result.stderr
    assert figures["sel_count_max_diff"] == 0


@pytest.mark.parametrize("mode, text", [("error", "ngspice failed"), ("timestep", "Timestep too small"),
                                        ("exit", "ngspice failed (1)"), ("no_window", "lacks vrefp_window_ua"),
                                        ("garbled", "cannot parse"), ("no_samples", "no sample file")])
def test_bad_run_fails(tmp_path, mode, text):
    result, figures, _ = run(tmp_path, mode=mode)
    assert_fails(result, figures, text)


def test_wrong_cycle_count_fails(tmp_path):
    result, figures, _ = run(tmp_path, cycles="135")
    assert_fails(result, figures, "found 135 rising edges of p1, expected 136")


def test_missing_supply_fails(tmp_path):
    result, figures, _ = run(tmp_path, vdd=None)
    assert_fails(result, figures, "SIGNOFF_VDD")
