# ============================================================================
# test_model_bench.py: parsing and netlist helpers of the model bench
# ============================================================================

import importlib.util
import math
import os
import pathlib
import stat
import subprocess
import sys

import numpy as np
import pytest

PROJECT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT  = PROJECT / "benches" / "model" / "run.py"
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

GIRAZ   = (PROJECT / "circuits" / "giraz.spice").read_text()
FIXTURE = (PROJECT / "benches" / "fixture.inc").read_text()


# ----------------------------------------------------------------------------
# Figures and logs
# ----------------------------------------------------------------------------

def test_figures_are_read_once_each():
    text = "gain = 1.5\nbias_a = 3.7912285094e-05\nother line\n"
    assert bench.read_figures(text, ["gain", "bias_a"]) == {"gain": 1.5, "bias_a": 3.7912285094e-05}


@pytest.mark.parametrize("text", ["gain = 1.5\ngain = 1.6\n", "bias_a = 1\n",
                                  "gain = abc\n", "gain = nan\n", "gain =\n"])
def test_missing_doubled_or_garbled_figure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_figures(text, ["gain"])


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1", "doAnalyses: TRAN:  Timestep too small",
                                  "    Simulation interrupted due to error!",
                                  "Error: measure  m_held  find(AT) : out of interval",
                                  " meas tran m_held find v(outp) at=50n failed!"])
def test_log_with_a_failure_fails(line):
    with pytest.raises(bench.BenchError):
        bench.check_log(f"Circuit: model\n{line}\nheld = 1\n", "deck")


def test_clean_log_passes():
    bench.check_log("Note: Starting dynamic gmin stepping\nWarning: singular matrix\nx = 1\n", "deck")


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def test_complex_wrdata(tmp_path):
    rows = [[f, 1.0, 0.5, f, -2.0, 0.0] for f in (1e3, 1e4, 1e5)]
    scale, (first, second) = bench.read_wrdata(write(tmp_path / "ac.txt", rows), 2, True)
    assert scale == pytest.approx([1e3, 1e4, 1e5])
    assert first == pytest.approx([1 + 0.5j] * 3)
    assert second == pytest.approx([-2.0] * 3)


def test_real_wrdata(tmp_path):
    rows = [[d, 0.6 + d, d, 0.6] for d in (-0.01, 0.0, 0.01)]
    scale, (first, second) = bench.read_wrdata(write(tmp_path / "dc.txt", rows), 2, False)
    assert first == pytest.approx([0.59, 0.6, 0.61])
    assert second == pytest.approx([0.6] * 3)


def test_wrdata_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e3 1.0 0.5\n 1e4 1.0 0,5\n")
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(path, 1, True)


def test_wrdata_with_missing_columns_or_rows_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(write(tmp_path / "a.txt", [[1e3, 1.0], [1e4, 1.0]]), 1, True)
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(write(tmp_path / "b.txt", [[1e3, 1.0, 0.0]]), 1, True)
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(tmp_path / "missing.txt", 1, True)


def test_wrdata_on_two_scales_fails(tmp_path):
    rows = [[1e3, 1.0, 2e3, 1.0], [1e4, 1.0, 2e4, 1.0]]
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(write(tmp_path / "dc.txt", rows), 2, False)


def test_index_of_a_point():
    assert bench.index_of(np.logspace(0, 10, 101), 1e4, "ac") == 40
    with pytest.raises(bench.BenchError):
        bench.index_of(np.logspace(0, 10, 101), 2e4, "ac")


def test_reference_capacitance():
    current = 2j * math.pi * 1e4 * 1e-12
    assert bench.capacitance(current, 1e4) == pytest.approx(1e-12)
    with pytest.raises(bench.BenchError):
        bench.capacitance(0j, 1e4)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_split_gives_each_block_its_own_supply():
    text, ports, supplies = bench.split_supplies(GIRAZ)
    assert supplies == ["VDD_XB", "VDD_XD", "VDD_XC", "VDD_XS"]
    assert ports[:2] == ["VDD", "VSS"]
    drv = [line for line in text.splitlines() if line.startswith("XD ")]
    assert len(drv) == 1 and drv[0].split()[1] == "VDD_XD" and drv[0].endswith(" drv")
    insw = [line for line in text.splitlines() if line.startswith("XI ")][0]
    assert "VDD" not in insw.split()
    assert ".subckt giraz_split VDD VSS INP INN" in text
    assert "CWIP INP    VSS 20f" in text


def test_split_without_the_macro_fails():
    with pytest.raises(bench.BenchError):
        bench.split_supplies(".subckt other A B\nX1 A B VDD cell\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.split_supplies(".subckt giraz A B\nX1 A B VDD cell\n")


def test_split_fixture_adds_ammeters():
    _, ports, supplies = bench.split_supplies(GIRAZ)
    text = bench.split_fixture(FIXTURE, ports, supplies)
    ammeters = [line.split() for line in text.splitlines() if line.startswith("VI")]
    assert ammeters == [["VIB", "VDD", "VDD_XB", "0"], ["VID", "VDD", "VDD_XD", "0"],
                        ["VIC", "VDD", "VDD_XC", "0"], ["VIS", "VDD", "VDD_XS", "0"]]
    macro = [line for line in text.splitlines() if line.startswith("XDUT")][0].split()
    assert macro[-1] == "giraz_split" and macro[-5:-1] == supplies


def test_fixture_without_the_macro_fails():
    _, ports, supplies = bench.split_supplies(GIRAZ)
    with pytest.raises(bench.BenchError):
        bench.split_fixture("VDD VDD 0 1.2\n", ports, supplies)


NETLIST = """.subckt core AP AN XP XN
X34 XP d3n cap_cmim l=25.82u w=25.82u
X98 gp AP cap_cmim l=20u w=21u
X9 d1p net_n3 VSS rppd l=18.5u w=1u b=0
.ends
"""


def test_device_geometry_by_its_nodes():
    assert bench.device_geometry(NETLIST, "cap_cmim", ("ap", "GP")) == ("21u", "20u")
    assert bench.stage1_load(NETLIST) == ("1u", "18.5u")
    with pytest.raises(bench.BenchError):
        bench.device_geometry(NETLIST, "cap_cmim", ("gn", "an"))


def test_cells_list():
    assert bench.read_cells("sg13g2_inv_1 7\nsg13g2_dfrbpq_1 13\n") == {
        "sg13g2_inv_1": 7, "sg13g2_dfrbpq_1": 13}


@pytest.mark.parametrize("text", ["sg13g2_inv_1 x\n", "sg13g2_inv_1 2\nsg13g2_inv_1 2\n",
                                  "sg13g2_inv_1 0\n", "sg13g2_inv_1\n", ""])
def test_garbled_cells_list_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_cells(text)


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def test_fill_leaves_no_placeholder():
    assert bench.fill("V1 A 0 @LEVEL@", {"LEVEL": 0.5}) == "V1 A 0 0.5"
    with pytest.raises(bench.BenchError):
        bench.fill("V1 A 0 @LEVEL@ @OTHER@", {"LEVEL": 0.5})


def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


def test_failed_simulation_is_reported(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, 'echo "Error: unknown model sg13_lv_nmos"\nexit 0\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(bench.BenchError):
        bench.Runner(str(tmp_path)).simulate("rppd", {"HEADER": "h", "RL_W": "1u", "RL_L": "2u"})


def test_simulator_exit_status_is_reported(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, 'echo "rppd_ohm = 1"\nexit 1\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(bench.BenchError):
        bench.Runner(str(tmp_path)).simulate("rppd", {"HEADER": "h", "RL_W": "1u", "RL_L": "2u"})


def test_bench_without_its_run_folder_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=PROJECT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout
