# ============================================================================
# test_noise_sum.py: tests of the noise post script
# ============================================================================

import importlib.util
import math
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "post" / "noise_sum.py"
spec = importlib.util.spec_from_file_location("noise_sum", SCRIPT)
noise_sum = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_sum)

LOG = "temperature_k = 300\ngain_clamp = 20\ngain_sample = 16\n"


def log_grid(start, stop, per_decade=200):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * (stop / start) ** (k / count) for k in range(count + 1)]


def write_spectrum(path, frequencies, densities):
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequencies, densities)))
    return path


def first_order(level, corner):
    frequencies = log_grid(1e3, 1e12)
    return frequencies, [level / math.sqrt(1 + (f / corner) ** 2) for f in frequencies]


def test_first_order_white_noise_gives_its_noise_bandwidth():
    # 10 nV/rtHz into a 10 MHz pole: noise bandwidth pi/2 * 10 MHz, 39.6 uV rms
    frequencies, densities = first_order(10e-9, 10e6)
    expected = 10e-9 * math.sqrt(math.pi / 2 * 10e6)
    assert noise_sum.weighted_rms(frequencies, densities) == pytest.approx(expected, rel=0.01)


def test_double_sampling_removes_low_frequency_noise():
    # a flat density up to 100 kHz only: the weight rises as f^2 to 0.126 there, so
    # 0.126 / 3 of the power (20.5% of the rms) is kept
    frequencies = log_grid(1e3, 1e5)
    densities = [1e-6] * len(frequencies)
    plain = 1e-6 * math.sqrt(frequencies[-1] - frequencies[0])
    kept = math.sqrt((2 * math.pi * 1e5 * 800e-9) ** 2 / 2 / 3)
    assert noise_sum.weighted_rms(frequencies, densities) == pytest.approx(kept * plain, rel=0.02)


def test_weight_is_one_above_the_sampling_rate():
    assert noise_sum.cds_weight(10e6) == 1.0
    assert noise_sum.cds_weight(1e4) == pytest.approx((2 * math.pi * 1e4 * 800e-9) ** 2 / 2)


def test_each_instant_is_referred_with_its_own_gain(tmp_path):
    clamp = write_spectrum(tmp_path / "c.txt", *first_order(20e-9, 10e6))
    sample = write_spectrum(tmp_path / "s.txt", *first_order(10e-9, 10e6))
    once = noise_sum.estimate(LOG, clamp, sample)
    doubled = noise_sum.estimate(LOG.replace("gain_clamp = 20", "gain_clamp = 40"), clamp, sample)
    assert doubled["clamp_uv"] == pytest.approx(once["clamp_uv"] / 2)
    assert doubled["sample_uv"] == pytest.approx(once["sample_uv"])
    assert once["clamp_uv"] == pytest.approx(20e-9 * math.sqrt(math.pi / 2 * 10e6) / 20 * 1e6, rel=0.01)


def test_total_is_the_power_sum(tmp_path):
    clamp = write_spectrum(tmp_path / "c.txt", *first_order(20e-9, 10e6))
    sample = write_spectrum(tmp_path / "s.txt", *first_order(10e-9, 5e6))
    figures = noise_sum.estimate(LOG, clamp, sample)
    parts = figures["clamp_uv"] ** 2 + figures["sample_uv"] ** 2 + figures["ktc_uv"] ** 2
    assert figures["input_uv"] == pytest.approx(math.sqrt(parts))


def test_ktc_known_value():
    # 300 K: kT/C of 1 pF is 64.4 uV a side and of 3 pF 37.2 uV; both sides, over gains 20 and 16
    both = 2 * 1.380649e-23 * 300
    expected = 1e6 * math.sqrt(both / 1e-12 / 400 + both / 3e-12 / 256)
    assert noise_sum.ktc_uv(300, 20, 16) == pytest.approx(expected)
    assert noise_sum.ktc_uv(300, 20, 16) == pytest.approx(5.61, rel=0.01)


def test_missing_gain_fails(tmp_path):
    clamp = write_spectrum(tmp_path / "c.txt", *first_order(1e-8, 1e7))
    with pytest.raises(noise_sum.NoiseError):
        noise_sum.estimate("temperature_k = 300\ngain_clamp = 20\n", clamp, clamp)


def test_empty_gain_fails(tmp_path):
    clamp = write_spectrum(tmp_path / "c.txt", *first_order(1e-8, 1e7))
    with pytest.raises(noise_sum.NoiseError):
        noise_sum.estimate(LOG.replace("gain_sample = 16", "gain_sample = "), clamp, clamp)


def test_garbled_spectrum_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text(" 1.0e3  1.0e-8\n 2.0e3  oops\n")
    with pytest.raises(noise_sum.NoiseError):
        noise_sum.read_spectrum(bad)


def test_falling_frequencies_fail(tmp_path):
    bad = write_spectrum(tmp_path / "bad.txt", [2e3, 1e3], [1e-8, 1e-8])
    with pytest.raises(noise_sum.NoiseError):
        noise_sum.read_spectrum(bad)


def test_missing_spectrum_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(OSError):
        noise_sum.main(["noise_sum.py", str(tmp_path)])
