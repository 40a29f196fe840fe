#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py: typical performance plots from recorded runs
# ============================================================================
"""Writes the datasheet's gain, offset and wake-up plots.

    gain     docs/gain_temperature.png from `make sweep-transfer` (build/sweeps/transfer)
    offset   docs/offset_histogram.png from `make sweep-offset` (build/sweeps/offset)
    wakeup   docs/wakeup.png, a rerun of the wakeup deck of the last
             `signoff run signoff/giraz.toml` at tt with its waveform written out
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import transfer_fit  # noqa: E402

SWEEP_TRANSFER = ROOT / "build" / "sweeps" / "transfer" / "spec" / "transfer"
SWEEP_OFFSET   = ROOT / "build" / "sweeps" / "offset" / "spec" / "offset"
SIGNOFF_WAKEUP = ROOT / "build" / "signoff" / "giraz" / "spec" / "wakeup" / "tt"
SPICEINIT      = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

PROCESS = {"tt": "tt", "slow_cold": "ss", "fast_cold": "ff"}
COLOUR  = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
POINT   = re.compile(r"^(\w+)_temp_(-?[\d.]+)_vdd_([\d.]+)$")
FIGURE  = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(path):
    """name = number lines of a run log; a missing log or no line fails."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if not found:
        raise ValueError(f"{path}: no figure")
    return found


# ----------------------------------------------------------------------------
# Gain over temperature and supply
# ----------------------------------------------------------------------------

def plot_gain():
    points = {}
    for folder in sorted(SWEEP_TRANSFER.iterdir()):
        match = POINT.match(folder.name)
        if not match:
            continue
        corner, temp, vdd = match.group(1), float(match.group(2)), float(match.group(3))
        x, y = transfer_fit.read_points((folder / "run.log").read_text())
        slope, _ = transfer_fit.fit_line(x, y)
        points.setdefault((PROCESS[corner], vdd), []).append((temp, slope))
    if len(points) != 6:
        raise ValueError(f"{len(points)} process and supply curves, 6 expected")

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for (process, vdd), curve in sorted(points.items()):
        curve.sort()
        axes.plot([t for t, _ in curve], [g for _, g in curve], marker="o", color=COLOUR[process],
                  linestyle="-" if vdd > 1.2 else "--", label=f"{process}, {vdd:.2f} V")
    axes.axhline(13, color="grey", linewidth=0.8)
    axes.axhline(19, color="grey", linewidth=0.8)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("gain (V/V)")
    axes.set_ylim(12.5, 19.5)
    axes.grid(True)
    axes.legend(fontsize=7, ncol=3)
    axes.set_title("Gain against temperature and supply, extracted core (make sweep-transfer)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "docs" / "gain_temperature.png", dpi=100)


# ----------------------------------------------------------------------------
# Offset histogram
# ----------------------------------------------------------------------------

def plot_offset():
    samples = {}
    for folder in sorted(SWEEP_OFFSET.iterdir()):
        match = re.search(r"temp_(-?[\d.]+)", folder.name)
        if not match:
            continue
        values = figures(folder / "run.log")
        if "offset_uv" not in values:
            raise ValueError(f"{folder}: no offset_uv")
        samples.setdefault(float(match.group(1)), []).append(values["offset_uv"])
    if sorted(samples) != [-40.0, 105.0]:
        raise ValueError(f"temperatures {sorted(samples)}, -40 and 105 expected")

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    bins = [-400 + 25 * k for k in range(33)]
    for temp, values in sorted(samples.items()):
        axes.hist(values, bins=bins, alpha=0.6, label=f"{temp:g} °C, {len(values)} samples")
    axes.set_xlabel("input-referred offset after auto-zero (µV)")
    axes.set_ylabel("samples")
    axes.grid(True)
    axes.legend(fontsize=8)
    axes.set_title("Residual offset, tt, mismatch samples (make sweep-offset)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "docs" / "offset_histogram.png", dpi=100)


# ----------------------------------------------------------------------------
# Wake-up waveform
# ----------------------------------------------------------------------------

def plot_wakeup():
    deck = (SIGNOFF_WAKEUP / "run.sp").read_text()
    if ".endc" not in deck:
        raise ValueError("the wakeup deck has no .endc")
    with tempfile.TemporaryDirectory() as scratch:
        for item in SIGNOFF_WAKEUP.iterdir():
            if item.is_file():
                shutil.copy(item, scratch)
        shutil.copy(SPICEINIT, scratch)
        wave = "wrdata wave.txt v(OUTP)-v(OUTN) v(PD_IN) v(VALID)\n"
        pathlib.Path(scratch, "run.sp").write_text(deck.replace(".endc", wave + ".endc", 1))
        environment = dict(os.environ, PDK="ihp-sg13g2")
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, check=True,
                       stdout=subprocess.DEVNULL, env=environment)
        rows = [line.split() for line in pathlib.Path(scratch, "wave.txt").read_text().splitlines() if line.strip()]
    time  = [float(row[0]) * 1e6 for row in rows]
    out   = [float(row[1]) * 1e3 for row in rows]
    pd    = [float(row[3]) for row in rows]
    valid = [float(row[5]) for row in rows]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, out)
    upper.set_ylabel("OUTP − OUTN (mV)")
    upper.grid(True)
    lower.plot(time, pd, label="PD_IN")
    lower.plot(time, valid, label="VALID")
    lower.set_ylabel("V")
    lower.set_xlabel("time (µs)")
    lower.legend(fontsize=7, loc="right")
    lower.grid(True)
    upper.set_title("Wake-up from power-down, +15 mV, KEEP high, tt, extracted core (wakeup bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "docs" / "wakeup.png", dpi=100)


PLOTS = {"gain": plot_gain, "offset": plot_offset, "wakeup": plot_wakeup}


def main(argv):
    names = argv[1:] or list(PLOTS)
    for name in names:
        if name not in PLOTS:
            raise SystemExit(f"unknown plot {name}; one of {', '.join(PLOTS)}")
        PLOTS[name]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
