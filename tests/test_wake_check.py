# ============================================================================
# test_wake_check.py: tests of the wake cycle check
# ============================================================================

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "post" / "wake_check.py"
spec = importlib.util.spec_from_file_location("wake_check", SCRIPT)
wake_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake_check)

VDD = 1.2
NS = 1e-9
STOP = 4100


# ----------------------------------------------------------------------------
# One wake written out from the cycle table
# ----------------------------------------------------------------------------

def steps(initial, changes):
    """Piecewise-constant wave: (time_ns, level) changes with 10 ps edges."""
    points = [(0.0, initial)]
    for time, level in sorted(changes):
        points.append((time, points[-1][1]))
        points.append((time + 0.01, level))
    points.append((STOP, points[-1][1]))
    return points


def one_wake(**changed):
    """START after the edge at 250 ns wakes the macro at the falling edge at
    300 ns; steps follow at 350 + 100k ns, each output 1 ns after its edge."""
    clock = []
    for k in range(41):
        clock += [(50 + 100 * k, VDD), (100 + 100 * k, 0.0)]
    domain_clock = [(t, level) for t, level in clock if 350 <= t <= 3300]
    waves = dict(
        CLK=steps(0.0, clock),
        START=steps(0.0, [(250.2, VDD), (350.2, 0.0)]),
        KEEP=steps(0.0, []),
        RST_N=steps(0.0, [(150.2, VDD)]),
        PD=steps(VDD, [(302, 0.0), (2251, VDD)]),
        AZ1=steps(0.0, [(302, VDD), (1251, 0.0)]),
        AZC=steps(0.0, [(302, VDD), (1351, 0.0)]),
        ZERO=steps(0.0, [(302, VDD), (1451, 0.0)]),
        SIG=steps(0.0, [(1551, VDD), (2251, 0.0)]),
        TRK=steps(0.0, [(1551, VDD), (2151, 0.0)]),
        VALID=steps(0.0, [(2151, VDD), (3251, 0.0)]),
        VDD_SEQ=[(0.0, 0.0), (300, 0.0), (330, VDD), (3300, VDD), (3800, 0.2), (STOP, 0.2)],
        RST_SEQ_N=steps(0.0, [(401, VDD), (3301, 0.0)]),
        CLK_SEQ=steps(0.0, domain_clock),
    )
    waves.update(changed)
    return waves


def write(path, waves):
    times = sorted({t for name in wake_check.SIGNALS for t, _ in waves[name]})
    table = {name: wake_check.Waves([t for t, _ in waves[name]], {"x": [v for _, v in waves[name]]})
             for name in wake_check.SIGNALS}
    lines = []
    for time in times:
        fields = []
        for name in wake_check.SIGNALS:
            fields += [f"{time * NS:.9e}", f"{table[name].at('x', time):.6e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_clean_wake_has_no_error(tmp_path):
    figures, report = wake_check.analyse(write(tmp_path / "wake.txt", one_wake()), VDD)
    assert report == []
    assert figures["errors"] == 0
    assert figures["unknowns"] == 0
    assert figures["conversions"] == 1
    assert figures["start_to_pd_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["supply_ns"] == pytest.approx(28.5, abs=0.1)
    assert figures["run_ns"] == pytest.approx(101.0, abs=0.05)
    assert figures["powerup_ns"] == pytest.approx(101.0, abs=0.05)


def test_swapped_release_order_is_counted(tmp_path):
    waves = one_wake(AZ1=steps(0.0, [(302, VDD), (1351, 0.0)]),
                     AZC=steps(0.0, [(302, VDD), (1251, 0.0)]))
    figures, report = wake_check.analyse(write(tmp_path / "wake.txt", waves), VDD)
    assert figures["errors"] == 2
    assert figures["unknowns"] == 0
    assert any("AZ1" in line for line in report) and any("AZC" in line for line in report)


def test_late_hold_is_counted(tmp_path):
    waves = one_wake(TRK=steps(0.0, [(1551, VDD), (2251, 0.0)]),
                     VALID=steps(0.0, [(2251, VDD), (3251, 0.0)]))
    figures, _ = wake_check.analyse(write(tmp_path / "wake.txt", waves), VDD)
    assert figures["errors"] == 2


def test_mid_rail_output_is_unknown(tmp_path):
    waves = one_wake(SIG=steps(0.0, [(1551, 0.6), (1800, VDD), (2251, 0.0)]))
    figures, _ = wake_check.analyse(write(tmp_path / "wake.txt", waves), VDD)
    assert figures["unknowns"] == 3
    assert figures["errors"] == 3


def test_output_awake_while_asleep_is_counted(tmp_path):
    waves = one_wake(PD=steps(VDD, [(302, 0.0), (2251, VDD), (3500, 0.0)]))
    figures, _ = wake_check.analyse(write(tmp_path / "wake.txt", waves), VDD)
    assert figures["errors"] == 6


def dips_after_edges(last_k):
    """VDD_SEQ rising at the wake, then a 60 mV (5%) dip after each domain
    edge at 50 + 100k ns from k = 5 to last_k - 1."""
    dip = [(0.0, 0.0), (300, 0.0), (330, VDD)]
    for k in range(5, last_k):
        edge = 50 + 100 * k
        dip += [(edge, VDD), (edge + 2, VDD - 0.06), (edge + 20, VDD)]
    return dip


def test_droop_after_domain_edges(tmp_path):
    dip = dips_after_edges(33) + [(3300, VDD), (3800, 0.2), (STOP, 0.2)]
    figures, _ = wake_check.analyse(write(tmp_path / "wake.txt", one_wake(VDD_SEQ=dip)), VDD)
    assert figures["droop_pct"] == pytest.approx(5.0, abs=0.05)


def test_reset_collapse_is_no_droop(tmp_path):
    # RST_N falls 0.5 ns after the domain edge at 1950 ns, and the header
    # empties VDD_SEQ; the edge is left out, the 5% dips elsewhere are not.
    dip = dips_after_edges(19) + [(1950.5, VDD), (1980, 0.0), (STOP, 0.0)]
    waves = one_wake(VDD_SEQ=dip, RST_N=steps(0.0, [(150.2, VDD), (1950.5, 0.0)]))
    figures, _ = wake_check.analyse(write(tmp_path / "wake.txt", waves), VDD)
    assert figures["droop_pct"] == pytest.approx(5.0, abs=0.05)


def test_no_wake_fails(tmp_path):
    waves = one_wake(START=steps(0.0, []))
    with pytest.raises(wake_check.WakeError):
        wake_check.analyse(write(tmp_path / "wake.txt", waves), VDD)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "wake.txt", one_wake())
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 3)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(wake_check.WakeError):
        wake_check.analyse(path, VDD)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "wake.txt", one_wake())
    path.write_text("\n".join(" ".join(line.split()[:-2]) for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(wake_check.WakeError):
        wake_check.analyse(path, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        wake_check.analyse(tmp_path / "wake.txt", VDD)
