"""The schematic view (Iltri specification, section 3.1): each cell's Hdl21
module has the cell's ports in PORTS order, its CDL's .SUBCKT line has the
same order, the committed CDL equals the one regenerated from the module, and
the SPICE-to-CDL converter refuses every line it does not understand."""
from __future__ import annotations

import os
import re
import subprocess
import sys

import pytest

from iltri import schematic
from iltri.cells import CELLS, cell_module
from iltri.spec import ROOT, spec


@pytest.fixture(scope="session")
def exported():
    """{cell: {"module", "ports", "spice"}} from the Hdl21 environment."""
    return schematic.hdl21_export(list(CELLS))


@pytest.fixture(scope="session")
def generated():
    return schematic.generate(list(CELLS))


def ports(cell):
    return [p for p, _ in cell_module(cell).PORTS]


@pytest.mark.parametrize("cell", CELLS)
def test_hdl21_ports(cell, exported):
    assert exported[cell]["module"] == cell
    assert exported[cell]["ports"] == ports(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_cdl_ports_and_committed(cell, generated):
    hdl_ports, text = generated[cell]
    subs = schematic.parse_cdl(text, f"{cell} (regenerated)")
    assert list(subs) == [cell]
    assert subs[cell]["ports"] == ports(cell) == hdl_ports
    committed = schematic.committed_cdl(cell)
    assert committed.is_file(), f"{committed} not committed"
    assert committed.read_text() == text, \
        f"{committed} differs from the regenerated CDL: run python3 -m iltri.schematic --commit"


@pytest.mark.parametrize("cell", CELLS)
def test_devices_are_kit_lv_mos(cell, generated):
    """Every device line: M name, four nets, a device of the template, and
    the kit's w/l/ng/m form."""
    _, text = generated[cell]
    kinds = "|".join(spec()["template"]["devices"])
    for _ln, line in schematic.parse_cdl(text, cell)[cell]["lines"]:
        assert re.fullmatch(
            rf"M\w+( \w+){{4}} ({kinds}) w=\d+\.\d\dn l=\d+\.\d\dn ng=\d+ m=\d+", line), line


def _spice(exported):
    logic = next(c for c in CELLS if " sg13_lv_" in exported[c]["spice"])
    return logic, exported[logic]["spice"]


def test_converter_accepts_export(exported):
    cell, text = _spice(exported)
    assert schematic.spice_to_cdl(cell, text, ports(cell))


MUTATIONS = {
    "resistor": lambda t: t.replace(".ENDS", "R1 XT XF 1k\n.ENDS"),
    "include": lambda t: ".include models.lib\n" + t,
    "unknown_param": lambda t: t.replace("ng='1'", "ng='1' foo='2'", 1),
    "missing_param": lambda t: t.replace(" m='1'", "", 1),
    "other_device": lambda t: t.replace("sg13_lv_nmos", "sg13_hv_nmos", 1),
    "sub_0p01nm_width": lambda t: t.replace("w='740n'", "w='740.005n'", 1),
    "zero_width": lambda t: t.replace("w='740n'", "w='0n'", 1),
    "bad_number": lambda t: t.replace("w='740n'", "w='74O n'", 1),
    "fractional_m": lambda t: t.replace("m='1'", "m='1.5'", 1),
    "no_ends": lambda t: t.replace(".ENDS", ""),
    "second_subckt": lambda t: t + "\n.SUBCKT other A\n.ENDS\n",
    "line_after_ends": lambda t: t + "\nxMX a b c d sg13_lv_nmos w='1u' l='1u' ng='1' m='1'\n",
    "three_terminal_call": lambda t: t.replace("\n+ sg13_lv_nmos", " EXTRA\n+ sg13_lv_nmos", 1),
    "not_named_M": lambda t: t.replace("xMN", "xQN", 1),
    "orphan_continuation": lambda t: "+ stray\n" + t,
}


@pytest.mark.parametrize("name", MUTATIONS)
def test_converter_refuses(name, exported):
    cell, text = _spice(exported)
    bad = MUTATIONS[name](text)
    assert bad != text, f"mutation {name} changed nothing"
    with pytest.raises(schematic.SchematicError):
        schematic.spice_to_cdl(cell, bad, ports(cell))


def test_converter_refuses_port_order(exported):
    cell, text = _spice(exported)
    p = ports(cell)
    with pytest.raises(schematic.SchematicError):
        schematic.spice_to_cdl(cell, text, [p[1], p[0], *p[2:]])


def test_missing_environment(tmp_path, monkeypatch):
    monkeypatch.setattr(schematic, "VENV", tmp_path / "no-venv")
    with pytest.raises(schematic.SchematicError, match="environment missing"):
        schematic.hdl21_export(list(CELLS))


def test_cli(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    res = subprocess.run([sys.executable, "-m", "iltri.schematic", "--out", str(tmp_path)],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    for c in CELLS:
        out = tmp_path / c / f"{c}.cdl"
        assert out.read_text() == schematic.committed_cdl(c).read_text()
    bad = subprocess.run([sys.executable, "-m", "iltri.schematic", "--out", str(tmp_path),
                          "no_such_cell"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert bad.returncode != 0
