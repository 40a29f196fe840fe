# ============================================================================
# test_flow_figures.py
# Tests of the flow's figure reader
# ============================================================================

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "flow" / "flow_figures.py"
spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer Metal2
violation type: Metal2.S
\tsrcs: net3
\tbbox = ( 5.0, 2.0 ) - ( 5.2, 2.1 ) on Layer Metal2
"""


def corner_text(name, setup, hold, slew=0, cap=0, fanout=0, antenna=None):
    lines = [
        f"corner {name}",
        f"setup_slack_ns {setup}",
        f"hold_slack_ns {hold}",
        "setup_endpoints_failing 0",
        "hold_endpoints_failing 0",
        f"max_slew_violations {slew}",
        f"max_capacitance_violations {cap}",
        f"max_fanout_violations {fanout}",
    ]
    if antenna is not None:
        lines.append(f"antenna_violations {antenna}")
    return "\n".join(lines + ["end"]) + "\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_known_figures(tmp_path, capsys):
    slow = write(tmp_path, "slow.txt", corner_text("slow", 61.25, 0.512, slew=1, antenna=3))
    fast = write(tmp_path, "fast.txt", corner_text("fast", 80.5, 0.0875, cap=2, fanout=1))
    log = write(tmp_path, "route.log", ROUTE_LOG)
    drc = write(tmp_path, "drc.rpt", DRC_REPORT)
    assert flow_figures.main(["--route-log", log, "--drc-report", drc, slow, fast]) == 0
    printed = capsys.readouterr().out
    # 2 routing + 3 antenna + 1 slew + 2 capacitance + 1 fanout
    assert "violations = 9\n" in printed
    assert "setup_slack_ns = 61.2500\n" in printed
    assert "hold_slack_ns = 0.0875\n" in printed


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_either_order(tmp_path, order):
    texts = {
        "slow": corner_text("slow", -0.25, 0.9, antenna=0),
        "fast": corner_text("fast", 40.0, -0.125),
    }
    corners = [flow_figures.read_corner(write(tmp_path, f"{name}.txt", texts[name])) for name in order]
    result = flow_figures.summarise(corners, 0)
    assert result["setup_slack_ns"] == -0.25
    assert result["hold_slack_ns"] == -0.125
    assert result["violations"] == 0


def test_last_router_count_is_taken(tmp_path):
    log = write(tmp_path, "route.log", ROUTE_LOG)
    assert flow_figures.route_violations(log) == 2


def test_marker_report_must_agree(tmp_path):
    log = write(tmp_path, "route.log", ROUTE_LOG.replace("= 2.", "= 5."))
    drc = write(tmp_path, "drc.rpt", DRC_REPORT)
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations(log, drc)


def test_missing_inputs_fail(tmp_path):
    slow = write(tmp_path, "slow.txt", corner_text("slow", 1.0, 1.0, antenna=0))
    log = write(tmp_path, "route.log", ROUTE_LOG)
    assert flow_figures.main(["--route-log", str(tmp_path / "none.log"), slow]) == 1
    assert flow_figures.main(["--route-log", log, str(tmp_path / "none.txt")]) == 1
    assert flow_figures.main(["--route-log", log, "--drc-report", str(tmp_path / "none.rpt"), slow]) == 1


@pytest.mark.parametrize("text", [
    corner_text("slow", 1.0, 1.0, antenna=0).replace("end\n", ""),
    corner_text("slow", "inf", 1.0, antenna=0),
    corner_text("slow", 1.0, "nan", antenna=0),
    corner_text("slow", 1.0, "garbled", antenna=0),
    corner_text("slow", 1.0, 1.0, slew=-1, antenna=0),
    corner_text("slow", 1.0, 1.0, antenna=0).replace("hold_slack_ns 1.0\n", ""),
    corner_text("slow", 1.0, 1.0, antenna=0).replace("corner slow", "corner slow extra"),
    "",
])
def test_garbled_corner_fails(tmp_path, text):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.read_corner(write(tmp_path, "slow.txt", text))


def test_router_log_without_count_fails(tmp_path):
    log = write(tmp_path, "route.log", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations(log)


def test_antenna_count_exactly_once(tmp_path):
    both = [flow_figures.read_corner(write(tmp_path, f"{name}.txt", corner_text(name, 1.0, 1.0, antenna=0)))
            for name in ("slow", "fast")]
    with pytest.raises(flow_figures.FigureError):
        flow_figures.summarise(both, 0)
    none = [flow_figures.read_corner(write(tmp_path, f"{name}.txt", corner_text(name, 1.0, 1.0)))
            for name in ("slow", "fast")]
    with pytest.raises(flow_figures.FigureError):
        flow_figures.summarise(none, 0)


def test_repeated_corner_fails(tmp_path):
    corners = [flow_figures.read_corner(write(tmp_path, f"c{index}.txt", corner_text("slow", 1.0, 1.0, antenna=0)))
               for index in range(2)]
    with pytest.raises(flow_figures.FigureError):
        flow_figures.summarise(corners, 0)
