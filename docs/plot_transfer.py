#!/usr/bin/env python3
# ============================================================================
# plot_transfer.py: transfer curves from a sign-off run
# ============================================================================
"""Writes docs/transfer.png from the transfer bench's run logs of the last
`signoff run signoff/giraz.toml` (build/signoff/giraz/spec/transfer)."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import transfer_fit  # noqa: E402

RUNS    = ROOT / "build" / "signoff" / "giraz" / "spec" / "transfer"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def main():
    figure, (curve, error) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        x, y = transfer_fit.read_points((RUNS / corner / "run.log").read_text())
        slope, intercept = transfer_fit.fit_line(x, y)
        reference = abs(slope * transfer_fit.FULL_SCALE_MV + intercept)
        curve.plot(x, y, marker="o", label=f"{corner}, {slope:.2f} V/V")
        error.plot(x, [100 * (b - slope * a - intercept) / reference for a, b in zip(x, y)],
                   marker="o", label=corner)

    curve.set_xlabel("INP - INN (mV)")
    curve.set_ylabel("held OUTP - OUTN (mV)")
    curve.grid(True)
    curve.legend(fontsize=7)
    error.set_xlabel("INP - INN (mV)")
    error.set_ylabel("deviation from fit (% of 15 mV output)")
    error.axhline(1, color="grey", linestyle="--")
    error.axhline(-1, color="grey", linestyle="--")
    error.grid(True)
    figure.suptitle("giraz transfer, extracted core, signoff run", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "docs" / "transfer.png", dpi=90)


if __name__ == "__main__":
    main()
