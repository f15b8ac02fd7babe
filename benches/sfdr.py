#!/usr/bin/env python3
# ==============================================================================
# sfdr.py        SFDR of the held differential output
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

WAVE_NAME = "sfdr_wave.txt"


class WaveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Wave file
# ------------------------------------------------------------------------------

def read_wave(path):
    """Time and value columns of an ngspice wrdata file with one header line."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"wave file not found: {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].split() or lines[0].split()[0].lower() != "time":
        raise WaveError(f"{path}: the first line must be the header of names, starting with 'time'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise WaveError(f"{path}, line {number}: {len(words)} columns, expected time and one value")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}, line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}, line {number}: not a finite number: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two data lines")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise WaveError(f"{path}: time does not increase after {data[bad, 0]:.6g} s")
    return data[:, 0], data[:, 1]


# ------------------------------------------------------------------------------
# Held samples
# ------------------------------------------------------------------------------

def sample_wave(time, value, instants, max_gap):
    """Linear interpolation at each instant, which must lie inside a fine part of the wave."""
    if instants[0] < time[0]:
        raise WaveError(f"the first sample at {instants[0]:.6g} s comes before the wave starts at {time[0]:.6g} s")
    if instants[-1] > time[-1]:
        raise WaveError(f"the wave is too short: it ends at {time[-1]:.6g} s, the last sample is at {instants[-1]:.6g} s")
    after = np.clip(np.searchsorted(time, instants), 1, len(time) - 1)
    gaps = time[after] - time[after - 1]
    if np.any(gaps > max_gap):
        worst = int(np.argmax(gaps))
        raise WaveError(f"the wave steps {gaps[worst]:.3g} s across the sample at {instants[worst]:.6g} s, "
                        f"more than {max_gap:.3g} s")
    return np.interp(instants, time, value)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

HARMONICS = 5


def bin_power(samples):
    """One-sided power of each bin from DC to Nyquist, in V^2."""
    count = len(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2 / count ** 2
    power[1:(count + 1) // 2] *= 2.0  # every bin but DC and Nyquist has a mirror
    return power


def folded(harmonic, fundamental, count):
    """Bin of a harmonic after folding about Nyquist."""
    k = (harmonic * fundamental) % count
    return min(k, count - k)


def fundamental_power(power, fundamental):
    if power[fundamental] <= 0.0:
        raise WaveError(f"the fundamental (bin {fundamental}) holds no power")
    return power[fundamental]


def sfdr(samples, fundamental):
    """(SFDR in dB, spur bin) of a coherent record with no window, DC excluded."""
    count = len(samples)
    power = bin_power(samples)
    others = [k for k in range(1, count // 2 + 1) if k != fundamental]
    spur = max(others, key=lambda k: power[k])
    if power[fundamental] <= power[spur]:
        raise WaveError(f"the fundamental (bin {fundamental}, {power[fundamental]:.3g}) is not the largest bin: "
                        f"bin {spur} holds {power[spur]:.3g}")
    if power[spur] == 0.0:
        raise WaveError("every bin but the fundamental is exactly zero, so the record is not a simulation")
    return 10.0 * math.log10(power[fundamental] / power[spur]), spur


def sndr(samples, fundamental):
    """Fundamental over every other bin together, DC excluded, in dB."""
    power = bin_power(samples)
    signal = fundamental_power(power, fundamental)
    rest = power[1:].sum() - signal
    if rest <= 0.0:
        raise WaveError("every bin but the fundamental is exactly zero, so the record is not a simulation")
    return 10.0 * math.log10(signal / rest)


def noise_floor(samples, fundamental, harmonics=HARMONICS):
    """Mean power of one bin relative to the fundamental (dBc per bin), leaving out
    DC, the fundamental and its harmonics up to the given order."""
    count = len(samples)
    power = bin_power(samples)
    signal = fundamental_power(power, fundamental)
    tones = {0, fundamental} | {folded(h, fundamental, count) for h in range(2, harmonics + 1)}
    rest = [power[k] for k in range(count // 2 + 1) if k not in tones]
    floor = float(np.mean(rest))
    if floor <= 0.0:
        raise WaveError("the noise bins are exactly zero, so the record is not a simulation")
    return 10.0 * math.log10(floor / signal)


def spectrum_dbc(samples, fundamental):
    """Power of every bin from DC to Nyquist relative to the fundamental, in dB."""
    power = bin_power(samples)
    signal = fundamental_power(power, fundamental)
    return 10.0 * np.log10(np.maximum(power, signal * 1e-30) / signal)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="SFDR of held samples of the differential output.")
    parser.add_argument("--wave", help=f"wrdata file (default: $SIGNOFF_DIR/{WAVE_NAME})")
    parser.add_argument("--period", type=float, default=100e-9, help="sample period in s")
    parser.add_argument("--first", type=float, default=98.5e-9, help="time of sample 0 in s")
    parser.add_argument("--skip", type=int, default=8, help="start-up samples discarded")
    parser.add_argument("--count", type=int, default=64, help="samples in the record")
    parser.add_argument("--bin", type=int, default=5, help="bin of the fundamental")
    parser.add_argument("--max-gap", type=float, default=1e-9, help="largest wave step allowed across a sample, in s")
    options = parser.parse_args(argv)

    if options.period <= 0 or options.first < 0 or options.max_gap <= 0:
        parser.error("--period and --max-gap must be positive and --first not negative")
    if options.skip < 0 or options.count < 4 or options.count % 2:
        parser.error("--skip must be 0 or more, and --count even and at least 4")
    if not 1 <= options.bin < options.count // 2:
        parser.error(f"--bin must lie from 1 to {options.count // 2 - 1}")
    if options.wave is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("give --wave, or set SIGNOFF_DIR to the run folder")
        options.wave = str(Path(folder) / WAVE_NAME)
    return options


def main(argv=None):
    options = arguments(argv)
    try:
        time, value = read_wave(options.wave)
        instants = options.first + options.period * np.arange(options.skip + options.count)
        held = sample_wave(time, value, instants, options.max_gap)[options.skip:]
        sfdr_db, spur_bin = sfdr(held, options.bin)
    except WaveError as error:
        print(f"sfdr.py: error: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_db = {sfdr_db:.3f}")
    print(f"spur_bin = {spur_bin}")
    print(f"samples = {len(held)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
