"""The completion detector iltri_cd_x1 against the DR-SLG gates it reads
(Iltri specification, sections 1.1 and 3.5): its switching threshold with
both inputs rising together must lie above the switching threshold of the SLG
gate's output inverter, so that it does not report "precharge done" before
the gate's outputs are back at spacer.

The bench (`thresholds`): DC sweeps on the extracted netlists at a corner,
0.5 mV steps. The detector: XT and XF swept together, and each swept alone
with the other at VDD, the level at which S falls through VDD/2. The SLG
gate (iltri_slg_and2_x1; both gates share the output inverter's devices): in
isolate with spacer inputs, XT swept with XF following, the level at which QT
crosses VDD/2 (the hold step's threshold run, at this corner).

Run on its own, it prints the figures:
    build/venv/bin/python tests/test_cd.py
"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iltri import slg  # noqa: E402
from iltri.cells import cell_module  # noqa: E402
from iltri.ngspice import SimError, cell_netlist, corner, header, run  # noqa: E402

CD = "iltri_cd_x1"
SLG = "iltri_slg_and2_x1"
STEP_MV = 0.5
CORNERS = ("typ", "slow")


def _ports(cell: str) -> str:
    return " ".join(n for n, _ in cell_module(cell).PORTS)


def cd_deck(corner_name: str, how: str, netlist: str) -> str:
    """S against its inputs: `how` is "both" (XT and XF together), "XT" or
    "XF" (that input swept, the other at VDD)."""
    vdd = corner(corner_name)["vdd_v"]
    src = {"both": ["Vin IN 0 0", "Ext XT 0 IN 0 1", "Exf XF 0 IN 0 1"],
           "XT": ["Vin XT 0 0", f"Vxf XF 0 {vdd}"],
           "XF": ["Vin XF 0 0", f"Vxt XT 0 {vdd}"]}[how]
    return "\n".join([f"* {CD}: DC threshold, {how}", header(corner_name), netlist,
                      f"Vdd VDD 0 {vdd}", "Vss VSS 0 0", *src, f"Xdut {_ports(CD)} {CD}",
                      f".dc Vin 0 {vdd} {STEP_MV / 1000}",
                      f".meas dc thr WHEN v(S)={vdd / 2:.6g} FALL=1", ".end"]) + "\n"


def slg_deck(corner_name: str, netlist: str) -> str:
    """QT of the SLG AND2 against XT (XF following) in isolate with spacer inputs."""
    vdd = corner(corner_name)["vdd_v"]
    inputs = cell_module(SLG).INPUTS
    lines = [f"* {SLG}: output inverter threshold", header(corner_name), netlist,
             f"Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"Vpc PC 0 {vdd}", "Vev EV 0 0"]
    lines += [f"V_{r} {r} 0 0" for r in slg.rails(inputs)]
    lines += ["Vin XT 0 0", "Exf XF 0 XT 0 1", f"Xdut {_ports(SLG)} {SLG}",
              f".dc Vin 0 {vdd} {STEP_MV / 1000}",
              f".meas dc thr WHEN v(QT)={vdd / 2:.6g} FALL=1", ".end"]
    return "\n".join(lines) + "\n"


def thresholds(corner_name: str, root: Path) -> dict:
    """{"both", "XT", "XF": the detector's thresholds, "slg": the SLG gate's
    output inverter threshold} (V) on the extracted netlists at a corner."""
    out = {}
    text, _ = cell_netlist(CD, corner_name)
    f = root / f"{CD}.sp"
    root.mkdir(parents=True, exist_ok=True)
    f.write_text(text)
    cd_net = f".include {f.resolve()}"
    for how in ("both", "XT", "XF"):
        out[how] = run(cd_deck(corner_name, how, cd_net), root / f"cd_{how}", ["thr"])["thr"]
    text, _ = cell_netlist(SLG, corner_name)
    g = root / f"{SLG}.sp"
    g.write_text(text)
    out["slg"] = run(slg_deck(corner_name, f".include {g.resolve()}"), root / "slg", ["thr"])["thr"]
    return out


def margin_errors(fig: dict) -> list[str]:
    """The detector's both-inputs threshold must lie above the SLG gate's
    output inverter threshold; each one-input threshold below the
    both-inputs one (the stack's order). A missing or non-number figure is
    an error."""
    errs = []
    for k in ("both", "XT", "XF", "slg"):
        v = fig.get(k)
        if not isinstance(v, float) or v != v:
            return [f"{k}: no figure ({v!r})"]
    if not fig["both"] > fig["slg"]:
        errs.append(f"both inputs {fig['both']:.4f} V not above the SLG inverter's {fig['slg']:.4f} V")
    for k in ("XT", "XF"):
        if not fig[k] < fig["both"]:
            errs.append(f"{k} alone {fig[k]:.4f} V not below both together {fig['both']:.4f} V")
    return errs


@pytest.mark.parametrize("cn", CORNERS)
def test_detector_threshold_above_the_slg_inverter(cn, tmp_path):
    fig = thresholds(cn, tmp_path)
    assert margin_errors(fig) == [], fig


@pytest.mark.parametrize("d", [1e-4, -1e-4, 0.0], ids=["above", "below", "equal"])
def test_margin_judge_each_side(d):
    """The judge on figures just above, just below and at the limit, and
    with the two compared figures in either order."""
    base = {"both": 0.6, "XT": 0.55, "XF": 0.56, "slg": 0.6 - d}
    assert (margin_errors(base) == []) == (d > 0)
    swapped = dict(base, both=base["slg"], slg=base["both"])
    assert (margin_errors(swapped) == []) == (d < 0 and swapped["XT"] < swapped["both"]
                                              and swapped["XF"] < swapped["both"])
    one = dict(base, slg=0.5, XF=0.6 + d)   # one input's threshold at, above, below both
    assert (margin_errors(one) == []) == (d < 0)


def test_margin_judge_missing_figure():
    assert margin_errors({"both": 0.6, "XT": 0.5, "XF": 0.5}) != []
    assert margin_errors({"both": float("nan"), "XT": 0.5, "XF": 0.5, "slg": 0.5}) != []


def test_bench_fails_without_netlist(tmp_path, monkeypatch):
    """A missing extracted netlist fails the bench (no figure, no pass)."""
    from iltri import extract
    monkeypatch.setattr(extract, "extracted_netlist", lambda c, rc: tmp_path / "none.spice")
    with pytest.raises((FileNotFoundError, SimError)):
        thresholds("typ", tmp_path / "run")


if __name__ == "__main__":
    import tempfile
    for cn in CORNERS:
        with tempfile.TemporaryDirectory() as d:
            fig = thresholds(cn, Path(d))
        print(cn, " ".join(f"{k} {v:.4f} V" for k, v in fig.items()), margin_errors(fig) or "ok")


# --- The fault cd_single_rail (Iltri specification, section 4.9) --------------------

CASES = Path(__file__).resolve().parent / "cases" / "func"
SINGLE_RAIL = sorted(CASES.glob("cd_single_rail-*.yaml"))


def single_rail_copy(case: Path, dest: Path) -> dict:
    """The cell's stick diagram and CDL copied into `dest` and patched by the
    case's two patches (deliberate test bugs); {suffix: patched copy}."""
    import shutil
    import subprocess

    import yaml

    from iltri.cells import cell_dir
    from iltri.spec import ROOT
    text = case.read_text()
    assert text.startswith("# Deliberate test bug"), case
    c = yaml.safe_load(text)
    assert c["cell"] == CD and c["fault"] == "cd_single_rail", c
    dest.mkdir(parents=True, exist_ok=True)
    out = {}
    for suffix in ("stick", "cdl"):
        patch = ROOT / c["patches"][suffix]
        ptext = patch.read_text()
        assert "deliberate test bug" in ptext.splitlines()[0].lower(), patch
        assert f"--- a/cells/{CD}/{CD}.{suffix}" in ptext, patch
        src = cell_dir(CD) / f"{CD}.{suffix}"
        out[suffix] = dest / src.name
        shutil.copyfile(src, out[suffix])
        res = subprocess.run(["patch", "--batch", "--silent", "--no-backup-if-mismatch",
                              str(out[suffix]), "-i", str(patch)], capture_output=True, text=True)
        assert res.returncode == 0, f"{patch} does not apply: {res.stdout}{res.stderr}"
        assert out[suffix].read_text() != src.read_text(), patch
    return out


def build_copy(stick: Path, dest: Path):
    """The copy's layout (the cell alone and between two taps) and its
    extracted netlist at each corner's RC corner, with the project's own
    layout and extraction code. Returns (wrap GDS, cells GDS, {corner: netlist})."""
    from iltri import extract as pex
    from iltri import layout
    from iltri.cells import CELLS
    from iltri.stick import compile_file

    compiled = {n: layout.compile_cell(n) for n in {*CELLS, "iltri_tap"}}
    compiled[CD] = compile_file(stick)
    dest.mkdir(parents=True, exist_ok=True)
    gds = layout.write_cell(compiled, CD, dest)
    wrap = layout.write_wrap(compiled, CD, dest)
    cells_gds = layout.write_all_cells(compiled, dest)
    nets = {}
    for cn in CORNERS:
        rc = corner(cn)["rc"]
        nets[cn] = dest / f"{CD}.{rc}.pex.spice"
        pex.extract(CD, rc, gds=gds, out=nets[cn])
    return wrap, cells_gds, nets


@pytest.mark.parametrize("case", SINGLE_RAIL, ids=lambda p: p.stem)
def test_single_rail_caught_by_function_only(case, tmp_path):
    """The patched copy (XF's gates on XT in schematic and layout): the
    kit's LVS matches it to its patched CDL, and the functional check of
    iltri/func.py (the one CI runs) fails it at both corners on S, while the
    unpatched cell's extracted netlist passes the same check."""
    import yaml

    from iltri import func, lvs
    expect = yaml.safe_load(case.read_text())["expect_fail"]
    copy = single_rail_copy(case, tmp_path / "src")
    wrap, cells_gds, nets = build_copy(copy["stick"], tmp_path / "gds")
    r = lvs.run_cell(CD, gds=wrap, cell_cdl=copy["cdl"], cells_gds=cells_gds,
                     run_dir=tmp_path / "lvs")
    assert r.ok, f"LVS of the single-rail copy: {r.line()}"
    for cn in CORNERS:
        bad = func.check(CD, cn, netlist=nets[cn], run_root=tmp_path / "func_bad")
        assert not bad.ok, bad.line()
        # a sample of S that differs from the model (step 2: XT 1, XF 0), not a run
        # that could not be made
        assert bad.kind == "vectors" and any(n.startswith(expect) for n in bad.notes), bad.line()
        good = func.check(CD, cn, run_root=tmp_path / "func_good")
        assert good.ok, good.line()
