# ============================================================================
# giraz_model.py: gain, noise and power model of giraz
# ============================================================================

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy import signal

BOLTZMANN = 1.380649e-23
CLOCK_HZ  = 10e6
C_ADC     = 2e-12


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

SEQUENCE_PARAMETERS = ("AZ1_OPEN", "AZC_OPEN", "ZERO_OPEN", "SIGNAL_CLOSE",
                       "HOLD", "SIGNAL_OPEN", "HOLD_WINDOW")


@dataclass(frozen=True)
class Sequence:
    az1_open:     int
    azc_open:     int
    zero_open:    int
    signal_close: int
    hold:         int
    signal_open:  int
    hold_window:  int
    clock_hz:     float = CLOCK_HZ

    def seconds(self, cycles):
        return cycles / self.clock_hz

    @property
    def cds_delay(self):
        """T_d = (HOLD - AZC_OPEN) / f_clk, from clamp release to hold."""
        return self.seconds(self.hold - self.azc_open)

    @property
    def signal_time(self):
        """T_s = (HOLD - SIGNAL_CLOSE) / f_clk, the settling window."""
        return self.seconds(self.hold - self.signal_close)

    @property
    def awake_time(self):
        """t_awake = SIGNAL_OPEN / f_clk, from PD release to PD."""
        return self.seconds(self.signal_open)

    @property
    def clocked_time(self):
        """t_clk = (SIGNAL_OPEN + HOLD_WINDOW + 1) / f_clk: the sequencer's
        domain is powered and clocked from the wake edge to the sleep entry
        half a cycle after the read window ends."""
        return self.seconds(self.signal_open + self.hold_window + 1)

    @property
    def highest_rate(self):
        """f_max = f_clk / (SIGNAL_OPEN + 1): a START is accepted again at
        the first edge after SIG opens."""
        return self.clock_hz / (self.signal_open + 1)


def read_sequence(text, clock_hz=CLOCK_HZ):
    """Cycle counts from the parameter list of rtl/giraz_seq.sv."""
    values = {}
    for name in SEQUENCE_PARAMETERS:
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise ModelError(f"sequencer parameter {name} found {len(found)} times")
        values[name.lower()] = int(found[0])
    sequence = Sequence(**values, clock_hz=clock_hz)
    order = [sequence.az1_open, sequence.azc_open, sequence.zero_open,
             sequence.signal_close, sequence.hold, sequence.signal_open]
    if order != sorted(order) or len(set(order)) != len(order):
        raise ModelError(f"sequencer cycles out of order: {order}")
    return sequence


# ----------------------------------------------------------------------------
# Parameters from block simulations
# ----------------------------------------------------------------------------

@dataclass
class Transfer:
    """One DC sweep: input and output differentials, and the input at zero drive."""
    input:  np.ndarray
    output: np.ndarray
    center: float


@dataclass
class Gain:
    source_ratio:  float          # A over the source, 10 kHz
    c_in:          float          # F
    c_gate:        float          # F, stage 1 side of C_IN
    c_clamp:       float          # F
    c_x:           float          # F, X to everything but C_CL
    chain:         list           # Transfer of stage 1, 2, 3, gate to each drain
    follower:      Transfer       # X to the follower output
    track:         tuple          # tracked output differential, low and high level
    held:          tuple          # held output differential, low and high level
    time_constants: dict          # s, each pole of the path from source to OUT


@dataclass
class Charge:
    gate_step:    float           # V, G common mode when AZ1 opens
    clamp_step:   float           # V, X common mode when AZC opens
    hold_step:    float           # V, OUT common mode when TRK opens
    input_step:   float           # V, A common mode when ZERO opens
    gate_offset:  float           # V, differential at G
    clamp_offset: float           # V, differential at X
    hold_offset:  float           # V, differential at OUT
    input_offset: float           # V, differential at A


@dataclass
class Noise:
    temperature:   float          # K
    frequency:     np.ndarray     # Hz
    clamp:         np.ndarray     # V^2/Hz, input-referred, clamp instant
    hold:          np.ndarray     # V^2/Hz, input-referred, hold instant at OUT
    chain_at_hold: np.ndarray     # V^2/Hz, input-referred, the chain's part at OUT


@dataclass
class Power:
    vdd:            float         # V
    awake_charge:   dict          # C, each analog block from PD release to PD
    sleep_analog:   float         # A
    logic_awake:    float         # A, pgate and the powered sequencer domain, clocked
    logic_sleep:    float         # A, pgate and its header off, clock running


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------

def capacitive_divider(c_series, c_shunt):
    """a = C_s / (C_s + C_p), a step through C_s onto a node with C_p to ground."""
    if c_series <= 0 or c_shunt < 0:
        raise ModelError(f"divider of {c_series} F against {c_shunt} F")
    return c_series / (c_series + c_shunt)


def shunt_capacitance(c_series, ratio):
    """C_p = C_s (1/a - 1), the node's load that a measured divider a implies."""
    if not 0 < ratio <= 1:
        raise ModelError(f"divider ratio {ratio} outside (0, 1]")
    return c_series * (1 / ratio - 1)


def input_divider(c_in, c_gate):
    """a_in = C_IN / (C_IN + C_G), C_G being stage 1's gate side with its wiring."""
    return capacitive_divider(c_in, c_gate)


def clamp_divider(c_clamp, c_x):
    """a_cl = C_CL / (C_CL + C_X), C_X being the follower's input and X's wiring."""
    return capacitive_divider(c_clamp, c_x)


def level_at(transfer, offset):
    """y(x_c + offset), interpolated on the sweep."""
    x, y = np.asarray(transfer.input), np.asarray(transfer.output)
    order = np.argsort(x)
    x, y = x[order], y[order]
    target = transfer.center + offset
    if not x[0] <= target <= x[-1]:
        raise ModelError(f"input {target:.4g} V outside the sweep {x[0]:.4g} to {x[-1]:.4g} V")
    return float(np.interp(target, x, y))


def secant_gain(transfer, amplitude):
    """A = [y(x_c + a) - y(x_c - a)] / 2a, the gain that a conversion of
    amplitude a sees on a DC transfer curve."""
    if amplitude <= 0:
        raise ModelError(f"amplitude {amplitude}")
    return (level_at(transfer, amplitude) - level_at(transfer, -amplitude)) / (2 * amplitude)


def stage_gains(chain, amplitude):
    """A_k = dV_k / dV_(k-1) between the two drive points at +-a on the gate,
    where chain[k] maps the gate differential to stage k's output."""
    outputs = [secant_gain(stage, amplitude) for stage in chain]
    gains = [outputs[0]]
    for previous, current in zip(outputs, outputs[1:]):
        gains.append(current / previous)
    return gains


def follower_gain(follower, amplitude):
    """A_sf = dV_out / dV_X, below 1 by the body effect and the sink's conductance."""
    return secant_gain(follower, amplitude)


def hold_gain(track, held):
    """a_h = (V_held,hi - V_held,lo) / (V_track,hi - V_track,lo). The hold
    switch's charge q(V) lands on C_H + C_ADC, so V_held = V_track - q/C and
    a_h = 1 - (dq/dV)/C. The clamp never sees this charge, so nothing cancels it."""
    span = track[1] - track[0]
    if span == 0:
        raise ModelError("tracked levels are equal")
    return (held[1] - held[0]) / span


def first_order_error(time, tau):
    """e = exp(-t / tau), one pole's residue after t."""
    if tau <= 0:
        raise ModelError(f"time constant {tau}")
    return math.exp(-time / tau)


def cascade_settling(time, taus):
    """s(t), the unit step response of prod 1/(1 + s tau_k) at t."""
    if not taus or min(taus) <= 0:
        raise ModelError(f"time constants {taus}")
    denominator = np.poly1d([1.0])
    for tau in taus:
        denominator *= np.poly1d([tau, 1.0])
    system = signal.lti([1.0], denominator.coeffs)
    _, response = signal.step(system, T=np.linspace(0, time, 2001))
    return float(response[-1])


def pole_time_constant(frequency, ratio):
    """tau = 1 / (2 pi f_p), f_p being where |H(f)| falls to |H(f_0)| / sqrt 2."""
    magnitude = np.abs(np.asarray(ratio))
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies must rise")
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError(f"no -3 dB point between {frequency[0]:g} and {frequency[-1]:g} Hz")
    k = below[0]
    f0, f1 = math.log(frequency[k - 1]), math.log(frequency[k])
    m0, m1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    corner = math.exp(f0 + (math.log(target) - m0) * (f1 - f0) / (m1 - m0))
    return 1 / (2 * math.pi * corner)


@dataclass
class GainResult:
    gain:            float
    source_ratio:    float
    input_divider:   float
    stages:          list
    clamp_divider:   float
    follower:        float
    hold:            float
    settling:        float


def model_gain(parameters, sequence, amplitude):
    """G = a_src a_in |A_1 A_2 A_3| a_cl A_sf a_h s(T_s), each factor at the
    level that a conversion of +-amplitude at the source gives it. Every
    stage inverts, and the core crosses stage 3 to the clamp capacitors,
    so the chain's sign drops out."""
    a_in = input_divider(parameters.c_in, parameters.c_gate)
    gate = parameters.source_ratio * a_in * amplitude
    stages = stage_gains(parameters.chain, gate)
    a_cl = clamp_divider(parameters.c_clamp, parameters.c_x)
    x = abs(gate * np.prod(stages)) * a_cl
    a_sf = follower_gain(parameters.follower, x)
    a_h = hold_gain(parameters.track, parameters.held)
    taus = list(parameters.time_constants.values())
    settling = cascade_settling(sequence.signal_time, taus)
    gain = (parameters.source_ratio * a_in * abs(float(np.prod(stages))) * a_cl * a_sf * a_h
            * settling)
    return GainResult(gain, parameters.source_ratio, a_in, stages, a_cl, a_sf, a_h, settling)


def gain_error_pct(model, transistor):
    """|G_model - G_transistor| / G_transistor * 100."""
    if transistor <= 0:
        raise ModelError(f"transistor gain {transistor}")
    return abs(model - transistor) / transistor * 100


# ----------------------------------------------------------------------------
# Charge injection
# ----------------------------------------------------------------------------

def injected_charge(step, capacitance):
    """q = C dV, the charge that moved a floating node by dV."""
    return step * capacitance


def output_offset(charge, gain, follower, hold):
    """Input-referred offset of the switch steps that reach the output.
    ZERO's step lands on A, which SIG drives again one cycle later, so it
    is not stored. AZ1 opens before AZC, so the clamp stores G's step with
    the chain's zero and the CDS removes it. X's step after AZC passes the
    follower and the hold, and the hold step lands on OUT, so neither is
    cancelled: V_os = (dV_X A_sf a_h + dV_OUT) / G."""
    return (charge.clamp_offset * follower * hold + charge.hold_offset) / gain


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def ktc_noise(capacitance, temperature):
    """v^2 = kT / C, sampled on C when its switch opens."""
    if capacitance <= 0 or temperature <= 0:
        raise ModelError(f"kT/C of {capacitance} F at {temperature} K")
    return BOLTZMANN * temperature / capacitance


def cds_transfer(frequency, delay):
    """|H(f)|^2 = |1 - exp(-j 2 pi f T_d)|^2 = 4 sin^2(pi f T_d)."""
    return 4 * np.sin(np.pi * np.asarray(frequency) * delay) ** 2


def cds_density(frequency, clamp, hold, chain_at_hold, delay):
    """S_cds = S_c + S_h - 2 sqrt(S_c S_hc) cos(2 pi f T_d).
    The clamp release and the hold sample the same chain noise T_d apart.
    Where both instants see it alike (S_c = S_hc = S, below the poles) this
    is 4 sin^2(pi f T_d) S plus the noise after the clamp, which is sampled
    once. Above 1/T_d the cosine averages out and each instant counts its
    own white noise over its own bandwidth. The two paths are taken to be in
    phase, which holds within a few degrees below 1/T_d."""
    clamp, hold, chain = (np.asarray(a, dtype=float) for a in (clamp, hold, chain_at_hold))
    if np.any(clamp < 0) or np.any(hold < 0) or np.any(chain < 0):
        raise ModelError("negative noise density")
    correlated = np.sqrt(clamp * chain)
    return clamp + hold - 2 * correlated * np.cos(2 * np.pi * np.asarray(frequency) * delay)


def resample(frequency, density, grid):
    """S on another grid, interpolated linearly in log f and log S."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if np.any(density <= 0):
        raise ModelError("noise density must be positive to resample")
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise ModelError("grid outside the simulated frequencies")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def integrate(frequency, density):
    """Integral of S(f) df, trapezoids on the simulated points."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies must rise")
    return float(np.trapezoid(density, frequency))


def noise_bandwidth(frequency, path):
    """B_n = integral of |L(f)|^2 df, L being a path normalised to its low-frequency gain."""
    magnitude = np.abs(np.asarray(path)) / abs(path[0])
    return integrate(frequency, magnitude ** 2)


def folding_factor(bandwidth, rate):
    """N = 2 B_n / f_s: white noise of bandwidth B_n sampled at f_s folds
    into the band below f_s/2, raising its density there N times."""
    if rate <= 0:
        raise ModelError(f"sample rate {rate}")
    return 2 * bandwidth / rate


def folded_density(variance, rate):
    """S_s = 2 v^2 / f_s, one-sided, for samples that do not correlate."""
    if rate <= 0:
        raise ModelError(f"sample rate {rate}")
    return 2 * variance / rate


def flicker_fit(frequency, density, low, high):
    """S(f) = S_w (1 + f_c / f) + W / f^2 fitted by least squares in relative
    error between low and high. W is the random walk of a floating node's
    leakage, which the fit separates from the flicker. Returns S_w, f_c and W."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4:
        raise ModelError(f"fewer than four points between {low:g} and {high:g} Hz")
    f, s = frequency[band], density[band]
    design = np.column_stack([1 / s, 1 / (f * s), 1 / (f ** 2 * s)])
    (white, flicker, walk), *_ = np.linalg.lstsq(design, np.ones_like(s), rcond=None)
    if white <= 0:
        raise ModelError("no white floor in the fit band")
    return float(white), float(max(flicker, 0.0) / white), float(walk)


def flicker_variance(white, corner, delay, low, high, points=4000):
    """Flicker S_f = S_w f_c / f from low to high, before and after the CDS:
    v^2 = S_w f_c ln(high/low) and v^2 = integral of S_f 4 sin^2(pi f T_d) df."""
    if not 0 < low < high:
        raise ModelError(f"band {low} to {high} Hz")
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    before = white * corner * math.log(high / low)
    after = integrate(frequency, white * corner / frequency * cds_transfer(frequency, delay))
    return before, after


def extend_flicker(frequency, density, low, high):
    """S(f) = S_w (1 + f_c / f) below low, from the fit between low and high.
    Below about 10 kHz a static .noise is ruled by the leakage of the open
    switches at G and X, a random walk on a floating node that turns into a
    loop at a few tens of hertz. A conversion resets both nodes and its CDS
    removes that walk, so the density below low is the fit's white and
    flicker terms alone."""
    white, corner, _ = flicker_fit(frequency, density, low, high)
    frequency = np.asarray(frequency, dtype=float)
    extended = np.array(density, dtype=float)
    below = frequency < low
    extended[below] = white * (1 + corner / frequency[below])
    return extended


@dataclass
class NoiseResult:
    frequency:         np.ndarray
    before:            np.ndarray
    after:             np.ndarray
    chain_uv:          float
    ktc_uv:            dict
    sample_uv:         float
    white:             float
    corner_hz:         float
    flicker_before_uv: float
    flicker_after_uv:  float


def ktc_terms(gain, parameters, temperature, c_hold):
    """kT/C of each sampling capacitor, referred to the input, as (v^2, weight).
    C_IN's charge at AZ1 opening is stored by the clamp, so its weight is
    zero. X is referred through the gain up to X, and OUT through the whole
    gain. Both sides count, so each term is doubled."""
    to_x = (gain.source_ratio * gain.input_divider * abs(float(np.prod(gain.stages)))
            * gain.clamp_divider)
    return {
        "c_in":   (2 * ktc_noise(parameters.c_in + parameters.c_gate, temperature), 0.0),
        "c_cl":   (2 * ktc_noise(parameters.c_clamp + parameters.c_x, temperature), 1 / to_x ** 2),
        "c_hold": (2 * ktc_noise(c_hold, temperature), 1 / gain.gain ** 2),
    }


def model_noise(noise, sequence, gain, parameters, c_hold,
                flicker_band=(10e3, 300e3), span=(1.0, CLOCK_HZ), points=50000):
    """One held sample's input-referred noise: the CDS-weighted chain noise
    integrated over the whole simulated band, so that everything above the
    sample rate folds into the one sample, plus the kT/C terms that no
    sampling removes. The densities are resampled onto a fine grid first,
    because cos(2 pi f T_d) turns every 1/T_d. The .noise runs already carry
    the switch channels' thermal noise, so the sum is an upper estimate."""
    grid = np.logspace(math.log10(noise.frequency[0]), math.log10(noise.frequency[-1]), points)
    clamp, hold, chain_at_hold = (resample(noise.frequency, density, grid)
                                  for density in (noise.clamp, noise.hold, noise.chain_at_hold))
    after = cds_density(grid, clamp, hold, chain_at_hold, sequence.cds_delay)
    chain = integrate(grid, after)
    terms = ktc_terms(gain, parameters, noise.temperature, c_hold)
    thermal = sum(value * weight for value, weight in terms.values())
    white, corner, _ = flicker_fit(noise.frequency, noise.clamp, *flicker_band)
    flicker_before, flicker_after = flicker_variance(white, corner, sequence.cds_delay, *span)
    shown = (grid >= span[0]) & (grid <= span[1])
    return NoiseResult(
        frequency=grid[shown], before=hold[shown], after=after[shown],
        chain_uv=1e6 * math.sqrt(chain),
        ktc_uv={name: 1e6 * math.sqrt(value * weight) for name, (value, weight) in terms.items()},
        sample_uv=1e6 * math.sqrt(chain + thermal),
        white=white, corner_hz=corner,
        flicker_before_uv=1e6 * math.sqrt(flicker_before),
        flicker_after_uv=1e6 * math.sqrt(flicker_after))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def static_power(vdd, currents):
    """P = VDD * sum of the block currents at the awake operating point."""
    if not currents:
        raise ModelError("no block currents")
    return vdd * sum(currents.values())


def awake_energy(power):
    """E_awake = VDD * sum of the block charges from PD release to PD,
    which holds the bias start-up and the drivers' switching."""
    if not power.awake_charge:
        raise ModelError("no block charges")
    return power.vdd * sum(power.awake_charge.values())


def active_power(power, sequence):
    """P_active = E_awake / t_awake, the analog part's average while awake."""
    return awake_energy(power) / sequence.awake_time


def conversion_energy(power, sequence):
    """E_conv = P_active t_awake + VDD I_logic t_clk."""
    return awake_energy(power) + power.vdd * power.logic_awake * sequence.clocked_time


def average_power(power, sequence, rate):
    """P(f_s) = (P_active t_awake + VDD I_logic t_clk) f_s
    + VDD I_sleep,analog (1 - f_s t_awake) + VDD I_sleep,logic (1 - f_s t_clk),
    for f_s up to f_clk / (SIGNAL_OPEN + 1). At the highest rates the read
    window overlaps the next conversion, so t_clk is capped at one period."""
    rate = np.asarray(rate, dtype=float)
    if np.any(rate <= 0) or np.any(rate > sequence.highest_rate * (1 + 1e-9)):
        raise ModelError(f"sample rate outside 0 to {sequence.highest_rate:g} S/s")
    clocked = np.minimum(sequence.clocked_time, 1 / rate)
    logic_energy = power.vdd * power.logic_awake * clocked
    asleep = power.vdd * (power.sleep_analog * (1 - rate * sequence.awake_time)
                          + power.logic_sleep * (1 - rate * clocked))
    return (awake_energy(power) + logic_energy) * rate + asleep


def sleep_power(power):
    """P_sleep = VDD (I_sleep,analog + I_sleep,logic)."""
    return power.vdd * (power.sleep_analog + power.logic_sleep)
