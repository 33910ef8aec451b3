"""The functional check after extraction (Iltri specification, section 4.3):
every cell at the typical and the slow corner, the power-up steps, the report
(judged only when newer than its sources), and the deliberate test bugs of
tests/cases/func/ that it must catch."""
from __future__ import annotations

import math
import os
import re
import shutil
from pathlib import Path

import pytest
import yaml

from iltri import extract as pex
from iltri import fresh, func
from iltri.cells import CELLS, cell_dir, cell_module
from iltri.ngspice import cdl_to_spice, corner
from iltri.verilog import module_text

CASES = Path(__file__).parent / "cases" / "func"
LOGIC = [c for c in CELLS if cell_module(c).VECTORS]
NOLOGIC = [c for c in CELLS if not cell_module(c).VECTORS]


def load_case(name: str) -> dict:
    """A case file: TARGET (kind, cell), PATTERN, REPLACE."""
    text = (CASES / name).read_text()
    lines = text.splitlines()
    assert lines[0].startswith("# Deliberate test bug") or lines[0].startswith("# Limit case")
    case = {}
    for ln in lines:
        m = re.match(r"^(TARGET|PATTERN|REPLACE): (.*)$", ln)
        if m:
            case[m.group(1)] = m.group(2)
    kind, cell = case["TARGET"].split()
    return {"kind": kind, "cell": cell, "pattern": case["PATTERN"], "replace": case["REPLACE"]}


def apply_case(case: dict, text: str) -> str:
    new, n = re.subn(case["pattern"], case["replace"].replace(r"\n", "\n"), text,
                     count=1, flags=re.M)
    assert n == 1, f"pattern {case['pattern']!r} matched nothing"
    return new


def _netlist_copy(case: dict, tmp_path: Path, rc: str = "nom") -> Path:
    src = pex.extracted_netlist(case["cell"], rc)
    dst = tmp_path / f"copy_{src.name}"
    dst.write_text(apply_case(case, src.read_text()))
    return dst


_MISS = re.compile(r"^step (\d+) (\S+): ngspice (\S+), Verilog (\S+), expected (\S+)$")


def _misses(v: func.Verdict) -> list[tuple]:
    out = [m.groups() for m in map(_MISS.match, v.notes) if m]
    return out


# ------------------------------------------------------------- every cell
@pytest.mark.parametrize("corner_name", func.CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_cell(cell, corner_name, tmp_path):
    v = func.check(cell, corner_name, run_root=tmp_path)
    assert v.ok, v.line()


def check_report() -> None:
    """build/reports/func.txt (from `python3 -m iltri.func`): newer than
    everything it was made from, and PASS for every cell at every corner."""
    path = func.report_path()
    fresh.require_fresh(path, func.report_sources(), remedy="python3 -m iltri.func")
    text = path.read_text()
    for cell in CELLS:
        for c in func.CORNERS:
            assert re.search(rf"^{cell}\s+{c}\s+\S+\s+PASS", text, re.M), f"{cell} {c}"
    assert "FAIL" not in text


def test_report():
    check_report()


def _old_report(tmp_path: Path, monkeypatch) -> Path:
    """A copy of the report dated before its sources, put in the report's place."""
    src = func.report_path()
    assert src.is_file(), f"{src} (run `python3 -m iltri.func`)"
    old = tmp_path / "func.txt"
    shutil.copyfile(src, old)
    os.utime(old, ns=(10**18, 10**18))          # 2001: older than every source
    monkeypatch.setattr(func, "report_path", lambda: old)
    return old


def test_report_older_than_its_sources_fails(tmp_path, monkeypatch):
    _old_report(tmp_path, monkeypatch)
    with pytest.raises(fresh.StaleOutput, match="older than"):
        check_report()


def test_report_older_than_a_touched_source_fails(tmp_path, monkeypatch):
    """A copy of one source (the SLG cell's .py) touched after the report."""
    rep = tmp_path / "func.txt"
    shutil.copyfile(func.report_path(), rep)
    src = tmp_path / "iltri_slg_and2_x1.py"
    shutil.copyfile(cell_dir("iltri_slg_and2_x1") / "iltri_slg_and2_x1.py", src)
    t = rep.stat().st_mtime_ns
    os.utime(src, ns=(t + 10**9, t + 10**9))
    real = func.report_sources()
    monkeypatch.setattr(func, "report_path", lambda: rep)
    monkeypatch.setattr(func, "report_sources", lambda: real + [src])
    os.utime(rep, ns=(t, t))
    with pytest.raises(fresh.StaleOutput, match="iltri_slg_and2_x1.py"):
        check_report()
    os.utime(src, ns=(t, t))                    # as old as the report: judged
    fresh.require_fresh(rep, [src])


def test_report_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(func, "report_path", lambda: tmp_path / "none.txt")
    with pytest.raises(fresh.StaleOutput, match="missing"):
        check_report()


def test_stale_report_without_ngspice_fails(tmp_path, monkeypatch):
    """ngspice gone from PATH and an old report: the report test fails (it
    does not pass on what an earlier run wrote)."""
    _old_report(tmp_path, monkeypatch)
    b = _bin_with(tmp_path, {"iverilog": None, "vvp": None})
    monkeypatch.setenv("PATH", str(b))
    assert shutil.which("ngspice") is None
    with pytest.raises(fresh.StaleOutput):
        check_report()


# ------------------------------------------------------------- the judges' limits
def test_levels_at_limits():
    for c in func.CORNERS:
        vdd = corner(c)["vdd_v"]
        e = 1e-6
        assert func.level(func.HI_FRAC * vdd + e, vdd) == "1"
        assert func.level(func.HI_FRAC * vdd - e, vdd) == "u"
        assert func.level(func.HI_FRAC * vdd, vdd) == "u"
        assert func.level(func.LO_FRAC * vdd - e, vdd) == "0"
        assert func.level(func.LO_FRAC * vdd + e, vdd) == "u"
        assert func.level(func.LO_FRAC * vdd, vdd) == "u"
        assert func.level(math.nan, vdd) == "u"


def test_dc_judge_at_limits():
    lim = func.DC_LIMIT_A
    assert func.dc_judge(lim * 0.99, 0, 0) == []
    assert func.dc_judge(lim * 1.01, 0, 0)
    assert func.dc_judge(lim, 0, 0)
    assert func.dc_judge(math.nan, 0, 0)
    assert func.dc_judge(0.0, 1, 0)


@pytest.mark.parametrize("cell", LOGIC)
def test_compare_refuses_undecided_x_z(cell):
    """An undecided ngspice level, an x or z of the model, or a disagreement is a miss."""
    exp = [{p: str(st["out"][p]) for p in cell_module(cell).SAMPLE} for st in cell_module(cell).VECTORS]
    assert func.compare(cell, exp, exp) == []
    p = cell_module(cell).SAMPLE[0]
    for bad_s, bad_v in (("u", None), (None, "x"), (None, "z")):
        s = [dict(d) for d in exp]
        vl = [dict(d) for d in exp]
        if bad_s:
            s[0][p] = bad_s
        if bad_v:
            vl[0][p] = bad_v
        assert func.compare(cell, s, vl), (bad_s, bad_v)
    flipped = [dict(d) for d in exp]
    flipped[0][p] = "1" if exp[0][p] == "0" else "0"
    assert func.compare(cell, flipped, flipped)            # both agree, expected differs
    assert func.compare(cell, exp, flipped)                # the two disagree
    assert func.compare(cell, exp[:-1], exp)               # a step missing


# ------------------------------------------------------------- power-up
@pytest.mark.parametrize("cell", LOGIC)
def test_powerup_steps(cell):
    """Every logic cell has power-up steps; inputs they do not set stay x in
    the testbench, and the expected values cover every SAMPLE pin."""
    pu = func.powerup(cell)
    assert pu and all(set(s["out"]) == set(cell_module(cell).SAMPLE) for s in pu)
    assert set(pu[0]["in"]) < set(func._pins(cell)[0])            # some input unset
    tb = func.testbench(cell)
    assert re.search(r'\$display\("P 0 ', tb)
    before = tb.split('$display("P 0 ')[0]
    assert not re.search(r"^\s+\w+ = 1'b", before, re.M)   # nothing assigned before the first sample


def test_powerup_of_the_slg_is_x_then_isolate():
    pu = func.powerup("iltri_slg_and2_x1")
    assert [s["in"] for s in pu] == [{}, {"PC": 1, "EV": 0}]
    assert all(v == "x" for s in pu for v in s["out"].values())


@pytest.mark.parametrize("cell", LOGIC)
def test_powerup_judge(cell):
    pu = func.powerup(cell)
    exp = [dict(s["out"]) for s in pu]
    assert func.compare_powerup(cell, exp) == []
    p = cell_module(cell).SAMPLE[0]
    for bad in ("0", "1", "z"):
        got = [dict(d) for d in exp]
        got[-1][p] = bad
        assert func.compare_powerup(cell, got), bad
    assert func.compare_powerup(cell, exp[:-1])                   # a step missing


def test_powerup_not_judged_in_ngspice():
    """The ngspice deck runs the power-up steps (unset inputs at their
    step-0 level) and measures only the vector steps, at the same times as
    the testbench."""
    cell = "iltri_slg_and2_x1"
    deck, meas = func.vector_deck(cell, "typ", Path("x.spice"))
    n_pu, n = len(func.powerup(cell)), len(func.steps(cell))
    assert len(meas) == n * len(cell_module(cell).SAMPLE)
    t0 = func.sample_times_ns(1, n_pu)[0]
    assert f"s0_qt find v(QT) at={t0}n" in deck
    assert f".tran {func.TSTEP_NS}n {(n_pu + n) * func.STEP_NS}n" in deck
    tb = func.testbench(cell)
    before = tb.split('$display("S 0 ')[0]
    assert math.isclose(sum(float(x) for x in re.findall(r"#([0-9.]+);", before)), t0)


# ------------------------------------------------------------- deliberate test bugs
def test_verilog_initial_state_zero(tmp_path):
    """The model copy's XF starts at 0, not x: every vector step still agrees,
    but the power-up steps catch it, and the whole check fails."""
    case = load_case("verilog_initial_state_zero.sub")
    assert case["kind"] == "verilog"
    cell = case["cell"]
    model = apply_case(case, module_text(cell))
    exp = [{p: str(st["out"][p]) for p in cell_module(cell).SAMPLE} for st in cell_module(cell).VECTORS]
    pu_ok: list = []
    assert func.compare(cell, exp, func.verilog_samples(cell, tmp_path / "unpatched", None, pu_ok)) == []
    assert func.compare_powerup(cell, pu_ok) == []
    pu_bad: list = []
    assert func.compare(cell, exp, func.verilog_samples(cell, tmp_path / "patched", model, pu_bad)) == []
    assert func.compare_powerup(cell, pu_bad)
    v = func.check_vectors(cell, "typ", model=model, run_root=tmp_path / "check")
    assert not v.ok
    assert any(n.startswith("power-up 0 XF: Verilog 0, expected x") for n in v.notes), v.line()
    assert not _misses(v), v.line()                 # only the power-up misses


def test_verilog_isolate_no_hold(tmp_path):
    """The model copy's isolate does not hold: iverilog misses the expected
    values, and the whole check fails on the model side."""
    case = load_case("verilog_isolate_no_hold.sub")
    assert case["kind"] == "verilog"
    cell = case["cell"]
    model = apply_case(case, module_text(cell))
    exp = [{p: str(st["out"][p]) for p in cell_module(cell).SAMPLE} for st in cell_module(cell).VECTORS]
    assert func.compare(cell, exp, func.verilog_samples(cell, tmp_path / "unpatched")) == []
    assert func.compare(cell, exp, func.verilog_samples(cell, tmp_path / "patched", model))
    v = func.check_vectors(cell, "typ", model=model, run_root=tmp_path / "check")
    assert not v.ok
    assert any(s == e and vl != e for _, _, s, vl, e in _misses(v)), v.line()


@pytest.mark.parametrize("cell", [c for c in LOGIC if hasattr(cell_module(c), "FUNCTION_OF")])
def test_vectors_have_data_arriving_in_evaluate(cell):
    """Every valid code of a DR-SLG gate also arrives while the gate is
    already in evaluate (Iltri specification, section 4.3): a step in
    evaluate with spacer inputs expects both nodes high, and the step where
    the code's last input arrives in evaluate expects the code's result."""
    m = cell_module(cell)
    vec = m.VECTORS
    seen = set()
    for k in range(1, len(vec)):
        prev, st = vec[k - 1]["in"], vec[k]["in"]
        if not (prev["PC"] == prev["EV"] == st["PC"] == st["EV"] == 1):
            continue
        code = {}
        for i in m.INPUTS:
            t, f = st[f"{i}T"], st[f"{i}F"]
            if t + f != 1:
                break
            code[i] = t
        else:
            was_spacer_somewhere = any(prev[f"{i}T"] + prev[f"{i}F"] == 0 for i in m.INPUTS)
            if was_spacer_somewhere:
                q = m.FUNCTION_OF(code)
                assert vec[k]["out"]["XT"] == 1 - q and vec[k]["out"]["XF"] == q
                seen.add(tuple(sorted(code.items())))
    assert len(seen) == 2 ** len(m.INPUTS), f"codes arriving in evaluate: {sorted(seen)}"


def test_verilog_late_evaluation(tmp_path):
    """The model copy reads continuously assigned paths in its always block
    (the landed model): data that arrives in evaluate is seen one event late,
    iverilog misses the expected values of those steps, and the whole check
    fails on the model side."""
    case = load_case("verilog_late_evaluation.sub")
    assert case["kind"] == "verilog"
    cell = case["cell"]
    model = apply_case(case, module_text(cell))
    assert "wire path_t" in model and "reg bad;" in model
    m = cell_module(cell)
    exp = [{p: str(st["out"][p]) for p in m.SAMPLE} for st in m.VECTORS]
    assert func.compare(cell, exp, func.verilog_samples(cell, tmp_path / "unpatched")) == []
    bad = func.compare(cell, exp, func.verilog_samples(cell, tmp_path / "patched", model))
    assert bad
    # every miss is a step in evaluate (PC=EV=1) where data arrived
    for line in bad:
        k = int(re.match(r"step (\d+)", line).group(1))
        assert m.VECTORS[k]["in"]["PC"] == m.VECTORS[k]["in"]["EV"] == 1, line
    v = func.check_vectors(cell, "typ", model=model, run_root=tmp_path / "check")
    assert not v.ok
    assert any(s == e and vl != e for _, _, s, vl, e in _misses(v)), v.line()


@pytest.mark.parametrize("corner_name", func.CORNERS)
def test_netlist_gate_moved(corner_name, tmp_path):
    """A device gate moved in the extracted netlist copy: ngspice misses the
    expected values where the model does not."""
    case = load_case("netlist_gate_moved.sub")
    assert case["kind"] == "netlist"
    rc = corner(corner_name)["rc"]
    copy = _netlist_copy(case, tmp_path, rc)
    v = func.check_vectors(case["cell"], corner_name, netlist=copy, run_root=tmp_path / "bug")
    assert not v.ok
    assert any(vl == e and s != e for _, _, s, vl, e in _misses(v)), v.line()


@pytest.mark.parametrize("corner_name", func.CORNERS)
def test_dc_device_added(corner_name, tmp_path):
    case = load_case("dc_device_added.sub")
    copy = _netlist_copy(case, tmp_path, corner(corner_name)["rc"])
    v = func.check_dc(case["cell"], corner_name, netlist=copy, run_root=tmp_path)
    assert not v.ok
    assert any("supply current" in n for n in v.notes) and any("CDL" in n for n in v.notes)


def test_dc_leak_limits(tmp_path):
    """1.008 nA fails, 0.992 nA passes (typical corner, 1.20 V)."""
    verdicts = []
    for name in ("dc_leak_above_limit.sub", "dc_leak_below_limit.sub"):
        case = load_case(name)
        d = tmp_path / name.split(".")[0]
        d.mkdir()
        verdicts.append(func.check_dc(case["cell"], "typ", netlist=_netlist_copy(case, d),
                                      run_root=d))
    va, vb = verdicts
    assert not va.ok, va.line()
    assert vb.ok, vb.line()


# ------------------------------------------------------------- checks that cannot run
def _cdl_netlist(cell: str, tmp_path: Path) -> Path:
    """The cell's CDL as an ngspice netlist: lets the tool-failure tests reach
    the simulators without depending on the extraction."""
    p = tmp_path / f"{cell}.cdl.spice"
    p.write_text(cdl_to_spice((cell_dir(cell) / f"{cell}.cdl").read_text()))
    return p


@pytest.mark.parametrize("cell", CELLS)
def test_missing_netlist(cell, tmp_path):
    v = func.check(cell, "typ", netlist=tmp_path / "none.spice", run_root=tmp_path)
    assert not v.ok and any("not found" in n for n in v.notes), v.line()


def _bin_with(tmp_path: Path, tools: dict[str, str | None]) -> Path:
    """A PATH folder holding only the named tools: a real one (None) or a script text."""
    b = tmp_path / "bin"
    b.mkdir()
    for name, script in tools.items():
        if script is None:
            (b / name).symlink_to(shutil.which(name))
        else:
            (b / name).write_text(script)
            os.chmod(b / name, 0o755)
    return b


GARBLED = "#!/bin/sh\necho 'ngspice-like noise'\necho 's0_qt = ###'\necho 'imax = 1..2'\nexit 0\n"


@pytest.mark.parametrize("cell", CELLS)
def test_garbled_ngspice_output(cell, tmp_path, monkeypatch):
    net = _cdl_netlist(cell, tmp_path)
    b = _bin_with(tmp_path, {"ngspice": GARBLED, "iverilog": None, "vvp": None})
    monkeypatch.setenv("PATH", str(b))
    v = func.check(cell, "typ", netlist=net, run_root=tmp_path / "run")
    assert not v.ok and any("SimError" in n for n in v.notes), v.line()


@pytest.mark.parametrize("cell", LOGIC)
def test_missing_iverilog(cell, tmp_path, monkeypatch):
    net = _cdl_netlist(cell, tmp_path)
    b = _bin_with(tmp_path, {"ngspice": None, "vvp": None})
    monkeypatch.setenv("PATH", str(b))
    v = func.check_vectors(cell, "typ", netlist=net, run_root=tmp_path / "run")
    assert not v.ok and any("iverilog not found" in n for n in v.notes), v.line()


@pytest.mark.parametrize("cell", LOGIC)
def test_model_that_does_not_compile(cell, tmp_path):
    net = _cdl_netlist(cell, tmp_path)
    model = module_text(cell).replace("endmodule", "")
    v = func.check_vectors(cell, "typ", netlist=net, model=model, run_root=tmp_path / "run")
    assert not v.ok and any("iverilog failed" in n for n in v.notes), v.line()


@pytest.mark.parametrize("cell", LOGIC)
def test_garbled_vvp_output(cell, tmp_path, monkeypatch):
    """A simulator run that prints only part of the samples fails."""
    net = _cdl_netlist(cell, tmp_path)
    p = cell_module(cell).SAMPLE[0]
    b = _bin_with(tmp_path, {"ngspice": None, "iverilog": None,
                             "vvp": f"#!/bin/sh\necho 'S 0 {p} 1'\necho 'S 1 {p} q'\nexit 0\n"})
    monkeypatch.setenv("PATH", str(b))
    v = func.check_vectors(cell, "typ", netlist=net, run_root=tmp_path / "run")
    assert not v.ok and any("vvp output incomplete" in n for n in v.notes), v.line()


@pytest.mark.parametrize("cell", NOLOGIC)
def test_dc_without_cdl(cell, tmp_path, monkeypatch):
    """The DC test's device count needs the CDL: without it the test fails."""
    net = tmp_path / f"{cell}.spice"
    net.write_text(f".subckt {cell} {' '.join(n for n, _ in cell_module(cell).PORTS)}\n.ends\n")
    monkeypatch.setattr(pex, "cell_dir", lambda name: tmp_path / "nothing")
    v = func.check_dc(cell, "typ", netlist=net, run_root=tmp_path / "run")
    assert not v.ok and any("CDL not found" in n for n in v.notes), v.line()


# --- worst values judged or reported: unequal inputs, both orders -----------------
@pytest.mark.parametrize("order", [1, -1])
def test_margins_pick_lowest_one_and_highest_zero(order):
    volts = [(0.91, 1, "QT"), (0.87, 2, "XF"), (0.02, 3, "QF"), (0.05, 4, "XT")][::order]
    ones, zeros = func.margins(volts)
    assert ones == (0.87, 2, "XF")
    assert zeros == (0.05, 4, "XT")


@pytest.mark.parametrize("imax,imin,want", [(2e-9, -1e-10, 2e-9), (1e-10, -2e-9, 2e-9),
                                            (-1e-10, -2e-9, 2e-9), (2e-9, 1e-10, 2e-9)])
def test_largest_current_either_sign_either_order(imax, imin, want):
    assert func.largest_current(imax, imin) == want
    assert func.largest_current(imin, imax) == want


# ------------------------------------------- a fault that only the function shows
# tests/cases/func/<fault>-<cell>.yaml: a deliberate test bug changing both of a
# cell's sources (schematic() and the stick file) so that layout and schematic
# still agree. The case's diff is applied to a copy of the project's sources;
# the copy's CDL is written from the patched schematic() in the Hdl21
# environment, its layout compiled from the patched stick file, LVS run on the
# two (it must match: the fault is not one LVS can see), the layout extracted
# at each corner's RC corner and the functional check run on it (it must fail
# on the vectors). The same steps on the unpatched copy must pass.
# the cases that hold a diff over a cell's two sources (the other YAML cases of
# the folder name patches of their own and have their own test: each YAML
# case is of one kind or the other, see test_yaml_cases_are_of_a_known_kind)
SOURCE_SWAPS = sorted(p for p in CASES.glob("*.yaml") if "diff" in yaml.safe_load(p.read_text()))


def test_yaml_cases_are_of_a_known_kind():
    kinds = {p.name: sorted(set(yaml.safe_load(p.read_text())) & {"diff", "patches"})
             for p in CASES.glob("*.yaml")}
    assert kinds and all(len(k) == 1 for k in kinds.values()), kinds
    assert any(k == ["diff"] for k in kinds.values())
COPIED = ("iltri", "spec", "cells")


def load_swap(path: Path) -> dict:
    import yaml

    text = path.read_text()
    head = "\n".join(text.splitlines()[:3]).lower()
    assert "deliberate test bug" in head, f"{path}: first lines must say so"
    case = yaml.safe_load(text)
    assert path.stem == f"{case['fault']}-{case['cell']}", path.name
    return case


def _project_copy(dest: Path, diff: str | None) -> Path:
    """A copy of the project's sources (package, specification, cells) in
    dest/src, with the case's diff applied when one is given."""
    import subprocess

    from iltri.spec import ROOT

    root = dest / "src"
    for d in COPIED:
        shutil.copytree(ROOT / d, root / d, ignore=shutil.ignore_patterns("__pycache__"))
    if diff is not None:
        (dest / "case.diff").write_text(diff)
        r = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-d", str(root),
                            "-i", str(dest / "case.diff")], capture_output=True, text=True)
        assert r.returncode == 0, f"the case's diff does not apply: {r.stdout}{r.stderr}"
    return root


def _cdl_of_copy(root: Path, cell: str, dest: Path) -> Path:
    """The CDL of `cell` written from the copy's schematic() (the schematic
    step's own export and converter, run on the copy)."""
    import json
    import subprocess

    from iltri import schematic

    py = schematic.VENV / "bin" / "python"
    assert py.is_file(), f"Hdl21 environment missing: {py}"
    env = dict(os.environ, PYTHONPATH=str(root))
    r = subprocess.run([str(py), "-m", "iltri.schematic", "--hdl21-json", cell], cwd=root,
                       env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-3000:]
    data = json.loads(r.stdout)[cell]
    ports = [p for p, _ in cell_module(cell).PORTS]
    assert data["module"] == cell and data["ports"] == ports, data["ports"]
    out = dest / f"{cell}.cdl"
    out.write_text(schematic.cdl_text(cell, schematic.spice_to_cdl(cell, data["spice"], ports)))
    return out


def _build_copy(root: Path, cell: str, dest: Path):
    """LVS result and functional verdicts (one a corner) of the copy."""
    from iltri import layout, lvs

    cdl = _cdl_of_copy(root, cell, dest)
    compiled = {n: layout.compile_cell(n) for n in {*CELLS, layout.TAP}}
    compiled[cell] = layout.compile_cell(cell, root / "cells" / cell / f"{cell}.stick")
    gds_dir = dest / "gds"
    gds_dir.mkdir()
    wrap = layout.write_wrap(compiled, cell, gds_dir)
    cells_gds = layout.write_all_cells(compiled, gds_dir)
    gds = layout.write_cell(compiled, cell, gds_dir)
    res = lvs.run_cell(cell, gds=wrap, cell_cdl=cdl, run_dir=dest / "lvs", cells_gds=cells_gds)
    verdicts = {}
    for k in func.CORNERS:
        rc = corner(k)["rc"]
        net = dest / f"{cell}.{rc}.pex.spice"
        pex.extract(cell, rc, gds=gds, out=net)
        verdicts[k] = func.check_vectors(cell, k, netlist=net, run_root=dest / "func")
    return cdl, res, verdicts


def _swapped_back(lines: list[str], a: str, b: str) -> list[str]:
    out = []
    for ln in lines:
        t = ln.split()
        if t and t[0][:1].upper() == "M":
            t[1:5] = [{a: b, b: a}.get(n, n) for n in t[1:5]]
        out.append(" ".join(t))
    return out


@pytest.mark.parametrize("case_file", SOURCE_SWAPS, ids=[p.stem for p in SOURCE_SWAPS])
def test_source_swap_caught(case_file, tmp_path):
    case = load_swap(case_file)
    cell = case["cell"]
    root = _project_copy(tmp_path, case["diff"])
    cdl, res, verdicts = _build_copy(root, cell, tmp_path)
    # the schematic changed by the swap alone: PC and EV exchanged on the
    # device lines, the .SUBCKT line as it was
    from iltri.schematic import committed_cdl

    old = [ln for ln in committed_cdl(cell).read_text().splitlines() if not ln.startswith("*")]
    new = [ln for ln in cdl.read_text().splitlines() if not ln.startswith("*")]
    assert new != old
    assert _swapped_back(new, "PC", "EV") == [" ".join(ln.split()) for ln in old]
    # layout and schematic still agree: LVS cannot see it
    assert res.ok, res.line()
    # the functional check fails at every corner, on the vectors, not by an error
    for k, v in verdicts.items():
        assert not v.ok, f"{k}: {v.line()}"
        assert _misses(v), f"{k}: failed without a vector miss: {v.notes}"


def test_source_swap_unpatched_passes(tmp_path):
    """The same steps on the unpatched copy: LVS matches, the functional
    check passes at every corner (what fails above is the fault)."""
    case = load_swap(SOURCE_SWAPS[0])
    root = _project_copy(tmp_path, None)
    _, res, verdicts = _build_copy(root, case["cell"], tmp_path)
    assert res.ok, res.line()
    for k, v in verdicts.items():
        assert v.ok, f"{k}: {v.line()}"
