"""The routed block (Iltri specification, section 4.7): reads the products of
`python3 -m iltri.block` (run by the build before the tests) and fails if any
is missing. Each gate is also run on copies of its input with a deliberate
bug from tests/cases/block/ applied, removed, or garbled, and must fail.
The block's netlist is generated from the cells' data: it is tested on the
library's CELLS and on made-up cells added to a patched copy of CELLS.

The kit's DRC and LVS of the merged GDS run once, in the build; their
verdicts are read from build/reports/block.json (`block.check_signoff`: it
must be present, parse, be newer than the GDS, the CDL and their sources,
and have judged these very files). The gates that run the kit (drc_run,
lvs_run) still run it on every damaged copy; the clean copy of a case is
the build's input byte for byte, whose verdict is read from the file."""
from __future__ import annotations

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from iltri import block, drc, lvs
from iltri.cells import CELLS, cell_module
from iltri.spec import BUILD, spec

RUN = BUILD / "block"
REPORT = BUILD / "reports" / "block.txt"
SIGNOFF = BUILD / "reports" / block.SIGNOFF_JSON
RUN_KINDS = {"drc_run": "drc", "lvs_run": "lvs"}     # the gates that run the kit
CASES = sorted((Path(__file__).parent / "cases" / "block").glob("*.case"))

# The files each gate reads, relative to the run folder
GATE_INPUTS = {
    "used": ["used.sdc", "openroad.log"],
    "timing": [f"{k}.{c}.rpt" for c in block.corners() for k in ("endpoints", "limits")],
    "drc": [str(f) for f in block.drc_files(Path())],      # judged as iltri.drc judges
    "lvs": [str(f) for f in block.lvs_files(Path())],      # judged as iltri.lvs judges
    "lvs_run": [f"{block.TOP}.gds", f"{block.TOP}.cdl"],   # runs the kit's LVS
    "drc_run": [f"{block.TOP}.gds"],                        # runs the kit's DRC
    "drt": ["openroad.log"],
    "netlist": [f"{block.TOP}.routed.v"],                   # the plan from CELLS, fanout
}


def _copy(files, dst: Path) -> Path:
    for f in files:
        src = RUN / f
        assert src.is_file(), f"block run product missing: {src}"
        (dst / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(src, dst / f)
    return dst


def read_case(path: Path) -> dict:
    """A case file: comment header, `check:`, `file:`, `expect:`, then
    `replace:`/`regex:` and `with:` pairs; other lines continue the value above."""
    case = {"ops": []}
    key = None
    for line in path.read_text().splitlines():
        m = re.match(r"(check|file|expect|replace|regex|with|box):(?: (.*))?$", line)
        if line.startswith("#") and key is None:
            continue
        if m:
            key, val = m[1], m[2] or ""
            if key in ("replace", "regex"):
                case["ops"].append([key, val, None])
            elif key == "box":
                case["ops"].append([key, val, ""])
            elif key == "with":
                assert case["ops"] and case["ops"][-1][2] is None, f"{path.name}: with: without a pattern"
                case["ops"][-1][2] = val
            else:
                case[key] = val
        elif key == "with":
            case["ops"][-1][2] += "\n" + line
        elif key in ("replace", "regex"):
            case["ops"][-1][1] += "\n" + line
        else:
            raise AssertionError(f"{path.name}: cannot read {line!r}")
    assert case.get("check") in GATE_INPUTS and case.get("expect") in ("pass", "fail"), path.name
    assert case["ops"] and all(o[2] is not None for o in case["ops"]), path.name
    return case


def apply_case(case: dict, run: Path) -> None:
    f = run / case["file"]
    if f.suffix == ".gds":
        return _apply_gds(case, f)
    text = f.read_text()
    for kind, pat, new in case["ops"]:
        if kind == "replace":
            assert pat in text, f"patch does not apply: {pat!r} not in {case['file']}"
            text = text.replace(pat, new)
        else:
            text, n = re.subn(pat, new, text)
            assert n, f"patch does not apply: /{pat}/ not in {case['file']}"
    f.write_text(text)


def _apply_gds(case: dict, f: Path) -> None:
    """`box: <layer>/<datatype> x0 y0 x1 y1` (um) adds a rectangle to the top cell."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(f))
    for kind, spec_, _ in case["ops"]:
        assert kind == "box", f"{kind}: not a GDS patch"
        ld, *xy = spec_.split()
        layer, dt = map(int, ld.split("/"))
        ly.top_cell().shapes(ly.layer(layer, dt)).insert(kdb.DBox(*map(float, xy)))
    ly.write(str(f))


# --- The block run itself ----------------------------------------------------------------
def test_real_inputs_present():
    missing = block.real_inputs().missing
    assert not missing, f"inputs of the block missing: {missing}"


def test_block_report_passes():
    assert REPORT.is_file(), f"{REPORT} missing: run python3 -m iltri.block"
    text = REPORT.read_text()
    assert "STAND-INS" not in text
    assert re.search(r"^RESULT: PASS$", text, re.M), text


@pytest.fixture(scope="module")
def signoff():
    return block.check_signoff(SIGNOFF, RUN)


def _build_verdict_covers(kind: str, run: Path, signoff) -> None:
    """The build ran gate `kind` on exactly the files in `run`, and it passed:
    the verdict file is fresh, its verdict a pass, and it hashed these files."""
    data, probs = signoff
    assert not probs, probs
    verdict = data[RUN_KINDS[kind]]
    assert verdict["passed"], verdict
    assert not verdict.get("reasons") and not verdict.get("problems"), verdict
    for f in GATE_INPUTS[kind]:
        role = "gds" if f.endswith(".gds") else "cdl"
        assert block._sha256(run / f) == data["files"][role]["sha256"], \
            f"{f}: not the file the build's {kind} judged"


@pytest.mark.parametrize("kind", sorted(GATE_INPUTS))
def test_gate_passes_on_run(kind, tmp_path, signoff):
    run = _copy(GATE_INPUTS[kind], tmp_path)
    if kind in RUN_KINDS:           # run once by the build: its verdict is read
        _build_verdict_covers(kind, run, signoff)
    else:
        assert block.gate(kind, run) == []


def test_signoff_agrees_with_run_folders(signoff):
    """The build's stored DRC and LVS run folders, judged again, pass."""
    _, probs = signoff
    assert not probs, probs
    assert block.gate("drc", RUN) == [] and block.gate("lvs", RUN) == []


@pytest.fixture
def fake_signoff(tmp_path):
    """A sign-off verdict file over copies of the build's judged files: fresh."""
    run = tmp_path / "run"
    dst = block.signoff_judged(run)
    for k, f in block.signoff_judged(RUN).items():
        assert f.is_file(), f"block run product missing: {f}"
        dst[k].parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(f, dst[k])
    v = drc.Verdict(target=str(run / f"{block.TOP}.gds"), top=block.TOP, passed=True, rc=0)
    rep = tmp_path / "block.json"
    rep.write_text(json.dumps(block.signoff_dict(run, {"drc": v, "lvs": []})))
    return rep, run


def test_fresh_fake_signoff_has_no_problem(fake_signoff):
    assert block.check_signoff(*fake_signoff)[1] == []


def older(path: Path, than: Path) -> None:
    t = than.stat().st_mtime
    os.utime(path, (t - 10, t - 10))


@pytest.mark.parametrize("change", ["missing", "garbled", "no_lvs", "older_than_gds",
                                    "older_than_source", "older_than_stick", "gds_changed",
                                    "cdl_changed", "lvsdb_changed", "other_run", "other_top"])
def test_bad_signoff_fails(change, fake_signoff, tmp_path):
    rep, run = fake_signoff
    gds, cdl = run / f"{block.TOP}.gds", run / f"{block.TOP}.cdl"
    if change == "missing":
        rep.unlink()
    elif change == "garbled":
        rep.write_text(rep.read_text()[:50])
    elif change == "no_lvs":
        data = json.loads(rep.read_text())
        del data["lvs"]
        rep.write_text(json.dumps(data))
    elif change == "older_than_gds":
        older(rep, gds)
    elif change == "older_than_source":
        older(rep, block.FLOW_DIR / "block.tcl")
    elif change == "older_than_stick":      # a stick diagram changed, the cells' GDS not remade
        older(rep, Path(block.ROOT) / "cells" / "iltri_inv_x1" / "iltri_inv_x1.stick")
    elif change == "other_top":
        data = json.loads(rep.read_text())
        data["top"] = "another_block"
        rep.write_text(json.dumps(data))
    elif change in ("gds_changed", "cdl_changed", "lvsdb_changed"):
        f = {"gds_changed": gds, "cdl_changed": cdl,
             "lvsdb_changed": block.lvs_dir(run) / f"{block.TOP}.lvsdb"}[change]
        f.write_bytes(f.read_bytes() + b"\n")
        older(f, rep)
    else:
        other = tmp_path / "other"
        shutil.copytree(run, other)
        run = other
    _, probs = block.check_signoff(rep, run)
    assert probs, f"{change}: the sign-off verdict file was accepted"


def test_timing_reported_at_each_corner():
    text = REPORT.read_text() if REPORT.is_file() else ""
    for c in block.corners():
        rc = spec()["block"]["corner_rc"][c]
        m = re.search(rf"^timing {c} \(RC {rc}, .*setup WNS (-?[\d.]+) .*hold WNS (-?[\d.]+) .*"
                      rf"max slew ([\d.]+)/.*max cap ([\d.]+)/", text, re.M)
        assert m, f"no timing line for corner {c} in {REPORT}"


def test_block_uses_every_row_cell():
    _, insts = block.parse_routed_verilog((RUN / f"{block.TOP}.routed.v").read_text())
    used = {c for c, _, _ in insts}
    assert set(CELLS) <= used, f"row cells not in the block: {set(CELLS) - used}"


def test_block_cdl_follows_routed_netlist():
    _, insts = block.parse_routed_verilog((RUN / f"{block.TOP}.routed.v").read_text())
    cdl = (RUN / f"{block.TOP}.cdl").read_text()
    body = cdl.split(f".SUBCKT {block.TOP} ", 1)[1]
    calls = re.findall(r"^X(\S+) (.*) (\S+)$", body, re.M)
    assert {(n, c) for n, _, c in calls} == {(i, c) for c, i, _ in insts}
    for name, nets, cell in calls:
        pins = [p for p, _ in cell_module(cell).PORTS]
        assert len(nets.split()) == len(pins), name
        assert block.subckt_pins(cdl, cell) == pins


def test_rc_per_corner_differs():
    caps = {c: block.spef_total_cap(RUN / f"{block.TOP}.{c}.spef") for c in block.corners()}
    assert all(v for v in caps.values()), caps
    assert len(set(caps.values())) == len(caps), f"corners extracted alike: {caps}"


# --- The gates on deliberate bugs ---------------------------------------------------------
@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_case(case, tmp_path, signoff):
    c = read_case(case)
    run = _copy(GATE_INPUTS[c["check"]], tmp_path)
    if c["check"] in RUN_KINDS:     # the unpatched copy is the build's input: read its verdict
        _build_verdict_covers(c["check"], run, signoff)
    else:
        assert block.gate(c["check"], run) == [], "the unpatched copy must pass"
    apply_case(c, run)
    probs = block.gate(c["check"], run)
    if c["expect"] == "fail":
        assert probs, f"{case.name}: the {c['check']} check missed the bug"
    else:
        assert probs == [], probs


@pytest.mark.parametrize("kind", sorted(GATE_INPUTS))
def test_gate_input_removed(kind, tmp_path):
    for f in GATE_INPUTS[kind]:
        run = _copy(GATE_INPUTS[kind], tmp_path / f.replace("/", "_"))
        (run / f).unlink()
        assert block.gate(kind, run), f"{kind} passed without {f}"


@pytest.mark.parametrize("kind", sorted(GATE_INPUTS))
def test_gate_input_garbled(kind, tmp_path):
    for f in GATE_INPUTS[kind]:
        run = _copy(GATE_INPUTS[kind], tmp_path / f.replace("/", "_"))
        data = (run / f).read_bytes()
        (run / f).write_bytes(data[: len(data) // 2] + b"\x00\xff garbled \x00\n")
        assert block.gate(kind, run), f"{kind} passed on a garbled {f}"


def test_block_lvs_ports_in_cdl_order():
    """The block's CDL lists its ports in the order the LVS check expects."""
    cdl = (RUN / f"{block.TOP}.cdl").read_text()
    assert block.subckt_pins(cdl, block.TOP) == block.lvs_ports()


def test_block_signoff_uses_cell_gates():
    """One way to run and judge each kit tool: the block's DRC run folder is
    the cells' gate's (one thread, exit code recorded), its LVS the cells'."""
    out = (RUN / "drc" / drc.OUT_NAME).read_text()
    assert f"--density_thr={drc.THREADS}" in out.splitlines()[0]
    assert drc.judge_folder(RUN / "drc", RUN / f"{block.TOP}.gds", block.TOP).passed
    assert lvs.kit_verdict(RUN / "lvs", block.TOP, block.lvs_ports()) == []
    assert not hasattr(block, "drc_items") and not hasattr(block, "lvs_verdict")


def test_case_files_cover_each_gate():
    checks = {read_case(c)["check"] for c in CASES}
    assert checks == set(GATE_INPUTS)


# --- The netlist, generated from the cells' data ---------------------------------------
def _netlist_kinds() -> list:
    return [n for n in CELLS if cell_module(n).KIND in block.NETLIST_KINDS]


def _with_cells(monkeypatch, extra: dict, drop=()):
    """CELLS of the block with made-up cells (name -> module stand-in) added
    and some left out; nothing of the block's code is changed."""
    monkeypatch.setattr(block, "CELLS", [n for n in CELLS if n not in drop] + list(extra))
    monkeypatch.setattr(block, "cell_module", lambda n: extra[n] if n in extra else cell_module(n))


def _cell(kind, ports, **kw):
    import types
    return types.SimpleNamespace(KIND=kind, PORTS=[*ports, ("VDD", "power"), ("VSS", "ground")], **kw)


def test_netlist_instantiates_every_logic_cell():
    p = block.plan()
    ports, insts = block.parse_routed_verilog(block.verilog(p))
    assert set(_netlist_kinds()) <= {c for c, _, _ in insts}
    assert block.netlist_problems(ports, insts, routed=False) == []
    # the run placed this very netlist
    assert (RUN / f"{block.TOP}.v").read_text() == block.verilog(p)


def test_netlist_with_a_cell_left_out_fails(monkeypatch):
    read = {e.partition(":")[0] for n in CELLS
            for e in (getattr(cell_module(n), "BLOCK", None) or {}).get("reads", {}).get("cells", [])}
    gone = next(n for n in _netlist_kinds() if n not in read)     # a cell no other cell reads
    with monkeypatch.context() as m:      # a made-up cell keeps the block's kinds complete
        _with_cells(m, {"iltri_widget_x1": _cell("logic", [("A", "input"), ("Y", "output")])},
                    drop=[gone])
        text = block.verilog(block.plan())
    assert gone not in text
    probs = block.netlist_problems(*block.parse_routed_verilog(text), routed=False)
    assert f"row cell {gone} not used in the block" in probs, probs


def test_made_up_logic_cell_needs_no_block_code(monkeypatch):
    import inspect
    ports = [("EN", "input"), ("D0", "input"), ("D1", "input"),
             ("Z", "output"), ("ZN", "output"), ("RDY", "output")]
    _with_cells(monkeypatch, {"iltri_widget_x3": _cell("logic", ports)})
    p = block.plan()
    ports_, insts = block.parse_routed_verilog(block.verilog(p))
    mine = [(n, c) for cell, n, c in insts if cell == "iltri_widget_x3"]
    assert len(mine) == block.DEFAULT_INSTANCES
    assert all(set(c) >= {"EN", "D0", "D1"} for _, c in mine)     # every input driven
    assert {f"{mine[-1][0]}_{q}" for q in ("Z", "ZN", "RDY")} <= set(p.outs)
    assert mine[1][1]["EN"] == f"{mine[0][0]}_Z"                   # default chain, PORTS order
    assert block.netlist_problems(ports_, insts, routed=False) == []
    assert "widget" not in inspect.getsource(block)


def test_unknown_kind_fails(monkeypatch):
    _with_cells(monkeypatch, {"iltri_widget_x1": _cell("widget", [])})
    with pytest.raises(block.BlockError, match="kind 'widget' has no place"):
        block.plan()


def test_tie_and_decap_have_a_place(monkeypatch):
    _with_cells(monkeypatch, {"iltri_tiehi": _cell("tie", [("H", "output")]),
                              "iltri_tielo": _cell("tie", [("L", "output")]),
                              "iltri_decap_x4": _cell("decap", [])})
    p = block.plan()
    ports, insts = block.parse_routed_verilog(block.verilog(p))
    cells = {c: (n, conns) for c, n, conns in insts}
    assert cells["iltri_decap_x4"][1] == {}
    loads = block.net_loads(insts, p.outs)
    for tie, pin in (("iltri_tiehi", "H"), ("iltri_tielo", "L")):
        net = cells[tie][1][pin]
        assert loads.get(net) == 1 and net not in p.ins + p.outs, (tie, net)
    assert block.netlist_problems(ports, insts, routed=False) == []


def test_shared_inputs_split_at_max_fanout(monkeypatch):
    fan = spec()["block"]["limits"]["max_fanout"]
    slg = cell_module("iltri_slg_and2_x1")
    for n, nets in ((fan, ["PC"]), (fan + 1, ["PC", "PC_1"])):
        mod = _cell("logic", [x for x in slg.PORTS if x[0] not in block.POWER],
                    BLOCK={**slg.BLOCK, "instances": n})
        with monkeypatch.context() as m:
            _with_cells(m, {"iltri_slg_wide_x1": mod}, drop=["iltri_slg_and2_x1", "iltri_slg_facarry_x1",
                                                             "iltri_cd_x1", "iltri_stagectl_x1"])
            p = block.plan()
            assert [x for x in p.ins if x.startswith("PC")] == nets
            loads = block.net_loads(p.insts, p.outs)
            assert max(loads.values()) <= fan and loads["PC"] == min(n, fan)


@pytest.mark.parametrize("extra,ok", [(0, True), (1, False)])
def test_fanout_check_at_its_limit(extra, ok):
    fan = spec()["block"]["limits"]["max_fanout"]
    insts = [("iltri_slg_and2_x1", f"u{k}", {"AT": "n", "QT": f"q{k}"}) for k in range(fan + extra)]
    assert (block.fanout_problems(insts, []) == []) is ok


@pytest.mark.parametrize("data", [{"instances": 0}, {"instances": 1.5}, {"colour": 1},
                                  {"chain": {"Y": "B"}}, {"chain": {"A": "Y"}},
                                  {"shared": ["Y"]}, {"shared": ["A"], "chain": {"Y": "A"}}])
def test_bad_block_data_fails(monkeypatch, data):
    _with_cells(monkeypatch, {"iltri_widget_x1": _cell("logic", [("A", "input"), ("Y", "output")],
                                                         BLOCK=data)})
    with pytest.raises(block.BlockError):
        block.plan()


def test_missing_views_of_a_cell_are_named(monkeypatch):
    """A row cell without its LEF, Liberty, GDS or CDL makes the block fail
    naming each missing view; it is never left out."""
    _with_cells(monkeypatch, {"iltri_widget_x1": _cell("logic", [("A", "input"), ("Y", "output")])})
    missing = block.real_inputs().missing
    for what in ("iltri.lef", "iltri_typ_1p20V_25C.lib", "iltri_slow_1p08V_125C.lib",
                 "iltri_cells.gds", "iltri_widget_x1.cdl"):
        assert any("iltri_widget_x1" in m and what in m for m in missing), (what, missing)


def test_sdc_values_come_from_spec(monkeypatch):
    """The generated SDC follows the specification: a changed value in a copy
    of the specification changes the SDC."""
    import copy
    s = copy.deepcopy(spec())
    s["block"]["sdc"]["input_delay_ns"] = 0.37
    s["block"]["derate"]["late"] = 1.11
    monkeypatch.setattr(block, "spec", lambda: s)
    text = block.sdc()
    assert "set_input_delay 0.37 " in text and "-late 1.11" in text


def test_signoff_sources_hold_what_the_cells_gds_is_made_from():
    """The block's verdict is refused when any cell's stick diagram or .py,
    or the layout step's code, is newer than it: they are among its sources."""
    from iltri import fresh
    srcs = set(block.signoff_sources())
    want = set(fresh.cell_sources(CELLS)) | set(fresh.module_sources("iltri.layout"))
    assert want <= srcs, sorted(map(str, want - srcs))
    assert any(p.suffix == ".stick" for p in srcs)


def test_reads_wire_a_reader_to_the_cells_it_names(monkeypatch):
    """A cell whose BLOCK `reads` others gets one instance per entry, each
    reading the named instance's outputs (`pins`) and the next entry's
    (`next`; the last instance's such input is a block input); the outputs
    read are nets, not open and not block outputs unless on a last instance."""
    src = _cell("logic", [("A", "input"), ("Y", "output"), ("Z", "output")],
                BLOCK={"instances": 2, "chain": {"Y": "A"}})
    det = _cell("logic", [("I", "input"), ("D", "output")],
                BLOCK={"reads": {"cells": ["iltri_src_x1", "iltri_src_x1:1"], "pins": {"I": "Z"}}})
    ctl = _cell("logic", [("S", "input"), ("T", "input"), ("O", "output")],
                BLOCK={"reads": {"cells": ["iltri_det_x1:0", "iltri_det_x1:1"], "pins": {"S": "D"},
                                 "next": {"T": "D"}}})
    _with_cells(monkeypatch, {"iltri_src_x1": src, "iltri_det_x1": det, "iltri_ctl_x1": ctl})
    p = block.plan()
    conns = {name: c for _, name, c in p.insts}
    assert conns["det_x1_0"]["I"] == "src_x1_0_Z" == conns["src_x1_0"]["Z"]
    assert conns["det_x1_1"]["I"] == "src_x1_1_Z"
    assert conns["ctl_x1_0"]["S"] == "det_x1_0_D" and conns["ctl_x1_0"]["T"] == "det_x1_1_D"
    assert conns["ctl_x1_1"]["S"] == "det_x1_1_D" and conns["ctl_x1_1"]["T"] in p.ins
    assert "src_x1_0_Z" not in p.outs and "det_x1_0_D" not in p.outs
    # read outputs are never block outputs, the last instance's neither
    assert "src_x1_1_Z" not in p.outs and "det_x1_1_D" not in p.outs and "ctl_x1_1_O" in p.outs
    ports, insts = block.parse_routed_verilog(block.verilog(p))
    assert block.netlist_problems(ports, insts, routed=False) == []


@pytest.mark.parametrize("reads", [
    {"cells": ["iltri_src_x1"], "pins": {"I": "A"}},            # an input, not an output
    {"cells": ["iltri_src_x1:5"], "pins": {"I": "Z"}},          # no such instance
    {"cells": ["iltri_nokit_x1"], "pins": {"I": "Z"}},          # no such cell
    {"cells": ["iltri_src_x1"], "pins": {"Q": "Z"}},            # not an input of the reader
    {"cells": ["iltri_src_x1"]},                                # no pins
    {"cells": ["iltri_src_x1"], "pins": {"I": "Z"}, "colour": 1},
])
def test_bad_reads_fail(monkeypatch, reads):
    src = _cell("logic", [("A", "input"), ("Z", "output")])
    det = _cell("logic", [("I", "input"), ("D", "output")], BLOCK={"reads": reads})
    _with_cells(monkeypatch, {"iltri_src_x1": src, "iltri_det_x1": det})
    with pytest.raises(block.BlockError):
        block.plan()
