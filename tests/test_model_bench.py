# Model bench tests
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402


def test_infinite_gain_gives_ideal_integrator():
    pole, coefficient = model_bench.integrator(400.0, 2e-12, 2e-12, 8e-12, 2e-12)
    assert pole == pytest.approx(1.0, abs=1e-15)
    assert coefficient == pytest.approx(0.25, rel=1e-12)


def test_finite_gain_pole_and_coefficient():
    # 40 dB of loop gain: T0 = 100
    pole, coefficient = model_bench.integrator(40.0, 2e-12, 2e-12, 8e-12, 2e-12)
    assert 1 - pole == pytest.approx(4 / (101 * 14), rel=1e-9)
    assert coefficient == pytest.approx(0.25 * 100 / 101, rel=1e-9)


def test_lower_gain_leaks_more():
    high, _ = model_bench.integrator(60.0, 2e-12, 2e-12, 8e-12, 2e-12)
    low, _ = model_bench.integrator(30.0, 2e-12, 2e-12, 8e-12, 2e-12)
    assert 1 - low > 10 * (1 - high)


def test_white_ktc_term_is_one_osr_of_its_variance():
    frequency = np.logspace(math.log10(31.25), 9, 200)
    noise = {"ktc_variance": 1.28e-8, "second_variance": 0.0, "frequency": frequency,
             "ota1_psd": np.full_like(frequency, 1e-30)}
    ktc, ota1, rest = model_bench.noise_terms(noise, 0.25)
    assert ktc == pytest.approx(1e-10, rel=1e-9)
    assert rest == 0.0


def test_flat_ota_density_integrates_over_the_band():
    frequency = np.logspace(math.log10(31.25), 9, 400)
    noise = {"ktc_variance": 0.0, "second_variance": 0.0, "frequency": frequency,
             "ota1_psd": np.full_like(frequency, 2e-17)}
    _, ota1, _ = model_bench.noise_terms(noise, 0.25)
    assert ota1 == pytest.approx(2e-17 * (8000 - 31.25), rel=0.01)


def test_second_integrator_noise_is_shaped():
    frequency = np.logspace(math.log10(31.25), 9, 200)
    noise = {"ktc_variance": 1e-8, "second_variance": 1e-8, "frequency": frequency,
             "ota1_psd": np.full_like(frequency, 1e-30)}
    ktc, _, rest = model_bench.noise_terms(noise, 0.25)
    assert rest < ktc / 100


def test_nominal_thresholds_pass():
    model_bench.check_thresholds([t + 0.002 for t in model_bench.NOMINAL_THRESHOLDS])


def test_threshold_read_before_the_ramp_fails():
    thresholds = list(model_bench.NOMINAL_THRESHOLDS)
    thresholds[7] = -0.504
    with pytest.raises(model_bench.BenchError):
        model_bench.check_thresholds(thresholds)


def test_swapped_thresholds_fail():
    thresholds = list(model_bench.NOMINAL_THRESHOLDS)
    thresholds[3], thresholds[4] = thresholds[4], thresholds[3]
    with pytest.raises(model_bench.BenchError):
        model_bench.check_thresholds(thresholds)


def test_compose_drops_cells_and_selects_sparse(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tgate a b\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include spice/tgate.sp\n.include spice/flash.sp\n.control\nop\n.endc\n.end\n")
    target = tmp_path / "out.sp"
    model_bench.compose(str(deck), "header.spice", str(netlist), str(target))
    lines = target.read_text().splitlines()
    assert lines[0] == "title"
    assert lines[1:3] == [".include header.spice", f".include {netlist}"]
    assert not any("tgate.sp" in line for line in lines)
    assert any(line.endswith("spice/flash.sp") and os.path.isabs(line.split()[1]) for line in lines)
    assert lines[lines.index(".control") + 1] == "option sparse"


def test_compose_needs_a_control_section(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nR1 a 0 1k\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.compose(str(deck), "header.spice", str(netlist), str(tmp_path / "out.sp"))


def test_parent_caps_deck_finds_every_capacitor(tmp_path):
    target = tmp_path / "parents.sp"
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        model_bench.parent_caps_deck(str(target))
    finally:
        os.chdir(cwd)
    text = target.read_text()
    for name in ["integrator1_xcfp", "integrator1_xcfn", "integrator2_xcsp", "integrator2_xcfn",
                 "integrator2_xdp1", "integrator2_xdn8"]:
        assert f'echo "{name}_ff' in text


def test_ideal_steps_sit_on_their_levels(tmp_path):
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        means = model_bench.step_means(model_bench.ideal_parameters(), None, str(tmp_path),
                                       [-0.5, 0.0, 0.5])
    finally:
        os.chdir(cwd)
    assert means == pytest.approx([-500.0, 0.0, 500.0], abs=1e-9)


def test_ideal_steps_between_levels_average_the_input(tmp_path):
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        means = model_bench.step_means(model_bench.ideal_parameters(), None, str(tmp_path),
                                       [-0.5, 0.0, 0.31])
    finally:
        os.chdir(cwd)
    assert means[2] == pytest.approx(310.0, abs=5.0)
    assert means[2] != pytest.approx(250.0, abs=20.0)
