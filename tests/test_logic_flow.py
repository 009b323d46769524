# ----------------------------------------------------------------------------
# test_logic_flow.py  slack and route figures of the logic flow
# ----------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import logic_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLACKS = logic_flow.SLACKS


def figures(name):
    return logic_flow.read_figures((CASES / f"logic_flow_{name}.log").read_text(), SLACKS)


# Slack logs

def test_known_corner():
    assert figures("sta_slow") == {"setup_slack_ns": 298.5366, "hold_slack_ns": 199.955}


def test_negative_slack_keeps_its_sign():
    assert figures("sta_fast")["hold_slack_ns"] == pytest.approx(-0.0125, abs=1e-9)


def test_longer_name_is_not_read():
    assert figures("sta_fast")["setup_slack_ns"] == pytest.approx(299.3904, abs=1e-9)


def test_garbled_number_fails():
    with pytest.raises(logic_flow.FlowError, match="hold_slack_ns is not a number"):
        figures("sta_garbled")


def test_missing_figure_fails():
    with pytest.raises(logic_flow.FlowError, match="hold_slack_ns appears 0 times"):
        figures("sta_missing")


def test_repeated_figure_fails():
    text = (CASES / "logic_flow_sta_slow.log").read_text() * 2
    with pytest.raises(logic_flow.FlowError, match="appears 2 times"):
        logic_flow.read_figures(text, SLACKS)


def test_infinite_slack_fails():
    with pytest.raises(logic_flow.FlowError, match="not finite"):
        logic_flow.read_figures("setup_slack_ns = inf\nhold_slack_ns = 1.0\n", SLACKS)


# Worst corner

def test_worst_of_each_figure():
    slow, fast = figures("sta_slow"), figures("sta_fast")
    expected = {"setup_slack_ns": 298.5366, "hold_slack_ns": -0.0125}
    assert logic_flow.worst({"slow": slow, "fast": fast}) == expected
    assert logic_flow.worst({"fast": fast, "slow": slow}) == expected


def test_worst_in_either_order():
    low, high = {"setup_slack_ns": 1.5, "hold_slack_ns": 0.25}, {"setup_slack_ns": 2.5, "hold_slack_ns": 0.75}
    assert logic_flow.worst({"slow": low, "fast": high}) == low
    assert logic_flow.worst({"slow": high, "fast": low}) == low


def test_no_corner_fails():
    with pytest.raises(logic_flow.FlowError, match="no corner"):
        logic_flow.worst({})


def test_corners_with_other_figures_fail():
    with pytest.raises(logic_flow.FlowError, match="different figures"):
        logic_flow.worst({"slow": {"setup_slack_ns": 1.0}, "fast": {"hold_slack_ns": 1.0}})


# Route metrics

def test_known_route_count():
    assert logic_flow.route_violations(CASES / "logic_flow_route.json") == 3


def test_missing_route_count_fails():
    with pytest.raises(logic_flow.FlowError, match="not a count"):
        logic_flow.route_violations(CASES / "logic_flow_route_missing.json")


def test_garbled_route_metrics_fail():
    with pytest.raises(logic_flow.FlowError, match="route metrics"):
        logic_flow.route_violations(CASES / "logic_flow_route_garbled.json")


def test_absent_route_metrics_fail(tmp_path):
    with pytest.raises(logic_flow.FlowError, match="route metrics"):
        logic_flow.route_violations(tmp_path / "5_2_route.json")


@pytest.mark.parametrize("value", [-1, 2.0, True, "0", None])
def test_route_count_of_wrong_kind_fails(tmp_path, value):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({logic_flow.ROUTE_METRIC: value}))
    with pytest.raises(logic_flow.FlowError, match="not a count"):
        logic_flow.route_violations(path)


# Whole script

@pytest.mark.parametrize("broken", ["PATH", "FLOW_HOME"])
def test_missing_flow_prints_no_figures(tmp_path, broken):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env[broken] = str(tmp_path / "empty")
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_flow.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout
