import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SLOW = "liberty /lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST = "liberty /lib/sky130_fd_sc_hd__ff_100C_1v95.lib"


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def report(liberty, paths):
    """A short STA report with the given (type, slack) paths in order."""
    lines = [liberty]
    for kind in ("max", "min"):
        lines.append(f"worst slack {kind} {min(s for k, s in paths if k == kind):.4f}")
    for kind, slack in paths:
        verdict = "VIOLATED" if slack < 0 else "MET"
        lines += ["Path Group: clk", f"Path Type: {kind}", "",
                  f"   {slack:.4f}   slack ({verdict})", ""]
    return "\n".join(lines) + "\n"


def route_metrics(drc=0, nets=0, pins=0):
    return {"detailedroute__route__drc_errors": drc,
            "detailedroute__antenna__violating__nets": nets,
            "detailedroute__antenna__violating__pins": pins}


def finish_metrics(slew=0, cap=0, fanout=0):
    return {"finish__timing__drv__max_slew": slew, "finish__timing__drv__max_cap": cap,
            "finish__timing__drv__max_fanout": fanout}


# known reports

def test_known_reports_give_setup_slow_and_hold_fast():
    setup, hold = flow.corner_slacks(case("flow_sta_slow.txt"), case("flow_sta_fast.txt"))
    assert setup == pytest.approx(-0.1234, abs=1e-6)
    assert hold == pytest.approx(-0.0321, abs=1e-6)


def test_corner_reports_swapped_fail():
    with pytest.raises(flow.FlowError, match="slow corner"):
        flow.corner_slacks(case("flow_sta_fast.txt"), case("flow_sta_slow.txt"))


def test_known_slow_report_keeps_both_types_apart():
    liberty, slacks = flow.read_sta(case("flow_sta_slow.txt"))
    assert liberty.endswith("ss_n40C_1v60.lib")
    assert slacks == {"max": pytest.approx(-0.1234), "min": pytest.approx(0.6489)}


# worst pick

@pytest.mark.parametrize("order", [(0.5, 2.0), (2.0, 0.5)])
def test_worst_setup_path_in_either_order(order):
    paths = [("max", order[0]), ("min", 0.3), ("max", order[1])]
    _, slacks = flow.read_sta(report(SLOW, paths))
    assert slacks["max"] == pytest.approx(0.5)
    assert slacks["min"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [(-0.25, 0.1), (0.1, -0.25)])
def test_worst_hold_path_in_either_order(order):
    paths = [("min", order[0]), ("max", 4.0), ("min", order[1])]
    _, slacks = flow.read_sta(report(FAST, paths))
    assert slacks["min"] == pytest.approx(-0.25)
    assert slacks["max"] == pytest.approx(4.0)


def test_summary_disagreeing_with_paths_fails():
    text = report(SLOW, [("max", 1.0), ("min", 0.2)]).replace("max 1.0000", "max 0.5000")
    with pytest.raises(flow.FlowError, match="disagrees"):
        flow.read_sta(text)


# garbled or missing timing

def test_garbled_report_fails():
    with pytest.raises(flow.FlowError, match="unparsed worst slack"):
        flow.read_sta(case("flow_sta_garbled.txt"))


def test_report_without_paths_of_a_type_fails():
    text = report(SLOW, [("max", 1.0), ("min", 0.2)])
    text = text.replace("Path Type: min", "Path Type: max")
    with pytest.raises(flow.FlowError):
        flow.read_sta(text)


def test_path_without_slack_fails():
    text = report(SLOW, [("max", 1.0), ("min", 0.2)]).replace("   0.2000   slack (MET)", "")
    with pytest.raises(flow.FlowError, match="no slack line"):
        flow.read_sta(text)


def test_sign_against_verdict_fails():
    text = report(SLOW, [("max", 1.0), ("min", 0.2)]).replace("0.2000   slack (MET)",
                                                               "0.2000   slack (VIOLATED)")
    with pytest.raises(flow.FlowError, match="sign"):
        flow.read_sta(text)


def test_no_paths_found_fails():
    text = report(SLOW, [("max", 1.0), ("min", 0.2)]) + "No paths found.\n"
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.read_sta(text)


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_sta("")


# violations

def test_known_markers_are_counted():
    assert flow.count_markers(case("flow_drc.txt")) == 2
    assert flow.count_markers("") == 0


def test_cut_marker_fails():
    with pytest.raises(flow.FlowError):
        flow.count_markers(case("flow_drc_garbled.txt"))


def test_violations_add_every_count():
    total = flow.violation_count(route_metrics(drc=2, nets=3, pins=4),
                                 finish_metrics(slew=5, cap=6, fanout=7), case("flow_drc.txt"))
    assert total == 27


def test_markers_against_metric_fail():
    with pytest.raises(flow.FlowError, match="markers"):
        flow.violation_count(route_metrics(drc=0), finish_metrics(), case("flow_drc.txt"))


@pytest.mark.parametrize("key", flow.ROUTE_KEYS)
def test_missing_route_metric_fails(key):
    metrics = route_metrics()
    del metrics[key]
    with pytest.raises(flow.FlowError, match=key):
        flow.violation_count(metrics, finish_metrics(), "")


@pytest.mark.parametrize("value", [-1, 0.5, None, "0", True])
def test_metric_that_is_no_count_fails(value):
    metrics = finish_metrics()
    metrics["finish__timing__drv__max_cap"] = value
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.violation_count(route_metrics(), metrics, "")


# the bench itself

def test_missing_reports_fail_and_print_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "WORK", str(tmp_path))
    monkeypatch.setattr(flow, "LOGS", str(tmp_path))
    monkeypatch.setattr(flow, "REPORTS", str(tmp_path))
    assert flow.main(["--reports-only"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "missing report" in err


def test_known_reports_print_three_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "sta_slow.rpt").write_text(case("flow_sta_slow.txt"))
    (tmp_path / "sta_fast.rpt").write_text(case("flow_sta_fast.txt"))
    (tmp_path / "5_route_drc.rpt").write_text("")
    (tmp_path / "5_2_route.json").write_text(flow.json.dumps(route_metrics()))
    (tmp_path / "6_report.json").write_text(flow.json.dumps(finish_metrics(slew=1)))
    for name in ("WORK", "LOGS", "REPORTS"):
        monkeypatch.setattr(flow, name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["--reports-only"]) == 0
    out, _ = capsys.readouterr()
    assert out.splitlines() == ["setup_slack_ns = -0.1234", "hold_slack_ns = -0.0321",
                                "violations = 1"]
