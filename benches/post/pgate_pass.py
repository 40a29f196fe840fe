#!/usr/bin/env python3
# ============================================================================
# pgate_pass.py: delays of pgate's clock and request passes
# ============================================================================
"""Reads the waveforms that the pgate deck wrote and times every edge of CLK,
START and KEEP that reaches the running domain, from the input at half VDD to
its pass output at half VDD. Prints the least and greatest delay of each pass
and edge, pass_min_ns, pass_max_ns and pass_edges."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves as wavefile  # noqa: E402

SIGNALS = ["CLK", "START", "KEEP", "RST_N", "CLK_SEQ", "START_SEQ", "KEEP_SEQ",
           "VDD_SEQ", "RST_SEQ_N", "ENABLE"]
PASSES = [("clock", "CLK", "CLK_SEQ"), ("start", "START", "START_SEQ"), ("keep", "KEEP", "KEEP_SEQ")]

# An output edge later than this after its input belongs to no input edge.
MAX_DELAY = 5e-9


class PassError(wavefile.WaveError):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_waves(path):
    return wavefile.read_waves(path, SIGNALS, PassError)


Waves = wavefile.Waves


# ----------------------------------------------------------------------------
# Pass delays
# ----------------------------------------------------------------------------

def reaches_domain(waves, time, half):
    """The pass is open and the domain out of reset at an input edge."""
    return waves.at("ENABLE", time) > half and waves.at("RST_SEQ_N", time) > half


def pass_delays(waves, source, target, vdd):
    """Delays of the rising and the falling edges of one pass. Every output
    edge inside the timed span must answer exactly one timed input edge."""
    half = vdd / 2
    timed = {}
    for rising in (True, False):
        timed[rising] = [t for t in waves.crossings(source, half, rising)
                         if reaches_domain(waves, t, half)]
    inputs = sorted((t, rising) for rising in (True, False) for t in timed[rising])
    if not inputs:
        raise PassError(f"no {source} edge reaches the running domain")
    first, last = inputs[0][0], inputs[-1][0] + MAX_DELAY
    outputs = sorted((t, rising) for rising in (True, False)
                     for t in waves.crossings(target, half, rising) if first <= t <= last)

    delays = {True: [], False: []}
    used = set()
    for time, rising in inputs:
        answers = [index for index, (t, r) in enumerate(outputs)
                   if r == rising and time < t <= time + MAX_DELAY and index not in used]
        if not answers:
            edge = "rising" if rising else "falling"
            raise PassError(f"{source} {edge} at {time * 1e9:.2f} ns: no {target} edge")
        used.add(answers[0])
        delays[rising].append(outputs[answers[0]][0] - time)
    extra = [outputs[index][0] for index in range(len(outputs)) if index not in used]
    if extra:
        raise PassError(f"{target} edge at {extra[0] * 1e9:.2f} ns answers no {source} edge")
    for rising in (True, False):
        if not delays[rising]:
            edge = "rising" if rising else "falling"
            raise PassError(f"no {edge} {source} edge reaches the running domain")
    return delays


def analyse(path, vdd):
    waves = read_waves(path)
    figures = {}
    every = []
    for label, source, target in PASSES:
        delays = pass_delays(waves, source, target, vdd)
        for rising, edge in ((True, "rise"), (False, "fall")):
            figures[f"{label}_{edge}_min_ns"] = min(delays[rising]) * 1e9
            figures[f"{label}_{edge}_max_ns"] = max(delays[rising]) * 1e9
            every += delays[rising]
    figures["pass_min_ns"] = min(every) * 1e9
    figures["pass_max_ns"] = max(every) * 1e9
    figures["pass_edges"] = len(every)
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("pgate_pass: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        figures = analyse(os.path.join(folder, "pgate.txt"), vdd)
    except (OSError, PassError) as error:
        print(f"pgate_pass: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
