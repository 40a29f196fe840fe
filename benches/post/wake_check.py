#!/usr/bin/env python3
# ============================================================================
# wake_check.py: half-cycle check of a transistor-level wake
# ============================================================================

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves as wavefile  # noqa: E402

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

# times in seconds, levels in fractions of VDD
INPUT_LEAD    = 2e-9       # inputs before a rising edge, as the domain's flops see them
SETTLE        = 2e-9       # allowed to an output after its own crossing
DROOP_SPAN    = 30e-9      # VDD_SEQ minimum after a domain clock edge
UNKNOWN_BAND  = (0.2, 0.8) # between these a level is unknown
SUPPLY_GOOD   = 0.95

SLEEP_VALUES  = dict(PD=1, AZ1=0, AZC=0, ZERO=0, SIG=0, TRK=0, VALID=0)
CYCLE0_VALUES = dict(PD=0, AZ1=1, AZC=1, ZERO=1, SIG=0, TRK=0, VALID=0)

# What each scenario of the deck holds: its wake edges in ns (those cut by
# RST_N included), its RST_N falls after the power-on release, its KEEP
# pulses and its VALID pulses. A deck whose inputs differ is not the scenario
# it claims, so the check stops.
SCENARIOS = {
    1: dict(wakes=[300], resets=0, keeps=0, conversions=2),          # A, B in the SLEEP cycle
    2: dict(wakes=[300, 3400], resets=0, keeps=1, conversions=2),    # A with KEEP, C, C2 ignored
    3: dict(wakes=[300, 700], resets=1, keeps=0, conversions=1),     # RST_N in the power-up
    4: dict(wakes=[300, 2100], resets=1, keeps=0, conversions=1),    # RST_N in cycle 14
}


class WakeError(wavefile.WaveError):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_waves(path):
    return wavefile.read_waves(path, SIGNALS, WakeError)


Waves = wavefile.Waves


# ----------------------------------------------------------------------------
# Reference of pgate and the sequencer, event by event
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


def expected_levels(waves, vdd):
    """Outputs expected after each CLK edge and each RST_N fall, with the
    wake edges. RST_N is asynchronous, so its fall starts a segment of its own."""
    half = vdd / 2
    rising = waves.crossings("CLK", half, True)
    falling = waves.crossings("CLK", half, False)
    if len(rising) < 3 or len(falling) < 3:
        raise WakeError("fewer than three clock cycles in the run")
    events = sorted([(t, "rise") for t in rising] + [(t, "fall") for t in falling]
                    + [(t, "reset") for t in waves.crossings("RST_N", half, False)])

    def level(name, time):
        return waves.at(name, time) > half

    asleep, run, enabled = True, False, False
    sequencer = Sequencer()
    segments, wakes = [], []
    for time, kind in events:
        if kind == "rise" and enabled:
            if not run:
                sequencer.sync = (0, 0)
                sequencer.reset()
            else:
                released = sequencer.sync[1]
                sequencer.sync = (1, sequencer.sync[0])
                if released:
                    sequencer.edge(level("START", time - INPUT_LEAD), level("KEEP", time - INPUT_LEAD))
                else:
                    sequencer.reset()
        elif kind == "fall":
            was_asleep = asleep
            if not level("RST_N", time):
                asleep = True
            elif level("START", time):
                asleep = False
                if was_asleep:
                    wakes.append(time)
            elif sequencer.sleep and run:
                asleep = True
            run = (not was_asleep) and (not asleep)
            enabled = not asleep
        elif kind == "reset":
            asleep, run, enabled = True, False, False

        if run:
            want = dict(sequencer.outputs)
        elif asleep:
            want = dict(SLEEP_VALUES)
        else:
            want = dict(CYCLE0_VALUES)
        segments.append((time, want))
    return segments, wakes


# ----------------------------------------------------------------------------
# Half-cycle check
# ----------------------------------------------------------------------------

def count_errors(waves, segments, vdd):
    """Each output must stay at its level from a segment's start to its end.
    An output whose level changes there is judged from SETTLE after its own
    crossing. A segment that ends between the levels counts as unknown."""
    low, high = UNKNOWN_BAND[0] * vdd, UNKNOWN_BAND[1] * vdd
    stop = waves.times[-1]
    settled = dict.fromkeys(OUTPUTS, 0.0)
    errors = unknowns = 0
    report = []
    for index, (start, want) in enumerate(segments):
        end = segments[index + 1][0] if index + 1 < len(segments) else stop
        if end <= start:
            continue
        before = segments[index - 1][1] if index else want
        for name in OUTPUTS:
            wanted = want[name]
            if before[name] != wanted:
                found = waves.crossings(name, vdd / 2, bool(wanted), start=start,
                                        stop=max(end, start + SETTLE))
                if found:
                    settled[name] = found[0] + SETTLE
            begin = max(start, settled[name])
            if begin >= end:
                continue
            lowest, highest = waves.extremes(name, begin, end)
            final = waves.at(name, end)
            span = f"{begin * 1e9:.1f} to {end * 1e9:.1f} ns {name}"
            if low < final < high:
                unknowns += 1
                errors += 1
                report.append(f"{span} ends unknown at {final:.3f} V")
            elif (highest > low) if wanted == 0 else (lowest < high):
                errors += 1
                report.append(f"{span} wants {wanted}, spans {lowest:.3f} to {highest:.3f} V")
    return errors, unknowns, report


# ----------------------------------------------------------------------------
# Power-up figures
# ----------------------------------------------------------------------------

def powerup_figures(waves, wakes, vdd):
    """Supply and release delays from each wake, and the release's margin
    over the supply. A wake that RST_N cuts before the release has no
    power-up to judge and is left out."""
    if not wakes:
        raise WakeError("the run has no wake")
    resets = waves.crossings("RST_N", vdd / 2, False)
    supply, release, margin = [], [], []
    for wake in wakes:
        cut = next((t for t in resets if t > wake), math.inf)
        run = waves.crossings("RST_SEQ_N", vdd / 2, True, start=wake, stop=cut)
        if not run:
            if cut < math.inf:
                continue
            raise WakeError(f"the domain's reset never rose after the wake at {wake * 1e9:.1f} ns")
        if waves.at("VDD_SEQ", wake) >= SUPPLY_GOOD * vdd:
            good = wake
        else:
            found = waves.crossings("VDD_SEQ", SUPPLY_GOOD * vdd, True, start=wake, stop=cut)
            if not found:
                raise WakeError(f"VDD_SEQ never reached {SUPPLY_GOOD:.0%} after the wake at {wake * 1e9:.1f} ns")
            good = found[0]
        supply.append(good - wake)
        release.append(run[0] - wake)
        margin.append(run[0] - good)
    if not supply:
        raise WakeError("no wake ran to the domain's release")
    return max(supply), max(release), min(margin)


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

def analyse(path, vdd, wanted):
    waves = read_waves(path)
    segments, wakes = expected_levels(waves, vdd)
    half = vdd / 2
    given = dict(wakes=[math.floor(wake * 1e9) for wake in wakes],
                 resets=len(waves.crossings("RST_N", half, False)),
                 keeps=len(waves.crossings("KEEP", half, True)))
    for name, value in given.items():
        if value != wanted[name]:
            raise WakeError(f"the inputs give {name} {value}, the scenario has {wanted[name]}")
    errors, unknowns, report = count_errors(waves, segments, vdd)
    conversions = len(waves.crossings("VALID", half, True))
    if conversions != wanted["conversions"]:
        errors += 1
        report.append(f"{conversions} conversions, the scenario requests {wanted['conversions']}")
    supply, release, margin = powerup_figures(waves, wakes, vdd)
    pd_falls = waves.crossings("PD", vdd / 2, False, start=wakes[0])
    if not pd_falls:
        raise WakeError("PD never fell after the first wake")
    figures = dict(errors=errors, unknowns=unknowns, conversions=conversions,
                   start_to_pd_ns=(pd_falls[0] - wakes[0]) * 1e9,
                   supply_ns=supply * 1e9, run_ns=release * 1e9,
                   powerup_ns=max(supply, release) * 1e9,
                   release_margin_ns=margin * 1e9, droop_pct=droop(waves, vdd))
    return figures, report


def number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise WakeError(f"{name} is not set to a number") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = number("SIGNOFF_VDD")
        scenario = number("SIGNOFF_SCENARIO")
        if scenario not in SCENARIOS:
            raise WakeError(f"no scenario {scenario:g}")
        print(f"wake_check: scenario {scenario:g}, launch {os.environ.get('SIGNOFF_LAUNCH', '?')} ns")
        figures, report = analyse(os.path.join(folder, "wake.txt"), vdd, SCENARIOS[int(scenario)])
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
