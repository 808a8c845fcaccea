# Logic flow figure tests

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_figures.py"
KNOWN = ROOT / "tests" / "cases" / "encoder_flow" / "known"
RESULTS = Path("sky130hd/encoder/base")


def run(work, design="encoder"):
    return subprocess.run([sys.executable, str(SCRIPT), design, str(work)],
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


@pytest.fixture
def work(tmp_path):
    shutil.copytree(KNOWN, tmp_path / "work")
    return tmp_path / "work"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def set_slack(path, slack):
    state = "VIOLATED" if slack < 0 else "MET"
    text = re.sub(r"^\s*\S+\s+slack \(\w+\)$", f"{slack:18.4f}   slack ({state})",
                  path.read_text(), flags=re.M)
    path.write_text(text)


# known answer
def test_known_figures():
    result = run(KNOWN)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(-0.1234)
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.1234)
    assert values["setup_slack_fast_ns"] == pytest.approx(4.1310)
    assert values["hold_slack_ns"] == pytest.approx(0.1947)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.6403)
    assert values["sel_fast_delay_ns"] == pytest.approx(0.6890)
    assert values["route_violations"] == 2
    assert values["cell_count"] == 202
    assert values["cell_area_um2"] == pytest.approx(2660.05, abs=0.01)
    assert values["power_slow_uw"] == pytest.approx(20.215, abs=1e-3)
    assert values["power_fast_uw"] == pytest.approx(29.974, abs=1e-3)


def test_clean_route_reads_zero(work):
    (work / "reports" / RESULTS / "5_route_drc.rpt").write_text("")
    edit(work / "logs" / RESULTS / "5_2_route.json",
         '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
    result = run(work)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["route_violations"] == 0


# worst corner in either order
@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_in_either_order(work, check, worse):
    better = "fast" if worse == "slow" else "slow"
    set_slack(work / "final_sta" / f"{check}_{worse}.rpt", -0.3)
    set_slack(work / "final_sta" / f"{check}_{better}.rpt", 0.25)
    values = figures(run(work).stdout)
    assert values[f"{check}_slack_ns"] == pytest.approx(-0.3)
    assert values[f"{check}_slack_{worse}_ns"] == pytest.approx(-0.3)
    assert values[f"{check}_slack_{better}_ns"] == pytest.approx(0.25)


@pytest.mark.parametrize("order", [(1.5, -0.02), (-0.02, 1.5)])
def test_worst_path_of_one_report(work, order):
    report = work / "final_sta" / "setup_fast.rpt"
    paths = []
    for slack in order:
        set_slack(report, slack)
        paths.append(report.read_text())
    report.write_text("".join(paths))
    assert figures(run(work).stdout)["setup_slack_fast_ns"] == pytest.approx(-0.02)


# inputs that must fail
@pytest.mark.parametrize("name", [
    "final_sta/setup_slow.rpt", "final_sta/hold_fast.rpt", "final_sta/sel_fast.rpt",
    "final_sta/power_fast.rpt", "final_sta/check_setup.rpt",
    f"reports/{RESULTS}/5_route_drc.rpt", f"logs/{RESULTS}/5_2_route.json",
    f"logs/{RESULTS}/6_report.json",
])
def test_missing_report_fails(work, name):
    (work / name).unlink()
    result = run(work)
    assert result.returncode != 0
    assert result.stdout == ""
    assert Path(name).name in result.stderr


def test_empty_folder_fails(tmp_path):
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("old, new", [
    ("-0.1234   slack (VIOLATED)", "-0.12x4   slack (VIOLATED)"),
    ("-0.1234   slack (VIOLATED)", " 0.1234   slack (VIOLATED)"),
    ("-0.1234   slack (VIOLATED)", "-0.1234   slack"),
    ("-0.1234   slack (VIOLATED)", "nan   slack (MET)"),
    ("Corner: slow", "Corner: fast"),
])
def test_garbled_slack_fails(work, old, new):
    edit(work / "final_sta" / "setup_slow.rpt", old, new)
    assert run(work).returncode != 0


def test_no_paths_fails(work):
    (work / "final_sta" / "hold_slow.rpt").write_text("No paths found.\n")
    result = run(work)
    assert result.returncode != 0
    assert "no slack" in result.stderr


def test_sel_report_on_another_port_fails(work):
    edit(work / "final_sta" / "sel_fast.rpt", "Endpoint: sel[4]", "Endpoint: code[2]")
    assert run(work).returncode != 0


def test_route_count_against_metric_fails(work):
    edit(work / "reports" / RESULTS / "5_route_drc.rpt", "violation type: Short", "Short")
    result = run(work)
    assert result.returncode != 0
    assert "1 in the report, 2 in the metrics" in result.stderr


def test_route_metric_missing_fails(work):
    metrics = work / "logs" / RESULTS / "5_2_route.json"
    values = json.loads(metrics.read_text())
    del values["detailedroute__route__drc_errors"]
    metrics.write_text(json.dumps(values))
    assert run(work).returncode != 0


@pytest.mark.parametrize("old, new", [
    ("2.0215e-05 100.0%", "2.0215e-08 100.0%"),
    ("2.0215e-05 100.0%", "nan 100.0%"),
    ("Power (Watts)", "Power (mW)"),
])
def test_garbled_power_fails(work, old, new):
    edit(work / "final_sta" / "power_slow.rpt", old, new)
    assert run(work).returncode != 0


def test_unconstrained_endpoint_fails(work):
    (work / "final_sta" / "check_setup.rpt").write_text(
        "Warning: There are 4 unconstrained endpoints.\n  code[0]\n")
    result = run(work)
    assert result.returncode != 0
    assert "unconstrained" in result.stderr


def test_garbled_metrics_fail(work):
    (work / "logs" / RESULTS / "6_report.json").write_text('{"finish__design__die__area": ')
    result = run(work)
    assert result.returncode != 0
    assert "6_report.json" in result.stderr


# designs other than the encoder
def as_decimator(work):
    for folder in ("logs", "reports"):
        (work / folder / "sky130hd" / "encoder").rename(work / folder / "sky130hd" / "decimator")
    (work / "final_sta" / "sel_fast.rpt").unlink()


def test_decimator_reads_its_own_folders(work):
    as_decimator(work)
    result = run(work, "decimator")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(-0.1234)
    assert values["route_violations"] == 2
    assert values["cell_count"] == 202
    assert "sel_fast_delay_ns" not in values


def test_encoder_in_decimator_folders_fails(work):
    as_decimator(work)
    result = run(work, "encoder")
    assert result.returncode != 0
    assert result.stdout == ""


def test_unknown_design_fails(work):
    result = run(work, "modulator")
    assert result.returncode != 0
    assert "no design modulator" in result.stderr


def test_missing_design_fails(work):
    result = subprocess.run([sys.executable, str(SCRIPT), str(work)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr
