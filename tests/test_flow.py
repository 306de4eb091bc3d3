import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

ROUTE_METRICS = """{
    "detailedroute__route__drc_errors__iter:3": 0,
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna_diodes_count": 0,
    "detailedroute__antenna__violating__nets": 1,
    "detailedroute__antenna__violating__pins": 1
}"""

SLACK_LOG = """[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef
setup = 8.2290
hold = -0.0312
"""

# what worst_slack gives where no path is constrained
UNCONSTRAINED = "1000000043329398871556523614962693701632.0000"


def test_known_answers():
    assert flow_run.violations(ROUTE_METRICS) == 3
    assert flow_run.worst_slack(SLACK_LOG) == pytest.approx(-0.0312)


@pytest.mark.parametrize(
    "parse, text",
    [
        (flow_run.violations, '{"detailedroute__route__drc_errors": 0}'),
        (flow_run.violations, ROUTE_METRICS.replace(": 1,", ": null,")),
        (flow_run.violations, ROUTE_METRICS[:-20]),
        (flow_run.worst_slack, "setup = 8.2290\n"),
        (flow_run.worst_slack, "setup = 8.2290\nhold = nan\n"),
        (flow_run.worst_slack, f"setup = {UNCONSTRAINED}\nhold = {UNCONSTRAINED}\n"),
    ],
    ids=["no_antenna_count", "null_count", "cut_json", "no_hold", "nan", "unconstrained"],
)
def test_garbled_fails(parse, text):
    with pytest.raises(ValueError):
        parse(text)
