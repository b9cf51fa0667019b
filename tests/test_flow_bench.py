import pytest

from anktick import flow_bench

SDC = """set t_valid_before_done_ns 0.05
set t_valid_after_done_ns 2.5
set clk_period 10.0
set output_max_ns 2.0
create_clock -name done -period $clk_period [get_ports done]
"""

METRICS = {
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
}


def report(slow_setup=0.12, fast_setup=0.08, slow_hold=1.23, fast_hold=0.50):
    return f"""Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
timing slow setup_slack_ns {slow_setup}
timing slow hold_slack_ns {slow_hold}
timing slow t_setup_slack_ns 0.116
timing slow t_hold_slack_ns 2.226
timing slow output_setup_slack_ns 2.786
Startpoint: t[9] (input port clocked by done)
           0.12   slack (MET)
timing fast setup_slack_ns {fast_setup}
timing fast hold_slack_ns {fast_hold}
timing fast t_setup_slack_ns 0.080
timing fast t_hold_slack_ns 2.389
timing fast output_setup_slack_ns 5.946
design cells 468
design area_um2 5974.8
"""


# known answer

def test_known_report():
    figures = flow_bench.flow_figures(report(), SDC, METRICS)
    assert figures["setup_slack_ns"] == pytest.approx(0.08)
    assert figures["hold_slack_ns"] == pytest.approx(0.50)
    assert figures["route_violations"] == 0
    assert figures["cells"] == 468
    assert figures["area_um2"] == pytest.approx(5974.8)


def test_window_needed_from_the_slack_of_t():
    figures = flow_bench.flow_figures(report(), SDC, METRICS)
    # 0.05 ns before DONE less 0.116 ns of slack: T may come 66 ps after DONE at slow
    assert figures["t_needed_before_done_slow_ns"] == pytest.approx(-0.066)
    assert figures["t_needed_before_done_fast_ns"] == pytest.approx(-0.030)
    # 2.5 ns after DONE less 2.226 ns of slack
    assert figures["t_needed_after_done_slow_ns"] == pytest.approx(0.274)
    assert figures["t_needed_after_done_fast_ns"] == pytest.approx(0.111)


def test_code_settles_after_done():
    figures = flow_bench.flow_figures(report(), SDC, METRICS)
    # 10 ns period less 2 ns output delay less 2.786 ns of slack
    assert figures["code_settles_slow_ns"] == pytest.approx(5.214)
    assert figures["code_settles_fast_ns"] == pytest.approx(2.054)


# worst of both corners, in either order

def test_worst_setup_at_either_corner():
    assert flow_bench.flow_figures(report(slow_setup=-0.3, fast_setup=0.2), SDC, METRICS)["setup_slack_ns"] == -0.3
    assert flow_bench.flow_figures(report(slow_setup=0.2, fast_setup=-0.3), SDC, METRICS)["setup_slack_ns"] == -0.3


def test_worst_hold_at_either_corner():
    assert flow_bench.flow_figures(report(slow_hold=0.7, fast_hold=-0.1), SDC, METRICS)["hold_slack_ns"] == -0.1
    assert flow_bench.flow_figures(report(slow_hold=-0.1, fast_hold=0.7), SDC, METRICS)["hold_slack_ns"] == -0.1


def test_route_and_antenna_violations_add():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert flow_bench.flow_figures(report(), SDC, metrics)["route_violations"] == 5


# missing or garbled input

def test_missing_corner_fails():
    text = "\n".join(line for line in report().splitlines() if not line.startswith("timing fast hold"))
    with pytest.raises(ValueError, match="not reported at fast: hold_slack_ns"):
        flow_bench.flow_figures(text, SDC, METRICS)


def test_empty_report_fails():
    with pytest.raises(ValueError):
        flow_bench.flow_figures("", SDC, METRICS)


def test_unconstrained_slack_fails():
    with pytest.raises(ValueError, match="INF"):
        flow_bench.flow_figures(report(slow_setup="INF"), SDC, METRICS)


def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="not a number"):
        flow_bench.flow_figures(report(fast_setup="0.1ns"), SDC, METRICS)


def test_repeated_line_fails():
    with pytest.raises(ValueError, match="twice"):
        flow_bench.flow_figures(report() + "timing slow setup_slack_ns 0.5\n", SDC, METRICS)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="garbled"):
        flow_bench.flow_figures(report() + "timing typical setup_slack_ns 0.5\n", SDC, METRICS)


def test_sdc_without_the_window_fails():
    sdc = SDC.replace("set t_valid_after_done_ns 2.5\n", "")
    with pytest.raises(ValueError, match="t_valid_after_done_ns"):
        flow_bench.flow_figures(report(), sdc, METRICS)


def test_missing_route_count_fails():
    with pytest.raises(ValueError, match="drc_errors"):
        flow_bench.flow_figures(report(), SDC, {"detailedroute__antenna__violating__nets": 0})


def test_garbled_route_count_fails():
    metrics = dict(METRICS, detailedroute__route__drc_errors="N/A")
    with pytest.raises(ValueError, match="not a count"):
        flow_bench.flow_figures(report(), SDC, metrics)


def test_unannotated_driver_fails():
    text = report().replace("Found 0 unannotated", "Found 3 unannotated")
    with pytest.raises(ValueError, match="3 unannotated"):
        flow_bench.flow_figures(text, SDC, METRICS)


def test_missing_annotation_report_fails():
    text = report().replace("Found 0 partially unannotated drivers.\n", "")
    with pytest.raises(ValueError, match="annotation"):
        flow_bench.flow_figures(text, SDC, METRICS)
