import re

import pytest

from rom256 import flow
from rom256.flow import FlowError

RULE = "=" * 74
DASH = "-" * 74

DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:CLK net:VDD
\tbbox = (102.8000, 37.4800) - (103.1000, 37.7000) on Layer Metal3
violation type: Short
\tsrcs: net:TRIM[0] net:VSS
\tbbox = (40.1000, 22.6800) - (40.3000, 22.9000) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 35.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def section(title, body):
    return f"\n{RULE}\n{title}\n{DASH}\n{body}\n"


def slack_path(value, state="MET"):
    return f"""Startpoint: a (rising edge-triggered flip-flop clocked by CLK)
Endpoint: b (rising edge-triggered flip-flop clocked by CLK)
-------------------------------------------------------------------------------
                                 9.0000   data required time
-------------------------------------------------------------------------------
                                 {value}   slack ({state})
"""


CORNERS = (section("finish setup slow", slack_path("4.2279") + slack_path("3.1815"))
           + section("finish hold slow", slack_path("0.3004"))
           + section("finish setup fast", slack_path("-0.0500", "VIOLATED") + slack_path("3.6639"))
           + section("finish hold fast", "No paths found."))

POWER = section("finish report_power", """Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.01e-04   1.71e-05   7.80e-08   1.18e-04 100.0%
Corner: typ
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.25e-04   2.11e-05   3.22e-08   1.20e-04 100.0%
""") + section("finish report_design_area", "Design area 1546 um^2 35% utilization.")

SDC = """create_clock -name CLK -period 10.0000 [get_ports {CLK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


# Route DRC and antennas

def test_route_drc_counts_the_report():
    assert flow.route_drc(DRC_REPORT, ROUTE_LOG) == 2


def test_route_drc_clean_report_is_empty():
    assert flow.route_drc("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_drc_disagreeing_log_raises():
    with pytest.raises(FlowError):
        flow.route_drc("", ROUTE_LOG)


def test_route_drc_without_count_raises():
    with pytest.raises(FlowError):
        flow.route_drc("", "[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_antennas_take_the_last_check():
    assert flow.antenna_violations(ROUTE_LOG) == 0


def test_antennas_missing_check_raises():
    with pytest.raises(FlowError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# Timing

def test_worst_slack_is_the_least_path():
    assert flow.worst_slack(CORNERS, "setup", "slow") == pytest.approx(3.1815)
    assert flow.worst_slack(CORNERS, "hold", "slow") == pytest.approx(0.3004)


def test_worst_slack_keeps_a_violation():
    assert flow.worst_slack(CORNERS, "setup", "fast") == pytest.approx(-0.05)


def test_worst_slack_without_paths_raises():
    with pytest.raises(FlowError):
        flow.worst_slack(CORNERS, "hold", "fast")


def test_worst_slack_missing_corner_raises():
    with pytest.raises(FlowError):
        flow.worst_slack(CORNERS, "setup", "typ")


def test_derate_from_final_sdc():
    assert flow.derate_percent(SDC) == 5


def test_derate_on_cells_only_raises():
    with pytest.raises(FlowError):
        flow.derate_percent("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n")


# Power

def test_supply_current_of_the_corner():
    assert flow.supply_ua(POWER, "typ", 1.2) == pytest.approx(100.0)


def test_supply_current_missing_corner_raises():
    with pytest.raises(FlowError):
        flow.supply_ua(POWER, "fast", 1.2)


def test_supply_current_garbled_total_raises():
    with pytest.raises(FlowError):
        flow.supply_ua(POWER.replace("1.20e-04", "nan"), "typ", 1.2)


def test_missing_report_raises(tmp_path):
    with pytest.raises(FlowError):
        flow.read(tmp_path / "6_finish.rpt")


def test_cal_cmp_arrives_inside_the_half_cycle():
    """CAL_CMP is given from the rise that starts its read and is taken on the fall after it, so both
    input delays must fall inside the high phase."""
    sdc = (flow.CONFIG.parent / "constraint.sdc").read_text()
    period = float(re.search(r"create_clock .*-period ([0-9.]+)", sdc).group(1))
    delays = dict(re.findall(r"^set_input_delay -(max|min) ([0-9.]+) -clock CLK \[get_ports CAL_CMP\]$", sdc, re.M))
    assert set(delays) == {"max", "min"}
    assert 0 < float(delays["min"]) < float(delays["max"]) < period / 2


def test_bench_reads_the_flow_run_that_make_started(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow, "FOLDER", tmp_path)
    assert flow.main([]) == 1
    assert "missing report" in capsys.readouterr().err
    assert flow.main(["again"]) == 1
    assert "unknown arguments again" in capsys.readouterr().err
