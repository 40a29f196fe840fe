# ============================================================================
# test_model_plot.py: the model's plot script on small inputs
# ============================================================================

import importlib.util
import json
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "docs" / "plot_model.py"
spec = importlib.util.spec_from_file_location("plot_model", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def model_json(path, **changes):
    data = {
        "corner": "tt", "vdd": 1.2, "temperature_c": 25.0, "run": "test case",
        "frequency_hz": [1.0, 1e3, 1e7], "before_v2_hz": [1e-12, 1e-15, 1e-16],
        "after_v2_hz": [1e-17, 1e-16, 1e-16], "rate_sps": 1e3, "folded_v2_hz": 4e-12,
        "sample_uv": 45.0, "rates_sps": [1.0, 1e3, 5e5], "power_w": [2e-7, 6e-7, 2e-4],
        "average_power_w": 6e-7, "highest_rate_sps": 5e5,
    }
    data.update(changes)
    path.write_text(json.dumps(data))
    return path


def test_both_figures_are_written_at_their_size(tmp_path):
    assert plot.main(["plot_model.py", str(model_json(tmp_path / "model.json")),
                      "--out", str(tmp_path)]) == 0
    for name in ("noise_spectrum.png", "power_rate.png"):
        header = (tmp_path / name).read_bytes()[:24]
        width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
        assert (width, height) == (640, 420)


@pytest.mark.parametrize("changes", [{"power_w": [2e-7, 6e-7]}, {"after_v2_hz": [1e-17, -1.0, 1e-16]},
                                     {"before_v2_hz": [1e-12, "x", 1e-16]}])
def test_inconsistent_model_json_fails(tmp_path, changes):
    path = model_json(tmp_path / "model.json", **changes)
    assert plot.main(["plot_model.py", str(path), "--out", str(tmp_path)]) == 1


def test_missing_key_or_file_fails(tmp_path):
    path = model_json(tmp_path / "model.json")
    data = json.loads(path.read_text())
    del data["power_w"]
    path.write_text(json.dumps(data))
    assert plot.main(["plot_model.py", str(path), "--out", str(tmp_path)]) == 1
    assert plot.main(["plot_model.py", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
