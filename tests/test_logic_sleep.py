# ============================================================================
# test_logic_sleep.py: tests of the sleep bench's logic estimate
# ============================================================================

import importlib.util
import os
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "post" / "logic_sleep.py"
spec = importlib.util.spec_from_file_location("logic_sleep", SCRIPT)
logic_sleep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_sleep)

# Two cells at 1.25 V. At 0.6 ns the CLK pin takes 15 + 17 = 32 fJ a cycle,
# 0.256 uA at 10 MHz. Leakage is 1000 + 4 * 500 = 3000 pW, 2.4 nA. The GCLK
# arc and the state leakage values are far off, to show if they are taken.
LIBERTY = """\
library (tiny_1p25V_25C) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "{power_unit}";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.25;
  cell (sg13g2_slgcp_1) {
    area : 30.8;
    cell_leakage_power : 1000;
    leakage_power () {
      value : 77777;
      when : "!GATE&!SCE&!GCLK";
    }
    pin (GCLK) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          index_1 ("0.2, 1.0");
          index_2 ("0.001, 0.3");
          values ( \\
            "0.5, 0.6", \\
            "0.7, 0.8" \\
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.2, 1.0");
          index_2 ("0.001, 0.3");
          values ( \\
            "0.5, 0.6", \\
            "0.7, 0.8" \\
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      internal_power () {
        rise_power (passive_POWER_3x1) {
          index_1 ("0.2, 1.0, 2.0");
          values ( \\
            "0.010, {rise_middle}, 0.030" \\
          );
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.2, 1.0, 2.0");
          values ( \\
            "0.012, 0.022, 0.032" \\
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9;
    cell_leakage_power : {flop_leakage};
    leakage_power () {
      value : 88888;
      when : "CLK&D";
    }
  }
}
"""

def liberty(power_unit="1pW", rise_middle="0.020", flop_leakage="500"):
    return (LIBERTY.replace("{power_unit}", power_unit)
                   .replace("{rise_middle}", rise_middle)
                   .replace("{flop_leakage}", flop_leakage))


CELLS   = "sg13g2_dfrbpq_1 4\nsg13g2_slgcp_1 1\n"
LOG     = "Circuit: sleep\nanalog_ua = 0.125\n"
LIBRARY = liberty()

CLOCK_UA   = 0.256
LEAKAGE_UA = 0.0024


class Result:
    def __init__(self, status, output):
        self.status = status
        self.lines  = output.out.splitlines()
        self.error  = output.err
        self.figures = {}
        for line in self.lines:
            if "=" in line:
                name, value = line.split("=")
                self.figures[name.strip()] = float(value)


def run(tmp_path, monkeypatch, capsys, cells=CELLS, log=LOG, library=LIBRARY, supply="1.25"):
    """Runs the script on the given texts; None leaves that file out."""
    for name, text in (("cells.txt", cells), ("tiny.lib", library), ("run.log", log)):
        if text is not None:
            (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", supply)
    status = logic_sleep.main(["logic_sleep.py", "--cells", str(tmp_path / "cells.txt"),
                               "--liberty", str(tmp_path / "tiny.lib")])
    return Result(status, capsys.readouterr())


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_known_answer(tmp_path, monkeypatch, capsys):
    result = run(tmp_path, monkeypatch, capsys)
    assert result.status == 0
    assert result.figures["logic_clock_ua"]   == pytest.approx(CLOCK_UA, rel=1e-3)
    assert result.figures["logic_leakage_ua"] == pytest.approx(LEAKAGE_UA, rel=1e-3)
    assert result.figures["logic_est_ua"]     == pytest.approx(CLOCK_UA + LEAKAGE_UA, rel=1e-3)
    assert result.figures["idd_ua"]           == pytest.approx(0.125 + CLOCK_UA + LEAKAGE_UA,
                                                                rel=1e-3)


def test_notes_carry_no_figure(tmp_path, monkeypatch, capsys):
    notes = [line for line in run(tmp_path, monkeypatch, capsys).lines
             if not line.split("=")[0].strip().endswith("_ua")]
    assert len(notes) == 2
    assert all(note.startswith("note:") and "=" not in note for note in notes)
    assert "tiny_1p25V_25C" in notes[0]


def test_leakage_unit_is_read(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, library=liberty(power_unit="1nW")).figures
    assert figures["logic_leakage_ua"] == pytest.approx(1000 * LEAKAGE_UA, rel=1e-3)
    assert figures["logic_clock_ua"]   == pytest.approx(CLOCK_UA, rel=1e-3)


def test_energy_unit_follows_the_load_unit(tmp_path, monkeypatch, capsys):
    library = LIBRARY.replace("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)")
    figures = run(tmp_path, monkeypatch, capsys, library=library).figures
    assert figures["logic_clock_ua"] == pytest.approx(CLOCK_UA / 1000, rel=1e-3)


# ---------------------------------------------------------------------------
# Scaling
# ---------------------------------------------------------------------------

def test_clock_scales_with_frequency_and_supply():
    cells = logic_sleep.read_cells(CELLS)
    library = logic_sleep.Liberty(LIBRARY)
    clock, leakage = logic_sleep.estimate(cells, library, 1.25)
    faster, same = logic_sleep.estimate(cells, library, 1.25, clock_mhz=20.0)
    lower, _ = logic_sleep.estimate(cells, library, 1.0)
    assert clock  == pytest.approx(CLOCK_UA, rel=1e-9)
    assert faster == pytest.approx(2 * clock, rel=1e-9)
    assert lower  == pytest.approx(0.8 * clock, rel=1e-9)
    assert same   == leakage


def test_slew_outside_the_table_fails():
    library = logic_sleep.Liberty(LIBRARY)
    with pytest.raises(logic_sleep.EstimateError):
        library.clock_energy(2.5)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def check_fails(result):
    assert result.status != 0
    assert result.lines == []
    assert result.error.startswith("logic_sleep:")


def test_missing_analog_line_fails(tmp_path, monkeypatch, capsys):
    check_fails(run(tmp_path, monkeypatch, capsys, log="Circuit: sleep\nidd_analog = 1e-7\n"))


def test_empty_analog_value_fails(tmp_path, monkeypatch, capsys):
    check_fails(run(tmp_path, monkeypatch, capsys, log="analog_ua = \n0.125\n"))


@pytest.mark.parametrize("inputs", [
    {"log":     "analog_ua = 0.1.25\n"},
    {"library": liberty(flop_leakage="5O0")},
    {"library": liberty(rise_middle="nan")},
    {"cells":   "sg13g2_dfrbpq_1 4x\nsg13g2_slgcp_1 1\n"},
])
def test_garbled_number_fails(tmp_path, monkeypatch, capsys, inputs):
    check_fails(run(tmp_path, monkeypatch, capsys, **inputs))


def test_cell_missing_from_liberty_fails(tmp_path, monkeypatch, capsys):
    result = run(tmp_path, monkeypatch, capsys, cells=CELLS + "sg13g2_nand2_1 3\n")
    check_fails(result)
    assert "sg13g2_nand2_1" in result.error


@pytest.mark.parametrize("absent", ["cells", "log", "library"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, absent):
    check_fails(run(tmp_path, monkeypatch, capsys, **{absent: None}))


def test_missing_supply_fails(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, capsys)
    monkeypatch.delenv("SIGNOFF_VDD")
    status = logic_sleep.main(["logic_sleep.py", "--cells", str(tmp_path / "cells.txt"),
                               "--liberty", str(tmp_path / "tiny.lib")])
    assert status != 0
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------------------
# Kit Liberty
# ---------------------------------------------------------------------------

@pytest.mark.skipif(not os.path.exists(logic_sleep.LIBERTY_DEFAULT), reason="kit not installed")
def test_kit_clock_gate_energy_is_tens_of_femtojoules():
    with open(logic_sleep.LIBERTY_DEFAULT) as handle:
        library = logic_sleep.Liberty(handle.read())
    assert library.clock_energy(logic_sleep.CLOCK_SLEW_NS) == pytest.approx(26.2e-15, rel=0.02)
    assert library.leakage("sg13g2_slgcp_1") == pytest.approx(876.637e-12, rel=1e-6)
