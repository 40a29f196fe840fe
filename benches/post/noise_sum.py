#!/usr/bin/env python3
# ============================================================================
# noise_sum.py: input-referred noise of one correlated double sample
# ============================================================================
"""Reads the two output noise spectra that the noise deck wrote (clamp and
sample instants), weights each by the correlated double sampling between the
clamp release and the hold, refers each to the input with its own gain, and
adds kT/C of the clamp capacitors and of the hold capacitors with the ADC
load. Prints clamp_uv, sample_uv, ktc_uv and input_uv."""

import math
import os
import re
import sys

BOLTZMANN   = 1.380649e-23
CDS_SECONDS = 800e-9       # clamp release (cycle 10) to hold (cycle 18) at 10 MHz
C_CLAMP     = 1e-12        # C_CL a side
C_HOLD      = 3e-12        # C_H and the 2 pF ADC load a side

NUMBER = r"([-+0-9.eE]+)"


class NoiseError(Exception):
    pass


def read_figure(text, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise NoiseError(f"no line '{name} = number' in the run log")
    try:
        value = float(match.group(1))
    except ValueError:
        raise NoiseError(f"{name} is not a number: {match.group(1)}") from None
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be positive and finite, not {value}")
    return value


def read_spectrum(path):
    frequencies, densities = [], []
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            fields = line.split()
            try:
                frequency, density = float(fields[0]), float(fields[1])
            except (IndexError, ValueError):
                raise NoiseError(f"{path}: unreadable line: {line.strip()}") from None
            frequencies.append(frequency)
            densities.append(density)
    if len(frequencies) < 2:
        raise NoiseError(f"{path}: fewer than two points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise NoiseError(f"{path}: frequencies do not rise")
    return frequencies, densities


def cds_weight(frequency):
    """Share of the noise power at this frequency that the double sample keeps.
    Exactly 1 - cos(2 pi f T) per instant, which averages to 1 above 1/T; the
    low-frequency side (2 pi f T)^2 / 2 is kept and capped at that average."""
    return min(1.0, (2 * math.pi * frequency * CDS_SECONDS) ** 2 / 2)


def weighted_rms(frequencies, densities):
    power = [d * d * cds_weight(f) for f, d in zip(frequencies, densities)]
    area = sum((p0 + p1) / 2 * (f1 - f0)
               for f0, f1, p0, p1 in zip(frequencies, frequencies[1:], power, power[1:]))
    return math.sqrt(area)


def ktc_uv(kelvin, gain_clamp, gain_sample):
    both_sides = 2 * BOLTZMANN * kelvin
    return 1e6 * math.sqrt(both_sides / C_CLAMP / gain_clamp ** 2
                           + both_sides / C_HOLD / gain_sample ** 2)


def estimate(log_text, clamp_path, sample_path):
    kelvin = read_figure(log_text, "temperature_k")
    gain_clamp = read_figure(log_text, "gain_clamp")
    gain_sample = read_figure(log_text, "gain_sample")
    clamp = 1e6 * weighted_rms(*read_spectrum(clamp_path)) / gain_clamp
    sample = 1e6 * weighted_rms(*read_spectrum(sample_path)) / gain_sample
    thermal = ktc_uv(kelvin, gain_clamp, gain_sample)
    return {
        "clamp_uv": clamp,
        "sample_uv": sample,
        "ktc_uv": thermal,
        "input_uv": math.sqrt(clamp ** 2 + sample ** 2 + thermal ** 2),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise NoiseError("no run folder: give one or set SIGNOFF_DIR")
    with open(os.path.join(folder, "run.log")) as handle:
        log_text = handle.read()
    figures = estimate(log_text, os.path.join(folder, "noise_clamp.txt"),
                       os.path.join(folder, "noise_sample.txt"))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (NoiseError, OSError) as error:
        print(f"noise_sum: {error}", file=sys.stderr)
        sys.exit(1)
