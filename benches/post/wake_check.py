#!/usr/bin/env python3
# ============================================================================
# wake_check.py: cycle check of a transistor-level wake
# ============================================================================
"""Reads the waveforms that the wake deck wrote, rebuilds the outputs that
pgate and the sequencer must give from the inputs seen at each clock edge,
and counts the outputs that differ or sit between the logic levels. Prints
errors, unknowns, conversions, start_to_pd_ns, supply_ns, run_ns,
powerup_ns and droop_pct."""

import math
import os
import sys

SIGNALS = ["CLK", "START", "KEEP", "RST_N", "PD", "AZ1", "AZC", "ZERO", "SIG", "TRK", "VALID",
           "VDD_SEQ", "RST_SEQ_N", "CLK_SEQ"]
OUTPUTS = ["PD", "AZ1", "AZC", "ZERO", "SIG", "TRK", "VALID"]

# sequencer counts, from the wake edge's first rising edge
WAKE_STEP    = 2
AZ1_OPEN     = 9
AZC_OPEN     = 10
ZERO_OPEN    = 11
SIGNAL_CLOSE = 12
HOLD         = 18
SIGNAL_OPEN  = 19
WINDOW_END   = 29

# sampling instants around the edges, in seconds
INPUT_LEAD    = 2e-9       # inputs before a rising edge, as the domain's flops see them
RESET_LAG     = 10e-9      # RST_N after a rising edge, past any launch delay
OUTPUT_LAG    = 45e-9      # outputs settled, before the falling edge
DROOP_SPAN    = 30e-9      # VDD_SEQ minimum after a domain clock edge
UNKNOWN_BAND  = (0.2, 0.8) # fractions of VDD between which a level is unknown

SLEEP_VALUES  = dict(PD=1, AZ1=0, AZC=0, ZERO=0, SIG=0, TRK=0, VALID=0)
CYCLE0_VALUES = dict(PD=0, AZ1=1, AZC=1, ZERO=1, SIG=0, TRK=0, VALID=0)


class WakeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_waves(path):
    """wrdata columns: time and value for each signal, in SIGNALS order."""
    times, columns = [], [[] for _ in SIGNALS]
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(SIGNALS):
                raise WakeError(f"{path}: {len(fields)} columns, expected {2 * len(SIGNALS)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WakeError(f"{path}: unreadable line: {line.strip()}") from None
            times.append(values[0])
            for index in range(len(SIGNALS)):
                columns[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise WakeError(f"{path}: fewer than two points")
    if any(b < a for a, b in zip(times, times[1:])):
        raise WakeError(f"{path}: time does not rise")
    return Waves(times, dict(zip(SIGNALS, columns)))


class Waves:
    def __init__(self, times, signals):
        self.times = times
        self.signals = signals

    def at(self, name, time):
        """Linear interpolation, clamped to the run."""
        times, values = self.times, self.signals[name]
        if time <= times[0]:
            return values[0]
        if time >= times[-1]:
            return values[-1]
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= time:
                low = middle
            else:
                high = middle
        span = times[high] - times[low]
        if span <= 0:
            return values[high]
        weight = (time - times[low]) / span
        return values[low] + weight * (values[high] - values[low])

    def crossings(self, name, level, rising, start=0.0):
        times, values = self.times, self.signals[name]
        found = []
        for index in range(1, len(times)):
            before, after = values[index - 1], values[index]
            if times[index] <= start:
                continue
            crossed = before < level <= after if rising else before > level >= after
            if crossed:
                weight = (level - before) / (after - before)
                found.append(times[index - 1] + weight * (times[index] - times[index - 1]))
        return found

    def minimum(self, name, start, stop):
        values = [v for t, v in zip(self.times, self.signals[name]) if start <= t <= stop]
        values.append(self.at(name, start))
        values.append(self.at(name, stop))
        return min(values)


# ----------------------------------------------------------------------------
# Reference of pgate and the sequencer, edge by edge
# ----------------------------------------------------------------------------

class Sequencer:
    def __init__(self):
        self.reset()
        self.sync = (0, 0)

    def reset(self):
        self.running = True
        self.step = WAKE_STEP
        self.outputs = dict(CYCLE0_VALUES)
        self.sleep = 0

    def edge(self, start, keep):
        busy = self.running and self.step < SIGNAL_OPEN
        if start and not busy:
            self.running = True
            self.step = 0
            self.outputs = dict(CYCLE0_VALUES)
            self.sleep = 0
            return
        idle_next = not self.running or self.step + 1 == WINDOW_END
        out = self.outputs
        if self.running:
            self.step += 1
            if self.step == AZ1_OPEN:
                out["AZ1"] = 0
            if self.step == AZC_OPEN:
                out["AZC"] = 0
            if self.step == ZERO_OPEN:
                out["ZERO"] = 0
            if self.step == SIGNAL_CLOSE:
                out["SIG"] = out["TRK"] = 1
            if self.step == HOLD:
                out["TRK"] = 0
                out["VALID"] = 1
            if self.step == SIGNAL_OPEN:
                out["SIG"] = 0
                out["PD"] = int(not keep)
            if self.step == WINDOW_END:
                self.running = False
                out["VALID"] = 0
        if not busy and not keep:
            out["PD"] = 1
        self.sleep = int(idle_next and not keep)


def expected_cycles(waves, vdd):
    """Expected outputs after each rising CLK edge, with the wake edges."""
    half = vdd / 2
    rising = waves.crossings("CLK", half, True)
    falling = waves.crossings("CLK", half, False)
    if len(rising) < 3 or len(falling) < 3:
        raise WakeError("fewer than three clock cycles in the run")

    def level(name, time):
        return waves.at(name, time) > half

    asleep, run, enabled = True, False, False
    sequencer = Sequencer()
    cycles, wakes = [], []
    for edge in rising:
        if enabled:
            if not run:
                sequencer.sync = (0, 0)
                sequencer.reset()
            else:
                released = sequencer.sync[1]
                sequencer.sync = (1, sequencer.sync[0])
                if released:
                    sequencer.edge(level("START", edge - INPUT_LEAD), level("KEEP", edge - INPUT_LEAD))
                else:
                    sequencer.reset()

        if not level("RST_N", edge + RESET_LAG):
            asleep, run = True, False

        if run:
            want = dict(sequencer.outputs)
        elif asleep:
            want = dict(SLEEP_VALUES)
        else:
            want = dict(CYCLE0_VALUES)
        check = edge + OUTPUT_LAG
        if check < waves.times[-1]:
            cycles.append((check, want))

        following = [f for f in falling if edge < f < edge + 0.75 * (rising[1] - rising[0])]
        if not following:
            break
        fall = following[0]
        was_asleep = asleep
        if not level("RST_N", fall):
            asleep = True
        elif level("START", fall):
            asleep = False
            if was_asleep:
                wakes.append(fall)
        elif sequencer.sleep and run:
            asleep = True
        run = (not was_asleep) and (not asleep)
        enabled = not asleep
    return cycles, wakes


def count_errors(waves, cycles, vdd):
    errors = unknowns = 0
    low, high = UNKNOWN_BAND[0] * vdd, UNKNOWN_BAND[1] * vdd
    report = []
    for time, want in cycles:
        for name in OUTPUTS:
            value = waves.at(name, time)
            if low < value < high:
                unknowns += 1
                errors += 1
                report.append(f"{time * 1e9:.1f} ns {name} unknown at {value:.3f} V")
            elif int(value > vdd / 2) != want[name]:
                errors += 1
                report.append(f"{time * 1e9:.1f} ns {name} is {int(value > vdd / 2)}, want {want[name]}")
    return errors, unknowns, report


# ----------------------------------------------------------------------------
# Power-up figures
# ----------------------------------------------------------------------------

def powerup_figures(waves, wakes, vdd):
    if not wakes:
        raise WakeError("the run has no wake")
    supply, release = [], []
    for wake in wakes:
        good = waves.crossings("VDD_SEQ", 0.95 * vdd, True, start=wake)
        run = waves.crossings("RST_SEQ_N", vdd / 2, True, start=wake)
        if not good or not run:
            raise WakeError(f"no power-up after the wake at {wake * 1e9:.1f} ns")
        supply.append(good[0] - wake)
        release.append(run[0] - wake)
    return max(supply), max(release)


def droop(waves, vdd):
    """Largest fall of VDD_SEQ after a domain clock edge, in % of VDD. An edge
    after which RST_N falls within the span is left out: RST_N sets ASLEEP at
    once, and the header then switches the domain off, which is no droop."""
    worst = 0.0
    for edge in waves.crossings("CLK_SEQ", vdd / 2, True):
        if waves.at("RST_SEQ_N", edge) < vdd / 2:
            continue
        if waves.minimum("RST_N", edge - 1e-9, edge + DROOP_SPAN) < vdd / 2:
            continue
        before = waves.at("VDD_SEQ", edge - 1e-9)
        worst = max(worst, before - waves.minimum("VDD_SEQ", edge, edge + DROOP_SPAN))
    return worst / vdd * 100


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def analyse(path, vdd):
    waves = read_waves(path)
    cycles, wakes = expected_cycles(waves, vdd)
    errors, unknowns, report = count_errors(waves, cycles, vdd)
    supply, release = powerup_figures(waves, wakes, vdd)
    pd_falls = waves.crossings("PD", vdd / 2, False, start=wakes[0])
    if not pd_falls:
        raise WakeError("PD never fell after the first wake")
    conversions = len(waves.crossings("VALID", vdd / 2, True))
    figures = dict(errors=errors, unknowns=unknowns, conversions=conversions,
                   start_to_pd_ns=(pd_falls[0] - wakes[0]) * 1e9,
                   supply_ns=supply * 1e9, run_ns=release * 1e9,
                   powerup_ns=max(supply, release) * 1e9, droop_pct=droop(waves, vdd))
    return figures, report


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("wake_check: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        figures, report = analyse(os.path.join(folder, "wake.txt"), vdd)
    except (OSError, WakeError) as error:
        print(f"wake_check: {error}", file=sys.stderr)
        return 1
    for line in report[:40]:
        print(f"wake_check: {line}")
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"wake_check: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
