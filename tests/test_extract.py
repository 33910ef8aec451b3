"""Parasitic extraction with Magic (Iltri specification, section 4.3): the
extracted netlist of every cell, the report, and the failures the extraction
must not hide."""
from __future__ import annotations

import re
import types
from pathlib import Path

import klayout.db as kdb
import pytest

from iltri import extract as pex
from iltri.cells import CELLS, cell_dir, cell_module
from iltri.spec import BUILD
from iltri.tech import LAYERS

_X = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
_M = re.compile(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)


def _wl(params: str) -> tuple[float, float]:
    p = dict(t.split("=", 1) for t in params.split() if "=" in t)
    return round(pex.spice_value(p["w"]) * 1e9), round(pex.spice_value(p["l"]) * 1e9)


def _devices(text: str, rx) -> list[tuple]:
    out = []
    for ln in text.splitlines():
        m = rx.match(ln.strip())
        if m:
            out.append((m.group(m.lastindex - 1), *_wl(m.group(m.lastindex))))
    return sorted(out)


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_netlist(cell):
    """Ports in PORTS order, the CDL's devices (model, W, L), pre_layout=0 on each."""
    text = pex.extracted_netlist(cell).read_text()
    sub = [ln.split() for ln in text.splitlines() if ln.lower().startswith(".subckt")]
    assert len(sub) == 1 and sub[0][1] == cell
    assert sub[0][2:] == [n for n, _ in cell_module(cell).PORTS]
    cdl = (cell_dir(cell) / f"{cell}.cdl").read_text()
    assert _devices(text, _X) == _devices(cdl, _M)
    assert pex.count_devices(text) == pex.cdl_device_count(cell)
    for ln in text.splitlines():
        if _X.match(ln):
            assert ln.rstrip().endswith(f"pre_layout={pex.PRE_LAYOUT}") and pex.PRE_LAYOUT == 0
            assert " as=" in ln and " ad=" in ln and " ps=" in ln and " pd=" in ln


def test_report():
    """build/reports/extract.txt (from `python3 -m iltri.extract`): a PASS line
    for every cell at RC corners nom and max, and the pre_layout decision."""
    rep = BUILD / "reports" / "extract.txt"
    text = rep.read_text()
    assert "pre_layout=0" in text
    for cell in CELLS:
        for rc in ("nom", "max"):
            assert re.search(rf"^{cell} rc={rc}: PASS devices extracted (\d+), CDL \1;", text, re.M), \
                f"{cell} rc={rc} not PASS in {rep}"
    assert "FAIL" not in text


# ------------------------------------------------------------- a test inverter
def _inverter_gds(path: Path, drop_label: str | None = None) -> Path:
    """A small inverter drawn here for the flow tests (not a library cell)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("tinv")

    def box(name, x0, y0, x1, y1):
        top.shapes(ly.layer(*LAYERS[name])).insert(kdb.DBox(x0, y0, x1, y1))

    def pin(name, x0, y0, x1, y1):
        for lay in ("Metal1", "Metal1.pin"):
            box(lay, x0, y0, x1, y1)
        if name != drop_label:
            top.shapes(ly.layer(*LAYERS["Metal1.text"])).insert(
                kdb.DText(name, kdb.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))

    box("prBoundary", 0, 0, 1.44, 5.04)
    pin("VSS", 0, -0.15, 1.44, 0.15)
    pin("VDD", 0, 4.89, 1.44, 5.19)
    box("NWell", -0.2, 2.52, 1.64, 5.43)
    box("pSD", -0.1, 2.52, 1.54, 4.86)
    box("Activ", 0.25, 0.5, 1.2, 1.24)
    box("Activ", 0.25, 3.3, 1.2, 4.42)
    box("GatPoly", 0.655, 0.32, 0.785, 4.6)
    box("GatPoly", 0.59, 2.05, 0.85, 2.35)
    for y0, y1 in ((0.5, 1.24), (3.3, 4.42)):
        yc = (y0 + y1) / 2
        box("Cont", 0.34, yc - 0.08, 0.50, yc + 0.08)
        box("Cont", 0.94, yc - 0.08, 1.10, yc + 0.08)
    box("Metal1", 0.32, 0.0, 0.52, 0.95)
    box("Metal1", 0.32, 3.78, 0.52, 5.04)
    box("Cont", 0.64, 2.12, 0.80, 2.28)
    pin("A", 0.12, 2.07, 0.83, 2.33)
    pin("Y", 0.92, 0.70, 1.14, 4.05)
    ly.write(str(path))
    return path


TINV_PORTS = ["A", "Y", "VDD", "VSS"]


@pytest.fixture
def tinv(monkeypatch):
    mod = types.SimpleNamespace(PORTS=[("A", "input"), ("Y", "output"),
                                       ("VDD", "power"), ("VSS", "ground")])
    real = pex.cell_module
    monkeypatch.setattr(pex, "cell_module", lambda n: mod if n == "tinv" else real(n))
    return mod


def test_inverter_flow(tmp_path, tinv):
    """Devices with their bulks joined to VDD / VSS, ports reordered, C only."""
    gds = _inverter_gds(tmp_path / "tinv.gds")
    for rc in ("nom", "max"):
        spice, ext, _ = pex.run_magic(gds, "tinv", tmp_path / rc, rc, TINV_PORTS)
        net = pex.parse_magic("tinv", spice, ext)
        assert net.ports == ["A", "Y", "VDD", "VSS"]
        assert sorted((m, n) for _, n, m, _ in net.devices) == [
            ("sg13_lv_nmos", ["Y", "A", "VSS", "VSS"]), ("sg13_lv_pmos", ["Y", "A", "VDD", "VDD"])]
        nodes = {n for k in net.caps for n in k}
        assert nodes <= {"A", "Y", "VDD", "VSS"}
        assert net.net_caps()["Y"] > 0
        text = pex.netlist_text(net, rc, gds.name)
        assert text.count("pre_layout=0") == 3  # header line and two devices


def test_missing_gds(tmp_path):
    with pytest.raises(pex.ExtractError, match="GDS not found"):
        pex.run_magic(tmp_path / "none.gds", "tinv", tmp_path / "r", "nom", TINV_PORTS)


def test_garbled_gds(tmp_path):
    bad = tmp_path / "tinv.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage, not a GDS stream" * 8)
    with pytest.raises(pex.ExtractError):
        pex.run_magic(bad, "tinv", tmp_path / "r", "nom", TINV_PORTS)


@pytest.mark.parametrize("cell", CELLS)
def test_truncated_cell_gds(cell, tmp_path):
    """A copy of the cell's GDS cut in half fails."""
    src = pex.gds_path(cell).read_bytes()
    cut = tmp_path / f"{cell}.gds"
    cut.write_bytes(src[: len(src) // 2])
    with pytest.raises(pex.ExtractError, match="Magic failed"):
        pex.extract(cell, "nom", gds=cut, out=tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_missing_port_label(tmp_path, tinv):
    """A copy of the test inverter without the VDD label: a port is missing."""
    gds = _inverter_gds(tmp_path / "tinv.gds", drop_label="VDD")
    with pytest.raises(pex.ExtractError, match="find label VDD"):
        spice, ext, _ = pex.run_magic(gds, "tinv", tmp_path / "r", "nom", TINV_PORTS)
        pex.parse_magic("tinv", spice, ext)


def test_no_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    gds = _inverter_gds(tmp_path / "tinv.gds")
    with pytest.raises(pex.ExtractError, match="magic not found"):
        pex.run_magic(gds, "tinv", tmp_path / "r", "nom", TINV_PORTS)


def test_unknown_rc(tmp_path):
    with pytest.raises(pex.ExtractError, match="RC corner"):
        pex.magic_script(tmp_path / "x.gds", "x", "typical", TINV_PORTS)


_GOOD = """.subckt tinv_flat VSS VDD A Y
X0 Y A VDD w_n40_504# sg13_lv_pmos ad=0.46p pd=3.07u as=0.45p ps=3.05u w=1.12u l=0.13u
X1 Y A VSS sub sg13_lv_nmos ad=0.31p pd=2.31u as=0.30p ps=2.29u w=0.74u l=0.13u
C0 Y sub 0.2f
.ends
"""
_EXT = 'node "w_n40_504#" 0 0 -40 504 nw 0 0\nsubstrate "sub!" 0 0 0 0 space 0\n'


def test_parse_good(tinv):
    net = pex.parse_magic("tinv", _GOOD, _EXT)
    assert net.caps == {("VSS", "Y"): pytest.approx(0.2e-15)}


@pytest.mark.parametrize("bad, match", [
    (_GOOD.replace("C0 Y sub 0.2f", "C0 Y sub 0.2zz"), "not understood"),
    (_GOOD.replace("C0 Y sub 0.2f", "R0 Y sub 12"), "not understood"),
    (_GOOD.replace("sg13_lv_nmos", "sg13_hv_nmos"), "not understood"),
    (_GOOD.replace("w=0.74u l=0.13u", "l=0.13u"), "without w"),
    (_GOOD.replace("VSS sub sg13", "VSS Y sg13"), "bulk"),
    (_GOOD.replace(".subckt tinv_flat VSS VDD A Y", ".subckt tinv_flat VSS VDD A"), "missing"),
    (_GOOD.replace(".subckt tinv_flat VSS VDD A Y", ".subckt tinv_flat VSS VDD A Y B"), "not a port"),
    (_GOOD.replace(".subckt tinv_flat VSS VDD A Y\n", ""), "no .subckt"),
])
def test_parse_refuses(tinv, bad, match):
    with pytest.raises(pex.ExtractError, match=match):
        pex.parse_magic("tinv", bad, _EXT)


def test_unlabelled_well_only_if_nwell(tinv):
    """A bulk on an unlabelled node that is not NWell is not joined to VDD."""
    with pytest.raises(pex.ExtractError, match="bulk"):
        pex.parse_magic("tinv", _GOOD, _EXT.replace(" nw ", " pdiff "))
