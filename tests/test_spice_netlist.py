# ----------------------------------------------------------------------------
# test_spice_netlist.py  standard-cell netlist writer
# ----------------------------------------------------------------------------
import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import spice_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load():
    return json.loads((CASES / "two_cells.json").read_text())


def library():
    return spice_netlist.cell_ports((CASES / "cells.spice").read_text())


def test_known_netlist():
    text = spice_netlist.subcircuit(load(), library(), "pair")
    assert text.splitlines() == [
        ".subckt pair a b y VDD VSS",
        "xu0 y mid VDD VSS sg13g2_inv_1",
        "xu1 mid a b VDD VSS sg13g2_nand2_1",
        ".ends pair",
    ]


def test_pin_order_follows_library_not_json():
    netlist = load()
    cell = netlist["modules"]["pair"]["cells"]["u1"]
    cell["connections"] = dict(reversed(list(cell["connections"].items())))
    assert "xu1 mid a b VDD VSS sg13g2_nand2_1" in spice_netlist.subcircuit(netlist, library(), "pair")


def test_swapped_inputs_change_the_line():
    netlist = load()
    connections = netlist["modules"]["pair"]["cells"]["u1"]["connections"]
    connections["A"], connections["B"] = connections["B"], connections["A"]
    assert "xu1 mid b a VDD VSS sg13g2_nand2_1" in spice_netlist.subcircuit(netlist, library(), "pair")


def test_unknown_cell_fails():
    netlist = load()
    netlist["modules"]["pair"]["cells"]["u0"]["type"] = "sg13g2_buf_8"
    with pytest.raises(spice_netlist.NetlistError, match="not in the cell library"):
        spice_netlist.subcircuit(netlist, library(), "pair")


def test_unconnected_pin_fails():
    netlist = load()
    del netlist["modules"]["pair"]["cells"]["u1"]["connections"]["B"]
    with pytest.raises(spice_netlist.NetlistError, match="pin B of u1"):
        spice_netlist.subcircuit(netlist, library(), "pair")


def test_constant_port_fails():
    netlist = load()
    netlist["modules"]["pair"]["ports"]["y"]["bits"] = ["1"]
    with pytest.raises(spice_netlist.NetlistError, match="constant"):
        spice_netlist.subcircuit(netlist, library(), "pair")


def test_missing_top_fails():
    with pytest.raises(spice_netlist.NetlistError, match="not in the netlist"):
        spice_netlist.subcircuit(load(), library(), "other")


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "spice_netlist.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.json", CASES / "cells.spice", "pair", tmp_path / "out.spice")
    assert result.returncode != 0 and "spice_netlist:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_json_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "two_cells.json").read_text()[:200])
    result = run(garbled, CASES / "cells.spice", "pair", tmp_path / "out.spice")
    assert result.returncode != 0 and "spice_netlist:" in result.stderr


def test_command_writes_banner_and_netlist(tmp_path):
    out = tmp_path / "pair.spice"
    result = run(CASES / "two_cells.json", CASES / "cells.spice", "pair", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("* ---") and ".subckt pair a b y VDD VSS" in text
