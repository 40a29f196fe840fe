#!/usr/bin/env python3
# ============================================================================
# run.py: block simulations, the giraz model and a transistor gain run
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

# $ROOT is not always set for a command bench, which starts in the project root.
ROOT  = os.environ.get("ROOT") or os.getcwd()
BENCH = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(BENCH)), "model"))

import giraz_model as model  # noqa: E402

AMPLITUDE   = 0.010      # V at the source, each side of zero, in the transistor run
X_HALF      = 0.09       # V a side at the follower input, near that run's X swing
GATE_SPAN   = 0.015      # V, stage 1 gate sweep each side of the auto-zero level
GATE_STEP   = 0.0005
X_SPAN      = 0.15       # V a side, follower input sweep
X_STEP      = 0.005
F_REFERENCE = 10e3       # Hz, where the small-signal gains are read
FIT_BAND    = (10e3, 300e3)
RATE        = 1e3        # S/s, the specification's average-power rate
STDCELL     = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                           "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
CLOCK       = os.path.join(ROOT, "benches", "clock.inc")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading simulator output
# ----------------------------------------------------------------------------

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: '{text}' is not finite")
    return value


def read_figures(text, names):
    """Each name must appear exactly once as 'name = number'."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines '{name} = number', one expected")
        figures[name] = number(found[0], name)
    return figures


def check_log(text, deck):
    """ngspice exits 0 after many failures, so its log is searched as well."""
    for pattern in (r"^\s*Error\b", r"Simulation interrupted", r"[Tt]imestep too small",
                    r"\bmeas\w*\b.*\bfailed\b", r"^\s*no simulations run"):
        match = re.search(pattern, text, re.MULTILINE)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            raise BenchError(f"{deck}: {line.strip()}")


def read_wrdata(path, count, complex_values):
    """Columns of an ngspice wrdata file: scale and value (or real and
    imaginary part) for each of count vectors, on one scale."""
    width = 3 if complex_values else 2
    rows = []
    try:
        with open(path) as handle:
            for line in handle:
                if not line.strip():
                    continue
                fields = line.split()
                if len(fields) != width * count:
                    raise BenchError(f"{path}: {len(fields)} columns, {width * count} expected")
                rows.append([number(field, path) for field in fields])
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    table = np.array(rows)
    scale = table[:, 0]
    for k in range(1, count):
        if not np.allclose(table[:, width * k], scale, rtol=1e-9, atol=0):
            raise BenchError(f"{path}: vectors on different scales")
    if complex_values:
        vectors = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]
    else:
        vectors = [table[:, 2 * k + 1] for k in range(count)]
    return scale, vectors


def index_of(scale, value, what):
    found = np.nonzero(np.isclose(scale, value, rtol=1e-6, atol=1e-12))[0]
    if len(found) != 1:
        raise BenchError(f"{what}: no single point at {value:g}")
    return int(found[0])


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_supplies(giraz_text):
    """The giraz subcircuit with each block's VDD on a port of its own
    (VDD_<instance>), so a bench can read each block's current."""
    body, header, supplies, inside = [], None, [], False
    for line in logical_lines(giraz_text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and tokens[1].lower() == "giraz":
            header, inside = tokens, True
            continue
        if tokens and tokens[0].lower() == ".ends" and inside:
            inside = False
            continue
        if not inside:
            continue
        if tokens and tokens[0][0] in "xX" and any(t.upper() == "VDD" for t in tokens[1:]):
            supply = "VDD_" + tokens[0].upper()
            supplies.append(supply)
            tokens = [tokens[0]] + [supply if t.upper() == "VDD" else t for t in tokens[1:]]
            line = " ".join(tokens)
        body.append(line)
    if header is None or inside:
        raise BenchError("no complete .subckt giraz")
    if not supplies:
        raise BenchError("no block of giraz has a VDD pin")
    text = ".subckt giraz_split " + " ".join(header[2:] + supplies) + "\n"
    return text + "\n".join(body) + "\n.ends giraz_split\n", header[2:], supplies


def split_fixture(fixture_text, ports, supplies):
    """The fixture with its macro on giraz_split and a 0 V source in each
    block's supply."""
    lines, found = [], 0
    for line in logical_lines(fixture_text):
        tokens = line.split()
        if tokens and tokens[0].upper() == "XDUT":
            if tokens[-1].lower() != "giraz" or len(tokens) != len(ports) + 2:
                raise BenchError(f"fixture: unexpected macro line '{line.strip()}'")
            found += 1
            for supply in supplies:
                lines.append(f"VI{supply[5:]:<4} VDD {supply} 0")
            line = " ".join(tokens[:-1] + supplies + ["giraz_split"])
        lines.append(line)
    if found != 1:
        raise BenchError(f"fixture: {found} macro lines, one expected")
    return "\n".join(lines) + "\n"


def device_geometry(netlist_text, model_name, nodes):
    """w and l of the first device of a model whose first two nodes are
    the given pair, in any order and case."""
    wanted = {node.lower() for node in nodes}
    for line in logical_lines(netlist_text):
        tokens = line.split()
        if len(tokens) < 4 or tokens[0][0] not in "xX":
            continue
        if model_name not in (token.lower() for token in tokens[3:5]):
            continue
        if {tokens[1].lower(), tokens[2].lower()} != wanted:
            continue
        values = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        if "w" not in values or "l" not in values:
            raise BenchError(f"{model_name} on {nodes}: no w or l")
        return values["w"], values["l"]
    raise BenchError(f"no {model_name} between {nodes[0]} and {nodes[1]}")


def read_cells(text):
    cells = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not fields[1].isdigit() or int(fields[1]) == 0:
            raise BenchError(f"cells list: cannot read '{line.strip()}'")
        if fields[0] in cells:
            raise BenchError(f"cells list: {fields[0]} listed twice")
        cells[fields[0]] = int(fields[1])
    if not cells:
        raise BenchError("cells list: empty")
    return cells


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise BenchError(f"deck keeps placeholders {sorted(set(left))}")
    return text


def seconds(value):
    return f"{value * 1e9:.4f}n"


class Runner:
    def __init__(self, folder):
        self.folder = folder

    def simulate(self, name, values):
        with open(os.path.join(BENCH, f"{name}.sp")) as handle:
            deck = fill(handle.read(), values)
        path = os.path.join(self.folder, f"{name}.sp")
        log = os.path.join(self.folder, f"{name}.log")
        with open(path, "w") as handle:
            handle.write(deck)
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", path], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT).returncode
        with open(log) as handle:
            text = handle.read()
        if status != 0:
            raise BenchError(f"{name}: ngspice exited with {status}, see {log}")
        check_log(text, name)
        return text

    def path(self, name):
        return os.path.join(self.folder, name)

    def include(self, path):
        """Path of an .include for a deck in this folder, relative because
        ngspice cuts an .include at a space. Both ends are resolved first,
        because '..' leads from the real folder, never back through a link."""
        relative = os.path.relpath(os.path.realpath(path), os.path.realpath(self.folder))
        if any(character.isspace() for character in relative):
            raise BenchError(f"{path}: no path from the run folder without a space")
        return relative


# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

def differential(vectors, first):
    return vectors[first] - vectors[first + 1]


def run_rppd(runner, common, netlist):
    width, length = stage1_load(netlist)
    log = runner.simulate("rppd", {**common, "RL_W": width, "RL_L": length})
    figures = read_figures(log, ["rppd_ohm", "rppd_k", "rppd_density"])
    positive(figures, ["rppd_ohm", "rppd_k"])
    expected = math.sqrt(4 * model.BOLTZMANN * figures["rppd_k"] / figures["rppd_ohm"])
    return figures["rppd_density"] / expected


def stage1_load(netlist):
    """Geometry of a stage 1 load piece: an rppd with one end on d1p."""
    for line in logical_lines(netlist):
        tokens = line.split()
        if len(tokens) > 4 and tokens[0][0] in "xX" and "rppd" in (t.lower() for t in tokens):
            if "d1p" in (tokens[1].lower(), tokens[2].lower()):
                values = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
                return values["w"], values["l"]
    raise BenchError("no rppd on d1p")


def run_hold(runner, common, sequence):
    track = 500e-9
    hold = track + sequence.signal_time
    stop = hold + 200e-9
    log = runner.simulate("hold", {
        **common, "TRACK": seconds(track), "TRACK_EDGE": seconds(track + 1e-9),
        "HOLD": seconds(hold), "HOLD_EDGE": seconds(hold + 1e-9),
        "BEFORE": seconds(hold - 2e-9), "STOP": seconds(stop), "X_HALF": X_HALF})
    names = [f"{kind}_{level}" for kind in ("track", "held") for level in ("lo", "hi")]
    figures = read_figures(log, names + [f"gate_{level}_{side}" for level in ("lo", "hi")
                                         for side in ("p", "n")])
    track_levels = (figures["track_lo"], figures["track_hi"])
    held_levels = (figures["held_lo"], figures["held_hi"])
    gates = tuple((figures[f"gate_lo_{side}"] + figures[f"gate_hi_{side}"]) / 2
                  for side in ("p", "n"))
    return track_levels, held_levels, gates


def run_small_signal(runner, common, gates, caps):
    log = runner.simulate("small_signal", {**common, "GATE_P": gates[0], "GATE_N": gates[1],
                                           **caps})
    figures = read_figures(log, ["temperature_k", "bias_a", "drv_a", "core_a", "sfsh_a",
                                 "gate_az_p", "gate_az_n"])
    frequency, nodes = read_wrdata(runner.path("ac_sample.txt"), 16, True)
    _, currents = read_wrdata(runner.path("ac_caps.txt"), 3, True)
    clamp_frequency, clamp_nodes = read_wrdata(runner.path("ac_clamp.txt"), 2, True)
    spectra = {}
    for name in ("hold", "d3", "clamp"):
        scale, (density,) = read_wrdata(runner.path(f"noise_{name}.txt"), 1, False)
        if len(scale) != len(frequency) or not np.allclose(scale, frequency, rtol=1e-9):
            raise BenchError(f"noise_{name}.txt: not on the AC frequencies")
        spectra[name] = density
    if not np.allclose(clamp_frequency, frequency, rtol=1e-9):
        raise BenchError("ac_clamp.txt: not on the sample phase's frequencies")
    return figures, frequency, nodes, currents, clamp_nodes, spectra


def run_dc(runner, common, gate_az, gates):
    runner.simulate("dc", {**common, "GATE_AZ_P": gate_az[0], "GATE_AZ_N": gate_az[1],
                           "GATE_P": gates[0], "GATE_N": gates[1],
                           "GATE_SPAN": GATE_SPAN, "GATE_STEP": GATE_STEP,
                           "X_SPAN": X_SPAN, "X_STEP": X_STEP})
    drive, chain = read_wrdata(runner.path("dc_chain.txt"), 8, False)
    middle = index_of(drive, 0.0, "dc_chain.txt")
    gate = differential(chain, 0)
    stages = [model.Transfer(gate, differential(chain, 2 * k), gate[middle]) for k in (1, 2, 3)]
    drive, follower = read_wrdata(runner.path("dc_follower.txt"), 4, False)
    middle = index_of(drive, 0.0, "dc_follower.txt")
    x = differential(follower, 0)
    return stages, model.Transfer(x, differential(follower, 2), x[middle])


def run_cycle(runner, common, sequence):
    start = 200e-9
    cycle = 1 / sequence.clock_hz
    at = {"PD_RELEASE": start, "AZ1_OPEN": start + sequence.az1_open * cycle,
          "AZC_OPEN": start + sequence.azc_open * cycle,
          "ZERO_OPEN": start + sequence.zero_open * cycle,
          "SIGNAL_CLOSE": start + sequence.signal_close * cycle,
          "HOLD": start + sequence.hold * cycle, "PD_ASSERT": start + sequence.signal_open * cycle}
    values = {**common}
    for key, time in at.items():
        values[key] = seconds(time)
        values[key + "_EDGE"] = seconds(time + 1e-9)
    for key, edge in (("AZ1", "AZ1_OPEN"), ("AZC", "AZC_OPEN"), ("ZERO", "ZERO_OPEN"),
                      ("HOLD", "HOLD")):
        values[key + "_BEFORE"] = seconds(at[edge] - 2e-9)
        values[key + "_AFTER"] = seconds(at[edge] + 50e-9)
    values["STOP"] = seconds(at["PD_ASSERT"] + 20e-9)
    log = runner.simulate("cycle", values)
    nodes = ("gate", "x", "out", "input")
    steps = [f"{node}_{mode}_step" for node in nodes for mode in ("cm", "dm")]
    figures = read_figures(log, steps + ["bias_c", "drv_c", "core_c", "sfsh_c"])
    charge = model.Charge(*(figures[f"{node}_cm_step"] for node in nodes),
                          *(figures[f"{node}_dm_step"] for node in nodes))
    return charge, figures


def run_sleep(runner, common):
    names = ["bias_sleep_a", "drv_sleep_a", "core_sleep_a", "sfsh_sleep_a"]
    figures = read_figures(runner.simulate("sleep", common), names)
    total = sum(figures.values())
    if not total > 0:
        raise BenchError(f"sleep current {total} A")
    return total, figures


def run_logic(runner, common):
    """pgate and the sequencer's gate netlist on VDD_SEQ, both at transistor
    level: the supply current asleep with the clock running, and while the
    domain is powered and steps through a conversion after a wake."""
    with open(os.path.join(ROOT, "build", "rtl", "giraz_seq_cells.txt")) as handle:
        cells = read_cells(handle.read())
    gates = os.path.join(ROOT, "build", "rtl", "giraz_seq_gates.spice")
    if not os.path.exists(gates):
        raise BenchError("build/rtl/giraz_seq_gates.spice is missing: run make rtl")
    cycle = 100e-9
    log = runner.simulate("logic", {
        **common, "STDCELL": runner.include(STDCELL), "GATES": runner.include(gates),
        "CLOCK": runner.include(CLOCK),
        "SLEEP_FROM": seconds(2.5 * cycle), "SLEEP_TO": seconds(2.5 * cycle + 2 * cycle),
        "START_ON": seconds(4.5 * cycle + 11e-9), "START_ON_EDGE": seconds(4.5 * cycle + 12e-9),
        "START_OFF": seconds(5.5 * cycle + 11e-9), "START_OFF_EDGE": seconds(5.5 * cycle + 12e-9),
        "AWAKE_FROM": seconds(10.5 * cycle), "STOP": seconds(16.5 * cycle)})
    figures = read_figures(log, ["logic_sleep_a", "logic_awake_a", "pd_awake_v"])
    positive(figures, ["logic_sleep_a", "logic_awake_a"])
    vdd = float(environment("SIGNOFF_VDD"))
    if figures["pd_awake_v"] > 0.1 * vdd:
        raise BenchError("PD did not fall after the wake in the logic run")
    return figures["logic_sleep_a"], figures["logic_awake_a"], sum(cells.values())


def run_gain(runner, common):
    # ngspice lowercases the strings of a .model line, so an absolute path to
    # the sequencer breaks in any folder with capitals. A copy in the run
    # folder, where ngspice starts, is named relatively instead.
    vvp = os.path.join(ROOT, "build", "rtl", "giraz_seq.vvp")
    if not os.path.exists(vvp):
        raise BenchError("build/rtl/giraz_seq.vvp is missing: run make rtl")
    shutil.copy(vvp, runner.path("giraz_seq.vvp"))
    with open(os.path.join(ROOT, "benches", "seq_cosim.inc")) as handle:
        cosim = handle.read()
    if "$ROOT/build/rtl/giraz_seq.vvp" not in cosim:
        raise BenchError("benches/seq_cosim.inc no longer names $ROOT/build/rtl/giraz_seq.vvp")
    cosim = cosim.replace("$ROOT/build/rtl/giraz_seq.vvp", "./giraz_seq.vvp")
    path = runner.path("seq_cosim.inc")
    with open(path, "w") as handle:
        handle.write(cosim)
    log = runner.simulate("gain", {
        **common, "GIRAZ": runner.include(os.path.join(ROOT, "circuits", "giraz.spice")),
        "FIXTURE": runner.include(os.path.join(ROOT, "benches", "fixture.inc")),
        "COSIM": runner.include(path), "CLOCK": runner.include(CLOCK),
        "AMPLITUDE": AMPLITUDE})
    figures = read_figures(log, ["held_lo", "held_hi"])
    return (figures["held_hi"] - figures["held_lo"]) / (2 * AMPLITUDE)


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def capacitance(current, frequency):
    """C = |I| / (2 pi f V) for the 1 V AC source of a reference capacitor."""
    value = abs(current) / (2 * math.pi * frequency)
    if not value > 0:
        raise BenchError("reference capacitor draws no current")
    return value


def positive(figures, names):
    for name in names:
        if not figures[name] > 0:
            raise BenchError(f"{name} = {figures[name]}, a positive value expected")


def build_parameters(small, stages, follower, hold_levels, sequence):
    figures, frequency, nodes, currents, clamp_nodes, spectra = small
    k = index_of(frequency, F_REFERENCE, "ac_sample.txt")
    source = differential(nodes, 0)
    a, g, d1, d2, d3, x, out = (differential(nodes, 2 * j) for j in range(1, 8))
    c_in = capacitance(currents[0][k], frequency[k])
    c_clamp = capacitance(currents[1][k], frequency[k])
    c_hold = capacitance(currents[2][k], frequency[k]) + model.C_ADC
    ratio_in = abs(g[k] / a[k])
    ratio_cl = abs(x[k] / d3[k])
    paths = {"source": a / source, "stage1": d1 / g, "stage2": d2 / d1, "stage3": d3 / d2,
             "hold": out / x}
    taus = {name: model.pole_time_constant(frequency[k:], path[k:]) for name, path in paths.items()}
    gain = model.Gain(
        source_ratio=abs(a[k] / source[k]), c_in=c_in,
        c_gate=model.shunt_capacitance(c_in, ratio_in), c_clamp=c_clamp,
        c_x=model.shunt_capacitance(c_clamp, ratio_cl), chain=stages, follower=follower,
        track=hold_levels[0], held=hold_levels[1], time_constants=taus)

    # Input referral with each output's own low-frequency gain
    gain_hold = abs(out[k] / source[k])
    gain_d3 = abs(d3[k] / source[k])
    gain_clamp = abs(clamp_nodes[1][k] / clamp_nodes[0][k])
    clamp = (spectra["clamp"] / gain_clamp) ** 2
    hold = (spectra["hold"] / gain_hold) ** 2
    at_d3 = (spectra["d3"] / gain_d3) ** 2
    path = np.abs(out / d3) / abs(out[k] / d3[k])
    path[:k] = 1.0
    clamp, hold, at_d3 = (model.extend_flicker(frequency, density, *FIT_BAND)
                          for density in (clamp, hold, at_d3))
    noise = model.Noise(temperature=figures["temperature_k"], frequency=frequency, clamp=clamp,
                        hold=hold, chain_at_hold=at_d3 * path ** 2)
    noise_band = (frequency[k:], np.abs(out / x)[k:])
    return gain, noise, c_hold, noise_band


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    runner = Runner(folder)

    with open(os.path.join(ROOT, "rtl", "giraz_seq.sv")) as handle:
        sequence = model.read_sequence(handle.read())
    with open(netlist_path) as handle:
        netlist = handle.read()
    with open(os.path.join(ROOT, "circuits", "giraz.spice")) as handle:
        split, ports, supplies = split_supplies(handle.read())
    with open(os.path.join(ROOT, "benches", "fixture.inc")) as handle:
        fixture = split_fixture(handle.read(), ports, supplies)
    if [supply[4:] for supply in supplies] != ["XB", "XD", "XC", "XS"]:
        raise BenchError(f"giraz blocks {supplies}, the decks read XB, XD, XC and XS")
    for name, text in (("giraz_split.spice", split), ("fixture_split.inc", fixture)):
        with open(runner.path(name), "w") as handle:
            handle.write(text)
    common = {"HEADER": runner.include(header), "NETLIST": runner.include(netlist_path),
              "SPLIT": runner.include(runner.path("giraz_split.spice")),
              "FIXTURE": runner.include(runner.path("fixture_split.inc"))}
    caps = {}
    for key, nodes in (("CIN", ("gp", "ap")), ("CCL", ("xp", "d3n")), ("CH", ("vss", "outp"))):
        caps[key + "_W"], caps[key + "_L"] = device_geometry(netlist, "cap_cmim", nodes)

    # Block simulations
    rppd_ratio = run_rppd(runner, common, netlist)
    if not 0.5 < rppd_ratio < 2:
        raise BenchError(f"rppd thermal noise is {rppd_ratio:.3g} times 4kT/R")
    *hold_levels, gates = run_hold(runner, common, sequence)
    small = run_small_signal(runner, common, gates, caps)
    figures = small[0]
    positive(figures, ["bias_a", "core_a", "sfsh_a", "temperature_k"])
    stages, follower = run_dc(runner, common, (figures["gate_az_p"], figures["gate_az_n"]), gates)
    charge, cycle = run_cycle(runner, common, sequence)
    positive(cycle, ["bias_c", "drv_c", "core_c", "sfsh_c"])
    sleep_analog, sleep_blocks = run_sleep(runner, common)
    logic_sleep, logic_awake, cell_count = run_logic(runner, common)
    if not 0 < logic_sleep < logic_awake:
        raise BenchError(f"logic currents {logic_sleep} A asleep, {logic_awake} A awake")

    # Model
    gain_parameters, noise, c_hold, noise_band = build_parameters(
        small, stages, follower, hold_levels, sequence)
    gain = model.model_gain(gain_parameters, sequence, AMPLITUDE)
    vdd = float(environment("SIGNOFF_VDD"))
    blocks = ("bias", "drv", "core", "sfsh")
    power = model.Power(vdd=vdd, awake_charge={name: cycle[name + "_c"] for name in blocks},
                        sleep_analog=sleep_analog, logic_awake=logic_awake,
                        logic_sleep=logic_sleep)
    noise_result = model.model_noise(noise, sequence, gain, gain_parameters, c_hold,
                                     flicker_band=FIT_BAND)
    bandwidth = model.noise_bandwidth(*noise_band)
    offset = model.output_offset(charge, gain.gain, gain.follower, gain.hold)
    rates = np.unique(np.concatenate([np.logspace(0, math.log10(sequence.highest_rate), 121),
                                      [RATE]]))
    curve = model.average_power(power, sequence, rates)
    average = float(model.average_power(power, sequence, RATE))

    # Transistors
    transistor = run_gain(runner, common)
    error = model.gain_error_pct(gain.gain, transistor)

    # Spectra and power curve for the plots
    shown = slice(None, None, max(1, len(noise_result.frequency) // 2000))
    variance = (noise_result.sample_uv * 1e-6) ** 2
    with open(runner.path("model.json"), "w") as handle:
        json.dump({
            "corner": corner, "process": os.environ.get("SIGNOFF_PROCESS", ""),
            "vdd": vdd, "temperature_c": float(environment("SIGNOFF_TEMP")),
            "run": "model bench: core extracted, bias, drv, insw and sfsh schematic",
            "frequency_hz": noise_result.frequency[shown].tolist(),
            "before_v2_hz": noise_result.before[shown].tolist(),
            "after_v2_hz": noise_result.after[shown].tolist(),
            "rate_sps": RATE, "folded_v2_hz": model.folded_density(variance, RATE),
            "sample_uv": noise_result.sample_uv,
            "rates_sps": rates.tolist(), "power_w": curve.tolist(),
            "average_power_w": average, "highest_rate_sps": sequence.highest_rate,
        }, handle, indent=1)

    kelvin = noise.temperature
    results = [
        ("gain_error_pct",      error),
        ("model_gain",          gain.gain),
        ("transistor_gain",     transistor),
        ("avg_power_uw",        average * 1e6),
        ("source_ratio",        gain.source_ratio),
        ("input_divider",       gain.input_divider),
        ("gain1",               abs(gain.stages[0])),
        ("gain2",               abs(gain.stages[1])),
        ("gain3",               abs(gain.stages[2])),
        ("clamp_divider",       gain.clamp_divider),
        ("follower_gain",       gain.follower),
        ("hold_gain",           gain.hold),
        ("settle_error_ppm",    (1 - gain.settling) * 1e6),
        ("c_in_ff",             gain_parameters.c_in * 1e15),
        ("c_gate_ff",           gain_parameters.c_gate * 1e15),
        ("c_clamp_ff",          gain_parameters.c_clamp * 1e15),
        ("c_x_ff",              gain_parameters.c_x * 1e15),
        ("gate_charge_fc",      1e15 * model.injected_charge(
            charge.gate_step, gain_parameters.c_in + gain_parameters.c_gate)),
        ("clamp_charge_fc",     1e15 * model.injected_charge(
            charge.clamp_step, gain_parameters.c_clamp + gain_parameters.c_x)),
        ("hold_charge_fc",      1e15 * model.injected_charge(charge.hold_step, c_hold)),
        ("input_step_mv",       charge.input_step * 1e3),
        ("offset_uv",           offset * 1e6),
        ("bias_ua",             figures["bias_a"] * 1e6),
        ("core_ua",             figures["core_a"] * 1e6),
        ("sfsh_ua",             figures["sfsh_a"] * 1e6),
        ("static_uw",           model.static_power(vdd, {name: figures[name + "_a"]
                                                     for name in ("bias", "core", "sfsh")}) * 1e6),
        ("active_uw",           model.active_power(power, sequence) * 1e6),
        ("drv_energy_pj",       vdd * cycle["drv_c"] * 1e12),
        ("awake_energy_pj",     model.awake_energy(power) * 1e12),
        ("conversion_energy_pj", model.conversion_energy(power, sequence) * 1e12),
        ("sleep_analog_na",     sleep_analog * 1e9),
        ("sleep_bias_na",       sleep_blocks["bias_sleep_a"] * 1e9),
        ("sleep_drv_na",        sleep_blocks["drv_sleep_a"] * 1e9),
        ("sleep_core_na",       sleep_blocks["core_sleep_a"] * 1e9),
        ("sleep_sfsh_na",       sleep_blocks["sfsh_sleep_a"] * 1e9),
        ("logic_sleep_na",      logic_sleep * 1e9),
        ("logic_awake_ua",      logic_awake * 1e6),
        ("logic_cells",         cell_count),
        ("sleep_uw",            model.sleep_power(power) * 1e6),
        ("highest_rate_ksps",   sequence.highest_rate / 1e3),
        ("power_highest_rate_uw", float(curve[-1]) * 1e6),
        ("noise_uv",            noise_result.sample_uv),
        ("noise_chain_uv",      noise_result.chain_uv),
        ("ktc_clamp_uv",        noise_result.ktc_uv["c_cl"]),
        ("ktc_hold_uv",         noise_result.ktc_uv["c_hold"]),
        ("ktc_input_stored_uv", 1e6 * math.sqrt(2 * model.ktc_noise(
            gain_parameters.c_in + gain_parameters.c_gate, kelvin)) / gain.gain),
        ("white_nv_rthz",       1e9 * math.sqrt(noise_result.white)),
        ("flicker_corner_khz",  noise_result.corner_hz / 1e3),
        ("flicker_before_uv",   noise_result.flicker_before_uv),
        ("flicker_after_uv",    noise_result.flicker_after_uv),
        ("hold_bandwidth_mhz",  bandwidth / 1e6),
        ("folding_1ksps",       model.folding_factor(bandwidth, RATE)),
        ("rppd_noise_ratio",    rppd_ratio),
    ]
    for name, tau in gain_parameters.time_constants.items():
        results.append((f"tau_{name}_ns", tau * 1e9))

    print(f"note: model figures at {corner} from block simulations of this run; "
          f"noise is an estimate from .noise plus kT/C")
    print("note: transistor_gain from two conversions (+-10 mV) of the whole macro "
          "with its sequencer in d_cosim")
    for name, value in results:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
