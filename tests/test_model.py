# ============================================================================
# test_model.py: known answers of the giraz model's equations
# ============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

PROJECT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT / "model"))

import giraz_model as model  # noqa: E402

SEQUENCER = (PROJECT / "rtl" / "giraz_seq.sv").read_text()


def sequence():
    return model.read_sequence(SEQUENCER)


def linear(slope, span=0.02, center=0.0):
    x = np.linspace(-span, span, 81) + center
    return model.Transfer(x, slope * (x - center), center)


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

def test_sequence_times_follow_the_sequencer_cycles():
    timing = sequence()
    assert timing.cds_delay == pytest.approx(0.8e-6)
    assert timing.signal_time == pytest.approx(0.6e-6)
    assert timing.awake_time == pytest.approx(1.9e-6)
    assert timing.clocked_time == pytest.approx(3.0e-6)
    assert timing.highest_rate == pytest.approx(500e3)


def test_sequence_without_a_parameter_fails():
    with pytest.raises(model.ModelError):
        model.read_sequence(SEQUENCER.replace("HOLD         = 18", "HOLDX = 18"))


def test_sequence_out_of_order_fails():
    with pytest.raises(model.ModelError):
        model.read_sequence(SEQUENCER.replace("AZC_OPEN     = 10", "AZC_OPEN     = 8"))


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------

def test_divider_and_its_inverse():
    assert model.input_divider(1e-12, 0.1e-12) == pytest.approx(1 / 1.1)
    assert model.clamp_divider(1e-12, 0.075e-12) == pytest.approx(1 / 1.075)
    assert model.shunt_capacitance(1e-12, 1 / 1.1) == pytest.approx(0.1e-12)


@pytest.mark.parametrize("ratio", [0.0, 1.2, -0.5])
def test_divider_ratio_outside_unity_fails(ratio):
    with pytest.raises(model.ModelError):
        model.shunt_capacitance(1e-12, ratio)


def test_secant_gain_of_a_cubic():
    # y = A x - b x^3 about x_c: the secant over +-a is A - b a^2
    center, slope, cubic, amplitude = 0.003, -4.8, 2000.0, 0.009
    x = np.linspace(-0.015, 0.015, 301) + center
    u = x - center
    curve = model.Transfer(x, slope * u - cubic * u ** 3, center)
    expected = slope - cubic * amplitude ** 2
    assert model.secant_gain(curve, amplitude) == pytest.approx(expected, rel=1e-3)


def test_secant_gain_outside_the_sweep_fails():
    with pytest.raises(model.ModelError):
        model.secant_gain(linear(2.0, span=0.01), 0.02)


def test_stage_gains_divide_each_drain_by_the_one_before():
    chain = [linear(-5.0), linear(10.0), linear(-22.0)]
    assert model.stage_gains(chain, 0.01) == pytest.approx([-5.0, -2.0, -2.2])


def test_hold_gain_keeps_its_sign_and_either_order():
    assert model.hold_gain((-0.1, 0.1), (-0.099, 0.099)) == pytest.approx(0.99)
    assert model.hold_gain((0.1, -0.1), (0.099, -0.099)) == pytest.approx(0.99)
    assert model.hold_gain((-0.1, 0.1), (0.099, -0.099)) == pytest.approx(-0.99)
    with pytest.raises(model.ModelError):
        model.hold_gain((0.1, 0.1), (0.1, 0.1))


def test_first_order_settling():
    assert model.first_order_error(50e-9, 10e-9) == pytest.approx(math.exp(-5))
    assert model.cascade_settling(50e-9, [10e-9]) == pytest.approx(1 - math.exp(-5), rel=1e-6)


def test_two_equal_poles_settle_slower_than_one():
    # Two equal poles: s(t) = 1 - exp(-x) (1 + x), x = t / tau
    expected = 1 - math.exp(-5) * 6
    assert model.cascade_settling(50e-9, [10e-9, 10e-9]) == pytest.approx(expected, rel=1e-6)


def test_pole_time_constant_of_a_first_order_path():
    frequency = np.logspace(3, 9, 121)
    corner = 10e6
    ratio = 3.0 / (1 + 1j * frequency / corner)
    tau = model.pole_time_constant(frequency, ratio)
    assert tau == pytest.approx(1 / (2 * math.pi * corner), rel=0.01)


def test_pole_time_constant_without_a_corner_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(model.ModelError):
        model.pole_time_constant(frequency, 1 / (1 + 1j * frequency / 1e9))
    with pytest.raises(model.ModelError):
        model.pole_time_constant(frequency[::-1], 1 / (1 + 1j * frequency / 1e4))


def gain_parameters(hold=(-0.2, 0.2), held=(-0.198, 0.198)):
    return model.Gain(
        source_ratio=1.0, c_in=1e-12, c_gate=0.1e-12, c_clamp=1e-12, c_x=0.075e-12,
        chain=[linear(-5.0), linear(10.0), linear(-20.0)],
        follower=linear(0.88, span=0.3), track=hold, held=held,
        time_constants={"stage": 1e-9, "hold": 25e-9})


def test_model_gain_is_the_product_of_its_factors():
    result = model.model_gain(gain_parameters(), sequence(), 0.01)
    expected = (1 / 1.1) * 20.0 * (1 / 1.075) * 0.88 * 0.99
    assert result.gain == pytest.approx(expected, rel=1e-6)
    assert result.settling == pytest.approx(1.0, abs=1e-9)


def test_gain_error_is_referred_to_the_transistor_gain():
    assert model.gain_error_pct(15.5, 15.0) == pytest.approx(100 / 30)
    assert model.gain_error_pct(15.0, 15.5) == pytest.approx(50 / 15.5)
    with pytest.raises(model.ModelError):
        model.gain_error_pct(15.0, 0.0)


# ----------------------------------------------------------------------------
# Charge injection
# ----------------------------------------------------------------------------

def steps(gate=0.0, clamp=0.0, hold=0.0, source=0.0):
    return model.Charge(1e-3, 2e-3, 3e-3, 4e-3, gate, clamp, hold, source)


def test_input_and_gate_steps_are_cancelled_and_the_clamp_step_is_not():
    assert model.output_offset(steps(), 16.0, 0.9, 0.99) == 0.0
    assert model.output_offset(steps(gate=5e-4, source=3e-4), 16.0, 0.9, 0.99) == 0.0
    assert model.output_offset(steps(clamp=1.6e-4), 16.0, 0.9, 0.99) == \
        pytest.approx(1.6e-4 * 0.9 * 0.99 / 16)
    assert model.output_offset(steps(hold=-1.6e-4), 16.0, 0.9, 0.99) == pytest.approx(-1e-5)


def test_injected_charge():
    assert model.injected_charge(-2e-3, 1.1e-12) == pytest.approx(-2.2e-15)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_ktc_of_one_picofarad():
    assert math.sqrt(model.ktc_noise(1e-12, 300.0)) == pytest.approx(64.36e-6, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.ktc_noise(0.0, 300.0)


def test_cds_transfer_known_points():
    delay = 0.8e-6
    assert model.cds_transfer(1 / (2 * delay), delay) == pytest.approx(4.0)
    assert model.cds_transfer(1 / delay, delay) == pytest.approx(0.0, abs=1e-12)
    low = 100.0
    assert model.cds_transfer(low, delay) == pytest.approx((2 * math.pi * low * delay) ** 2,
                                                           rel=1e-6)


def test_cds_density_reduces_to_the_transfer_and_keeps_the_post_clamp_noise():
    delay = 0.8e-6
    frequency = np.array([10.0, 1e4, 1 / (2 * delay)])
    chain = np.full(3, 1e-16)
    post = 3e-18
    density = model.cds_density(frequency, chain, chain + post, chain, delay)
    assert density == pytest.approx(model.cds_transfer(frequency, delay) * chain + post)


def test_cds_density_rejects_a_negative_density():
    with pytest.raises(model.ModelError):
        model.cds_density([1.0, 2.0], [1e-16, -1e-16], [1e-16, 1e-16], [1e-16, 1e-16], 1e-6)


def test_folding_of_white_noise():
    assert model.folding_factor(10e6, 1e3) == pytest.approx(2e4)
    assert model.folded_density(1e-9, 1e3) == pytest.approx(2e-12)
    with pytest.raises(model.ModelError):
        model.folded_density(1e-9, 0.0)


def test_noise_bandwidth_of_one_pole():
    frequency = np.linspace(0, 1e10, 2_000_001)
    path = 2.0 / (1 + 1j * frequency / 1e6)
    assert model.noise_bandwidth(frequency, path) == pytest.approx(math.pi / 2 * 1e6, rel=1e-3)


def test_flicker_fit_recovers_floor_corner_and_walk():
    frequency = np.logspace(3, 6, 31)
    white, corner, walk = 1e-16, 50e3, 2e-9
    density = white * (1 + corner / frequency) + walk / frequency ** 2
    fit = model.flicker_fit(frequency, density, 1e4, 3e5)
    assert fit == pytest.approx((white, corner, walk), rel=1e-6)


def test_flicker_fit_without_a_floor_or_points_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(model.ModelError):
        model.flicker_fit(frequency, 1e-16 * np.exp(-frequency / 1e5), 1e4, 3e5)
    with pytest.raises(model.ModelError):
        model.flicker_fit(frequency, np.full(31, 1e-16), 1e4, 1.5e4)


def test_flicker_variance_before_and_after():
    before, after = model.flicker_variance(1e-16, 1e5, 0.8e-6, 1.0, 1e3)
    assert before == pytest.approx(1e-11 * math.log(1e3))
    # far below 1/T_d: integral of S_w f_c (2 pi T_d)^2 f df
    expected = 1e-11 * (2 * math.pi * 0.8e-6) ** 2 * (1e6 - 1) / 2
    assert after == pytest.approx(expected, rel=1e-3)


def test_extend_flicker_drops_the_walk_below_the_band():
    frequency = np.logspace(0, 6, 61)
    amplifier = 1e-16 * (1 + 2e4 / frequency)
    measured = amplifier + 1e-9 / frequency ** 2
    extended = model.extend_flicker(frequency, measured, 1e4, 3e5)
    below = frequency < 1e4
    assert extended[below] == pytest.approx(amplifier[below], rel=1e-6)
    assert extended[~below] == pytest.approx(measured[~below])


def test_resample_is_exact_for_a_power_law():
    frequency = np.logspace(0, 6, 7)
    grid = np.logspace(0, 6, 97)
    assert model.resample(frequency, 1e-10 / frequency, grid) == pytest.approx(1e-10 / grid)
    with pytest.raises(model.ModelError):
        model.resample(frequency, 1e-10 / frequency, np.array([0.5, 2.0]))


def test_white_noise_is_counted_at_both_instants():
    frequency = np.logspace(0, 10, 201)
    white = 1e-16 / (1 + (frequency / 10e6) ** 2)
    noise = model.Noise(temperature=300.0, frequency=frequency, clamp=white, hold=white,
                        chain_at_hold=white)
    parameters = gain_parameters()
    gain = model.model_gain(parameters, sequence(), 0.01)
    result = model.model_noise(noise, sequence(), gain, parameters, 3e-12)
    expected = math.sqrt(2 * 1e-16 * math.pi / 2 * 10e6)
    assert result.chain_uv * 1e-6 == pytest.approx(expected, rel=0.02)
    assert result.ktc_uv["c_in"] == 0.0
    assert result.sample_uv > result.chain_uv


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def power():
    # 200 uA for 1.9 us at 1.2 V: 456 pJ awake
    return model.Power(vdd=1.2, awake_charge={"bias": 100e-6 * 1.9e-6, "core": 100e-6 * 1.9e-6},
                       sleep_analog=10e-9, logic_awake=5e-6, logic_sleep=100e-9)


def test_average_power_at_one_kilosample():
    timing = sequence()
    awake = 1.2 * 200e-6 * 1.9e-6
    logic = 1.2 * 5e-6 * 3e-6
    asleep = 1.2 * (10e-9 * (1 - 1.9e-3) + 100e-9 * (1 - 3e-3))
    expected = (awake + logic) * 1e3 + asleep
    assert model.average_power(power(), timing, 1e3) == pytest.approx(expected)
    assert model.active_power(power(), timing) == pytest.approx(240e-6)


def test_clocked_time_is_capped_at_the_highest_rate():
    timing = sequence()
    rate = timing.highest_rate
    expected = (1.2 * 200e-6 * 1.9e-6 + 1.2 * 5e-6 / rate) * rate \
        + 1.2 * 10e-9 * (1 - rate * 1.9e-6)
    assert model.average_power(power(), timing, rate) == pytest.approx(expected)
    low, high = model.average_power(power(), timing, np.array([1e3, rate]))
    assert low < high


def test_rate_above_one_conversion_per_request_fails():
    timing = sequence()
    with pytest.raises(model.ModelError):
        model.average_power(power(), timing, 2 * timing.highest_rate)
    with pytest.raises(model.ModelError):
        model.average_power(power(), timing, 0.0)


def test_power_without_blocks_fails():
    empty = model.Power(vdd=1.2, awake_charge={}, sleep_analog=0.0, logic_awake=0.0,
                        logic_sleep=0.0)
    with pytest.raises(model.ModelError):
        model.awake_energy(empty)
    with pytest.raises(model.ModelError):
        model.static_power(1.2, {})
