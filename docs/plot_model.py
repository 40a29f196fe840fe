#!/usr/bin/env python3
# ============================================================================
# plot_model.py: noise spectrum and average power from model.json
# ============================================================================

import argparse
import json
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FOLDER = os.path.dirname(os.path.abspath(__file__))
SIZE   = (6.4, 4.2)
DPI    = 100

KEYS = ("corner", "vdd", "temperature_c", "run", "frequency_hz", "before_v2_hz",
        "after_v2_hz", "rate_sps", "folded_v2_hz", "sample_uv", "rates_sps", "power_w",
        "average_power_w", "highest_rate_sps")


class PlotError(Exception):
    pass


def read_model(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    for pair in (("frequency_hz", "before_v2_hz", "after_v2_hz"), ("rates_sps", "power_w")):
        lengths = {len(data[key]) for key in pair}
        if len(lengths) != 1 or lengths == {0}:
            raise PlotError(f"{path}: {', '.join(pair)} differ in length or are empty")
    for key in ("before_v2_hz", "after_v2_hz", "power_w"):
        if any(not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0
               for value in data[key]):
            raise PlotError(f"{path}: {key} holds a value that is not a finite density")
    return data


def label(data):
    return (f"model, {data['corner']} ({data['vdd']:g} V, {data['temperature_c']:g} °C); "
            f"{data['run']}")


def plot_noise(data, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    root = lambda values: [1e9 * math.sqrt(value) for value in values]  # noqa: E731
    axes.loglog(data["frequency_hz"], root(data["before_v2_hz"]), label="before CDS (hold instant)")
    axes.loglog(data["frequency_hz"], root(data["after_v2_hz"]), label="after CDS")
    folded = 1e9 * math.sqrt(data["folded_v2_hz"])
    axes.hlines(folded, data["frequency_hz"][0], data["rate_sps"] / 2, colors="k",
                linestyles="dashed",
                label=f"held samples at {data['rate_sps'] / 1e3:g} kS/s, folded "
                      f"({data['sample_uv']:.1f} µV rms)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/√Hz)")
    axes.set_title("giraz input-referred noise, estimate from .noise plus kT/C")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.text(0.01, 0.01, label(data), fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_power(data, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.loglog(data["rates_sps"], [1e6 * value for value in data["power_w"]])
    axes.plot([data["rate_sps"]], [1e6 * data["average_power_w"]], "o", color="k")
    axes.annotate(f"{data['rate_sps'] / 1e3:g} kS/s: {1e6 * data['average_power_w']:.3g} µW",
                  (data["rate_sps"], 1e6 * data["average_power_w"]),
                  textcoords="offset points", xytext=(8, -12), fontsize=8)
    axes.set_xlabel("sample rate (S/s)")
    axes.set_ylabel("average supply power (µW)")
    axes.set_title("giraz average power against sample rate")
    axes.grid(True, which="both", alpha=0.3)
    figure.text(0.01, 0.01, label(data), fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("model_json")
    parser.add_argument("--out", default=FOLDER)
    options = parser.parse_args(argv[1:])
    try:
        data = read_model(options.model_json)
    except PlotError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    plot_noise(data, os.path.join(options.out, "noise_spectrum.png"))
    plot_power(data, os.path.join(options.out, "power_rate.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
