# Loop deck variant tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "loop_deck.py"
DECK = ROOT / "bench" / "loop.sp"


def write(tmp_path, *arguments, deck=DECK):
    output = tmp_path / "loop.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), str(deck), str(output), *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    text = output.read_text() if output.exists() else None
    return result, text


def source(text, name):
    match = re.search(rf"(?m)^{name} (\S+) 0 pwl\((.*)\)$", text)
    assert match, f"no {name} source"
    return match[1], match[2].split()


# Multiplexer by cycle

def test_mux_steps_normal_swap_zero(tmp_path):
    result, text = write(tmp_path, "--cycles", "448", "--levels", "0:0.5",
                         "--mux", "0:normal,160:swap,304:zero")
    assert result.returncode == 0, result.stderr

    # A quarter period before cycles 160 and 304
    node, zero = source(text, "Vzr")
    assert node == "zrs"
    assert zero == ["0", "0", "78012.930n", "0", "78014.930n", "0",
                    "148325.430n", "0", "148327.430n", "{vdd}"]
    node, swap = source(text, "Vsw")
    assert node == "sws"
    assert swap == ["0", "0", "78012.930n", "0", "78014.930n", "{vdd}",
                    "148325.430n", "{vdd}", "148327.430n", "0"]
    assert re.search(r"(?m)^Rzr zrs zero 1k$", text)
    assert re.search(r"(?m)^Rsw sws swap 1k$", text)
    assert not re.search(r"(?m)^Vmx ", text)

    # +0.5 V throughout
    assert source(text, "Vip")[1] == ["0", "1.05"]
    assert source(text, "Vin")[1] == ["0", "0.55"]


def test_mux_starting_in_zero(tmp_path):
    result, text = write(tmp_path, "--cycles", "448", "--levels", "0:0.5", "--mux", "0:zero,200:normal")
    assert result.returncode == 0, result.stderr
    edge = f"{10 + 200 * 488.28125 - 488.28125 / 4:.3f}n"
    assert source(text, "Vzr")[1] == ["0", "{vdd}", edge, "{vdd}", f"{float(edge[:-1]) + 2:.3f}n", "0"]
    assert source(text, "Vsw")[1] == ["0", "0", edge, "0", f"{float(edge[:-1]) + 2:.3f}n", "0"]


def test_deck_without_mux_keeps_normal_mode(tmp_path):
    result, text = write(tmp_path, "--cycles", "448", "--levels", "0:0.5")
    assert result.returncode == 0, result.stderr
    assert re.search(r"(?m)^Vmx mxs 0 0$", text)
    assert not re.search(r"(?m)^Vzr ", text)


@pytest.mark.parametrize("modes", ["0:normal,160:mirror", "10:normal,160:swap",
                                   "0:normal,304:swap,160:zero", "0:normal,160:swap,160:zero",
                                   "0:normal,500:swap", "0:normal,x:swap"])
def test_bad_mux_fails(tmp_path, modes):
    result, text = write(tmp_path, "--cycles", "448", "--levels", "0:0.5", "--mux", modes)
    assert result.returncode != 0
    assert "FAILED" in result.stderr
    assert text is None


def test_deck_without_vmx_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("\n".join(line for line in DECK.read_text().splitlines()
                              if not line.startswith("Vmx ")) + "\n")
    result, text = write(tmp_path, "--cycles", "448", "--levels", "0:0.5", "--mux", "0:swap",
                         deck=deck)
    assert result.returncode != 0
    assert "no Vmx source" in result.stderr


# Reference current windows

def test_full_run_keeps_every_reference_window(tmp_path):
    result, text = write(tmp_path, "--cycles", "448", "--levels", "0:0.5")
    assert result.returncode == 0, result.stderr
    for step in (1, 2, 3):
        assert f"meas tran irp{step} avg" in text
        assert f'echo "vrefn_step{step}_ua = $&vrefn_step{step}_ua"' in text


def test_short_run_drops_late_windows(tmp_path):
    # 352 cycles stop at 171696.7 ns, inside the second window's end and before the third's
    result, text = write(tmp_path, "--cycles", "352", "--levels", "0:0,16:1.2,80:0.5")
    assert result.returncode == 0, result.stderr
    assert "tran 30.517578125n 171696.7n" in text
    for name in ("irp3", "irn3", "vrefp_step3_ua", "vrefn_step3_ua"):
        assert name not in text
    for name in ("irp2", "irn2", "vrefp_step2_ua", "vrefn_step2_ua"):
        assert name in text
    assert "dropped irn3 irp3 vrefn_step3_ua vrefp_step3_ua" in result.stderr


def test_long_sine_run_keeps_windows(tmp_path):
    result, text = write(tmp_path, "--cycles", "1230", "--sine", "2000", "0.7943282", "--fine")
    assert result.returncode == 0, result.stderr
    assert "tran 30.517578125n 600407.7n" in text
    assert ".option bypass=0 reltol=1e-5" in text
    assert "irp3" in text and "irn1" in text


# One step's run

def test_step_run_measures_its_window_from_the_steady_common_modes(tmp_path):
    result, text = write(tmp_path, "--cycles", "144", "--levels", "0:-0.5,8:0", "--initial",
                         "--window", "16", "128")
    assert result.returncode == 0, result.stderr
    lines = text.splitlines()
    assert "tran 30.517578125n 70134.2n" in lines
    assert "meas tran isup_window avg i(Vdd) from=7578.36n to=70078.36n" in lines
    assert 'echo "vrefn_window_ua = $&vrefn_window"' in lines
    assert lines.index("tran 30.517578125n 70134.2n") < lines.index(
        "meas tran irp_window avg i(Vrp) from=7578.36n to=70078.36n")
    assert lines.index(".ic v(xm.xi1.cmfb)=0.7 v(xm.xi2.cmfb)=0.7") < lines.index(".control")
    assert "irp1" not in text


@pytest.mark.parametrize("window", [("100", "128"), ("0", "128")])
def test_window_outside_the_run_fails(tmp_path, window):
    result, text = write(tmp_path, "--cycles", "144", "--levels", "0:0.5", "--window", *window)
    assert result.returncode != 0
    assert "is not inside 144 cycles" in result.stderr
    assert text is None


def test_full_run_has_no_initial_conditions(tmp_path):
    result, text = write(tmp_path, "--cycles", "448", "--levels", "0:0.5")
    assert result.returncode == 0, result.stderr
    assert ".ic " not in text
    assert "irp_window" not in text
