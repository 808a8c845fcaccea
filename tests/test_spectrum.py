# Spectrum and noise source tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "spectrum.py"
CASES = ROOT / "tests" / "cases" / "spectrum"
sys.path.insert(0, str(ROOT / "scripts"))

import spectrum  # noqa: E402

COUNT = 65536
SAMPLE_RATE = 2.048e6
SIGNAL_BIN = 33
HARMONIC_BIN = 99
BAND_BINS = 256
SIGNAL_POWER = 10 ** (-2 / 10)
PHASE_SEED = 7
NOISE_SEEDS = range(1, 65)


def tones(power, seed=PHASE_SEED):
    """Record with one cosine per bin of the given power (full-scale sine = 1), random phases."""
    power = np.asarray(power, dtype=float)
    phases = np.random.default_rng(seed).random(len(power))
    amplitude = np.sqrt(2 * power * (spectrum.FULL_SCALE ** 2 / 2))
    bins = amplitude * COUNT / 2 * np.exp(2j * np.pi * phases)
    bins[0] = 0
    return np.fft.irfft(bins, COUNT)


def comb(per_tone):
    """Noise tones on every third bin, clear of the signal and the harmonic.

    Hann leakage reaches one bin either side, so tones three bins apart never overlap and
    the band power is exact rather than a random draw (250 random bins scatter by 0.3 dB).
    """
    power = np.zeros(COUNT // 2 + 1)
    noise_bins = [k for k in range(3, COUNT // 2, 3)
                  if abs(k - SIGNAL_BIN) > 3 and k != HARMONIC_BIN]
    power[noise_bins] = [per_tone(k) for k in noise_bins]
    return power


def band_power(power, last):
    return float(np.sum(power[1:last + 1]))


def db(ratio):
    return 10 * math.log10(ratio)


def record(noise, harmonic_dbc=-90.0):
    power = noise.copy()
    power[SIGNAL_BIN] = SIGNAL_POWER
    power[HARMONIC_BIN] = SIGNAL_POWER * 10 ** (harmonic_dbc / 10)
    return tones(power), power


def flat_noise(in_band_dbc):
    tones_in_band = len([k for k in range(3, BAND_BINS + 1, 3)
                         if abs(k - SIGNAL_BIN) > 3 and k != HARMONIC_BIN])
    per_tone = SIGNAL_POWER * 10 ** (in_band_dbc / 10) / tones_in_band
    return comb(lambda k: per_tone)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def modulate(inputs):
    """Second-order error-feedback quantizer with the loop's nine levels."""
    codes = np.zeros(len(inputs), dtype=int)
    last_error = older_error = 0.0
    for n, value in enumerate(inputs):
        wanted = value - 2 * last_error + older_error
        codes[n] = min(4, max(-4, round(wanted)))
        older_error, last_error = last_error, codes[n] - wanted
    return codes


# Bins and normalization

def test_coherent_bin_is_nearest_odd():
    assert spectrum.coherent_bin(1000, COUNT, SAMPLE_RATE) == 33
    assert spectrum.coherent_bin(950, COUNT, SAMPLE_RATE) == 31
    assert spectrum.coherent_bin(1070, COUNT, SAMPLE_RATE) == 35
    assert spectrum.coherent_bin(3000, COUNT, SAMPLE_RATE) == 97
    assert spectrum.coherent_bin(1000, 32768, SAMPLE_RATE) == 17


def test_band_is_8_khz():
    assert spectrum.band_bins(COUNT) == BAND_BINS
    assert spectrum.band_bins(COUNT, SAMPLE_RATE, 16000) == 2 * BAND_BINS


def test_full_scale_sine_reads_0_db():
    n = np.arange(COUNT)
    power = spectrum.power_spectrum(4 * np.sin(2 * np.pi * SIGNAL_BIN * n / COUNT + 0.4))
    assert db(np.sum(power)) == pytest.approx(0.0, abs=1e-6)
    assert spectrum.signal_dbfs(4 * np.cos(2 * np.pi * 1001 * n / COUNT), 1001) == \
        pytest.approx(0.0, abs=1e-6)


def test_white_noise_sums_to_its_variance():
    noise = spectrum.white_noise(0.5, COUNT, seed=3)
    total = np.sum(spectrum.power_spectrum(noise)) * spectrum.FULL_SCALE ** 2 / 2
    assert total == pytest.approx(np.var(noise), rel=0.02)
    assert np.var(noise) == pytest.approx(0.5, rel=0.03)


# Known answers

def test_signal_harmonic_and_flat_floor():
    codes, power = record(flat_noise(-85.0))
    noise = band_power(power, BAND_BINS) - SIGNAL_POWER
    expected = db(SIGNAL_POWER / noise)
    assert expected == pytest.approx(83.81, abs=0.01)

    assert spectrum.sndr_db(codes, SIGNAL_BIN, BAND_BINS) == pytest.approx(expected, abs=0.3)
    assert spectrum.sfdr_db(codes, SIGNAL_BIN, BAND_BINS) == pytest.approx(90.0, abs=0.5)
    assert spectrum.signal_dbfs(codes, SIGNAL_BIN) == pytest.approx(-2.0, abs=0.1)


def test_doubled_noise_moves_sndr_beyond_tolerance():
    single, power = record(flat_noise(-85.0))
    double, _ = record(flat_noise(-85.0 + db(2)))
    expected = db(SIGNAL_POWER / (band_power(power, BAND_BINS) - SIGNAL_POWER))

    # A factor of 2 in noise must not fit the tolerance of the known answer
    shift = spectrum.sndr_db(single, SIGNAL_BIN, BAND_BINS) - \
        spectrum.sndr_db(double, SIGNAL_BIN, BAND_BINS)
    assert shift == pytest.approx(db((10 ** -8.5 * 2 + 1e-9) / (10 ** -8.5 + 1e-9)), abs=0.05)
    assert shift > 2.0
    assert abs(spectrum.sndr_db(double, SIGNAL_BIN, BAND_BINS) - expected) > 0.3


def test_rising_floor_counts_8_khz_only():
    codes, power = record(comb(lambda k: 1e-14 * k ** 2))
    noise_8k = band_power(power, BAND_BINS) - SIGNAL_POWER
    noise_16k = band_power(power, 2 * BAND_BINS) - SIGNAL_POWER
    measured = spectrum.sndr_db(codes, SIGNAL_BIN, spectrum.band_bins(COUNT))

    assert measured == pytest.approx(db(SIGNAL_POWER / noise_8k), abs=0.3)
    assert db(noise_16k / noise_8k) > 8.0
    assert spectrum.sndr_db(codes, SIGNAL_BIN, 2 * BAND_BINS) == \
        pytest.approx(db(SIGNAL_POWER / noise_16k), abs=0.3)


def test_flicker_in_bin_1_counts():
    noise = flat_noise(-100.0)
    noise[1] = SIGNAL_POWER * 1e-7
    codes, power = record(noise, harmonic_dbc=-120.0)

    # A tone in bin 1 leaks a sixth of its Hann-windowed power into bin 0
    in_band = band_power(power, BAND_BINS) - SIGNAL_POWER - noise[1] / 6
    assert spectrum.sndr_db(codes, SIGNAL_BIN, BAND_BINS) == \
        pytest.approx(db(SIGNAL_POWER / in_band), abs=0.3)
    assert spectrum.sndr_db(codes, SIGNAL_BIN, BAND_BINS) < 72.0


def test_offset_is_ignored():
    codes, _ = record(flat_noise(-85.0))
    shifted = codes + 0.75
    assert spectrum.sndr_db(shifted, SIGNAL_BIN, BAND_BINS) == \
        pytest.approx(spectrum.sndr_db(codes, SIGNAL_BIN, BAND_BINS), abs=1e-6)


@pytest.mark.parametrize("second_dbc, third_dbc", [(-95.0, -90.0), (-90.0, -95.0)])
def test_sfdr_takes_the_larger_spur(second_dbc, third_dbc):
    power = flat_noise(-100.0)
    power[SIGNAL_BIN] = SIGNAL_POWER
    power[2 * SIGNAL_BIN] = SIGNAL_POWER * 10 ** (second_dbc / 10)
    power[3 * SIGNAL_BIN] = SIGNAL_POWER * 10 ** (third_dbc / 10)
    assert spectrum.sfdr_db(tones(power), SIGNAL_BIN, BAND_BINS) == pytest.approx(90.0, abs=0.5)


@pytest.mark.parametrize("edge_bin, expected", [(BAND_BINS, 85.0), (BAND_BINS + 1, 90.0)])
def test_band_edge_bin(edge_bin, expected):
    power = flat_noise(-100.0)
    power[SIGNAL_BIN] = SIGNAL_POWER
    power[200] = SIGNAL_POWER * 1e-9
    power[edge_bin] = SIGNAL_POWER * 10 ** -8.5
    assert spectrum.sfdr_db(tones(power), SIGNAL_BIN, BAND_BINS) == \
        pytest.approx(expected, abs=0.5)


def test_signal_level_tracks_amplitude():
    codes, _ = record(flat_noise(-85.0))
    assert spectrum.signal_dbfs(codes * 10 ** (-3 / 20), SIGNAL_BIN) == \
        pytest.approx(-5.0, abs=0.1)


def test_signal_outside_band_fails():
    codes, _ = record(flat_noise(-85.0))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(codes, 300, BAND_BINS)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(codes, 2, BAND_BINS)


# Worst of several runs

@pytest.mark.parametrize("first, second", [(85.5, 91.0), (91.0, 85.5)])
def test_worst_of_either_order(first, second):
    name, value = spectrum.worst_of({"seed_1": first, "seed_2": second})
    assert value == 85.5
    assert name == ("seed_1" if first < second else "seed_2")


def test_worst_of_empty_or_nan_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst_of({})
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst_of({"seed_1": 90.0, "seed_2": float("nan")})
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst_of({"seed_1": float("-inf"), "seed_2": 90.0})


# Code files

def test_reads_codes():
    codes = spectrum.read_codes(CASES / "eight_codes.txt", expect=8)
    assert codes.tolist() == [0, 1, -1, 4, -4, 2, -2, 3]


@pytest.mark.parametrize("name, expect, text", [
    ("absent.txt", None, "no code file"),
    ("empty.txt", None, "empty"),
    ("garbled.txt", None, ":5: cannot parse"),
    ("blank_line.txt", None, ":5: cannot parse"),
    ("above_range.txt", None, "code 5"),
    ("below_range.txt", None, "code -5"),
    ("eight_codes.txt", 9, "holds 8 codes, expected 9"),
    ("eight_codes.txt", 7, "holds 8 codes, expected 7"),
])
def test_bad_code_file_fails(name, expect, text):
    with pytest.raises(spectrum.SpectrumError, match=text):
        spectrum.read_codes(CASES / name, expect=expect)


def test_command_on_modulator_codes(tmp_path):
    n = np.arange(COUNT + 1000)
    inputs = 4 * 10 ** (-2 / 20) * np.sin(2 * np.pi * SIGNAL_BIN * n / COUNT)
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(str(code) for code in modulate(inputs)[1000:]) + "\n")
    result = run(path, "--expect", COUNT)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["signal_bin"] == SIGNAL_BIN
    assert values["signal_dbfs"] == pytest.approx(-2.0, abs=0.1)
    assert values["sndr_db"] > 95.0


def test_command_on_garbled_file_fails():
    result = run(CASES / "garbled.txt")
    assert result.returncode != 0
    assert "cannot parse" in result.stderr
    assert result.stdout == ""


# Seeded noise sources

def test_flat_psd_variance():
    psd = 1e-12
    noise = spectrum.shaped_noise([1.0, 1e7], [psd, psd], COUNT, SAMPLE_RATE, seed=11)
    integral = psd * (SAMPLE_RATE / 2 - SAMPLE_RATE / COUNT)
    assert np.var(noise) == pytest.approx(integral, rel=0.05)
    assert abs(np.mean(noise)) < 1e-12


def test_one_over_f_band_powers():
    # Average the seeds because a 1/f band of 32 bins scatters by 30% in one record
    low, high = [], []
    for seed in NOISE_SEEDS:
        noise = spectrum.shaped_noise([10.0, 1e6], [1e-11, 1e-16], COUNT, SAMPLE_RATE, seed)
        power = 2 * np.abs(np.fft.rfft(noise)) ** 2 / COUNT ** 2
        low.append(np.sum(power[1:33]))
        high.append(np.sum(power[33:257]))
    assert np.mean(low) == pytest.approx(1e-10 * math.log(1000 / 31.25), rel=0.1)
    assert np.mean(high) == pytest.approx(1e-10 * math.log(8), rel=0.1)


def test_table_held_flat_beyond_ends():
    noise = spectrum.shaped_noise([1e4, 1e5], [1e-12, 1e-14], COUNT, SAMPLE_RATE, seed=5)
    power = 2 * np.abs(np.fft.rfft(noise)) ** 2 / COUNT ** 2
    step = SAMPLE_RATE / COUNT
    below = np.sum(power[1:320]) / (319 * step)
    middle = np.sum(power[640:1280]) / (640 * step)
    above = np.sum(power[3200:]) / ((COUNT // 2 - 3200) * step)
    assert below == pytest.approx(1e-12, rel=0.2)
    assert above == pytest.approx(1e-14, rel=0.05)

    # Mean of 1e-12 (10 kHz / f)^2 from 20 to 40 kHz is 1.25e-13
    assert middle == pytest.approx(1.25e-13, rel=0.1)


def test_same_seed_same_samples():
    table = ([10.0, 1e6], [1e-11, 1e-16])
    first = spectrum.shaped_noise(*table, COUNT, SAMPLE_RATE, seed=4)
    assert np.array_equal(first, spectrum.shaped_noise(*table, COUNT, SAMPLE_RATE, seed=4))
    assert not np.array_equal(first, spectrum.shaped_noise(*table, COUNT, SAMPLE_RATE, seed=5))
    assert np.array_equal(spectrum.white_noise(1.0, 100, 2), spectrum.white_noise(1.0, 100, 2))


def test_bad_psd_table_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.shaped_noise([1e3, 1e2], [1e-12, 1e-12], COUNT, SAMPLE_RATE, seed=1)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.shaped_noise([1e2, 1e3], [1e-12, 0.0], COUNT, SAMPLE_RATE, seed=1)
