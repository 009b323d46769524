# ----------------------------------------------------------------------------
# test_logic_sim.py  logic bench runner
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import logic_sim  # noqa: E402

CASES = ROOT / "tests" / "cases"
FINISHED = "bench finished\n"


# ---- result lines -----------------------------------------------------------
def test_known_figure():
    text = "logic bench: 40 checks, 3 failed\nfailures = 3\n" + FINISHED
    assert logic_sim.read_figure(text, "failures") == 3
    assert logic_sim.read_figure("unknown_outputs = 12\n" + FINISHED, "unknown_outputs") == 12


def test_other_figure_is_not_taken():
    with pytest.raises(logic_sim.LogicSimError):
        logic_sim.read_figure("unknown_outputs = 0\n" + FINISHED, "failures")


@pytest.mark.parametrize("text", [
    "failures = 0\n",                          # stopped before its end
    "",
    "failures = 0\nfailures = 0\n" + FINISHED,  # two results
    "failures = many\n" + FINISHED,
    "failures = -1\n" + FINISHED,
    "failures = 2.5\n" + FINISHED,
])
def test_missing_or_garbled_result_fails(text):
    with pytest.raises(logic_sim.LogicSimError):
        logic_sim.read_figure(text, "failures")


# ---- views ------------------------------------------------------------------
def test_total_of_views_in_both_orders():
    assert logic_sim.total([2, 5]) == 7
    assert logic_sim.total([5, 2]) == 7


@pytest.mark.parametrize("values", [[], [0, None], [None, 3]])
def test_missing_view_fails(values):
    with pytest.raises(logic_sim.LogicSimError):
        logic_sim.total(values)


def test_cell_models_for_icarus():
    text = "module a (Y, A);\n specify\n  ifnone\n   (posedge A => (Y : A)) = (0.0,0.0);\n endspecify\nendmodule\n"
    models = logic_sim.cell_models(text)
    assert "ifnone" not in models
    assert "if (1'b1)\n   (posedge A => (Y : A))" in models
    with pytest.raises(logic_sim.LogicSimError):
        logic_sim.cell_models("")


# ---- whole runs -------------------------------------------------------------
def run(netlist, tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "tb" / "logic_sim.py"), str(netlist)],
                          capture_output=True, text=True, env=env)


def test_bench_counts_a_wrong_gear(tmp_path):
    result = run(CASES / "logic_fast_inverted.v", tmp_path)
    assert result.returncode == 0, result.stderr
    failures = logic_sim.read_figure(result.stdout + FINISHED, "failures")
    assert failures > 0
    assert logic_sim.read_figure(result.stdout + FINISHED, "unknown_outputs") == 0


def test_reset_test_counts_flags_never_cleared(tmp_path):
    result = run(CASES / "logic_no_clear.v", tmp_path)
    assert result.returncode == 0, result.stderr
    assert logic_sim.read_figure(result.stdout + FINISHED, "unknown_outputs") > 0


@pytest.mark.parametrize("netlist", ["logic_garbled.v", "no_such_netlist.v"])
def test_broken_or_missing_netlist_fails(netlist, tmp_path):
    result = run(CASES / netlist, tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
