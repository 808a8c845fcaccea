#!/usr/bin/env python3
# Output code spectrum and noise sources

import argparse
import math
import os
import sys

import numpy as np

SAMPLE_RATE = 2.048e6
BAND = 8000.0
FREQUENCY = 1000.0
FULL_SCALE = 4
SIGNAL_HALF_WIDTH = 2


class SpectrumError(Exception):
    pass


def progress(message):
    print(f"spectrum: {message}", file=sys.stderr, flush=True)


def read_codes(path, expect=None):
    if not os.path.isfile(path):
        raise SpectrumError(f"no code file {path}")
    with open(path) as handle:
        lines = [line.strip() for line in handle.read().splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if not lines:
        raise SpectrumError(f"{path} is empty")

    # Parse and range-check every code
    codes = []
    for number, line in enumerate(lines, start=1):
        try:
            code = int(line)
        except ValueError:
            raise SpectrumError(f"{path}:{number}: cannot parse '{line}'") from None
        if abs(code) > FULL_SCALE:
            raise SpectrumError(f"{path}:{number}: code {code} is outside -4..+4")
        codes.append(code)
    if expect is not None and len(codes) != expect:
        raise SpectrumError(f"{path} holds {len(codes)} codes, expected {expect}")
    return np.array(codes, dtype=int)


def coherent_bin(frequency, count, sample_rate):
    position = frequency * count / sample_rate
    return 2 * int(math.floor(position / 2)) + 1


def band_bins(count, sample_rate=SAMPLE_RATE, band=BAND):
    return int(round(band * count / sample_rate))


def power_spectrum(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 16:
        raise SpectrumError(f"need a record of at least 16 samples, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("the record holds NaN or infinite values")
    count = len(codes)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft((codes - codes.mean()) * window)

    # Power per bin in full-scale sine units, so a ±4 sine summed over its bins reads 1 (0 dB)
    power = np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    power[1:(count + 1) // 2] *= 2
    return power / (FULL_SCALE ** 2 / 2)


def split_band(codes, signal_bin, band):
    power = power_spectrum(codes)
    if band >= len(power):
        raise SpectrumError(f"band of {band} bins exceeds the {len(power) - 1} bins of the record")
    if signal_bin - SIGNAL_HALF_WIDTH < 1 or signal_bin + SIGNAL_HALF_WIDTH > band:
        raise SpectrumError(f"signal bin {signal_bin} does not fit inside bins 1 to {band}")

    # Leave out bin 0, which holds the offset
    # A tone in bin 1 leaks a sixth of its power into bin 0, so it reads 0.8 dB low.
    bins = np.arange(len(power))
    signal = np.abs(bins - signal_bin) <= SIGNAL_HALF_WIDTH
    rest = (bins >= 1) & (bins <= band) & ~signal
    return power[signal], power[rest]


def sndr_db(codes, signal_bin, band_bins):
    signal, rest = split_band(codes, signal_bin, band_bins)
    if np.sum(rest) <= 0:
        raise SpectrumError("no noise in the band")
    return 10 * math.log10(np.sum(signal) / np.sum(rest))


def sfdr_db(codes, signal_bin, band_bins):
    signal, rest = split_band(codes, signal_bin, band_bins)
    if np.max(rest) <= 0:
        raise SpectrumError("no spur in the band")
    return 10 * math.log10(np.max(signal) / np.max(rest))


def signal_dbfs(codes, signal_bin):
    power = power_spectrum(codes)
    if signal_bin - SIGNAL_HALF_WIDTH < 1 or signal_bin + SIGNAL_HALF_WIDTH >= len(power):
        raise SpectrumError(f"signal bin {signal_bin} is outside the record")
    signal = np.sum(power[signal_bin - SIGNAL_HALF_WIDTH:signal_bin + SIGNAL_HALF_WIDTH + 1])
    if signal <= 0:
        raise SpectrumError(f"no signal at bin {signal_bin}")
    return 10 * math.log10(signal)


def worst_of(figures):
    if not figures:
        raise SpectrumError("no figures to compare")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SpectrumError(f"{name} is {value}")
    name = min(figures, key=figures.get)
    return name, figures[name]


def shaped_noise(frequencies, psd, count, sample_rate, seed):
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) == 0 or frequencies.shape != psd.shape:
        raise SpectrumError("the PSD table needs equal, non-empty frequency and PSD columns")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise SpectrumError("PSD frequencies must be positive and ascending")
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise SpectrumError("PSD values must be positive and finite")

    def density(frequency):
        return np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(psd)))

    # Integrate the table over each bin by Simpson's rule
    # The first and last bins are clipped at sample_rate/count and sample_rate/2. The
    # variance then matches the integral over that range, even for a steep 1/f table.
    step = sample_rate / count
    bins = np.arange(1, count // 2 + 1)
    low = np.maximum(bins - 0.5, 1.0) * step
    high = np.minimum(bins + 0.5, count / 2) * step
    power = (high - low) * (density(low) + 4 * density((low + high) / 2) + density(high)) / 6

    # Draw complex Gaussian bins and transform
    rng = np.random.default_rng(seed)
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[1:] = rng.normal(size=len(bins)) + 1j * rng.normal(size=len(bins))
    spectrum[1:] *= count * np.sqrt(power / 4)
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * 2
    return np.fft.irfft(spectrum, count)


def white_noise(variance, count, seed):
    if variance < 0 or not math.isfinite(variance):
        raise SpectrumError(f"variance {variance} is not valid")
    return np.random.default_rng(seed).normal(0.0, math.sqrt(variance), count)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SNDR and SFDR of one code file")
    parser.add_argument("codes")
    parser.add_argument("--expect", type=int, help="required number of codes")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="input sine (Hz)")
    parser.add_argument("--sample-rate", type=float, default=SAMPLE_RATE)
    parser.add_argument("--band", type=float, default=BAND, help="band edge (Hz)")
    options = parser.parse_args(arguments)

    try:
        codes = read_codes(options.codes, options.expect)
        progress(f"read {len(codes)} codes from {options.codes}")
        signal_bin = coherent_bin(options.frequency, len(codes), options.sample_rate)
        band = band_bins(len(codes), options.sample_rate, options.band)
        progress(f"signal in bin {signal_bin}, band of bins 1 to {band}")
        figures = [("signal_bin", signal_bin),
                   ("signal_dbfs", signal_dbfs(codes, signal_bin)),
                   ("sndr_db", sndr_db(codes, signal_bin, band)),
                   ("sfdr_db", sfdr_db(codes, signal_bin, band))]
    except SpectrumError as error:
        print(f"spectrum: FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
