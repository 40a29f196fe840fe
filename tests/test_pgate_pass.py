# ============================================================================
# test_pgate_pass.py: tests of the pgate pass delays
# ============================================================================

import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "post" / "pgate_pass.py"
spec = importlib.util.spec_from_file_location("pgate_pass", SCRIPT)
pgate_pass = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pgate_pass)

VDD = 1.2
NS = 1e-9
STOP = 1000.0


# ----------------------------------------------------------------------------
# Waves written out edge by edge
# ----------------------------------------------------------------------------

def steps(initial, changes):
    """Piecewise-constant wave: (time_ns, level) changes with 10 ps edges."""
    points = [(0.0, initial)]
    for time, level in sorted(changes):
        points.append((time, points[-1][1]))
        points.append((time + 0.01, level))
    points.append((STOP, points[-1][1]))
    return points


CLOCK = [(50 + 100 * k, VDD) for k in range(9)] + [(100 + 100 * k, 0.0) for k in range(9)]
START = [(450.2, VDD), (550.2, 0.0)]
KEEP = [(650.2, VDD), (750.2, 0.0)]


def passed(edges, rise_ns, fall_ns, start_ns=0.0, late=None):
    """The pass output of an input's edges, each delayed by its own figure,
    and by more for the edges named in late (input time: extra ns)."""
    late = late or {}
    return [(t + (rise_ns if level > 0 else fall_ns) + late.get(t, 0.0), level)
            for t, level in edges if t >= start_ns]


def run(late=None, **delays):
    """CLK rises at 50 + 100k ns and falls at 100 + 100k ns. The pass is open
    from 210 ns and the domain leaves reset at 300.5 ns, so the edges from
    350 ns on are timed: 6 rising and 6 falling, two of each request."""
    delay = dict(clock_rise=0.40, clock_fall=0.30, start_rise=0.50, start_fall=0.35,
             keep_rise=0.45, keep_fall=0.60)
    delay.update(delays)
    return dict(
        CLK=steps(0.0, CLOCK),
        START=steps(0.0, START),
        KEEP=steps(0.0, KEEP),
        RST_N=steps(0.0, [(20, VDD)]),
        CLK_SEQ=steps(0.0, passed(CLOCK, delay["clock_rise"], delay["clock_fall"], 210, late)),
        START_SEQ=steps(0.0, passed(START, delay["start_rise"], delay["start_fall"])),
        KEEP_SEQ=steps(0.0, passed(KEEP, delay["keep_rise"], delay["keep_fall"])),
        VDD_SEQ=[(0.0, 0.0), (200, 0.0), (240, VDD), (STOP, VDD)],
        RST_SEQ_N=steps(0.0, [(300.5, VDD)]),
        ENABLE=steps(0.0, [(210, VDD)]),
    )


def write(path, waves):
    """wrdata layout: a time and a value column for every signal, on a grid
    that holds every corner of every wave."""
    grid = sorted({t for points in waves.values() for t, _ in points})
    with open(path, "w") as handle:
        for t in grid:
            fields = []
            for name in pgate_pass.SIGNALS:
                fields += [t * NS, level_at(waves[name], t)]
            handle.write(" ".join(f"{value:.9e}" for value in fields) + "\n")
    return path


def level_at(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (t - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def figures(tmp_path, waves):
    return pgate_pass.analyse(str(write(tmp_path / "pgate.txt", waves)), VDD)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_each_pass_and_edge(tmp_path):
    result = figures(tmp_path, run())
    assert result["clock_rise_min_ns"] == pytest.approx(0.40, abs=1e-3)
    assert result["clock_fall_max_ns"] == pytest.approx(0.30, abs=1e-3)
    assert result["start_rise_min_ns"] == pytest.approx(0.50, abs=1e-3)
    assert result["start_fall_min_ns"] == pytest.approx(0.35, abs=1e-3)
    assert result["keep_rise_max_ns"] == pytest.approx(0.45, abs=1e-3)
    assert result["keep_fall_max_ns"] == pytest.approx(0.60, abs=1e-3)
    assert result["pass_min_ns"] == pytest.approx(0.30, abs=1e-3)
    assert result["pass_max_ns"] == pytest.approx(0.60, abs=1e-3)


def test_edges_before_the_domain_runs_are_left_out(tmp_path):
    """The edges at 250 and 300 ns pass while the domain is still in reset,
    so their long delays do not count."""
    result = figures(tmp_path, run(late={250: 2.0, 300: 2.0}))
    assert result["pass_edges"] == 6 + 6 + 4
    assert result["pass_max_ns"] == pytest.approx(0.60, abs=1e-3)
    assert result["clock_rise_max_ns"] == pytest.approx(0.40, abs=1e-3)


@pytest.mark.parametrize("slow, fast", [("clock_rise", "keep_fall"), ("keep_fall", "clock_rise")])
def test_worst_in_both_orders(tmp_path, slow, fast):
    result = figures(tmp_path, run(**{slow: 0.69, fast: 0.26}))
    assert result["pass_max_ns"] == pytest.approx(0.69, abs=1e-3)
    assert result["pass_min_ns"] == pytest.approx(0.26, abs=1e-3)


@pytest.mark.parametrize("edge", [350, 850])
def test_one_slow_edge_sets_the_maximum(tmp_path, edge):
    result = figures(tmp_path, run(late={edge: 0.5}))
    assert result["clock_rise_max_ns"] == pytest.approx(0.90, abs=1e-3)
    assert result["clock_rise_min_ns"] == pytest.approx(0.40, abs=1e-3)
    assert result["pass_max_ns"] == pytest.approx(0.90, abs=1e-3)


# ----------------------------------------------------------------------------
# Faults that must fail
# ----------------------------------------------------------------------------

def test_missing_output_edge_fails(tmp_path):
    waves = run()
    waves["KEEP_SEQ"] = steps(0.0, [(650.65, VDD)])
    with pytest.raises(pgate_pass.PassError, match="KEEP falling"):
        figures(tmp_path, waves)


def test_inverted_pass_fails(tmp_path):
    waves = run()
    waves["START_SEQ"] = steps(VDD, [(450.7, 0.0), (550.55, VDD)])
    with pytest.raises(pgate_pass.PassError, match="START"):
        figures(tmp_path, waves)


def test_glitch_on_the_output_fails(tmp_path):
    waves = run()
    waves["CLK_SEQ"] = steps(0.0, passed(CLOCK, 0.40, 0.30, 210) + [(520, VDD), (521, 0.0)])
    with pytest.raises(pgate_pass.PassError, match="answers no CLK"):
        figures(tmp_path, waves)


def test_output_ahead_of_its_input_fails(tmp_path):
    with pytest.raises(pgate_pass.PassError, match="CLK rising at 850"):
        figures(tmp_path, run(late={850: -0.6}))


def test_delay_beyond_the_limit_fails(tmp_path):
    with pytest.raises(pgate_pass.PassError, match="no START_SEQ edge"):
        figures(tmp_path, run(start_rise=6.0))


def test_no_request_while_running_fails(tmp_path):
    waves = run()
    waves["KEEP"] = steps(0.0, [])
    waves["KEEP_SEQ"] = steps(0.0, [])
    with pytest.raises(pgate_pass.PassError, match="no KEEP edge"):
        figures(tmp_path, waves)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "pgate.txt", run())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + ["0.1 nan"] + lines[5:]) + "\n")
    with pytest.raises(pgate_pass.PassError, match="columns"):
        pgate_pass.analyse(str(path), VDD)
    fields = lines[6].split()
    fields[3] = "x"
    path.write_text("\n".join(lines[:6] + [" ".join(fields)] + lines[7:]) + "\n")
    with pytest.raises(pgate_pass.PassError, match="unreadable"):
        pgate_pass.analyse(str(path), VDD)
    path.write_text("")
    with pytest.raises(pgate_pass.PassError, match="fewer than two"):
        pgate_pass.analyse(str(path), VDD)


def test_missing_file_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pass_min_ns" not in result.stdout


def test_main_prints_the_figures(tmp_path):
    write(tmp_path / "pgate.txt", run())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "pass_min_ns = 0.3" in result.stdout
    assert "pass_edges = " in result.stdout
