# ============================================================================
# test_wake_check.py: tests of the wake half-cycle check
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
ONE_WAKE = dict(wakes=[300], resets=0, keeps=0, conversions=1)


# ----------------------------------------------------------------------------
# Waves written out from the cycle table
# ----------------------------------------------------------------------------

def steps(initial, changes, stop=STOP):
    """Piecewise-constant wave: (time_ns, level) changes with 10 ps edges."""
    points = [(0.0, initial)]
    for time, level in sorted(changes):
        points.append((time, points[-1][1]))
        points.append((time + 0.01, level))
    points.append((stop, points[-1][1]))
    return points


def clock(stop, first=0.0, last=None):
    """Rising edges at 50 + 100k ns, falling at 100 + 100k ns."""
    last = stop - 1 if last is None else last
    edges = []
    for k in range(int(stop // 100) + 1):
        for time, level in ((50 + 100 * k, VDD), (100 + 100 * k, 0.0)):
            if first <= time <= last:
                edges.append((time, level))
    return edges


def conversion(wake, first=None):
    """Output changes of one conversion from the wake at a falling edge: step
    n at the rising edge wake + 50 + 100n, each output 1 ns after its edge.
    The cycle-0 values appear at first, 2 ns after the wake unless given."""
    first = wake + 2 if first is None else first
    return dict(PD=[(first, 0.0), (wake + 1951, VDD)],
                AZ1=[(first, VDD), (wake + 951, 0.0)],
                AZC=[(first, VDD), (wake + 1051, 0.0)],
                ZERO=[(first, VDD), (wake + 1151, 0.0)],
                SIG=[(wake + 1251, VDD), (wake + 1951, 0.0)],
                TRK=[(wake + 1251, VDD), (wake + 1851, 0.0)],
                VALID=[(wake + 1851, VDD), (wake + 2951, 0.0)])


def domain(spans, stop):
    """VDD_SEQ, RST_SEQ_N and CLK_SEQ for each powered span (on, off, ramp)
    in ns: the supply ramps from on, the reset rises at on + 101 and the
    domain collapses from off."""
    supply, reset, domain_clock = [(0.0, 0.0)], [], []
    for on, off, ramp in spans:
        supply += [(on, 0.0), (on + ramp, VDD), (off, VDD), (off + 50, 0.0)]
        reset += [(on + 101, VDD), (off + 1, 0.0)]
        domain_clock += clock(stop, on + 50, off)
    supply.append((stop, 0.0))
    return dict(VDD_SEQ=supply, RST_SEQ_N=steps(0.0, reset, stop), CLK_SEQ=steps(0.0, domain_clock, stop))


def start_pulses(wakes):
    """One-cycle STARTs launched 0.2 ns after the rising edge before each wake."""
    changes = []
    for wake in wakes:
        changes += [(wake - 49.8, VDD), (wake + 50.2, 0.0)]
    return changes


def macro(conversions, spans, starts, stop, resets=()):
    initial = dict(wake_check.SLEEP_VALUES)
    waves = dict(CLK=steps(0.0, clock(stop), stop),
                 START=steps(0.0, start_pulses(starts), stop),
                 KEEP=steps(0.0, [], stop),
                 RST_N=steps(0.0, [(150.2, VDD)] + list(resets), stop))
    for name in wake_check.OUTPUTS:
        changes = [change for one in conversions for change in one[name]]
        waves[name] = steps(initial[name] * VDD, changes, stop)
    waves.update(domain(spans, stop))
    return waves


def one_wake(**changed):
    """START after the edge at 250 ns wakes the macro at the falling edge at
    300 ns; SLEEP is sampled at 3300 ns."""
    waves = macro([conversion(300)], [(300, 3300, 30)], [300], STOP)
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


def analyse(tmp_path, waves, wanted=ONE_WAKE):
    return wake_check.analyse(write(tmp_path / "wake.txt", waves), VDD, wanted)


# ----------------------------------------------------------------------------
# Cycle table
# ----------------------------------------------------------------------------

def test_clean_wake_has_no_error(tmp_path):
    figures, report = analyse(tmp_path, one_wake())
    assert report == []
    assert figures["errors"] == 0
    assert figures["unknowns"] == 0
    assert figures["conversions"] == 1
    assert figures["start_to_pd_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["supply_ns"] == pytest.approx(28.5, abs=0.1)
    assert figures["run_ns"] == pytest.approx(101.0, abs=0.05)
    assert figures["powerup_ns"] == pytest.approx(101.0, abs=0.05)


def test_swapped_release_order_is_counted(tmp_path):
    # AZ1 is wrong in the three half cycles from 1250 ns, AZC in two
    waves = one_wake(AZ1=steps(0.0, [(302, VDD), (1351, 0.0)]),
                     AZC=steps(0.0, [(302, VDD), (1251, 0.0)]))
    figures, report = analyse(tmp_path, waves)
    assert figures["errors"] == 5
    assert figures["unknowns"] == 0
    assert sum("AZ1" in line for line in report) == 3
    assert sum("AZC" in line for line in report) == 2


def test_late_hold_is_counted(tmp_path):
    waves = one_wake(TRK=steps(0.0, [(1551, VDD), (2251, 0.0)]),
                     VALID=steps(0.0, [(2251, VDD), (3251, 0.0)]))
    figures, _ = analyse(tmp_path, waves)
    assert figures["errors"] == 6


def test_mid_rail_output_is_unknown(tmp_path):
    # SIG ends five half cycles at 0.55 V, then rises late in the sixth
    waves = one_wake(SIG=steps(0.0, [(1551, 0.55), (1820, VDD), (2251, 0.0)]))
    figures, _ = analyse(tmp_path, waves)
    assert figures["unknowns"] == 5
    assert figures["errors"] == 6


def test_output_awake_while_asleep_is_counted(tmp_path):
    # PD falls at 3520 ns, asleep: every half cycle from 3500 to 4100 ns
    waves = one_wake(PD=steps(VDD, [(302, 0.0), (2251, VDD), (3520, 0.0)]))
    figures, _ = analyse(tmp_path, waves)
    assert figures["errors"] == 12


def test_runt_within_a_half_cycle_fails(tmp_path):
    waves = one_wake(SIG=steps(0.0, [(810, VDD), (813, 0.0), (1551, VDD), (2251, 0.0)]))
    figures, report = analyse(tmp_path, waves)
    assert figures["errors"] == 1
    assert figures["unknowns"] == 0
    assert report[0].startswith("800.0 to 850.0 ns SIG")


def test_glitch_at_the_handover_edge_fails(tmp_path):
    # RUN at the falling edge at 400 ns: AZ1 must not move, not even in the
    # first nanoseconds after the edge
    waves = one_wake(AZ1=steps(0.0, [(302, VDD), (400.5, 0.3), (401.5, VDD), (1251, 0.0)]))
    figures, report = analyse(tmp_path, waves)
    assert figures["errors"] == 1
    assert "AZ1" in report[0]


def test_slow_edge_within_settle_passes(tmp_path):
    # ZERO crosses mid-rail 1 ns after its edge and reaches VSS 1.5 ns later
    falling = [(0.0, 0.0), (302, 0.0), (302.01, VDD), (1451, VDD), (1452, 0.6), (1453.5, 0.0), (STOP, 0.0)]
    figures, report = analyse(tmp_path, one_wake(ZERO=falling))
    assert report == []
    assert figures["errors"] == 0


# ----------------------------------------------------------------------------
# Scenarios
# ----------------------------------------------------------------------------

def reset_in_powerup():
    """Scenario 3: RST_N falls 1.2 ns after the first rising edge of the
    power-up and rises 200 ns later; the START before 700 ns wakes again."""
    stop = 3900
    cut = dict(PD=[(302, 0.0), (353, VDD)], AZ1=[(302, VDD), (353, 0.0)],
               AZC=[(302, VDD), (353, 0.0)], ZERO=[(302, VDD), (353, 0.0)],
               SIG=[], TRK=[], VALID=[])
    waves = macro([cut, conversion(700)], [(700, 3700, 40)], [300, 700], stop,
                  resets=[(351.2, 0.0), (551.2, VDD)])
    waves["VDD_SEQ"] = [(0.0, 0.0), (300, 0.0), (330, VDD), (352, VDD), (400, 0.0)] + waves["VDD_SEQ"][1:]
    return waves


def test_reset_in_powerup_leaves_that_wake_out(tmp_path):
    figures, report = analyse(tmp_path, reset_in_powerup(), wake_check.SCENARIOS[3])
    assert report == []
    assert figures["errors"] == 0
    assert figures["conversions"] == 1
    # from the second wake only: 95% at 738 ns, release at 801 ns
    assert figures["supply_ns"] == pytest.approx(38.0, abs=0.1)
    assert figures["release_margin_ns"] == pytest.approx(63.0, abs=0.05)


def test_output_late_to_sleep_at_reset_fails(tmp_path):
    waves = reset_in_powerup()
    waves["ZERO"] = steps(0.0, [(302, VDD), (420, 0.0), (702, VDD), (1851, 0.0)], 3900)
    figures, report = analyse(tmp_path, waves, wake_check.SCENARIOS[3])
    assert figures["errors"] == 2
    assert all("ZERO" in line for line in report)


def test_wrong_wake_count_fails(tmp_path):
    with pytest.raises(wake_check.WakeError):
        analyse(tmp_path, one_wake(), dict(ONE_WAKE, wakes=[300, 700]))


def test_other_scenario_fails(tmp_path):
    with pytest.raises(wake_check.WakeError):
        analyse(tmp_path, reset_in_powerup(), wake_check.SCENARIOS[4])


def test_missing_conversion_is_counted(tmp_path):
    figures, report = analyse(tmp_path, one_wake(), dict(ONE_WAKE, conversions=2))
    assert figures["errors"] == 1
    assert "conversions" in report[0]


# ----------------------------------------------------------------------------
# Power-up and droop
# ----------------------------------------------------------------------------

def test_release_margin(tmp_path):
    # 95% of VDD at 328.5 ns, reset released at 401 ns
    figures, _ = analyse(tmp_path, one_wake())
    assert figures["release_margin_ns"] == pytest.approx(72.5, abs=0.05)


def test_release_before_supply_is_negative(tmp_path):
    # a 200 ns ramp: 95% of VDD at 490 ns, 89 ns after the release
    waves = one_wake(**domain([(300, 3300, 200)], STOP))
    figures, _ = analyse(tmp_path, waves)
    assert figures["release_margin_ns"] == pytest.approx(-89.0, abs=0.05)
    assert figures["supply_ns"] == pytest.approx(190.0, abs=0.1)
    assert figures["powerup_ns"] == pytest.approx(190.0, abs=0.1)


@pytest.mark.parametrize("ramps", [(30, 60), (60, 30)])
def test_worst_release_margin_of_two_wakes(tmp_path, ramps):
    # 95% at 28.5 and 57 ns after the wakes: margins 72.5 and 44 ns
    stop = 6700
    waves = macro([conversion(300), conversion(3500)],
                  [(300, 3300, ramps[0]), (3500, 6500, ramps[1])], [300, 3500], stop)
    figures, report = analyse(tmp_path, waves, dict(ONE_WAKE, wakes=[300, 3500], conversions=2))
    assert report == []
    assert figures["release_margin_ns"] == pytest.approx(44.0, abs=0.05)
    assert figures["supply_ns"] == pytest.approx(57.0, abs=0.1)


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
    figures, _ = analyse(tmp_path, one_wake(VDD_SEQ=dip))
    assert figures["droop_pct"] == pytest.approx(5.0, abs=0.05)


def test_reset_collapse_is_no_droop(tmp_path):
    # RST_N falls 0.5 ns after the domain edge at 1950 ns, and the header
    # empties VDD_SEQ; the edge is left out, the 5% dips elsewhere are not.
    dip = dips_after_edges(19) + [(1950.5, VDD), (1980, 0.0), (STOP, 0.0)]
    waves = one_wake(VDD_SEQ=dip, RST_N=steps(0.0, [(150.2, VDD), (1950.5, 0.0)]))
    figures, _ = analyse(tmp_path, waves, dict(ONE_WAKE, resets=1))
    assert figures["droop_pct"] == pytest.approx(5.0, abs=0.05)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_no_wake_fails(tmp_path):
    with pytest.raises(wake_check.WakeError):
        analyse(tmp_path, one_wake(START=steps(0.0, [])))


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "wake.txt", one_wake())
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 3)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(wake_check.WakeError):
        wake_check.analyse(path, VDD, ONE_WAKE)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "wake.txt", one_wake())
    path.write_text("\n".join(" ".join(line.split()[:-2]) for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(wake_check.WakeError):
        wake_check.analyse(path, VDD, ONE_WAKE)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        wake_check.analyse(tmp_path / "wake.txt", VDD, ONE_WAKE)


@pytest.mark.parametrize("scenario", [None, "7", "1.5", "one"])
def test_missing_or_unknown_scenario_fails(tmp_path, monkeypatch, scenario):
    write(tmp_path / "wake.txt", one_wake())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    if scenario is None:
        monkeypatch.delenv("SIGNOFF_SCENARIO", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SCENARIO", scenario)
    assert wake_check.main() == 1
