#!/usr/bin/env python3
# ============================================================================
# logic_sleep.py: Liberty estimate of the sequencer's sleep current
# ============================================================================

import argparse
import math
import os
import re
import sys

PDK_ROOT          = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBERTY_DIRECTORY = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")

# The fast Liberty matches the fast_hot corner's process and supply, which set
# the clock energy, the larger term. It is characterised at -40 C, so its
# leakage is low for 105 C, and the kit holds no hotter fast Liberty.
LIBERTY_DEFAULT = os.path.join(LIBERTY_DIRECTORY, "sg13g2_stdcell_fast_1p32V_m40C.lib")
CELLS_DEFAULT   = os.path.join("build", "rtl", "giraz_seq_cells.txt")

CLOCK_GATE    = "sg13g2_slgcp_1"
CLOCK_MHZ     = 10.0
CLOCK_SLEW_NS = 0.6     # 20-80 % of the bench's 1 ns linear clock edge

POWER_UNITS    = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3}
CAPACITY_UNITS = {"pf": 1e-12, "ff": 1e-15}


class EstimateError(Exception):
    pass


# ---------------------------------------------------------------------------
# Text helpers
# ---------------------------------------------------------------------------

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise EstimateError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise EstimateError(f"{what}: '{text}' is not finite")
    return value


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise EstimateError(f"{what} {path}: {error.strerror}") from None


def group(text, header, what):
    """Body of the first Liberty group opened by header, braces matched."""
    match = re.search(header + r"\s*\{", text)
    if not match:
        raise EstimateError(f"{what} not found")
    depth = 1
    for index in range(match.end(), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[match.end():index]
    raise EstimateError(f"{what} is not closed")


def attribute(text, name, what):
    match = re.search(r"\b" + name + r"\s*:\s*\"?([^\";\s]+)\"?\s*;", text)
    if not match:
        raise EstimateError(f"{what}: no {name}")
    return match.group(1)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_cells(text):
    cells = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise EstimateError(f"cells list: cannot read '{line.strip()}'")
        name, count = fields
        if not count.isdigit() or int(count) == 0:
            raise EstimateError(f"cells list: count of {name} is '{count}'")
        if name in cells:
            raise EstimateError(f"cells list: {name} listed twice")
        cells[name] = int(count)
    if CLOCK_GATE not in cells:
        raise EstimateError(f"cells list: no {CLOCK_GATE}")
    return cells


def read_analog(text):
    values = re.findall(r"^[ \t]*analog_ua[ \t]*=[ \t]*(\S+)[ \t]*$", text, re.MULTILINE)
    if len(values) != 1:
        raise EstimateError(f"run.log: {len(values)} analog_ua lines, one expected")
    analog = number(values[0], "run.log analog_ua")
    if analog < 0:
        raise EstimateError(f"run.log: analog_ua is negative ({analog})")
    return analog


class Liberty:
    def __init__(self, text):
        header = text.split("cell (", 1)[0]

        power_unit = attribute(header, "leakage_power_unit", "Liberty header")
        if power_unit not in POWER_UNITS:
            raise EstimateError(f"Liberty header: leakage_power_unit {power_unit} unknown")
        self.leakage_watt = POWER_UNITS[power_unit]

        # Internal energy is in voltage_unit squared times capacitive_load_unit.
        if attribute(header, "voltage_unit", "Liberty header") != "1V":
            raise EstimateError("Liberty header: voltage_unit is not 1V")
        load = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", header)
        if not load or load.group(1).lower() not in CAPACITY_UNITS:
            raise EstimateError("Liberty header: capacitive_load_unit unknown")
        self.energy_joule = CAPACITY_UNITS[load.group(1).lower()]

        self.voltage = number(attribute(header, "nom_voltage", "Liberty header"),
                              "Liberty nom_voltage")
        self.temperature = number(attribute(header, "nom_temperature", "Liberty header"),
                                  "Liberty nom_temperature")
        library = re.search(r"\blibrary\s*\(\s*\"?([\w.]+)", header)
        if not library:
            raise EstimateError("Liberty header: no library name")
        self.name = library.group(1)
        self.text = text

    def cell(self, name):
        return group(self.text, r"\bcell\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)",
                     f"cell {name} in the Liberty")

    def leakage(self, name):
        """Cell leakage in W."""
        value = attribute(self.cell(name), "cell_leakage_power", f"cell {name}")
        return number(value, f"{name} cell_leakage_power") * self.leakage_watt

    def clock_energy(self, slew_ns):
        """Clock gate's CLK pin energy per cycle in J, GCLK held low."""
        # The CLK pin's own table is the energy drawn while GCLK stays put,
        # which is the sleep case (GATE low). The GCLK arc counts only when
        # the gated clock toggles.
        pin = group(self.cell(CLOCK_GATE), r"\bpin\s*\(\s*\"?CLK\"?\s*\)",
                    f"{CLOCK_GATE} pin CLK")
        if len(re.findall(r"\binternal_power\s*\(", pin)) != 1:
            raise EstimateError(f"{CLOCK_GATE} CLK has not exactly one internal_power")
        power = group(pin, r"\binternal_power\s*\(\s*\)", f"{CLOCK_GATE} CLK internal_power")
        if re.search(r"\bwhen\s*:", power):
            raise EstimateError(f"{CLOCK_GATE} CLK internal_power is conditional")
        total = 0.0
        for edge in ("rise_power", "fall_power"):
            table = group(power, r"\b" + edge + r"\s*\(\s*\w*\s*\)",
                          f"{CLOCK_GATE} CLK {edge}")
            total += self.lookup(table, slew_ns, f"{CLOCK_GATE} CLK {edge}")
        return total * self.energy_joule

    @staticmethod
    def lookup(table, slew_ns, what):
        if re.search(r"\bindex_2\b", table):
            raise EstimateError(f"{what} depends on load, a slew-only table is expected")
        index = re.search(r"index_1\s*\(\s*\"([^\"]*)\"\s*\)", table)
        values = re.search(r"values\s*\(\s*\\?\s*\"([^\"]*)\"\s*\\?\s*\)", table)
        if not index or not values:
            raise EstimateError(f"{what}: no index_1 or values of one row")
        slews = [number(item, f"{what} index_1") for item in index.group(1).split(",")]
        energies = [number(item, f"{what} values") for item in values.group(1).split(",")]
        if len(slews) != len(energies) or len(slews) < 2:
            raise EstimateError(f"{what}: index_1 and values differ in length")
        for low, high, first, second in zip(slews, slews[1:], energies, energies[1:]):
            if low <= slew_ns <= high:
                return first + (second - first) * (slew_ns - low) / (high - low)
        raise EstimateError(f"{what}: slew {slew_ns} ns outside {slews[0]} to {slews[-1]} ns")


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def estimate(cells, liberty, supply, clock_mhz=CLOCK_MHZ, slew_ns=CLOCK_SLEW_NS):
    """Clock and leakage currents in uA."""
    if supply <= 0:
        raise EstimateError(f"supply {supply} V")

    # The table holds C V^2 at the Liberty's voltage, so the charge per cycle
    # is rescaled to the supply in proportion to it.
    energy = liberty.clock_energy(slew_ns)
    charge = energy / liberty.voltage * (supply / liberty.voltage)
    clock = charge * clock_mhz * 1e6 * 1e6

    # Leakage is the Liberty's own current, not rescaled.
    leakage_power = sum(liberty.leakage(name) * count for name, count in cells.items())
    leakage = leakage_power / liberty.voltage * 1e6
    return clock, leakage


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", default=CELLS_DEFAULT)
    parser.add_argument("--liberty", default=LIBERTY_DEFAULT)
    parser.add_argument("--log", default=None)
    options = parser.parse_args(argv[1:])

    try:
        if options.log is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise EstimateError("SIGNOFF_DIR is not set")
            options.log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
        if "SIGNOFF_VDD" not in os.environ:
            raise EstimateError("SIGNOFF_VDD is not set")
        supply = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")

        cells = read_cells(read_text(options.cells, "cells list"))
        liberty = Liberty(read_text(options.liberty, "Liberty"))
        analog = read_analog(read_text(options.log, "run.log"))
        clock, leakage = estimate(cells, liberty, supply)
    except EstimateError as error:
        print(f"logic_sleep: {error}", file=sys.stderr)
        return 1

    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    temperature = os.environ.get("SIGNOFF_TEMP", "its temperature")
    print(f"note: logic share is a Liberty estimate from {liberty.name} "
          f"({liberty.voltage:g} V, {liberty.temperature:g} C), clock gate CLK at "
          f"{CLOCK_MHZ:g} MHz and {CLOCK_SLEW_NS:g} ns slew with GATE low, "
          f"clock charge scaled to {supply:g} V")
    print(f"note: leakage at {temperature} C ({corner}) is not in the kit's Liberty, "
          f"so logic_leakage_ua reads low")
    print(f"logic_clock_ua = {clock:.4g}")
    print(f"logic_leakage_ua = {leakage:.4g}")
    print(f"logic_est_ua = {clock + leakage:.4g}")
    print(f"idd_ua = {analog + clock + leakage:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
