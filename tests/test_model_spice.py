# ----------------------------------------------------------------------------
# test_model_spice.py  decks, corners and raw files of the model
# ----------------------------------------------------------------------------
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, spice  # noqa: E402
from model.spice import SimulationError  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# ---- corner ------------------------------------------------------------------
def environ(kit):
    (kit / STDCELLS).parent.mkdir(parents=True)
    (kit / STDCELLS).write_text("* cells\n")
    return {
        "SIGNOFF_CORNER": "slow_cold",
        "SIGNOFF_HEADER": "/bench/corner.spice",
        "SIGNOFF_NETLIST": "/bench/azowellbias.spice",
        "SIGNOFF_DIR": "/bench/run",
        "SIGNOFF_VDD": "1.08",
        "SIGNOFF_TEMP": "0",
        "PDK_ROOT": str(kit),
    }


def test_corner_from_its_environment(tmp_path):
    corner = spice.Corner(environ(tmp_path))
    assert corner.name == "slow_cold"
    assert corner.header == Path("/bench/corner.spice")
    assert corner.netlist == Path("/bench/azowellbias.spice")
    assert corner.folder == Path("/bench/run")
    assert (corner.vdd, corner.temp) == (1.08, 0.0)
    assert corner.stdcells == tmp_path / STDCELLS


def test_corner_defaults(tmp_path):
    corner = spice.Corner(environ(tmp_path))
    assert corner.junction is False
    assert corner.loop is True
    assert corner.seed == ""


def test_corner_switches(tmp_path):
    values = environ(tmp_path)
    values.update(SIGNOFF_JUNCTION="1", SIGNOFF_LOOP="0", SIGNOFF_SEED="17")
    corner = spice.Corner(values)
    assert (corner.junction, corner.loop, corner.seed) == (True, False, "17")


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_corner_missing_a_variable_fails(tmp_path, name):
    values = environ(tmp_path)
    del values[name]
    with pytest.raises(SimulationError, match=f"signoff variable '{name}' is not set"):
        spice.Corner(values)


def test_corner_without_the_kit_fails(tmp_path):
    values = environ(tmp_path / "kit")
    values["PDK_ROOT"] = str(tmp_path / "empty")
    with pytest.raises(SimulationError, match="no standard-cell netlist"):
        spice.Corner(values)


def test_corner_with_an_empty_kit_path_fails(tmp_path):
    values = environ(tmp_path)
    values["PDK_ROOT"] = ""
    with pytest.raises(SimulationError, match="no standard-cell netlist"):
        spice.Corner(values)


# ---- decks -------------------------------------------------------------------
def test_fill_replaces_every_name():
    text = "vwell well 0 pwl(@@well@@)\n.tran @@step@@ @@stop@@\nwrite @@raw@@ all\n.tran @@step@@\n"
    filled = spice.fill(text, {"well": "0 0.3 1u 0.62", "step": 1e-6, "stop": 0.00094, "raw": "a.raw"})
    assert filled == "vwell well 0 pwl(0 0.3 1u 0.62)\n.tran 1e-06 0.00094\nwrite a.raw all\n.tran 1e-06\n"


def test_fill_with_an_unknown_name_fails():
    with pytest.raises(SimulationError, match="deck value stop is not given"):
        spice.fill(".tran @@step@@ @@stop@@\n", {"step": 1e-6})


def test_fill_leaves_single_at_signs():
    assert spice.fill("save @n.xref.nsg13_lv_pmos[ijd]\n", {}) == "save @n.xref.nsg13_lv_pmos[ijd]\n"


def test_relative_includes_become_absolute(tmp_path):
    folder = tmp_path / "model" / "decks"
    text = ".include ../../benches/ibias_reference.spice\n.INCLUDE well_load.spice\nr1 a b 1k"
    lines = spice.absolute_includes(text, folder).splitlines()
    assert lines == [
        f".include {(tmp_path / 'benches' / 'ibias_reference.spice').resolve()}",
        f".include {(folder / 'well_load.spice').resolve()}",
        "r1 a b 1k",
    ]


def test_absolute_includes_are_kept(tmp_path):
    text = ".include /kit/models/cornerMOSlv.lib\n* .include notes.txt here\n"
    assert spice.absolute_includes(text, tmp_path) == text


def bench_corner():
    return SimpleNamespace(header=Path("/run/header.spice"), netlist=Path("/run/cells.spice"),
                           stdcells=Path("/kit/sg13g2_stdcell.spice"))


def test_assembled_deck_order():
    corner = bench_corner()
    deck = spice.assemble(corner, "ceiling shift, coarse ramp", "r1 a 0 1k\n", {"junction": 1, "hold": 2e-3})
    assert deck.splitlines() == [
        "* ceiling shift, coarse ramp",
        ".include /run/header.spice",
        ".include /run/cells.spice",
        ".include /kit/sg13g2_stdcell.spice",
        "r1 a 0 1k",
        ".param junction=1",
        ".param hold=0.002",
        ".end",
    ]
    assert deck.endswith(".end\n")


def test_assembled_deck_without_cells():
    corner = bench_corner()
    deck = spice.assemble(corner, "reference leakage", "r1 a 0 1k\n", stdcells=False)
    assert "sg13g2_stdcell" not in deck
    assert deck.splitlines()[0] == "* reference leakage"


def test_figures_from_a_log():
    log = "\n".join([
        "Circuit: * whole loop",
        "bias_cycles_mv = -187.25",
        "  ripple_mv  =  3.5e+00  ",
        "ready_high = 1",
        "cycles_ms = 1.2e",
        "Note: no compatibility mode selected!",
        "v(vnw) = 0.4",
        "total errors: 0",
    ])
    assert spice.figures(log) == {"bias_cycles_mv": -187.25, "ripple_mv": 3.5, "ready_high": 1.0}


# ---- raw files ---------------------------------------------------------------
def raw_text(names, points, flags="real", count=None):
    kinds = {"t": "time", "f": "frequency", "v": "voltage", "i": "current"}
    lines = [
        "Title: * monitor chain, well swept",
        f"Date: {time.asctime()}",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names) if count is None else count}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kinds.get(name[0].lower(), 'voltage')}" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode("latin-1")


def write_raw(path, names, rows, flags="real", count=None):
    values = np.asarray(rows)
    if flags == "complex":
        values = np.stack([values.real, values.imag], axis=-1)
    path.write_bytes(raw_text(names, len(rows), flags, count) + values.astype("<f8").tobytes())
    return path


TRANSIENT = ["time", "V(VNW)", "v(vdd)", "I(@n.xref.nsg13_lv_pmos[ijd])"]
ROWS = [[0.0, 1.5, 1.2, -1e-12],
        [1e-6, 1.55, 1.2, -2e-12],
        [2e-6, 1.6, 1.2, -4e-12]]


def test_real_raw_file(tmp_path):
    raw = spice.read_raw(write_raw(tmp_path / "monitor.raw", TRANSIENT, ROWS))
    assert list(raw) == ["time", "v(vnw)", "v(vdd)", "i(@n.xref.nsg13_lv_pmos[ijd])"]
    assert raw["time"] == pytest.approx([0.0, 1e-6, 2e-6], abs=0)
    assert raw["v(vnw)"] - raw["v(vdd)"] == pytest.approx([0.3, 0.35, 0.4], abs=1e-15)
    assert raw["i(@n.xref.nsg13_lv_pmos[ijd])"] == pytest.approx([-1e-12, -2e-12, -4e-12], abs=0)


def test_complex_raw_file(tmp_path):
    rows = [[10.0 + 0j, 1e-6 + 2e-7j, 3e-9 - 1e-9j],
            [100.0 + 0j, 5e-7 - 4e-7j, 2e-9 + 0j]]
    path = write_raw(tmp_path / "noise.raw", ["frequency", "onoise_spectrum", "inoise_spectrum"], rows, "complex")
    raw = spice.read_raw(path)
    assert np.iscomplexobj(raw["onoise_spectrum"])
    assert np.real(raw["frequency"]) == pytest.approx([10.0, 100.0], abs=0)
    assert raw["onoise_spectrum"] == pytest.approx([1e-6 + 2e-7j, 5e-7 - 4e-7j], abs=0)
    assert raw["inoise_spectrum"] == pytest.approx([3e-9 - 1e-9j, 2e-9 + 0j], abs=0)


def test_values_past_the_last_point_are_ignored(tmp_path):
    path = write_raw(tmp_path / "padded.raw", TRANSIENT, ROWS)
    path.write_bytes(path.read_bytes() + np.zeros(4).tobytes())
    assert spice.read_raw(path)["v(vnw)"] == pytest.approx([1.5, 1.55, 1.6], abs=0)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no raw file"):
        spice.read_raw(tmp_path / "absent.raw")


def test_ascii_raw_file_fails(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_bytes(raw_text(TRANSIENT, 1).replace(b"Binary:", b"Values:") + b" 0\t0\n\t1.5\n\t1.2\n\t0\n")
    with pytest.raises(SimulationError, match="not a binary raw file"):
        spice.read_raw(path)


def test_raw_file_short_by_one_value_fails(tmp_path):
    path = write_raw(tmp_path / "short.raw", TRANSIENT, ROWS)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(SimulationError, match="11 values where 12 are due"):
        spice.read_raw(path)


def test_complex_raw_file_short_by_one_point_fails(tmp_path):
    rows = [[10.0 + 0j, 1e-6 + 0j], [100.0 + 0j, 5e-7 + 0j]]
    path = write_raw(tmp_path / "short.raw", ["frequency", "onoise_spectrum"], rows, "complex")
    path.write_bytes(path.read_bytes()[:-32])
    with pytest.raises(SimulationError, match="4 values where 8 are due"):
        spice.read_raw(path)


def test_raw_file_cut_inside_a_value_fails(tmp_path):
    path = write_raw(tmp_path / "cut.raw", TRANSIENT, ROWS)
    path.write_bytes(path.read_bytes()[:-3])
    with pytest.raises(SimulationError):
        spice.read_raw(path)


@pytest.mark.parametrize("count", [3, 5])
def test_raw_header_with_a_wrong_variable_count_fails(tmp_path, count):
    path = write_raw(tmp_path / "wrong.raw", TRANSIENT, ROWS, count=count)
    with pytest.raises(SimulationError, match="unreadable header"):
        spice.read_raw(path)


def test_raw_header_without_a_point_count_fails(tmp_path):
    path = write_raw(tmp_path / "nopoints.raw", TRANSIENT, ROWS)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 3\n", b""))
    with pytest.raises(SimulationError, match="unreadable header"):
        spice.read_raw(path)


# ---- sense array -------------------------------------------------------------
SENSE_ARRAY = """\
.subckt well_driver VNW VDD VSS
xd1 sa VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16 m=8
.ends well_driver

.subckt sense_array VNW INP INN SA VCM VDD VSS
* array A
xa1  sa   VDD  VDD  VNW sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa2  sa   VDD  VDD  VNW sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa3  SA   VDD  VDD  VNW sg13_lv_pmos w=80u l=0.13u ng=16 mm_ok=0
* array B
xbt1 mid1 VDD  VDD  VNW sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb1 sb   VDD  mid1 VNW sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt2 mid2 VDD  VDD  VNW sg13_lv_pmos w=5u  l=1u    ng=1  m=3
xbb2 sb   VDD  mid2 VNW sg13_lv_pmos w=80u l=0.13u ng=16 m=3
xn1  sb   VSS  VSS  VSS sg13_lv_nmos w=1u  l=1u
.ends sense_array
"""


def test_sense_units_of_a_small_array():
    assert blocks.sense_units(SENSE_ARRAY) == (9, 8, {"mid1": 5, "mid2": 3})


def test_sense_units_of_the_project_array():
    units_a, units_b, stacks = blocks.sense_units((ROOT / "spice" / "sense_array.spice").read_text())
    assert (units_a, units_b) == (64, 110)
    assert len(stacks) == 22 and set(stacks.values()) == {5}


def test_netlist_without_a_sense_array_fails():
    with pytest.raises(SimulationError, match="no sense_array"):
        blocks.sense_units(SENSE_ARRAY.split("\n\n")[0])


def test_sense_array_without_units_fails():
    empty = ".subckt sense_array VNW INP INN SA VCM VDD VSS\nr1 sa sb 1k\n.ends sense_array\n"
    with pytest.raises(SimulationError, match="units not found"):
        blocks.sense_units(empty)


def test_sense_units_with_an_upper_case_multiplier():
    assert blocks.sense_units(SENSE_ARRAY.replace("m=4", "M=4")) == (9, 8, {"mid1": 5, "mid2": 3})
