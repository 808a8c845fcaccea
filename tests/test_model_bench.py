# Model bench tests
import math
import re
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


def test_compose_keeps_the_configured_solver_when_asked(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\nop\n.endc\n.end\n")
    target = tmp_path / "out.sp"
    model_bench.compose(str(deck), "header.spice", str(netlist), str(target), sparse=False)
    lines = target.read_text().splitlines()
    assert "option sparse" not in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_set_params_changes_one_parameter():
    text = "title\n.param period=488.28125n warm=20\n.param tstep={10n + warm*period}\n"
    changed = model_bench.set_params(text, {"warm": "8"})
    assert ".param period=488.28125n warm=8\n" in changed
    assert ".param tstep={10n + warm*period}" in changed


def test_set_params_refuses_a_missing_parameter():
    with pytest.raises(model_bench.BenchError):
        model_bench.set_params("title\n.param period=1u\n", {"warm": "8"})


def test_set_params_refuses_a_parameter_set_twice():
    with pytest.raises(model_bench.BenchError):
        model_bench.set_params("title\n.param warm=20\n.param x=1 warm=20\n", {"warm": "8"})


def test_settle_copy_sets_a_parameter_of_the_settle_deck():
    with open(ROOT / model_bench.DECKS["settle"]) as handle:
        text = handle.read()
    changed = model_bench.set_params(text, model_bench.DECK_PARAMS["settle"])
    assert "warm=8" in changed and "warm=20" not in changed


def test_klu_decks_are_decks_of_the_bench():
    assert set(model_bench.KLU_DECKS) <= set(model_bench.DECKS)
    assert not {"flash", "caps", "noise", "ktc"} & set(model_bench.KLU_DECKS)


def test_compose_needs_a_control_section(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nR1 a 0 1k\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.compose(str(deck), "header.spice", str(netlist), str(tmp_path / "out.sp"))


def fake_ngspice(tmp_path, monkeypatch, output, code=0):
    # A stand-in ngspice that prints the given lines and exits with the given code
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def deck_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\nop\n.endc\n.end\n")
    return model_bench.run_deck("caps", str(deck), str(tmp_path), "header.spice", str(netlist))


def test_run_deck_collects_figures(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "cp1_ff = 96.5\ncp1_ff = 97.5\nnote = text")
    assert deck_run(tmp_path) == {"cp1_ff": [96.5, 97.5]}


@pytest.mark.parametrize("output, code", [("Error: no such vector cp1_ff", 0),
                                          ("doAnalyses: TRAN:  Timestep too small; time = 1e-06", 0),
                                          ("Warning: unable to open file", 0), ("cp1_ff = 96.5", 1)])
def test_run_deck_fails_on_an_error_line_or_exit(tmp_path, monkeypatch, output, code):
    fake_ngspice(tmp_path, monkeypatch, output, code)
    with pytest.raises(model_bench.BenchError, match="caps: ngspice failed"):
        deck_run(tmp_path)


@pytest.mark.parametrize("load, workers", [(0.2, 3), (5.0, 3), (5.5, 1), (12.0, 1)])
def test_decks_run_in_parallel_only_on_idle_cores(load, workers):
    assert model_bench.deck_workers(load, 8) == workers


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


# Gain against output swing

def swing_table(low=-1.2, high=1.2, peak_db=80.0, fall_db=50.0, count=121):
    """OTA table whose gain falls by fall_db, quadratically, from 0 V to each clip level."""
    output = np.linspace(low, high, count)
    ends = np.where(output < 0, -low, high)
    return {"vod": output, "vid": output / 1e4, "gain_db": peak_db - fall_db * (output / ends) ** 2}


def write_table(folder, table, header="v-sweep vod vid gain_db"):
    """Write the table as the deck does, in two sweeps that start at the middle row."""
    middle = len(table["vod"]) // 2
    paths = []
    for side, rows in (("low", slice(middle, None, -1)), ("high", slice(middle, None))):
        columns = [table["vod"][rows], table["vid"][rows], table["gain_db"][rows]]
        path = folder / f"ota1_swing_{side}.txt"
        np.savetxt(path, np.column_stack([columns[0]] + columns), header=header, comments="")
        paths.append(str(path))
    return paths


def test_range_edges_and_clips_of_a_known_table():
    terms = model_bench.swing_terms(swing_table(), 60.0)
    edge = 1.2 * math.sqrt(20 / 50)
    assert terms["range_low"] == pytest.approx(-edge, abs=2e-3)
    assert terms["range_high"] == pytest.approx(edge, abs=2e-3)
    assert (terms["clip_low"], terms["clip_high"]) == (-1.2, 1.2)
    assert terms["gain_mid_db"] == pytest.approx(80.0)
    assert terms["gain_high_db"] == pytest.approx(80 - 50 * 0.75 ** 2, abs=0.05)


def test_uneven_table_keeps_each_side():
    for low, high in ((-1.2, 0.6), (-0.6, 1.2)):
        terms = model_bench.swing_terms(swing_table(low, high), 60.0)
        assert terms["range_low"] == pytest.approx(low * math.sqrt(0.4), abs=2e-3)
        assert terms["range_high"] == pytest.approx(high * math.sqrt(0.4), abs=2e-3)
        assert (terms["clip_low"], terms["clip_high"]) == (low, high)


def test_pole_error_growth_follows_the_gain():
    terms = model_bench.swing_terms(swing_table(fall_db=60.0), 60.0)
    growth = terms["growth"]
    assert len(growth) == model_bench.POINTS
    assert growth[128] == pytest.approx(1.0)
    # 20 dB down at 1.2 sqrt(1/3) V; grid points are 9.4 mV apart
    grid = np.linspace(-1.2, 1.2, model_bench.POINTS)
    relative = 10 ** (-60 * (grid / 1.2) ** 2 / 20)
    assert growth == pytest.approx(list(1001 / (1000 * relative + 1)), rel=2e-3)
    assert growth[0] == pytest.approx(1001 / 2, rel=1e-3)


def test_unsaturated_sweep_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.swing_terms(swing_table(fall_db=30.0), 60.0)


def test_table_is_read_by_column_name(tmp_path):
    table = swing_table(-1.1, 1.3)
    read = model_bench.read_swing_table(*write_table(tmp_path, table))
    kept = np.abs(table["vod"]) >= model_bench.SWING_START_V
    assert read["vod"] == pytest.approx(table["vod"][kept])
    assert read["gain_db"] == pytest.approx(table["gain_db"][kept])


@pytest.mark.parametrize("damage", ["missing", "column", "text", "nan", "order", "short", "start"])
def test_missing_or_garbled_table_fails(tmp_path, damage):
    table = swing_table()
    paths = write_table(tmp_path, table, header="v-sweep vod vid gain" if damage == "column" else
                        "v-sweep vod vid gain_db")
    path = Path(paths[1])
    if damage == "missing":
        path.unlink()
    elif damage == "start":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    elif damage != "column":
        lines = path.read_text().splitlines()
        if damage == "text":
            lines[40] = lines[40].replace("e", "x", 1)
        elif damage == "nan":
            lines[40] = " ".join(lines[40].split()[:3] + ["nan"])
        elif damage == "order":
            lines[40], lines[41] = lines[41], lines[40]
        elif damage == "short":
            lines = lines[:10]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_swing_table(*paths)


def test_either_integrator_outside_its_range_fails():
    parameters = {"range1": (-0.8, 0.9), "range2": (-1.0, 1.1)}
    inside = {"low1_v": -0.7, "high1_v": 0.85, "low2_v": -0.95, "high2_v": 1.0}
    assert model_bench.inside_ranges(inside, parameters)
    for key, value in (("high1_v", 0.95), ("low1_v", -0.85), ("high2_v", 1.15), ("low2_v", -1.05)):
        assert not model_bench.inside_ranges(dict(inside, **{key: value}), parameters)


# Clip and pole growth in the model

def dc_run(tmp_path, volts, **changes):
    parameters = dict(model_bench.ideal_parameters(), **changes)
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        codes, swings = model_bench.run_model(str(tmp_path), "dc", parameters, np.full(300, volts),
                                              (np.zeros(300), np.zeros(300)), False)
    finally:
        os.chdir(cwd)
    return codes, swings


def test_integrators_hold_at_their_clip_levels(tmp_path):
    # Past the DAC's 0.5 V the first integrator's clip drives the second one on
    clips = {"clip1": (-0.8, 0.9), "clip2": (-0.7, 0.6)}
    _, high = dc_run(tmp_path, 1.2, **clips)
    _, low = dc_run(tmp_path, -1.2, **clips)
    assert high["high1_v"] == pytest.approx(0.9, abs=1e-4)
    assert low["low1_v"] == pytest.approx(-0.8, abs=1e-4)
    assert high["high2_v"] == pytest.approx(0.6, abs=1e-4)
    assert low["low2_v"] == pytest.approx(-0.7, abs=1e-4)
    _, free = dc_run(tmp_path, 1.2)
    assert free["high1_v"] > 5.0


def test_pole_growth_scales_the_pole_error(tmp_path):
    grown, _ = dc_run(tmp_path, 0.3, pole1=0.99, growth1=[10.0] * model_bench.POINTS)
    leaky, _ = dc_run(tmp_path, 0.3, pole1=0.9)
    doubled, _ = dc_run(tmp_path, 0.3, pole1=0.99, growth1=[20.0] * model_bench.POINTS)
    assert list(grown) == list(leaky)
    assert list(doubled) != list(leaky)


def test_model_needs_every_growth_point(tmp_path):
    with pytest.raises(model_bench.BenchError):
        dc_run(tmp_path, 0.3, growth1=[1.0] * (model_bench.POINTS - 1))


# Largest stable sine

def linear_swings(monkeypatch, gains):
    """Make every record's extremes the sine amplitude times gains[name]."""
    def record(parameters, noise_pair, folder, name, weights1=None, thermometer=False,
               amplitude=model_bench.AMPLITUDE):
        return None, 0, {name: amplitude * gain for name, gain in gains.items()}
    monkeypatch.setattr(model_bench, "sine_record", record)


def edge(gain, dbfs):
    """Range edge between the grid levels dbfs and dbfs + 0.1 for a swing of gain times the amplitude."""
    return gain * 10 ** ((dbfs + 0.05) / 20)


def test_stable_search_stops_below_the_first_level_outside(monkeypatch):
    gains = {"low1_v": -0.5, "high1_v": 0.4, "low2_v": -0.8, "high2_v": 0.7}
    linear_swings(monkeypatch, gains)
    wide = (-2.0, 2.0)
    cases = [({"range1": (-2.0, edge(0.4, -1.0)), "range2": wide}, -1.0),
             ({"range1": (edge(-0.5, -0.6), 2.0), "range2": wide}, -0.6),
             ({"range1": wide, "range2": (edge(-0.8, -1.5), 2.0)}, -1.5),
             ({"range1": wide, "range2": (-2.0, edge(0.7, -0.3))}, -0.3)]
    for ranges, expected in cases:
        assert model_bench.stable_amplitude(ranges, None, "unused") == (expected, False)


def test_stable_search_goes_down_when_the_start_fails(monkeypatch):
    linear_swings(monkeypatch, {"low1_v": -0.5, "high1_v": 0.5, "low2_v": -0.5, "high2_v": 0.5})
    ranges = {"range1": (-edge(0.5, -3.2), edge(0.5, -3.2)), "range2": (-2.0, 2.0)}
    assert model_bench.stable_amplitude(ranges, None, "unused") == (-3.2, False)


def test_stable_search_reports_the_top_of_its_grid(monkeypatch):
    linear_swings(monkeypatch, {"low1_v": -0.1, "high1_v": 0.1, "low2_v": -0.1, "high2_v": 0.1})
    ranges = {"range1": (-2.0, 2.0), "range2": (-2.0, 2.0)}
    assert model_bench.stable_amplitude(ranges, None, "unused") == (2.0, True)


def test_stable_search_fails_when_nothing_stays_inside(monkeypatch):
    linear_swings(monkeypatch, {"low1_v": -0.5, "high1_v": 0.5, "low2_v": -0.5, "high2_v": 0.5})
    ranges = {"range1": (-0.01, 0.01), "range2": (-2.0, 2.0)}
    with pytest.raises(model_bench.BenchError):
        model_bench.stable_amplitude(ranges, None, "unused")


# Flash threshold deck

SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text, names):
    """Evaluate a deck value or {expression} with SPICE suffixes, names as given."""
    text = text.strip("{}")
    text = re.sub(r"(?<![\w.])(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|k|m|u|n|p|f)\b",
                  lambda match: f"({match.group(1)}*{SUFFIXES[match.group(2)]})", text)
    return eval(text, {}, dict(names))


def deck_pwl(lines, source, names):
    """Corners (times, values) of a PWL source written over continuation lines."""
    start = next(index for index, line in enumerate(lines) if line.split()[:1] == [source])
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    body = text[text.index("PWL(") + 4:text.rindex(")")]
    tokens = re.findall(r"\{[^}]*\}|\S+", body)
    values = [spice_value(token, names) for token in tokens]
    return np.array(values[0::2]), np.array(values[1::2])


def control_formula(lines, target):
    """Right-hand side of the first 'let target = ...' line."""
    for line in lines:
        match = re.match(rf"\s*let {target} = (.+)$", line)
        if match:
            return match.group(1)
    raise AssertionError(f"no let {target}")


@pytest.fixture(scope="module")
def flash_deck():
    return (ROOT / "bench" / "flash_thresholds.sp").read_text().splitlines()


def test_coarse_decisions_fall_on_fine_levels(flash_deck):
    period = spice_value("488.28125n", {})
    times, values = deck_pwl(flash_deck, "Vcoarse", {"per": period})
    decisions = np.arange(1, 52)
    levels = np.interp((decisions + 0.5) * period, times, values)
    assert levels == pytest.approx(-0.498 + 0.020 * (decisions - 1), abs=1e-9)


@pytest.mark.parametrize("decision", [1, 4, 23, 28, 47, 51])
def test_fine_window_brackets_the_coarse_interval(flash_deck, decision):
    # Coarse decision n: the threshold lies in (level - 20 mV, level]
    period = spice_value("488.28125n", {})
    coarse_level = -0.498 + 0.020 * (decision - 1)
    start = spice_value(control_formula(flash_deck, "start").replace("decision", str(decision)), {})
    names = {"per": period, **{f"w{k}": start + 0.1 * (k - 3) for k in range(1, 9)}}
    times, values = deck_pwl(flash_deck, "Vfine", names)
    begin_text = control_formula(flash_deck, "begin").replace("$k", "3")
    begin = spice_value(begin_text, {"per": period})
    steps = np.arange(8)
    levels = np.interp(begin + (steps + 0.5) * period, times, values)

    # Levels of a single 4 mV ramp, one below and one above the interval
    assert levels == pytest.approx(coarse_level - 0.024 + 0.004 * steps, abs=1e-9)
    threshold_text = control_formula(flash_deck, "threshold").replace("$start", repr(start))
    reported = [spice_value(threshold_text.replace("decision", str(step)), {}) for step in steps]
    assert reported == pytest.approx(list(levels - 0.002), abs=1e-12)


def test_deck_order_holds_every_deck():
    assert sorted(model_bench.DECK_ORDER) == sorted(model_bench.DECKS)


def test_run_decks_keeps_each_deck_and_raises_a_failure(monkeypatch):
    def fake_run(name, deck, folder, header, netlist):
        if name == "broken":
            raise model_bench.BenchError("broken: ngspice failed")
        return {"length": [len(deck)]}

    monkeypatch.setattr(model_bench, "run_deck", fake_run)
    figures = model_bench.run_decks({"parents": "ab", "settle": "abc"}, "folder", "header", "netlist")
    assert figures == {"settle": {"length": [3]}, "parents": {"length": [2]}}
    with pytest.raises(model_bench.BenchError):
        model_bench.run_decks({"settle": "abc", "broken": "a"}, "folder", "header", "netlist")


# Words of the decimator

def write_words(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_words_are_read_with_their_cycles_and_offset(tmp_path):
    path = write_words(tmp_path / "a.words", ["128 4194304 0", "256 -8388607 1", "offset -42"])
    words = model_bench.read_words(path, 300)
    assert list(words["cycle"]) == [128, 256]
    assert list(words["data"]) == [4194304, -8388607]
    assert list(words["overrange"]) == [0, 1]
    assert words["offset"] == -42
    assert list(model_bench.words_between(words, 128, 300)) == [-8388607]


@pytest.mark.parametrize("lines", [
    ["128 5 0"],
    ["128 5 0", "offset"],
    ["128 5 0", "offset x"],
    ["128 five 0", "offset 0"],
    ["128 5", "offset 0"],
    ["128 8388608 0", "offset 0"],
    ["128 5 2", "offset 0"],
    ["256 5 0", "128 6 0", "offset 0"],
    ["400 5 0", "offset 0"],
    [],
])
def test_garbled_or_cut_word_file_fails(tmp_path, lines):
    path = write_words(tmp_path / "a.words", lines)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_words(path, 300)


def test_missing_word_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_words(str(tmp_path / "none.words"), 300)


def test_record_lengths_follow_the_ratio_and_the_mode():
    assert model_bench.record_cycles(3, 4, True) == (9 + 24 + 2) * 1024
    assert model_bench.record_cycles(0, 64, False) == (3 + 64 + 2) * 128
    assert model_bench.record_cycles(5, 1, False) == 6 * 4096


@pytest.mark.parametrize("figures, worst", [
    ({"p": 3.0, "m": -5.0}, -5.0),
    ({"p": -5.0, "m": 3.0}, -5.0),
    ({"p": 7.0, "m": -5.0}, 7.0),
    ({"m": -5.0, "p": 7.0}, 7.0),
])
def test_worst_magnitude_keeps_the_sign(figures, worst):
    assert model_bench.worst_magnitude(figures) == worst


@pytest.mark.parametrize("figures", [{}, {"p": 1.0, "m": math.nan}])
def test_worst_magnitude_of_nothing_or_nan_fails(figures):
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_magnitude(figures)


def in_root(function, *arguments):
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        return function(*arguments)
    finally:
        os.chdir(cwd)


def test_ideal_dc_words_meet_their_limits(tmp_path):
    figures = dict(in_root(model_bench.dc_words, model_bench.ideal_parameters(), str(tmp_path)))
    assert abs(figures["chop_gain_error_ppm"]) <= 10
    assert abs(figures["offset_calibrated_uv"]) <= 1
    assert abs(figures["offset_chopped_uv"]) <= 1
    assert figures["offset_stored_uv"] == pytest.approx(5000, rel=0.01)


def test_ideal_words_at_dc_read_the_input(tmp_path):
    # +0.5 V reads 2^22 at R = 1024 and 5 mV of offset 41943 LSB
    parameters = model_bench.ideal_parameters()
    cycles = model_bench.record_cycles(3, 4, False)
    for volts, offset, expect in ((0.5, 0.0, 2 ** 22), (0.0, 5e-3, 41943)):
        words = in_root(model_bench.word_record, parameters, str(tmp_path), "dc", np.full(cycles, volts),
                        (np.zeros(cycles), np.zeros(cycles)), model_bench.Decimator(3, False, -1), offset)
        assert len(words["data"]) >= 4
        assert np.mean(words["data"]) == pytest.approx(expect, abs=3)


def test_white_input_noise_reads_its_sinc3_share(tmp_path, monkeypatch):
    # White input noise of variance s^2 gives words of s^2 sum(h^2)/R^6, about
    # 0.55 s^2/R. A chopped word is (a1 + a2 - b1 - b2)/4, where a1 and a2
    # are neighbours with correlation r, so its rms is sqrt(1 + r)/2 of theirs.
    sigma = 0.01
    noise = {"ktc_variance": sigma ** 2, "second_variance": 0.0,
             "frequency": np.array([1.0, 1e6]), "ota1_psd": np.array([1e-30, 1e-30])}
    monkeypatch.setattr(model_bench, "WORD_RATIOS", range(2))
    monkeypatch.setattr(model_bench, "NOISE_WORDS", 256)
    monkeypatch.setattr(model_bench, "NOISE_CHOPPED_WORDS", 64)
    figures = dict(in_root(model_bench.words_noise, model_bench.ideal_parameters(), noise, str(tmp_path)))
    for ratio in (128, 256):
        taps = np.convolve(np.convolve(np.ones(ratio), np.ones(ratio)), np.ones(ratio))
        expect = sigma * math.sqrt(np.sum(taps ** 2)) / ratio ** 3 * 1e6
        neighbour = np.sum(taps[:-ratio] * taps[ratio:]) / np.sum(taps ** 2)
        assert figures[f"words_noise_normal_r{ratio}_uv"] == pytest.approx(expect, rel=0.12)
        assert figures[f"words_noise_chopped_r{ratio}_uv"] == pytest.approx(
            expect * math.sqrt(1 + neighbour) / 2, rel=0.15)
