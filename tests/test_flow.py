import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


# ROUTED DRC

def test_drc_counts_every_marker():
    assert flow.drc_violations(case("route_drc_three.rpt")) == 3


def test_drc_empty_report_is_clean():
    assert flow.drc_violations(case("route_drc_clean.rpt")) == 0


def test_drc_rejects_a_foreign_line():
    with pytest.raises(FlowError):
        flow.drc_violations(case("route_drc_garbled.rpt"))


def test_route_log_gives_the_last_iteration():
    assert flow.route_log_violations(case("route_tail.log")) == 3


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError):
        flow.route_log_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


# CONSTRAINTS

def test_derates_of_the_committed_sdc():
    with open(flow.SDC) as file:
        sdc = file.read()
    assert flow.sdc_derates(sdc) == {"early": 0.95, "late": 1.05}
    flow.check_derates(sdc)


def test_derates_on_cells_alone_fail():
    assert flow.sdc_derates(case("sdc_cell_only.sdc")) == {}
    with pytest.raises(FlowError):
        flow.check_derates(case("sdc_cell_only.sdc"))


def test_early_derate_alone_fails():
    with pytest.raises(FlowError):
        flow.check_derates("set_timing_derate -early 0.95\n")


# TIMING REPORT

def test_corner_log_known_answers():
    parts = flow.sections(case("sta_corner.log"))
    flow.check_setup(parts["check_setup"])
    assert flow.worst_slack(parts["max"], "max") == pytest.approx(296.991, abs=1e-6)
    assert flow.worst_slack(parts["min"], "min") == pytest.approx(0.152, abs=1e-6)
    assert flow.design_area(parts["area"]) == pytest.approx(2457.0)


def test_worst_hold_in_both_orders():
    sync, strobe = case("path_hold_sync.rpt"), case("path_hold_strobe.rpt")
    assert flow.worst_slack(sync + strobe, "min") == pytest.approx(0.152, abs=1e-6)
    assert flow.worst_slack(strobe + sync, "min") == pytest.approx(0.152, abs=1e-6)


def test_worst_setup_in_both_orders():
    reset, strobe = case("path_setup_reset.rpt"), case("path_setup_strobe.rpt")
    assert flow.worst_slack(reset + strobe, "max") == pytest.approx(296.991, abs=1e-6)
    assert flow.worst_slack(strobe + reset, "max") == pytest.approx(296.991, abs=1e-6)


def test_negative_slack_stays_negative():
    violated, strobe = case("path_hold_violated.rpt"), case("path_hold_strobe.rpt")
    assert flow.worst_slack(violated, "min") == pytest.approx(-0.037, abs=1e-6)
    assert flow.worst_slack(strobe + violated, "min") == pytest.approx(-0.037, abs=1e-6)
    assert flow.worst_slack(violated + strobe, "min") == pytest.approx(-0.037, abs=1e-6)


def test_missing_section_fails():
    with pytest.raises(FlowError):
        flow.sections(case("sta_no_min.log"))


def test_no_paths_fail():
    with pytest.raises(FlowError):
        flow.worst_slack("No paths found.\n", "min")


def test_path_of_the_wrong_type_fails():
    with pytest.raises(FlowError):
        flow.worst_slack(case("path_setup_strobe.rpt"), "min")


def test_path_without_its_slack_fails():
    cut = case("path_hold_sync.rpt").split("slack (MET)")[0].rsplit("\n", 1)[0]
    with pytest.raises(FlowError):
        flow.worst_slack(cut, "min")


def test_unclocked_registers_fail():
    parts = flow.sections(case("sta_unclocked.log"))
    with pytest.raises(FlowError):
        flow.check_setup(parts["check_setup"])


def test_missing_area_fails():
    with pytest.raises(FlowError):
        flow.design_area("Cell type report:                       Count       Area\n")
