"""Liberty checks (Iltri specification, section 4.4): OpenSTA reads both files;
every committed figure lies within the regeneration limits of the regenerated
one; the independent re-simulation agrees with the tables. Each check is also
run on copies patched by the cases in tests/cases/liberty/ (deliberate test
bugs), which must fail, and on copies just inside a limit, which must pass."""
from __future__ import annotations

import copy
import itertools
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from iltri import char, liberty, resim, slg, static
from iltri.cells import CELLS, cell_module
from iltri.ngspice import cell_netlist
from iltri.spec import ROOT, spec

CORNERS = ["typ", "slow"]
CASES = ROOT / "tests" / "cases" / "liberty"


def committed(cn: str) -> Path:
    p = char.lib_path(cn, committed=True)
    assert p.is_file(), f"committed Liberty missing: {p}"
    return p


def regenerated(cn: str) -> Path:
    p = char.lib_path(cn)
    assert p.is_file(), f"regenerated Liberty missing (run `python3 -m iltri.char`): {p}"
    return p


def cases(check: str) -> list[Path]:
    found = sorted(p for p in CASES.glob("*.yaml") if yaml.safe_load(p.read_text())["check"] == check)
    assert found, f"no {check} cases in {CASES}"
    return found


# --- Applying a case to a copy ------------------------------------------------------

def _target(lib: liberty.Group, t: dict):
    """The group a case's target names, and the table or attribute in it."""
    cg = liberty.cell(lib, t["cell"])
    if t.get("statetable"):
        return cg.one("statetable"), "table"
    if "leakage_when" in t:
        gs = [g for g in cg.find("leakage_power") if g.attrs.get("when") == t["leakage_when"]]
        assert len(gs) == 1, t
        return gs[0], "value"
    g = cg.one("pin", t["pin"]) if "pin" in t else cg
    if "group" in t:
        gs = [x for x in g.find(t["group"]) if x.attrs.get("related_pin") == t["related"]
              and x.attrs.get("when") == t["when"]]
        assert len(gs) == 1, t
        g = gs[0]
    if "table" in t:
        return g.one(t["table"]), None
    return g, t.get("attr")


def _scale_table(tg: liberty.Group, k: float):
    rows = tg.complex["values"][0]
    tg.complex["values"][0] = [", ".join(liberty.num(v * k) for v in liberty.floats([r])) for r in rows]


def apply_case(lib: liberty.Group, case: dict, regen: liberty.Group | None = None,
               cn: str = "typ") -> str:
    """The Liberty text of a patched copy of `lib` (`cn`: the corner whose
    stated detector load a maxcap_step counts from)."""
    op = case["op"]
    if "garble" in op:
        text = liberty.dump(lib)
        g = op["garble"]
        text = text[: int(len(text) * g["cut_fraction"])]
        return text.replace(g["replace"][0], g["replace"][1], 1)
    lib = copy.deepcopy(lib)
    g, attr = _target(lib, case["target"])
    if "scale" in op:
        if attr:
            g.attrs[attr] = liberty.num(float(g.attrs[attr]) * op["scale"])
        else:
            _scale_table(g, op["scale"])
    elif "rename" in op:
        for old, new in op["rename"].items():
            for sub in g.find(old):
                sub.kind = new
    elif "set" in op:
        g.attrs.update(op["set"])
    elif "flip_sense" in op:
        flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
        g.attrs["timing_sense"] = flip[g.attrs["timing_sense"]]
    elif "swap_attrs" in op:
        a, b = op["swap_attrs"]
        g.attrs[a], g.attrs[b] = g.attrs[b], g.attrs[a]
    elif "remove" in op:
        parent, _ = _target(lib, {k: v for k, v in case["target"].items() if k != "table"})
        parent.groups.remove(g)
    elif "remove_group" in op:     # a timing group off its pin
        pin = liberty.cell(lib, case["target"]["cell"]).one("pin", case["target"]["pin"])
        pin.groups.remove(g)
    elif "remove_attr" in op:
        del g.attrs[op["remove_attr"]]
    elif "maxcap_step" in op:      # steps of the sixth significant digit from the stated load
        c = liberty.detector_load(cn, case["target"]["pin"], lib)
        unit = 10 ** (math.floor(math.log10(c)) - 5)
        g.attrs["max_capacitance"] = liberty.num(c + op["maxcap_step"] * unit)
    elif "index_2_template" in op:
        g.complex["index_2"] = [[", ".join(liberty.num(v) for v in
                                           spec()["liberty"]["index_2_output_load_pf"])]]
    elif "leakage_extreme" in op:
        vals = [float(x.attrs["value"]) for x in g.find("leakage_power")]
        g.attrs[attr] = liberty.num(min(vals) if op["leakage_extreme"] == "min" else max(vals))
    elif "shift_one" in op:
        s = op["shift_one"]
        rg, _ = _target(regen, case["target"])
        ref = liberty.table(rg).values[s["row"]][s["col"]]
        lim = max(spec()["liberty"]["regen_rel"] * abs(ref), spec()["liberty"]["regen_abs_ps"] * 1e-3)
        rows = [liberty.floats([r]) for r in g.complex["values"][0]]
        rows[s["row"]][s["col"]] = ref + s["times_limit"] * lim
        g.complex["values"][0] = [", ".join(repr(v) for v in r) for r in rows]
    elif "statetable_row" in op:   # one row of the table's text replaced
        r = op["statetable_row"]
        rows = [x.strip() for x in re.sub(r"\\\s*\n", " ", g.attrs[attr]).split(",")]
        assert rows[r["row"] - 1] == r["was"], (rows, r)
        rows[r["row"] - 1] = r["to"]
        g.attrs[attr] = ", ".join(rows)
    elif "scale_rel_limit" in op:
        rg, _ = _target(regen, case["target"])
        ref = float(rg.attrs[attr])
        g.attrs[attr] = repr(ref * (1 + op["scale_rel_limit"] * spec()["liberty"]["regen_rel"]))
    else:
        raise AssertionError(f"unknown case op {op}")
    return liberty.dump(lib)


def _load(path: Path) -> dict:
    text = path.read_text()
    assert text.startswith("# Deliberate test bug"), f"{path}: first line must say it is a test bug"
    return yaml.safe_load(text)


# --- OpenSTA ----------------------------------------------------------------------------

def sta_read(path: Path, tmp: Path) -> list[str]:
    """Problems OpenSTA reports reading a Liberty file (empty: read clean)."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) not found"
    try:              # the project's reader first: it refuses what OpenSTA would take (NaN)
        liberty.read(path)
    except liberty.LibertyError as e:
        return [f"unreadable: {e}"]
    names = " ".join(CELLS)
    held = [c for c in CELLS if char.internal_nodes(c)]
    script = tmp / "read.tcl"
    # a state-holding cell: OpenSTA's own listing of it (its internal pins and
    # each arc's condition), between markers
    report = "".join(f"puts \"CELL-BEGIN {c}\"\nreport_lib_cell [get_full_name [get_lib_cells */{c}]]\n"
                     f"puts \"CELL-END {c}\"\n" for c in held)
    script.write_text(f"read_liberty {path}\n"
                      f"foreach c {{{names}}} {{ if {{[get_lib_cells -quiet */$c] == \"\"}} "
                      "{ puts \"MISSING $c\" } }\n" + report + "puts READ-DONE\nexit\n")
    p = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       timeout=120)
    out = p.stdout + p.stderr
    bad = [line for line in out.splitlines() if re.search(r"warning|error|missing", line, re.I)]
    if "READ-DONE" not in out or p.returncode != 0:
        bad.append(f"sta exit {p.returncode}, output ends {out[-300:]!r}")
    for c in held:
        bad += sta_held_misses(out, c)
    return bad


def sta_held_misses(out: str, cell: str) -> list[str]:
    """What OpenSTA's listing of a state-holding cell lacks: each internal
    node as an internal pin, and each arc of the cell's ARCS from its input
    to each output under its `when` (as OpenSTA writes it, & as *)."""
    m = re.search(rf"CELL-BEGIN {cell}\n(.*?)CELL-END {cell}", out, re.S)
    if not m:
        return [f"{cell}: no OpenSTA listing"]
    text = m.group(1)
    bad = [f"{cell}: internal pin {n} not listed" for n in char.internal_nodes(cell)
           if not re.search(rf"^\s*{n} internal\s*$", text, re.M)]
    blocks = re.split(r"\n(?= \S+ -> \S+\n)", text)
    for a in cell_module(cell).ARCS:
        w = char.arc_when(cell, a).replace("&", "*")
        for o, _ in a["outputs"]:
            hit = [b for b in blocks if b.startswith(f" {a['pin']} -> {o}\n")
                   and ((f"when {w}\n" in b + "\n") if w else "when " not in b)]
            if not hit:
                bad.append(f"{cell}: arc {a['pin']} -> {o} when {w or '(none)'} not listed")
    return bad


@pytest.mark.parametrize("cn", CORNERS)
def test_opensta_reads_clean(cn, tmp_path):
    assert sta_read(committed(cn), tmp_path) == []


def test_opensta_check_fails_on_garbled(tmp_path):
    bad = tmp_path / "garbled.lib"
    bad.write_text(apply_case(liberty.read(committed("typ")), _load(CASES / "regen_garbled.yaml")))
    assert sta_read(bad, tmp_path) != []


def test_opensta_check_lists_the_held_state(tmp_path):
    """OpenSTA's listing of each state-holding cell names its internal pins and
    every arc under its `when`; a copy with one arc's when on the guard
    negated (a deliberate test bug) and one without the internal pins fail."""
    assert HELD
    lib = liberty.read(committed("typ"))
    case = _load(CASES / "when_internal_negated.yaml")
    bad = tmp_path / "when.lib"
    bad.write_text(apply_case(lib, case))
    assert any("not listed" in x for x in sta_read(bad, tmp_path))
    out = "CELL-BEGIN c\n P input\nCELL-END c"
    assert sta_held_misses(out, HELD[0]) != []
    assert sta_held_misses("", HELD[0]) != []


def test_opensta_check_fails_on_missing_file(tmp_path):
    assert sta_read(tmp_path / "none.lib", tmp_path) != []


# --- The files' content ---------------------------------------------------------------------

@pytest.mark.parametrize("cn", CORNERS)
def test_header_values_from_spec(cn):
    lib = liberty.read(committed(cn))
    s = spec()["liberty"]
    assert lib.args == [spec()["corners"][cn]["liberty"]]
    assert lib.attrs["time_unit"] == s["units"]["time"]
    assert lib.attrs["leakage_power_unit"] == s["units"]["leakage_power"]
    for e in ("rise", "fall"):
        assert float(lib.attrs[f"slew_lower_threshold_pct_{e}"]) == s["slew_threshold_pct"][0]
        assert float(lib.attrs[f"slew_upper_threshold_pct_{e}"]) == s["slew_threshold_pct"][1]
        assert float(lib.attrs[f"input_threshold_pct_{e}"]) == s["delay_threshold_pct"]
        assert float(lib.attrs[f"output_threshold_pct_{e}"]) == s["delay_threshold_pct"]
    assert float(lib.attrs["nom_voltage"]) == spec()["corners"][cn]["vdd_v"]
    t = lib.one("lu_table_template", liberty.DELAY_TEMPLATE)
    assert liberty.floats(t.complex["index_1"][0]) == s["index_1_input_transition_ns"]
    assert liberty.floats(t.complex["index_2"][0]) == s["index_2_output_load_pf"]


@pytest.mark.parametrize("cn", CORNERS)
def test_header_names_the_netlist(cn):
    """The header says which netlist and pre_layout were characterised, and
    it is the one the build provides now."""
    text = committed(cn).read_text()
    for c in CELLS:
        if cell_module(c).KIND == "logic":
            note = cell_netlist(c, cn)[1]
            assert f"Netlist: {c}: {note}." in text


@pytest.mark.parametrize("cn", CORNERS)
def test_every_cell_and_arc(cn):
    lib = liberty.read(committed(cn))
    for c in CELLS:
        m = cell_module(c)
        cg = liberty.cell(lib, c)
        assert {g.args[0] for g in cg.find("pg_pin")} == {"VDD", "VSS"}
        assert float(cg.attrs["area"]) > 0
        if m.KIND == "tap":
            assert cg.attrs.get("is_tap_cell") == "true" and cg.attrs.get("dont_touch") == "true"
        if m.KIND == "fill":
            assert cg.attrs.get("is_filler_cell") == "true" and cg.attrs.get("dont_use") == "true"
        for a in getattr(m, "ARCS", []):
            for out, oe in a["outputs"]:
                gs = liberty.timing_groups(cg, out, a["pin"], char.arc_when(c, a))
                assert len(gs) == 1, (c, a["pin"], out)
                assert gs[0].find(f"cell_{oe}") and gs[0].find(f"{oe}_transition")
                if char.arc_when(c, a):
                    assert gs[0].attrs["sdf_cond"] == liberty.sdf_cond(gs[0].attrs["when"])
                else:
                    assert "when" not in gs[0].attrs and "sdf_cond" not in gs[0].attrs
        # a static cell's output pins carry its function (OpenROAD needs it
        # to use a buffer or an inverter); a dynamic cell's carry none; a
        # state-holding cell's outputs their function or state_function
        for out, d in m.PORTS:
            if d == "output":
                assert cg.one("pin", out).attrs.get("function") == getattr(m, "FUNCTION", {}).get(out)
                assert (cg.one("pin", out).attrs.get("state_function")
                        == (getattr(m, "STATE_FUNCTION", None) or {}).get(out))
        # a state-holding cell: its statetable and one internal pin per node
        nodes = char.internal_nodes(c)
        assert liberty.internal_pins(cg) == nodes, c
        if nodes:
            st = liberty.statetable(cg)
            assert (st.inputs, st.nodes) == (m.STATETABLE["inputs"], m.STATETABLE["nodes"])
            assert [" ".join(a) + " : " + " ".join(b) + " : " + " ".join(x)
                    for a, b, x in st.rows] == m.STATETABLE["table"]
            for n in nodes:
                assert cg.one("pin", n).attrs.get("internal_node") == n
        else:
            assert not cg.find("statetable"), c


def test_function_agrees_with_behaviour():
    """Each static cell's `function` (written on its output pins, checked in
    test_every_cell_and_arc) gives the expected output of every functional
    vector, and the vectors hold every input code. A negated function (a
    deliberate test bug on a copy) and a garbled one are found."""
    cells = [c for c in CELLS if getattr(cell_module(c), "FUNCTION", None)]
    assert cells
    for c in cells:
        m = cell_module(c)
        assert static.function_misses(m.FUNCTION, m.VECTORS) == [], c
        ins = [p for p, d in m.PORTS if d == "input"]
        assert ({tuple(st["in"][p] for p in ins) for st in m.VECTORS}
                == set(itertools.product((0, 1), repeat=len(ins)))), c
        assert static.function_misses({o: f"!({e})" for o, e in m.FUNCTION.items()},
                                      m.VECTORS) != [], c
        with pytest.raises(ValueError):
            static.function_misses({o: f"({e}" for o, e in m.FUNCTION.items()}, m.VECTORS)


@pytest.mark.parametrize("cn", CORNERS)
def test_committed_fragments_match_library(cn):
    """The per-cell fragments committed beside each cell are the library's cells."""
    lib = liberty.read(committed(cn))
    for c in CELLS:
        frag = char.fragment_path(c, cn, committed=True)
        assert frag.is_file(), frag
        one = liberty.parse(liberty.header(cn, []) + frag.read_text() + "}\n")
        assert liberty.compare_libraries(liberty.cell(one, c), liberty.cell(lib, c),
                                         rel=0.0, abs_ns=0.0) == []


# --- Gate 1: regeneration ----------------------------------------------------------------------

@pytest.mark.parametrize("cn", CORNERS)
def test_regen_within_limits(cn):
    errors = liberty.compare_libraries(liberty.read(committed(cn)), liberty.read(regenerated(cn)))
    assert errors == []


def _regen_errors(text: str, cn: str = "typ") -> list[str]:
    try:
        lib = liberty.parse(text)
    except liberty.LibertyError as e:
        return [f"unreadable: {e}"]
    return liberty.compare_libraries(lib, liberty.read(regenerated(cn)))


@pytest.mark.parametrize("case", cases("regen"), ids=lambda p: p.stem)
def test_regen_catches(case):
    c = _load(case)
    regen = liberty.read(regenerated("typ"))
    assert _regen_errors(apply_case(regen, c, regen)) != []


def test_regen_passes_just_inside():
    """The same one-figure shifts at 0.99 times the limit pass: the limit is
    the specification's, not tighter."""
    regen = liberty.read(regenerated("typ"))
    for name in ("regen_figure_above", "regen_figure_below"):
        c = _load(CASES / f"{name}.yaml")
        c["op"]["shift_one"]["times_limit"] *= 0.99 / 1.01
        assert _regen_errors(apply_case(regen, c, regen)) == []
    c = _load(CASES / "regen_capacitance_above.yaml")
    c["op"]["scale_rel_limit"] = 0.99
    assert _regen_errors(apply_case(regen, c, regen)) == []


def test_regen_fails_on_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.read(tmp_path / "absent.lib")


# --- Internal energy: its definition against the kit, and its sign ---------------------------

KIT_ENERGY_REL = 0.08     # the bench on the kit's netlist within 8 % of the kit's Liberty
KIT_INV_PORTS = [("Y", "output"), ("A", "input"), ("VDD", "power"), ("VSS", "ground")]
KIT_INV_POINTS = [(1, 1), (0, 0)]      # (index_1, index_2) positions: 0.0966 ns / 0.0234 pF, ...


def test_energy_definition_reproduces_kit_inverter(tmp_path):
    """The characteriser's bench and energy definition (char.ENERGY_DEF),
    applied to the kit's own netlist of sg13g2_inv_1 (arcs of iltri_inv_x1,
    which has its widths), give the kit's Liberty internal energy of each
    output edge at two index points, typical corner, within KIT_ENERGY_REL;
    an energy drawn from VDD alone gives a negative fall there."""
    ch = char.Char("typ", 2, root=tmp_path)
    sub = char.kit_subckt("sg13g2_inv_1")
    arcs = cell_module("iltri_inv_x1").ARCS
    cal = ch.calibrate("sg13g2_inv_1", sub, arcs, KIT_INV_PORTS)
    g = liberty.cell(liberty.read(liberty.kit_lib_path("typ")), "sg13g2_inv_1").one("pin", "Y")
    (ip,) = g.find("internal_power")
    i1, i2 = ch.lib["index_1_input_transition_ns"], ch.lib["index_2_output_load_pf"]
    runs = char.runs_of("sg13g2_inv_1", arcs, KIT_INV_PORTS)
    seen = set()
    for i, j in KIT_INV_POINTS:
        for n, r in enumerate(runs):
            got = ch.sweep("sg13g2_inv_1", sub, arcs, r, cal, i, tag=f"run{n}", loads=[i2[j]],
                           ports=KIT_INV_PORTS)
            for (k, out, _), fig in got.items():
                oe = dict(arcs[k]["outputs"])[out]
                kit = liberty.table(ip.one(f"{oe}_power")).lookup(i1[i], i2[j])
                assert kit > 0 and abs(fig["energy"] / kit - 1) <= KIT_ENERGY_REL, \
                    (i1[i], i2[j], oe, fig["energy"], kit)
                seen.add(oe)
    assert seen == {"rise", "fall"}


def test_kit_subckt_fails_when_absent():
    with pytest.raises(char.SimError):
        char.kit_subckt("sg13g2_no_such_cell")


@pytest.mark.parametrize("cn", CORNERS)
def test_internal_power_not_negative(cn):
    """Every internal_power value of every committed cell is >= 0."""
    assert char.energy_errors(liberty.read(committed(cn))) == []


@pytest.mark.parametrize("cn", CORNERS)
def test_header_states_energy_definition(cn):
    assert char.ENERGY_DEF in committed(cn).read_text()


@pytest.mark.parametrize("case", cases("energy_sign"), ids=lambda p: p.stem)
def test_energy_sign_catches(case):
    lib = liberty.read(committed("typ"))
    assert char.energy_errors(liberty.parse(apply_case(lib, _load(case)))) != []


def _one_energy(lib: liberty.Group, value: float) -> liberty.Group:
    """A copy with the first value of the first internal_power table set."""
    lib = copy.deepcopy(lib)
    for cg in lib.find("cell"):
        for p in cg.find("pin"):
            for g in p.find("internal_power"):
                t = (g.find("rise_power") + g.find("fall_power"))[0]
                rows = [liberty.floats([r]) for r in t.complex["values"][0]]
                rows[0][0] = value
                t.complex["values"][0] = [", ".join(repr(v) for v in r) for r in rows]
                return lib
    raise AssertionError("no internal_power table")


def test_energy_sign_limit_each_side():
    """Just below 0 fails, 0 itself passes; a library without energy tables
    or without cells fails."""
    lib = liberty.read(committed("typ"))
    assert char.energy_errors(_one_energy(lib, -1e-9)) != []
    assert char.energy_errors(_one_energy(lib, 0.0)) == []
    bare = copy.deepcopy(lib)
    for cg in bare.find("cell"):
        for p in cg.find("pin"):
            for g in p.find("internal_power"):
                p.groups.remove(g)
    assert char.energy_errors(bare) != []
    empty = copy.deepcopy(lib)
    for cg in empty.find("cell"):
        empty.groups.remove(cg)
    assert char.energy_errors(empty) != []


def test_energy_sign_fails_on_garbled(tmp_path):
    text = liberty.dump(liberty.read(committed("typ")))
    bad = tmp_path / "garbled.lib"
    bad.write_text(text.replace("fall_power", "fall_power {", 1))
    with pytest.raises(liberty.LibertyError):
        char.energy_errors(liberty.read(bad))


# --- Gate 2: independent re-simulation -------------------------------------------------------------

@pytest.fixture(scope="module", params=CORNERS)
def resim_run(request):
    """The build's independent re-simulation of a corner (python3 -m
    iltri.resim), refused when older than what it was made from."""
    cn = request.param
    return cn, resim.results(cn)


def _failing(lib_text: str, sims: list[dict]) -> list[dict]:
    try:
        lib = liberty.parse(lib_text)
    except liberty.LibertyError as e:
        return [{"what": f"unreadable: {e}", "ok": False}]
    return [r for s in sims for r in resim.compare(lib, s) if not r["ok"]]


def miss_figure(rows: list[dict]) -> float:
    """The figure a listed resim miss carries (unmet.yaml): the worst
    |Liberty - bench| / |bench| of the rows past their limits, in percent
    (larger is worse); a row without a Liberty value counts as infinite."""
    worst = 0.0
    for r in rows:
        if r["ok"]:
            continue
        try:
            worst = max(worst, abs(float(r["lib"]) - float(r["sim"])) / abs(float(r["sim"])) * 100)
        except (TypeError, ValueError, ZeroDivisionError):
            worst = float("inf")
    return worst


@pytest.mark.parametrize("cell", resim.logic_cells())
def test_resim_within_limits(resim_run, cell, request):
    """Every entry the independent bench re-simulates for this cell lies within
    its limit (one verdict a cell and corner, so that one cell's miss does not
    hide or stand for another's). A failure reports its figure (`miss_figure`)
    for the listed-miss rule of tests/conftest.py."""
    cn, sims = resim_run
    lib = liberty.read(committed(cn))
    mine = [s for s in sims if s["cell"] == cell]
    assert len(mine) == 1, cell
    s = mine[0]
    rows = resim.compare(lib, s)
    assert rows, cell
    # at least one arc, off the index grid of the cell's own tables
    s1, s2 = spec()["liberty"]["index_1_input_transition_ns"], char.load_index(cell)
    assert s["timing"], cell
    for t in s["timing"]:
        assert min(abs(t["slew_in"] - x) for x in s1) > 0.01
    assert min(abs(s["off_grid"][1] - x) for x in s2) > 1e-4
    bad = [r for r in rows if not r["ok"]]
    request.node.user_properties.append(("miss_figure", miss_figure(rows)))
    assert bad == []


@pytest.mark.parametrize("order", [0, 1])
def test_miss_figure_takes_the_worst(order):
    """The figure is the worst failing row, whichever order the rows come in;
    passing rows do not count."""
    rows = [{"ok": False, "lib": 1.10, "sim": 1.0}, {"ok": False, "lib": 0.7, "sim": 1.0},
            {"ok": True, "lib": 5.0, "sim": 1.0}]
    if order:
        rows.reverse()
    assert miss_figure(rows) == pytest.approx(30.0)
    assert miss_figure([{"ok": False, "lib": None, "sim": 1.0}]) == float("inf")


def test_resim_covers_every_entry_type(resim_run):
    """Every Liberty entry type of the SLG cell is compared with the independent bench."""
    cn, sims = resim_run
    lib = liberty.read(committed(cn))
    slg = [r["what"] for s in sims if s["cell"] == "iltri_slg_and2_x1" for r in resim.compare(lib, s)]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                 "fall_power", "rise_capacitance", "fall_capacitance", "leakage_power when",
                 "cell_leakage_power", "timing_sense"):
        assert any(kind in w for w in slg), kind
    assert {s["cell"] for s in sims} == set(resim.logic_cells())


HELD = [c for c in CELLS if char.internal_nodes(c)]


def test_resim_covers_the_held_state(resim_run):
    """Each state-holding cell's re-simulation holds the statetable entries
    (every row exercised, each state change's settled nodes and outputs) and
    the `when` of each arc naming an internal node (switches under it, holds
    with each internal-node term negated), all within their limits."""
    cn, sims = resim_run
    lib = liberty.read(committed(cn))
    assert HELD
    for c in HELD:
        (s,) = [s for s in sims if s["cell"] == c]
        whats = [r["what"] for r in resim.compare(lib, s)]
        st = liberty.statetable(liberty.cell(lib, c))
        for k in range(len(st.rows)):
            assert any(w.startswith(f"statetable row {k + 1} ") for w in whats), k
        assert sum(w.startswith("statetable from ") and ": " not in w for w in whats) >= len(st.rows)
        held_arcs = [a for a in cell_module(c).ARCS
                     if set(char.arc_when(c, a).replace("!", "").split("&")) & set(char.internal_nodes(c))]
        assert held_arcs
        for a in held_arcs:
            w = char.arc_when(c, a)
            for o, _ in a["outputs"]:
                assert f"{a['pin']}->{o} when {w}: switches" in whats
                assert sum(x.startswith(f"{a['pin']}->{o} when ") and x.endswith(": holds")
                           for x in whats) >= 1
        assert [r for r in resim.compare_states(lib, s) + resim.compare_conditions(lib, s)
                if not r["ok"]] == []


def _held_failing(lib: liberty.Group, s: dict, which: str) -> list[str]:
    f = resim.compare_states if which == "states" else resim.compare_conditions
    return [r["what"] for r in f(lib, s) if not r["ok"]]


@pytest.mark.parametrize("cell", HELD)
def test_statetable_check_each_row(resim_run, cell):
    """One row of the committed statetable changed at a time, every other
    row right: each change that alters a settled state the simulations
    reach fails the state check (each row has such a change); a change that
    alters none passes (the table's meaning is the settled state). The
    state check on a sim without state changes, or on a library without a
    statetable, fails."""
    cn, sims = resim_run
    lib = liberty.read(committed(cn))
    (s,) = [x for x in sims if x["cell"] == cell]
    assert _held_failing(lib, s, "states") == []
    st = liberty.statetable(liberty.cell(lib, cell))
    text = [" ".join(a) + " : " + " ".join(b) + " : " + " ".join(x) for a, b, x in st.rows]

    def predictions(tab):
        out = []
        for c in s["states"]:
            try:
                out.append(tab.settle(c["inputs"], c["start"]))
            except liberty.LibertyError:
                out.append(None)
        return out

    base = predictions(st)
    for k, (a, b, x) in enumerate(st.rows):
        caught = 0
        for j in range(len(x)):
            for v in liberty.STATE_NEXT:
                if v == x[j] or v == "-":
                    continue
                x2 = list(x)
                x2[j] = v
                c = {"target": {"cell": cell, "statetable": True},
                     "op": {"statetable_row": {"row": k + 1, "was": text[k],
                                               "to": " ".join(a) + " : " + " ".join(b) + " : "
                                               + " ".join(x2)}}}
                bad = liberty.parse(apply_case(lib, c))
                changed = predictions(liberty.statetable(liberty.cell(bad, cell))) != base
                fails = _held_failing(bad, s, "states") != []
                assert fails == changed, (k, x2)
                caught += fails
        assert caught, f"row {k + 1}: no change of it is seen by the simulations"
    assert _held_failing(lib, dict(s, states=[]), "states") == [] and \
        [r for r in resim.compare(lib, dict(s, states=[])) if not r["ok"]] != []
    bare = copy.deepcopy(lib)
    cg = liberty.cell(bare, cell)
    cg.groups = [g for g in cg.groups if g.kind != "statetable"]
    assert _held_failing(bare, s, "states") != []
    garbled = copy.deepcopy(lib)
    g = liberty.cell(garbled, cell).one("statetable")
    g.attrs["table"] = g.attrs["table"].replace("L", "Q", 1)
    assert _held_failing(garbled, s, "states") != []


@pytest.mark.parametrize("cell", HELD)
@pytest.mark.parametrize("side", ["switches", "holds"])
def test_when_check_one_side_one_arc(resim_run, cell, side):
    """A copy of the simulations in which one condition run of one arc went
    the other way (its output did not switch under the arc's `when`, or did
    switch with an internal-node term negated), every other run as
    simulated: exactly that row fails."""
    cn, sims = resim_run
    lib = liberty.read(committed(cn))
    (s,) = [x for x in sims if x["cell"] == cell]
    for k, rec in enumerate(s["conditions"]):
        a = cell_module(cell).ARCS[rec["arc"]]
        if (rec["when"] == char.arc_when(cell, a)) != (side == "switches"):
            continue
        bad = copy.deepcopy(s)
        r = bad["conditions"][k]
        for o, (b0, b1) in r["outputs"].items():
            r["outputs"][o] = [b0, b0] if side == "switches" else [b0, 1 - b0]
        fails = _held_failing(lib, bad, "conditions")
        assert fails and all(f.startswith(f"{rec['related']}->") and f" when {rec['when']}: {side}" in f
                             for f in fails), fails


@pytest.mark.parametrize("cell", HELD)
def test_when_check_each_arc(resim_run, cell):
    """Each timing group whose `when` names an internal node, on a copy with
    that when's internal-node term negated (every other group right), fails
    the condition check; the committed file passes; a sim without the
    condition runs fails."""
    cn, sims = resim_run
    lib = liberty.read(committed(cn))
    (s,) = [x for x in sims if x["cell"] == cell]
    assert _held_failing(lib, s, "conditions") == []
    nodes = set(char.internal_nodes(cell))
    n = 0
    for a in cell_module(cell).ARCS:
        w = char.arc_when(cell, a)
        terms = w.split("&") if w else []
        for i, t in enumerate(terms):
            if t.lstrip("!") not in nodes:
                continue
            flip = "&".join(terms[:i] + [t[1:] if t.startswith("!") else "!" + t] + terms[i + 1:])
            for o, _ in a["outputs"]:
                c = {"target": {"cell": cell, "pin": o, "group": "timing", "related": a["pin"],
                                "when": w},
                     "op": {"set": {"when": flip, "sdf_cond": liberty.sdf_cond(flip)}}}
                bad = liberty.parse(apply_case(lib, c))
                assert _held_failing(bad, s, "conditions") != [], (a["pin"], o, flip)
                n += 1
    assert n >= 4
    assert _held_failing(lib, dict(s, conditions=[]), "conditions") != []


def test_internal_nets_found_by_matching_the_cdl(tmp_path):
    """The internal nodes' nets of an extracted netlist: a copy of the
    stage controller's CDL as an X-line netlist with every internal net
    renamed and the lines reversed gives P and G their renamed nets; a copy
    with one device's width changed raises instead of guessing; a cell
    without internal nodes has none."""
    from iltri.ngspice import cdl_to_spice
    from iltri.schematic import committed_cdl
    cell = "iltri_stagectl_x1"
    cdl = committed_cdl(cell)
    assert cdl.is_file(), cdl
    sub = cdl_to_spice(cdl.read_text())
    ren = {"A": "a_1_", "B": "a_2_", "C": "a_3_", "D": "a_4_", "E": "a_5_", "P": "a_6_",
           "G": "a_7_", "GB": "a_8_"}
    lines = sub.splitlines()
    body = [ln for ln in lines if ln.startswith("X")]
    other = [ln for ln in lines if not ln.startswith("X")]
    out = []
    for ln in reversed(body):
        t = ln.split()
        t[1:5] = [ren.get(x, x) for x in t[1:5]]
        out.append(" ".join(t))
    k = next(i for i, ln in enumerate(other) if ln.upper().startswith(".ENDS"))
    text = "\n".join(other[:k] + out + other[k:]) + "\n"
    assert char.internal_nets(cell, text) == {"P": "a_6_", "G": "a_7_"}
    wider = text.replace("w=420.00n", "w=430.00n", 1)
    with pytest.raises(char.SimError):
        char.internal_nets(cell, wider)
    assert char.internal_nets("iltri_inv_x1", text) == {}


def test_arc_when_and_held_state():
    """An arc's own `when` is its group's condition (an empty one: no
    condition); a when naming neither another input nor an internal node is
    refused; the held state after each arc's sequence is the model's, the
    same from every start."""
    cell = "iltri_stagectl_x1"
    arcs = cell_module(cell).ARCS
    assert [char.arc_when(cell, a) for a in arcs] == [a["when"] for a in arcs]
    assert char.arc_held(cell, arcs[2]) == {"P": 1, "G": 0}
    assert char.arc_held(cell, arcs[1]) == {"P": 0, "G": 0}
    for bad in ("S&X", "T&S", "S&&G"):
        with pytest.raises(char.SimError):
            char.arc_when(cell, dict(arcs[2], when=bad))
    assert char.arc_when("iltri_inv_x1", cell_module("iltri_inv_x1").ARCS[0]) == ""
    with pytest.raises(char.SimError):      # T high alone does not set the guard
        char.held_nodes(cell, [{"S": 0, "T": 1}])


@pytest.mark.parametrize("case", cases("resim"), ids=lambda p: p.stem)
def test_resim_catches(resim_run, case):
    """The damaged copy fails a row of its own cell that the committed file
    passes (a row that already fails, a listed miss, does not count)."""
    cn, sims = resim_run
    lib = liberty.read(committed(cn))
    c = _load(case)
    mine = [s for s in sims if s["cell"] == c["target"]["cell"]]
    assert len(mine) == 1, c["target"]
    before = {r["what"] for r in _failing(liberty.dump(lib), mine)}
    new = [r for r in _failing(apply_case(lib, c), mine) if r["what"] not in before]
    assert new != []


def _resim_row(lib, sims, t):
    name = f"{t['related']}->{t['pin']} when {t['when']}: {t['table']}"
    rows = [r for s in sims for r in resim.compare(lib, s) if r["what"] == name]
    assert len(rows) == 1, name
    return rows[0]


@pytest.mark.parametrize("sign", [+1, -1], ids=["slow", "fast"])
def test_resim_arc_past_limit(resim_run, sign):
    """The arc's table scaled so that its interpolated value lies 1 % past the
    limit (too slow, too fast) fails; 1 % inside passes."""
    cn, sims = resim_run
    c = _load(CASES / "resim_arc_past_limit.yaml")
    lib = liberty.read(committed(cn))
    sims = [s for s in sims if s["cell"] == c["target"]["cell"]]   # the arc's own cell
    row = _resim_row(lib, sims, c["target"])
    for times, must_fail in ((1 + c["past"], True), (1 - c["past"], False)):
        want = row["sim"] + sign * times * row["limit"]
        c["op"] = {"scale": want / row["lib"]}
        bad = _failing(apply_case(lib, c), sims)
        assert (bad != []) == must_fail, (times, bad)


# --- Lookups and the worst of several --------------------------------------------------------

def test_bilinear_is_not_nearest():
    t = liberty.Table([0.0, 1.0, 3.0], [0.0, 2.0], [[0.0, 2.0], [1.0, 3.0], [3.0, 5.0]])
    # values = x1 + x2: exact for any bilinear interpolation
    for x1, x2 in ((0.5, 1.0), (2.0, 0.5), (0.9, 1.9), (2.9, 0.1)):
        assert liberty.bilinear(t, x1, x2) == pytest.approx(x1 + x2)
    t2 = liberty.Table([0.0, 1.0], [0.0, 1.0], [[0.0, 0.0], [0.0, 4.0]])
    assert liberty.bilinear(t2, 0.5, 0.5) == pytest.approx(1.0)


def test_slowest_both_orders():
    assert liberty.slowest([0.1, 0.3]) == 0.3
    assert liberty.slowest([0.3, 0.1]) == 0.3
    with pytest.raises(liberty.LibertyError):
        liberty.slowest([])


def test_reader_refuses_garbage():
    for text in ("", "library (x) {", "library (x) { a : 1 }", "library (x) { a : ; }",
                 "library (x) { } trailing", "cell (x) { }"):
        with pytest.raises(liberty.LibertyError):
            liberty.parse(text)


# --- The characteriser's own checks on every run ---------------------------------------------

def _point(s_in_ns, v_start, v_end, edge="rise", slew=0.0966):
    r = {"s_in": s_in_ns * 1e-9, "v_start": v_start, "v_end": v_end, "d_out": 1e-10,
         "s_out": 1e-10, "q_vss": 1e-14, "q_pin": 0.0}
    return char.check_point(r, {"vdd": 1.2, "out_edge": edge}, slew, 0.001, "unit")


def test_input_transition_check_limits():
    """A run whose input transition is more than CAL_TOL off fails, either side."""
    slew = 0.0966
    for k in (1 + 1.01 * char.CAL_TOL, 1 - 1.01 * char.CAL_TOL):
        with pytest.raises(char.SimError):
            _point(slew * k, 0.0, 1.2)
    for k in (1 + 0.99 * char.CAL_TOL, 1 - 0.99 * char.CAL_TOL):
        _point(slew * k, 0.0, 1.2)


def test_settled_output_check_limits():
    v = 1.2
    with pytest.raises(char.SimError):
        _point(0.0966, 0.0, v * (1 - 1.01 * char.SETTLED))          # rise not settled
    with pytest.raises(char.SimError):
        _point(0.0966, v, v * 1.01 * char.SETTLED, edge="fall")     # fall not settled
    with pytest.raises(char.SimError):
        _point(0.0966, v * 1.01 * char.START + 0.0, v)             # rise started too high
    _point(0.0966, 0.0, v * (1 - 0.99 * char.SETTLED))
    _point(0.0966, v, v * 0.99 * char.SETTLED, edge="fall")


def test_resim_compare_fails_without_the_cell(resim_run):
    cn, sims = resim_run
    lib = liberty.read(committed(cn))
    for s in sims:
        lib2 = copy.deepcopy(lib)
        lib2.groups = [g for g in lib2.groups if not (g.kind == "cell" and g.args == [s["cell"]])]
        assert not all(r["ok"] for r in resim.compare(lib2, s))


# --- the two terms of each limit, each side, both orders -----------------------------
def _regen_ok(a, b, timed):
    s = spec()["liberty"]
    lim = liberty.regen_limit(b, timed, s["regen_rel"], s["regen_abs_ps"] * 1e-3)
    return abs(a - b) <= lim * (1 + 1e-12)


@pytest.mark.parametrize("b,term", [(10.0, "rel"), (0.01, "abs")])
@pytest.mark.parametrize("side", [1, -1])
def test_regen_limit_each_term_each_side(b, term, side):
    """A large time figure is held by regen_rel (1 %), a small one by
    regen_abs_ps (0.5 ps): just inside passes, just past fails, above and below."""
    s = spec()["liberty"]
    lim = s["regen_rel"] * b if term == "rel" else s["regen_abs_ps"] * 1e-3
    assert liberty.regen_limit(b, True, s["regen_rel"], s["regen_abs_ps"] * 1e-3) == \
        pytest.approx(lim)
    assert _regen_ok(b + side * 0.99 * lim, b, True)
    assert not _regen_ok(b + side * 1.01 * lim, b, True)


def test_regen_limit_non_time_has_no_abs_term():
    """A capacitance is held by regen_rel alone (the 0.5 ps term is for times)."""
    s = spec()["liberty"]
    b = 0.002
    assert not _regen_ok(b * (1 + 1.01 * s["regen_rel"]), b, False)
    assert _regen_ok(b * (1 + 0.99 * s["regen_rel"]), b, False)


@pytest.mark.parametrize("ns,term", [(1.0, "rel"), (0.01, "abs")])
def test_resim_limit_takes_the_larger_term(ns, term):
    """resim limit = max(resim_rel x table, resim_abs_ps): 5 % of 1 ns is 50 ps
    (rel wins), 5 % of 10 ps is 0.5 ps (2 ps wins); min for max would give the other."""
    s = spec()["liberty"]
    rel, ab = s["resim_rel"] * ns, s["resim_abs_ps"] * 1e-3
    want = rel if term == "rel" else ab
    assert resim._lim_time(ns) == pytest.approx(want)
    assert resim._lim_time(ns) == pytest.approx(max(ab, rel))


# --- The kit's conventions: templates, drive-scaled loads, defaults, footprints ---------------

def _kit_header(cn: str) -> liberty.Group:
    """The kit's Liberty header of a corner (the text before its first cell), parsed."""
    text = liberty.kit_lib_path(cn).read_text()
    return liberty.parse(text[: text.index("\n  cell (")] + "\n}\n")


def _kit_table_index(cn: str, cell: str) -> list[float]:
    """index_2 of the first delay table of a kit cell (read from the kit's file)."""
    text = liberty.kit_lib_path(cn).read_text()
    at = text.index(f"cell ({cell})")
    m = re.search(r"cell_rise \(TIMING_DELAY_7x7ds1\) \{\s*index_1 \(\"[^\"]*\"\);\s*index_2 \(\"([^\"]*)\"\)",
                  text[at:])
    assert m, cell
    return liberty.floats([m.group(1)])


def defaults_errors(ours: liberty.Group, kit: liberty.Group) -> list[str]:
    """Library-level defaults of ours that differ from (or are missing beside) the kit's."""
    errs = []
    for k in liberty.KIT_DEFAULTS:
        if k not in kit.attrs:
            errs.append(f"{k}: not in the kit's header")
        elif ours.attrs.get(k) != kit.attrs[k]:
            errs.append(f"{k}: {ours.attrs.get(k)!r}, the kit's {kit.attrs[k]!r}")
    return errs


@pytest.mark.parametrize("cn", CORNERS)
def test_library_defaults_are_the_kits(cn):
    """Iltri specification, section 3.5: the kit's library-level defaults
    (input pin capacitance, max capacitance, max fanout, ...); a copy with one
    changed fails."""
    ours, kit = liberty.read(committed(cn)), _kit_header(cn)
    assert defaults_errors(ours, kit) == []
    for k in ("default_max_fanout", "default_input_pin_cap", "default_max_capacitance"):
        bad = copy.deepcopy(ours)
        bad.attrs[k] = liberty.num(float(bad.attrs[k]) * 2)
        assert defaults_errors(bad, kit) != [], k


@pytest.mark.parametrize("cn", CORNERS)
def test_templates_are_the_kits(cn):
    """The kit's own template names and index points (section 5)."""
    ours, kit = liberty.read(committed(cn)), _kit_header(cn)
    for name in (liberty.DELAY_TEMPLATE, liberty.POWER_TEMPLATE, liberty.CONSTRAINT_TEMPLATE,
                 liberty.MPW_TEMPLATE):
        kinds = ("lu_table_template", "power_lut_template")
        a = [g for k in kinds for g in ours.find(k, name)]
        b = [g for k in kinds for g in kit.find(k, name)]
        assert len(a) == 1 and len(b) == 1, name
        assert a[0].kind == b[0].kind and a[0].attrs == b[0].attrs, name
        for ix in ("index_1", "index_2"):
            assert ([liberty.floats(x) for x in a[0].complex.get(ix, [])]
                    == [liberty.floats(x) for x in b[0].complex.get(ix, [])]), (name, ix)


def test_scaled_loads_are_the_kits():
    """A cell of drive xN has every load point after the first times N, as
    the kit's sg13g2_inv_2/_4 and sg13g2_buf_2/_4 tables; x1 the template's."""
    s = spec()["liberty"]
    assert liberty.scaled_loads(1) == s["index_2_output_load_pf"]
    for n, kit_cell in ((2, "sg13g2_inv_2"), (4, "sg13g2_inv_4"), (2, "sg13g2_buf_2"), (4, "sg13g2_buf_4")):
        assert liberty.scaled_loads(n) == pytest.approx(_kit_table_index("typ", kit_cell), rel=1e-9)
    assert liberty.drive("iltri_inv_x4") == 4 and liberty.drive("iltri_tap") == 1


@pytest.mark.parametrize("cn", CORNERS)
def test_every_table_on_the_cells_grid(cn):
    """Every delay, transition and energy table is 7x7 on its output's own
    grid (index_2 scaled by the cell's drive; a dynamic node's the detector
    index, section 3.5); each output's max_capacitance is its last load
    point."""
    lib = liberty.read(committed(cn))
    i1 = spec()["liberty"]["index_1_input_transition_ns"]
    n = 0
    for c in CELLS:
        cg = liberty.cell(lib, c)
        for p in cg.find("pin"):
            loads = liberty.pin_loads(c, p.args[0], cn)
            if p.attrs.get("direction") == "output":
                assert liberty.number(p.attrs["max_capacitance"]) == pytest.approx(loads[-1]), (c, p.args)
            for g in p.find("timing") + p.find("internal_power"):
                for t in g.groups:
                    tb = liberty.table(t)
                    assert tb.index_1 == i1 and tb.index_2 == pytest.approx(loads), (c, t.kind)
                    assert len(tb.values) == 7 and all(len(r) == 7 for r in tb.values)
                    n += 1
    assert n > 0


@pytest.mark.parametrize("cn", CORNERS)
def test_cell_footprints(cn):
    """A cell_footprint per cell (section 3.5): drive variants share one, so
    that a tool swaps them in place; fillers share "fill" as in the kit."""
    lib = liberty.read(committed(cn))
    assert lib.attrs.get("in_place_swap_mode") == "match_footprint"
    fp = {c: liberty.cell(lib, c).attrs.get("cell_footprint") for c in CELLS}
    assert all(fp.values()), fp
    for c in CELLS:
        assert fp[c] == liberty.footprint(c, cell_module(c).KIND)
    assert fp["iltri_inv_x1"] == fp["iltri_inv_x2"] == fp["iltri_inv_x4"] == "inv"
    assert fp["iltri_buf_x2"] == fp["iltri_buf_x4"] == "buf"
    assert fp["iltri_fill1"] == fp["iltri_fill4"] == "fill"
    assert len({fp["iltri_inv_x1"], fp["iltri_buf_x2"], fp["iltri_slg_and2_x1"], fp["iltri_tap"]}) == 4


# --- Numbers that are not numbers -----------------------------------------------------------

def _with_nan(lib: liberty.Group, where: str) -> str:
    """Liberty text of a copy with NaN as one pin capacitance or one table value
    (written as text, since the writer itself refuses it)."""
    text = liberty.dump(lib)
    if where == "capacitance":
        new = re.sub(r"(rise_capacitance : )[0-9.eE+-]+", r"\1nan", text, count=1)
    else:
        new = re.sub(r'(values \("?)([0-9.eE+-]+)', r"\1nan", text, count=1)
    assert new != text
    return new


@pytest.mark.parametrize("where", ["capacitance", "table"])
def test_nan_refused_by_every_reader(where, tmp_path):
    """NaN compares false with every limit: a copy with NaN as a pin
    capacitance or as one table value fails the regen and fragment checks
    (the reader refuses it), the OpenSTA gate and the re-simulation's reader;
    the writer refuses to write it."""
    lib = liberty.read(committed("typ"))
    text = _with_nan(lib, where)
    assert _regen_errors(text) != []
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)
    bad = tmp_path / "nan.lib"
    bad.write_text(text)
    assert sta_read(bad, tmp_path) != []
    with pytest.raises(liberty.LibertyError):
        liberty.num(float("nan"))
    for v in ("nan", "inf", "-inf", "NaN"):
        with pytest.raises(liberty.LibertyError):
            liberty.number(v)
    g = liberty.Group("pin", ["A"], attrs={"rise_capacitance": "nan"})
    with pytest.raises(liberty.LibertyError):
        resim._attr(g, "rise_capacitance")


# --- The build's re-simulation as the tests read it ---------------------------------------

def test_resim_results_refused_when_missing_stale_or_garbled(tmp_path, monkeypatch):
    """The re-simulation is read from the build (python3 -m iltri.resim): a
    fresh copy reads; one older than a source it was made from, a garbled
    one, one lacking a cell and a missing one are refused."""
    import json
    import os

    from iltri import fresh
    from iltri.ngspice import SimError
    src = resim.results_path("typ")
    p = tmp_path / "results.json"
    shutil.copy(src, p)
    monkeypatch.setattr(resim, "results_path", lambda cn: p)
    assert len(resim.results("typ")) == len(resim.logic_cells())
    newest = max(s.stat().st_mtime_ns for s in resim.sources("typ"))
    os.utime(p, ns=(newest - 10**9, newest - 10**9))
    with pytest.raises(fresh.StaleOutput):
        resim.results("typ")
    data = json.loads(src.read_text())
    for text in ("{not json", json.dumps(data[1:]), json.dumps(data + data[:1]),
                 json.dumps([dict(d, corner="slow") for d in data])):
        p.write_text(text)
        with pytest.raises(SimError):
            resim.results("typ")
    p.unlink()
    with pytest.raises(fresh.StaleOutput):
        resim.results("typ")


def test_kit_defaults_need_the_kits_file(monkeypatch, tmp_path):
    monkeypatch.setattr(liberty, "kit_lib_path", lambda cn: tmp_path / "none.lib")
    with pytest.raises(liberty.LibertyError):
        liberty.kit_defaults("typ")
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) {\n  default_max_fanout : nan;\n}\n")
    monkeypatch.setattr(liberty, "kit_lib_path", lambda cn: bad)
    with pytest.raises(liberty.LibertyError):
        liberty.kit_defaults("typ")


# --- The characteriser's runs and searches ------------------------------------------------

def test_runs_share_setup_only_as_prefixes():
    """The DR-SLG gate's evaluate and precharge of one code share a run (the
    evaluate's sequence is a prefix of the precharge's); its data arcs and a
    static cell's rise and fall (same pin, other edge) run alone."""
    slg = cell_module("iltri_slg_and2_x1").ARCS
    runs = char.runs_of("iltri_slg_and2_x1", slg)
    assert sorted(k for r in runs for _, k in r["edges"]) == list(range(len(slg)))
    chained = [r for r in runs if len(r["edges"]) == 2]
    assert len(chained) == 4 and len(runs) == 12
    for r in chained:
        (t0, k0), (t1, k1) = r["edges"]
        assert (slg[k0]["pin"], slg[k1]["pin"]) == ("EV", "PC") and t0 < t1
        # each arc's own sequence is a prefix of the run's
        for t, k in r["edges"]:
            assert len(slg[k]["setup"]) == t
    inv = cell_module("iltri_inv_x1").ARCS
    assert len(char.runs_of("iltri_inv_x1", inv)) == len(inv) == 2


@pytest.mark.parametrize("order", [0, 1])
def test_calibration_step_stays_in_its_bracket(order):
    """With points on both sides of the target the next guess lies between
    the nearest two (in either order); one-sided it steps towards the target."""
    pts = [(-14.0, 0.05), (-13.0, 0.2), (-12.0, 2.0), (-15.0, 0.01)]
    if order:
        pts.reverse()
    x = char._next_guess(pts, 0.1, -13.5)
    assert -14.0 < x < -13.0
    assert char._next_guess([(-14.0, 0.05)], 0.1, -13.5) > -14.0
    assert char._next_guess([(-14.0, 0.2)], 0.1, -13.5) < -14.0
    assert char._next_guess([(-14.0, float("inf"))], 0.1, -13.5) == -15.0
    assert char._next_guess([], 0.1, -13.5) == -13.5
    # slope from the nearest other point; one point alone: transition / C
    assert char._slope([(-14.0, 0.1), (-13.0, 1.0)], -14.0) == pytest.approx(0.9 / 9e-14)
    assert char._slope([(-14.0, 0.1)], -14.0) == pytest.approx(0.1 / 1e-14)


# --- Dynamic cells: arcs to the dynamic nodes, the detector's stated load (section 3.5) ---------

DYNAMIC = char.dynamic_cells()
DETECTOR_CAP = r"cell \(iltri_cd_x1\) \{{.*?pin \({}\) \{{.*?\n\s*capacitance : ([0-9.eE+-]+);"


def built_or_committed(which: str, cn: str) -> Path:
    return committed(cn) if which == "committed" else regenerated(cn)


def test_dynamic_cells_are_the_dr_slg_gates():
    """Every DR-SLG gate of the library has XT and XF as dynamic nodes; a
    static cell (the detector itself included) has none."""
    assert "iltri_slg_and2_x1" in DYNAMIC
    for c in DYNAMIC:
        assert liberty.detector_pins(c) == ("XT", "XF"), c
    assert liberty.detector_pins("iltri_inv_x1") == ()
    assert "iltri_cd_x1" in CELLS and liberty.detector_pins("iltri_cd_x1") == ()


@pytest.mark.parametrize("pin", ["XT", "XF"])
@pytest.mark.parametrize("cn", CORNERS)
def test_detector_load_is_the_detectors_input(cn, pin):
    """The stated load of each dynamic node is five times the capacitance of
    the same pin of iltri_cd_x1 (its input and its wire) in its own fragment
    of the corner, as the build makes it (read here by a pattern of its own),
    and in each library file that holds it; the node's index ends at it and
    is the template's points scaled to it."""
    m = re.search(DETECTOR_CAP.format(pin), liberty.detector_fragment(cn).read_text(), re.S)
    assert m
    own = float(m.group(1))
    k = slg.DETECTOR_LOAD_FACTOR
    assert k == 5           # the thesis's margin (section 4.2): five detectors' capacitance
    assert liberty.detector_input(cn, pin) == own
    assert liberty.detector_load(cn, pin) == pytest.approx(k * own, rel=1e-5)
    for f in (regenerated(cn), committed(cn)):
        m = re.search(DETECTOR_CAP.format(pin), f.read_text(), re.S)
        lib = liberty.read(f)
        assert m and liberty.detector_input(cn, pin, lib) == float(m.group(1)), f
        assert liberty.detector_load(cn, pin, lib) == pytest.approx(k * float(m.group(1)), rel=1e-5), f
    ix = liberty.detector_index(cn, pin)
    i2 = spec()["liberty"]["index_2_output_load_pf"]
    assert ix[-1] == liberty.detector_load(cn, pin) and len(ix) == len(i2)
    assert ix == pytest.approx([v * k * own / i2[-1] for v in i2], rel=1e-5)


def _detector_lib(xt: float, xf: float) -> liberty.Group:
    """A library holding only a detector cell whose XT and XF have the given
    capacitances."""
    cell = "".join(f"    pin ({p}) {{\n      direction : input;\n      capacitance : {v};\n    }}\n"
                   for p, v in (("XT", xt), ("XF", xf)))
    return liberty.parse(liberty.header("typ", []) + f"  cell (iltri_cd_x1) {{\n{cell}  }}\n}}\n")


@pytest.mark.parametrize("order", ["xt_greater", "xf_greater"])
def test_detector_load_without_pin_is_the_greater(order):
    """One figure for both nodes (liberty.detector_load without a pin) is
    the greater of the two inputs, whichever pin has it; the least would
    fail here in either order."""
    lo, hi = 0.0020, 0.0021
    xt, xf = (hi, lo) if order == "xt_greater" else (lo, hi)
    lib = _detector_lib(xt, xf)
    assert liberty.detector_input("typ", "XT", lib) == xt
    assert liberty.detector_input("typ", "XF", lib) == xf
    assert liberty.detector_input("typ", None, lib) == hi
    k = slg.DETECTOR_LOAD_FACTOR
    assert liberty.detector_load("typ", None, lib) == pytest.approx(k * hi)
    assert liberty.detector_load("typ", "XT", lib) == pytest.approx(k * xt)


def test_detector_load_needs_the_detectors_file(monkeypatch, tmp_path):
    """A missing detector fragment, one without the detector, one whose pin
    has no capacitance and one whose capacitance is not a finite number above
    0: the stated load cannot be read, and the dynamic check raises instead
    of passing; so does a library without the detector."""
    src = liberty.detector_fragment("typ").read_text()
    lib = liberty.parse(liberty.header("typ", []) + "}\n")
    monkeypatch.setattr(liberty, "_DET_CAPS", {})
    monkeypatch.setattr(liberty, "detector_fragment", lambda cn: tmp_path / "none.lib")
    with pytest.raises(liberty.LibertyError):
        liberty.detector_load("typ", "XT")
    with pytest.raises(liberty.LibertyError):
        char.dynamic_errors(lib, "iltri_slg_and2_x1", "typ")
    with pytest.raises(liberty.LibertyError):
        liberty.detector_load("typ", "XT", lib)
    pin_xt = re.compile(DETECTOR_CAP.format("XT"), re.S)
    for bad in (src.replace("cell (iltri_cd_x1)", "cell (iltri_cd_x9)", 1),
                pin_xt.sub(lambda m: m.group(0).replace(m.group(1), "nan"), src, count=1),
                pin_xt.sub(lambda m: m.group(0).replace(m.group(1), "0"), src, count=1),
                pin_xt.sub(lambda m: m.group(0).replace(f"capacitance : {m.group(1)};", ""),
                           src, count=1)):
        assert bad != src
        f = tmp_path / "cd.lib"
        f.write_text(bad)
        monkeypatch.setattr(liberty, "_DET_CAPS", {})
        monkeypatch.setattr(liberty, "detector_fragment", lambda cn: f)
        with pytest.raises(liberty.LibertyError):
            liberty.detector_load("typ", "XT")
    with pytest.raises(liberty.LibertyError):
        liberty.detector_load("typ", "QT")


def test_fragments_fresh_and_detector_first():
    """Every fragment of the build is newer than what it is made from, the
    DR-SLG gates' including the detector's fragment of the same corner (the
    Liberty step makes the detector first)."""
    assert char.stale_fragments(CELLS, CORNERS) == []
    for c in DYNAMIC:
        for cn in CORNERS:
            assert liberty.detector_fragment(cn) in char.fragment_sources(c, cn)
    assert all(liberty.detector_fragment(cn) not in char.fragment_sources("iltri_cd_x1", cn)
               for cn in CORNERS)


def test_step_refuses_slg_without_a_fresh_detector(tmp_path, monkeypatch, capsys):
    """The Liberty step run for a DR-SLG gate alone, with the detector's
    fragment of the corner missing, stops before any run (exit 1, naming
    the fragment) instead of characterising the gate on no stated load."""
    from iltri import fresh
    real = fresh.liberty_fragment
    gone = tmp_path / "iltri_cd_x1__typ.lib"
    monkeypatch.setattr(fresh, "liberty_fragment",
                        lambda c, k: gone if c == "iltri_cd_x1" else real(c, k))
    monkeypatch.setattr(char, "Char", lambda *a, **k: pytest.fail("a run was started"))
    assert char.main(["--cells", "iltri_slg_and2_x1", "--corners", "typ"]) == 1
    assert "iltri_cd_x1__typ.lib: missing" in capsys.readouterr().err


def test_slg_fragment_stale_when_the_detector_changes(tmp_path, monkeypatch):
    """Copies of the detector's and an SLG gate's fragments: fresh as made;
    the detector's made again after the gate's (a newer file) makes the
    gate's stale, and only the gate's; a missing detector fragment too."""
    import os

    from iltri import fresh
    cn, slg_cell = "typ", "iltri_slg_and2_x1"
    real = fresh.liberty_fragment
    copies = {}
    for c in ("iltri_cd_x1", slg_cell):
        copies[c] = tmp_path / c / real(c, cn).name
        copies[c].parent.mkdir()
        shutil.copy2(real(c, cn), copies[c])
    monkeypatch.setattr(fresh, "liberty_fragment", lambda c, k: copies.get(c, real(c, k)))
    assert char.stale_fragments(list(copies), [cn]) == []
    t = copies[slg_cell].stat().st_mtime_ns
    os.utime(copies["iltri_cd_x1"], ns=(t + 10**9, t + 10**9))
    stale = char.stale_fragments(list(copies), [cn])
    assert len(stale) == 1 and slg_cell in stale[0] and "iltri_cd_x1__typ.lib" in stale[0], stale
    copies["iltri_cd_x1"].unlink()
    stale = char.stale_fragments(list(copies), [cn])
    assert any("iltri_cd_x1" in s and "missing" in s for s in stale), stale


@pytest.mark.parametrize("which", ["committed", "built"])
@pytest.mark.parametrize("cn", CORNERS)
def test_dynamic_cells_liberty(which, cn):
    """Each DR-SLG gate: arcs from every data input and from PC and EV to a
    dynamic node and to an output; XT/XF max_capacitance the stated load,
    their tables on the detector index; QT/QF tables on the cell's index."""
    lib = liberty.read(built_or_committed(which, cn))
    for c in DYNAMIC:
        assert char.dynamic_errors(lib, c, cn) == [], c


@pytest.mark.parametrize("which", ["committed", "built"])
@pytest.mark.parametrize("cn", CORNERS)
def test_detector_load_named_in_the_file(which, cn):
    """The stated load of each node (the detector's pin, its Liberty, the
    value in this file) is named in the file's comment and in the comment of
    that dynamic node's pin group."""
    path = built_or_committed(which, cn)
    text = path.read_text()
    lib = liberty.read(path)
    head = text[: text.index("library (")]
    words = {p: liberty.detector_source(cn, p, lib) for p in ("XT", "XF")}
    for p, w in words.items():
        assert w in head and "0.3 pF" not in w and "iltri_cd_x1" in w and f"pin {p} " in w
    for c in DYNAMIC:
        cell_text = text[text.index(f"cell ({c})"):]
        for p in liberty.detector_pins(c):
            m = re.search(rf"pin \({p}\) \{{\s*/\*(.*?)\*/", cell_text, re.S)
            assert m and words[p] in m.group(1), (c, p)


def _dynamic_copy_errors(lib: liberty.Group, case: dict, cn: str) -> list[str]:
    try:
        bad = liberty.parse(apply_case(lib, case, cn=cn))
    except liberty.LibertyError as e:
        return [f"unreadable: {e}"]
    return char.dynamic_errors(bad, case["target"]["cell"], cn)


@pytest.mark.parametrize("case", cases("dynamic"), ids=lambda p: p.stem)
@pytest.mark.parametrize("cn", CORNERS)
def test_dynamic_check_catches(case, cn):
    """Each deliberate test bug (an arc removed, a max_capacitance of 0.18 pF
    or 0.3 pF or none, one a digit past the stated load on either side, a
    table on the template's loads) fails the check on a copy of the built
    file, which itself passes."""
    lib = liberty.read(regenerated(cn))
    c = _load(case)
    assert char.dynamic_errors(lib, c["target"]["cell"], cn) == []
    assert _dynamic_copy_errors(lib, c, cn) != []


def test_dynamic_check_fails_without_cell_or_nodes():
    """A file without the cell, a cell without dynamic nodes, and a garbled
    file: the check fails (or the reader refuses the file)."""
    lib = liberty.read(regenerated("typ"))
    bare = copy.deepcopy(lib)
    bare.groups = [g for g in bare.groups if not (g.kind == "cell" and g.args == ["iltri_slg_and2_x1"])]
    assert char.dynamic_errors(bare, "iltri_slg_and2_x1", "typ") != []
    assert char.dynamic_errors(lib, "iltri_inv_x1", "typ") != []
    with pytest.raises(liberty.LibertyError):
        liberty.parse(apply_case(lib, _load(CASES / "regen_garbled.yaml")))


@pytest.mark.parametrize("pin", ["XT", "XF"])
@pytest.mark.parametrize("step", [1, -1], ids=["above", "below"])
def test_detector_maxcap_each_side_each_pin(pin, step):
    """One dynamic node's max_capacitance one step of the sixth digit above
    or below the stated load fails while the other node is right; the
    stated load itself (step 0) passes."""
    cn = "typ"
    lib = liberty.read(regenerated(cn))
    c = _load(CASES / f"dynamic_maxcap_{'above' if step > 0 else 'below'}.yaml")
    c["target"]["pin"] = pin
    errs = _dynamic_copy_errors(lib, c, cn)
    assert errs and all(f"/{pin}:" in e for e in errs), errs
    c["op"]["maxcap_step"] = 0
    assert _dynamic_copy_errors(lib, c, cn) == []


def _ev_arc(cell: str, out: str) -> int:
    """The index of the EV arc whose outputs include `out`."""
    arcs = cell_module(cell).ARCS
    return next(k for k, a in enumerate(arcs) if a["pin"] == "EV" and out in dict(a["outputs"]))


@pytest.mark.parametrize("which", ["committed", "built"])
def test_output_tables_hold_the_detector_load(which, tmp_path):
    """The load in the QT tables is the detector's: the independent bench
    (iltri.resim) at one off-grid QT point of the EV arc, with XT and XF each
    loaded by the stated load, lies within the resim limit of the table; the
    same point with XT and XF unloaded does not; and a copy of the table
    scaled to the unloaded figure (a table made with XT unloaded) fails the
    comparison with the loaded point."""
    cn, cell = "typ", "iltri_slg_and2_x1"
    lib = liberty.read(built_or_committed(which, cn))
    k = _ev_arc(cell, "QT")
    loaded = resim.point(cell, cn, k, "QT", root=tmp_path / "loaded")
    assert loaded["side"] == {p: liberty.detector_load(cn, p) for p in ("XT", "XF")}
    bare = resim.point(cell, cn, k, "QT", side={}, root=tmp_path / "bare")
    sim = {"cell": cell, "timing": [loaded], "caps": {}, "leakage": {"x": 0.0}}
    what = f"EV->QT when {loaded['when']}: cell_{loaded['edge']}"
    row = [r for r in resim.compare(lib, sim) if r["what"] == what]
    assert len(row) == 1 and row[0]["ok"], row
    assert abs(bare["delay"] - row[0]["lib"]) > resim._lim_time(bare["delay"]), \
        (bare["delay"], row[0]["lib"])
    case = {"target": {"cell": cell, "pin": "QT", "group": "timing", "related": "EV",
                       "when": loaded["when"], "table": f"cell_{loaded['edge']}"},
            "op": {"scale": bare["delay"] / row[0]["lib"]}}
    made_bare = liberty.parse(apply_case(lib, case))
    row2 = [r for r in resim.compare(made_bare, sim) if r["what"] == what]
    assert len(row2) == 1 and not row2[0]["ok"], row2


def test_resim_covers_data_to_dynamic_node(resim_run):
    """The independent re-simulation holds, for each DR-SLG gate, a data
    input's arc to XT or XF measured at a load of the dynamic node's own
    index (inside it, off its grid), and each QT/QF row with XT and XF
    loaded by the stated load."""
    cn, sims = resim_run
    for c in DYNAMIC:
        (s,) = [s for s in sims if s["cell"] == c]
        det = liberty.detector_pins(c)
        data = [p for p, d in cell_module(c).PORTS if d == "input" and p not in ("PC", "EV")]
        rows = [t for t in s["timing"] if t["related"] in data and t["pin"] in det]
        assert rows, c
        for t in rows:
            ix = liberty.detector_index(cn, t["pin"])
            assert ix[0] < t["load"] < ix[-1]
            assert min(abs(t["load"] - x) for x in ix) > 0.1 * min(b - a for a, b in zip(ix, ix[1:]))
        for t in s["timing"]:
            if t["pin"] not in det:
                assert t["side"] == {p: liberty.detector_load(cn, p) for p in det}, t
