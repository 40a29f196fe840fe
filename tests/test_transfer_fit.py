# ============================================================================
# test_transfer_fit.py: tests of the transfer post script
# ============================================================================

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "post" / "transfer_fit.py"
spec = importlib.util.spec_from_file_location("transfer_fit", SCRIPT)
transfer_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(transfer_fit)

INPUTS = [-15, -10, -5, 0, 5, 10, 15]


def log(inputs, outputs):
    lines = [f"in_{k}_mv = {a}" for k, a in enumerate(inputs)]
    lines += [f"out_{k}_mv = {b}" for k, b in enumerate(outputs)]
    return "\n".join(lines)


def test_straight_line_gives_its_slope_and_no_error():
    x, y = transfer_fit.read_points(log(INPUTS, [16 * a + 3 for a in INPUTS]))
    slope, inl = transfer_fit.linearity(x, y)
    assert slope == pytest.approx(16.0, rel=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_negative_slope_keeps_its_sign():
    x, y = transfer_fit.read_points(log(INPUTS, [-16 * a for a in INPUTS]))
    assert transfer_fit.linearity(x, y)[0] == pytest.approx(-16.0)


def test_known_bow_gives_known_deviation():
    # a cubic term of 1e-3 per mV^3 on a slope of 16: the fit slope is 16.175 and the
    # worst residual 0.75 mV at +-10 mV, 0.309% of the fit's 242.6 mV at 15 mV
    outputs = [16 * a + 1e-3 * a**3 for a in INPUTS]
    slope, inl = transfer_fit.linearity(*transfer_fit.read_points(log(INPUTS, outputs)))
    assert slope == pytest.approx(16.175, rel=1e-6)
    assert inl == pytest.approx(0.30912, rel=1e-4)


def test_points_in_any_order_give_the_same_fit():
    outputs = [16 * a + 0.01 * a * a for a in INPUTS]
    forward = transfer_fit.linearity(*transfer_fit.read_points(log(INPUTS, outputs)))
    backward = transfer_fit.linearity(*transfer_fit.read_points(log(INPUTS[::-1], outputs[::-1])))
    assert forward == pytest.approx(backward)


def test_a_missing_output_fails():
    text = log(INPUTS, [16 * a for a in INPUTS[:-1]])
    with pytest.raises(ValueError):
        transfer_fit.read_points(text)


def test_too_few_points_fail():
    with pytest.raises(ValueError):
        transfer_fit.read_points(log([0, 1], [0, 16]))


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        transfer_fit.read_points("in_0_mv = 1\nout_0_mv = oops\nin_1_mv = 2\nout_1_mv = 3\nin_2_mv = 4\nout_2_mv = 5")


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        transfer_fit.main(["transfer_fit.py", str(tmp_path / "absent.log")])
