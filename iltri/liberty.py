"""Liberty text for the Iltri library: the writer (cell groups from the
characteriser's figures, the library header from the specification), a reader
for the Liberty syntax (groups, simple and complex attributes), and the
bilinear table lookup that every comparison uses (Iltri specification,
sections 3.5, 4.4 and 5). The reader raises LibertyError on anything it cannot
parse: a garbled file never reads as an empty or partial library."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .spec import spec


class LibertyError(ValueError):
    pass


# --- The library header ------------------------------------------------------

# The kit's own table templates (its Liberty: TIMING_DELAY_7x7ds1, POWER_7x7ds1,
# CONSTRAINT_4x4, mpw_CONSTRAINT_4x4), with the specification's index points
# (Iltri specification, section 5). A cell of drive xN overrides index_2 in
# each table with the load points scaled as the kit scales them.
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
MPW_TEMPLATE = "mpw_CONSTRAINT_4x4"
KIT_LIB_DIR = Path("libs.ref") / "sg13g2_stdcell" / "lib"
# Library-level defaults taken from the kit's Liberty of the same corner (its
# wire-load and operating-condition defaults name groups of its own and are not taken).
KIT_DEFAULTS = ("default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
                "default_input_pin_cap", "default_leakage_power_density",
                "default_max_capacitance", "default_max_fanout", "default_max_transition",
                "default_output_pin_cap", "in_place_swap_mode")
# Tables whose values are times (ns); the others are energies or capacitances.
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def num(v: float) -> str:
    """A figure as written: six significant digits (a NaN or an infinity is
    refused: no reader could judge it)."""
    if not math.isfinite(v):
        raise LibertyError(f"{v} is not a finite number")
    return f"{v:.6g}"


def number(text) -> float:
    """A finite number from Liberty text; anything else (NaN and infinities
    included, which compare false with every limit) raises LibertyError."""
    try:
        v = float(str(text).strip().strip('"'))
    except ValueError:
        raise LibertyError(f"not a number: {text!r}") from None
    if not math.isfinite(v):
        raise LibertyError(f"not a finite number: {text!r}")
    return v


def drive(cell: str) -> int:
    """A cell's drive: N of a name ending in _xN, else 1."""
    m = re.search(r"_x(\d+)$", cell)
    return int(m.group(1)) if m else 1


def scaled_loads(n: int) -> list[float]:
    """The load index of a cell of drive xN: the specification's, every point
    after the first times N when `index_2_scales_with_drive` (as the kit's tables)."""
    lib = spec()["liberty"]
    i2 = [float(v) for v in lib["index_2_output_load_pf"]]
    if not lib.get("index_2_scales_with_drive", False) or n == 1:
        return i2
    return [i2[0]] + [float(f"{v * n:.6g}") for v in i2[1:]]


def load_index(cell: str) -> list[float]:
    return scaled_loads(drive(cell))


# --- The dynamic nodes' stated load (Iltri specification, section 3.5) ----------

def detector_pins(cell: str, mod=None) -> tuple[str, ...]:
    """The outputs of `cell` that are dynamic nodes read by a completion
    detector: the cell's DETECTOR_PINS when its file names them; for a DR-SLG
    gate (a cell with FUNCTION_OF and INPUTS whose PORTS are slg.ports of its
    inputs) slg.DETECTOR_PINS; none for any other cell. `mod`: the cell's
    module when the caller has it already."""
    from . import slg
    from .cells import cell_module
    m = mod if mod is not None else cell_module(cell)
    pins = getattr(m, "DETECTOR_PINS", None)
    if pins is None and hasattr(m, "FUNCTION_OF") and hasattr(m, "INPUTS") \
            and list(m.PORTS) == slg.ports(m.INPUTS):
        pins = slg.DETECTOR_PINS
    pins = tuple(pins or ())
    outs = [n for n, d in m.PORTS if d == "output"]
    bad = [p for p in pins if p not in outs]
    if bad:
        raise LibertyError(f"{cell}: detector pins {bad} are not outputs of the cell")
    return pins


def _kit_cell_group(corner_name: str, cell: str) -> "Group":
    """One cell group of the kit's Liberty of a corner, parsed by this
    module's reader (the group's text, matched brace by brace)."""
    path = kit_lib_path(corner_name)
    if not path.is_file():
        raise LibertyError(f"kit Liberty not found: {path}")
    text = path.read_text()
    starts = [m.start() for m in re.finditer(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{",
                                             text, re.M)]
    if len(starts) != 1:
        raise LibertyError(f"{path}: {len(starts)} cell groups {cell}")
    depth, end = 0, None
    for k in range(text.index("{", starts[0]), len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                end = k + 1
                break
    if end is None:
        raise LibertyError(f"{path}: cell {cell} not closed")
    return parse("library (kit) {\n" + text[starts[0]:end] + "\n}\n").one("cell", cell)


_KIT_CAPS: dict = {}


def kit_pin_capacitance(corner_name: str, cell: str, pin: str) -> float:
    """The `capacitance` of an input pin of a kit cell in the kit's Liberty
    of the corner (pF); missing or not a finite number: LibertyError."""
    key = (corner_name, cell, pin)
    if key not in _KIT_CAPS:
        pg = _kit_cell_group(corner_name, cell).one("pin", pin)
        if "capacitance" not in pg.attrs:
            raise LibertyError(f"{kit_lib_path(corner_name)}: {cell}/{pin} has no capacitance")
        v = number(pg.attrs["capacitance"])
        if v <= 0:
            raise LibertyError(f"{kit_lib_path(corner_name)}: {cell}/{pin} capacitance {v}")
        _KIT_CAPS[key] = v
    return _KIT_CAPS[key]


def detector_fragment(corner_name: str) -> Path:
    """The completion detector's Liberty fragment of a corner, as the build's
    Liberty step writes it (build/views/<cell>/<cell>__<corner>.lib): the
    file that the dynamic nodes' stated load is read from."""
    from . import slg
    from .spec import BUILD
    c = slg.DETECTOR_CELL
    return BUILD / "views" / c / f"{c}__{corner_name}.lib"


_DET_CAPS: dict = {}


def _detector_group(corner_name: str, lib: "Group | None") -> "Group":
    """The detector's cell group: in `lib` when given, else in its fragment."""
    from . import slg
    if lib is not None:
        return cell(lib, slg.DETECTOR_CELL)
    path = detector_fragment(corner_name)
    if not path.is_file():
        raise LibertyError(f"{slg.DETECTOR_CELL} Liberty of corner {corner_name} not found: {path} "
                           "(the Liberty step characterises it before the DR-SLG gates)")
    key = (str(path), path.stat().st_mtime_ns)
    if key not in _DET_CAPS:
        _DET_CAPS.clear()
        _DET_CAPS[key] = cell(parse(header(corner_name, []) + path.read_text() + "}\n"),
                              slg.DETECTOR_CELL)
    return _DET_CAPS[key]


def detector_load(corner_name: str, pin: str | None = None, lib: "Group | None" = None) -> float:
    """The stated load of dynamic node `pin` (XT or XF) at a corner (pF):
    slg.DETECTOR_LOAD_FACTOR times the detector's input capacitance on it
    (`detector_input`: the detector's input and its wire)."""
    from . import slg
    if pin is None:
        return max(detector_load(corner_name, p, lib) for p in slg.DETECTOR_PINS)
    return float(num(slg.DETECTOR_LOAD_FACTOR * detector_input(corner_name, pin, lib)))


def detector_input(corner_name: str, pin: str | None = None, lib: "Group | None" = None) -> float:
    """The input capacitance of the completion detector on dynamic node `pin`
    (XT or XF) at a corner (pF): the `capacitance` of the detector's pin
    slg.DETECTOR_INPUT[pin] (slg.DETECTOR_CELL) in its own Liberty of the same
    corner: in `lib` (a library that holds the detector) when given, else in
    the fragment the build's Liberty step writes (`detector_fragment`). `pin`
    None: the greater of the two (one figure for both nodes). A missing file,
    cell or pin, or a capacitance that is not a finite number above 0:
    LibertyError."""
    from . import slg
    if pin is None:
        return max(detector_input(corner_name, p, lib) for p in slg.DETECTOR_PINS)
    if pin not in slg.DETECTOR_INPUT:
        raise LibertyError(f"{pin} is not a dynamic node read by {slg.DETECTOR_CELL}")
    g = _detector_group(corner_name, lib)
    dpin = slg.DETECTOR_INPUT[pin]
    pg = g.find("pin", dpin)
    if len(pg) != 1 or "capacitance" not in pg[0].attrs:
        raise LibertyError(f"{slg.DETECTOR_CELL}/{dpin}: no capacitance")
    v = number(pg[0].attrs["capacitance"])
    if v <= 0:
        raise LibertyError(f"{slg.DETECTOR_CELL}/{dpin}: capacitance {v}")
    return v


def detector_source(corner_name: str, pin: str, lib: "Group | None" = None) -> str:
    """The stated load of dynamic node `pin` with what it is: the words that
    name it in the Liberty file's comment and in the node's pin group."""
    from . import slg
    return (f"{pin}: {num(detector_load(corner_name, pin, lib))} pF, {slg.DETECTOR_LOAD_FACTOR} x "
            f"{num(detector_input(corner_name, pin, lib))} pF, the capacitance of pin "
            f"{slg.DETECTOR_INPUT[pin]} of {slg.DETECTOR_CELL} in its own Liberty of "
            f"corner {corner_name} (its input and its wire)")


def detector_index(corner_name: str, pin: str, lib: "Group | None" = None) -> list[float]:
    """index_2 of the tables of dynamic node `pin`: the template's load points
    times (stated load / the template's last point), the first point
    included, the last point the stated load itself (its max_capacitance)."""
    i2 = [float(v) for v in spec()["liberty"]["index_2_output_load_pf"]]
    c = detector_load(corner_name, pin, lib)
    out = [float(num(v * c / i2[-1])) for v in i2[:-1]] + [c]
    if any(b <= a for a, b in zip(out, out[1:])):
        raise LibertyError(f"detector index not increasing: {out}")
    return out


def pin_loads(cell: str, pin: str, corner_name: str) -> list[float]:
    """index_2 of the tables of output `pin` of `cell` (its max_capacitance is
    the last point): the detector index for a dynamic node, else the cell's
    load index."""
    return detector_index(corner_name, pin) if pin in detector_pins(cell) else load_index(cell)


def footprint(cell: str, kind: str) -> str:
    """The cell's `cell_footprint`, in the kit's manner: the function without
    the library prefix and the drive (cells that swap in place share it);
    every filler is "fill", as in the kit."""
    if kind == "fill":
        return "fill"
    base = re.sub(r"^iltri_", "", cell)
    return re.sub(r"_x\d+$", "", base)


def kit_lib_path(corner_name: str) -> Path:
    """The kit's Liberty file of a corner: the Iltri library's name with the
    kit library's prefix (same process corner, supply and temperature)."""
    from .spec import pdk_root
    kit = re.sub(r"^iltri_", "sg13g2_stdcell_", library_name(corner_name))
    return pdk_root() / KIT_LIB_DIR / f"{kit}.lib"


def kit_defaults(corner_name: str) -> dict:
    """KIT_DEFAULTS as the kit's Liberty of the corner gives them (its
    library header, before the first cell); a missing one is an error."""
    path = kit_lib_path(corner_name)
    if not path.is_file():
        raise LibertyError(f"kit Liberty not found: {path}")
    text = path.read_text()
    head = text[: text.find("cell (")] if "cell (" in text else text
    out = {}
    for k in KIT_DEFAULTS:
        m = re.findall(rf"^\s*{k}\s*:\s*([^;]+?)\s*;", head, re.M)
        if len(m) != 1:
            raise LibertyError(f"{path}: {len(m)} values of {k} in the library header")
        v = m[0].strip('"')
        if k != "in_place_swap_mode":
            try:
                if not math.isfinite(float(v)):
                    raise ValueError
            except ValueError:
                raise LibertyError(f"{path}: {k} = {v!r} is not a finite number") from None
        out[k] = v
    return out


def _index(values) -> str:
    return '("' + ", ".join(num(v) for v in values) + '")'


def library_name(corner_name: str) -> str:
    return spec()["corners"][corner_name]["liberty"]


def header(corner_name: str, comment_lines: list[str]) -> str:
    """The library group's opening and attributes for one corner."""
    s = spec()
    c = s["corners"][corner_name]
    lib = s["liberty"]
    u = lib["units"]
    cap = re.fullmatch(r"1(\w+)", u["capacitance"])
    if not cap:
        raise LibertyError(f"capacitance unit {u['capacitance']!r} not understood")
    lo, hi = lib["slew_threshold_pct"]
    d = lib["delay_threshold_pct"]
    i1, i2 = lib["index_1_input_transition_ns"], lib["index_2_output_load_pf"]
    name = c["liberty"]
    out = ["/*"] + [f" * {line}".rstrip() for line in comment_lines] + [" */", f"library ({name}) {{"]
    out += [
        '  delay_model : table_lookup;',
        f'  time_unit : "{u["time"]}";',
        f'  voltage_unit : "{u["voltage"]}";',
        f'  current_unit : "{u["current"]}";',
        f'  leakage_power_unit : "{u["leakage_power"]}";',
        f'  capacitive_load_unit (1, {cap.group(1)});',
        '  pulling_resistance_unit : "1kohm";',
        '  nom_process : 1;',
        f'  nom_voltage : {num(c["vdd_v"])};',
        f'  nom_temperature : {num(c["temp_c"])};',
    ]
    for edge in ("rise", "fall"):
        out += [f"  input_threshold_pct_{edge} : {num(d)};",
                f"  output_threshold_pct_{edge} : {num(d)};",
                f"  slew_lower_threshold_pct_{edge} : {num(lo)};",
                f"  slew_upper_threshold_pct_{edge} : {num(hi)};"]
    out.append("  slew_derate_from_library : 1;")
    out += [f"  {k} : {v};" for k, v in kit_defaults(corner_name).items()]
    ci = lib["constraint_index_ns"]
    out += [
        f'  default_operating_conditions : {name};',
        f"  voltage_map (VDD, {num(c['vdd_v'])});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {num(c['temp_c'])};",
        f"    voltage : {num(c['vdd_v'])};",
        "  }",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 {_index(i1)};",
        f"    index_2 {_index(i2)};",
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 {_index(i1)};",
        f"    index_2 {_index(i2)};",
        "  }",
        f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    index_1 {_index(ci)};",
        f"    index_2 {_index(ci)};",
        "  }",
        f"  lu_table_template ({MPW_TEMPLATE}) {{",
        "    variable_1 : constrained_pin_transition;",
        f"    index_1 {_index(ci)};",
        "  }",
    ]
    return "\n".join(out) + "\n"


def _table(kind: str, template: str, values: list[list[float]], ind: str,
           loads: list[float]) -> list[str]:
    s = spec()["liberty"]
    for row in values:
        for v in row:
            if not math.isfinite(v):
                raise LibertyError(f"{kind}: {v} is not a finite number")
    rows = [ind + '    "' + ", ".join(num(v) for v in row) + '"' for row in values]
    return ([f"{ind}{kind} ({template}) {{",
             f"{ind}  index_1 {_index(s['index_1_input_transition_ns'])};",
             f"{ind}  index_2 {_index(loads)};",
             f"{ind}  values ( \\"]
            + [r + (", \\" if i < len(rows) - 1 else " \\") for i, r in enumerate(rows)]
            + [f"{ind}  );", f"{ind}}}"])


def sdf_cond(when: str) -> str:
    """A Liberty `when` (conjunction of pins and negated pins) as a Verilog
    condition, the form of `sdf_cond` and of the specify block's `if`."""
    terms = []
    for t in when.split("&"):
        t = t.strip()
        m = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", t)
        if not m:
            raise LibertyError(f"when term {t!r} not a pin or a negated pin")
        terms.append(f"{m.group(2)} == 1'b{0 if m.group(1) else 1}")
    return " && ".join(terms)


def cell_text(c: dict) -> str:
    """One `cell` group from the characteriser's figures for a cell:
    name, kind (logic|tap|fill), area, ports [(name, direction)], and for logic
    cells caps {pin: (rise, fall)}, leakage [(when, pW)], timing and power
    lists of {pin, related, when, sense, tables} (an empty `when`: the group
    holds under every state of the other inputs, and has no when/sdf_cond), and
    function {output: Liberty expression} for static cells; optional
    pin_loads {output: index_2} (a dynamic node's own index) and pin_notes
    {pin: text}, written as a comment at the top of the pin group."""
    o = [f"  cell ({c['name']}) {{", f"    area : {num(c['area'])};",
         f'    cell_footprint : "{footprint(c["name"], c["kind"])}";']
    loads = c.get("loads") or load_index(c["name"])
    # index_2 (and max_capacitance) per output: {pin: loads}, else `loads`
    pin_loads_ = c.get("pin_loads", {})
    notes = c.get("pin_notes", {})
    if c["kind"] == "tap":
        o += ["    is_tap_cell : true;", "    dont_touch : true;", "    dont_use : true;"]
    elif c["kind"] == "fill":
        o += ["    is_filler_cell : true;", "    dont_touch : true;", "    dont_use : true;"]
    leak = c.get("leakage", [])
    cell_leak = sum(v for _, v in leak) / len(leak) if leak else 0.0
    o.append(f"    cell_leakage_power : {num(cell_leak)};")
    for when, v in leak:
        o += ["    leakage_power () {", f"      value : {num(v)};", f'      when : "{when}";', "    }"]
    for name, d in c["ports"]:
        if d in ("power", "ground"):
            o += [f"    pg_pin ({name}) {{", f"      voltage_name : {name};",
                  f"      pg_type : primary_{d};", "    }"]
    if c.get("statetable"):
        o += statetable_text(c["statetable"], c.get("internal_nodes", []), "    ")
    for name, d in c["ports"]:
        if d not in ("input", "output"):
            continue
        o += [f"    pin ({name}) {{"]
        if name in notes:
            if "*/" in notes[name]:
                raise LibertyError(f"{name}: a pin note may not hold '*/'")
            o += [f"      /* {line} */" for line in notes[name].splitlines()]
        o += [f"      direction : {d};",
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        here = pin_loads_.get(name, loads)
        if d == "input":
            r, f = c["caps"][name]
            o += [f"      capacitance : {num((r + f) / 2)};",
                  f"      rise_capacitance : {num(r)};",
                  f"      fall_capacitance : {num(f)};"]
        else:
            if name in c.get("function", {}):
                o.append(f'      function : "{c["function"][name]}";')
            if name in c.get("state_function", {}):
                o.append(f'      state_function : "{c["state_function"][name]}";')
            o += [f"      max_capacitance : {num(here[-1])};"]
        for t in c.get("timing", []):
            if t["pin"] != name:
                continue
            o += ["      timing () {", f'        related_pin : "{t["related"]}";',
                  f"        timing_sense : {t['sense']};", "        timing_type : combinational;"]
            if t["when"]:
                o += [f'        when : "{t["when"]}";', f'        sdf_cond : "{sdf_cond(t["when"])}";']
            for k in TIME_TABLES:
                if k in t["tables"]:
                    o += _table(k, DELAY_TEMPLATE, t["tables"][k], "        ", here)
            o.append("      }")
        for p in c.get("power", []):
            if p["pin"] != name:
                continue
            o += ["      internal_power () {", f'        related_pin : "{p["related"]}";']
            if p["when"]:
                o.append(f'        when : "{p["when"]}";')
            for k in POWER_TABLES:
                if k in p["tables"]:
                    o += _table(k, POWER_TEMPLATE, p["tables"][k], "        ", here)
            o.append("      }")
        o.append("    }")
    o.append("  }")
    return "\n".join(o) + "\n"


# --- A state-holding cell: its state table and internal pins ---------------------

STATE_IN = ("L", "H", "-")          # input and current-state columns
STATE_NEXT = ("L", "H", "N", "-")   # next-state columns (N: no change; -: not stated)


def _statetable_rows(table: dict) -> list[tuple[list[str], list[str], list[str]]]:
    """(input values, current node values, next node values) of each row of
    a state table {inputs, nodes, table: ["S T : P G : P' G'", ...]}; a row
    of another shape or value raises LibertyError."""
    ni, nn = len(table["inputs"]), len(table["nodes"])
    rows = []
    for r in table["table"]:
        parts = [x.split() for x in str(r).split(":")]
        if len(parts) != 3 or [len(x) for x in parts] != [ni, nn, nn]:
            raise LibertyError(f"state table row {r!r}: not {ni} inputs : {nn} nodes : {nn} nodes")
        if any(v not in STATE_IN for v in parts[0] + parts[1]) or any(v not in STATE_NEXT
                                                                     for v in parts[2]):
            raise LibertyError(f"state table row {r!r}: a value outside {STATE_IN} / {STATE_NEXT}")
        rows.append(tuple(parts))
    return rows


def statetable_text(table: dict, nodes: list[str], ind: str) -> list[str]:
    """The `statetable` group and one internal pin per node (`direction :
    internal`, `internal_node`), Liberty's form of a state-holding cell."""
    if list(table["nodes"]) != list(nodes):
        raise LibertyError(f"state table nodes {table['nodes']} are not the internal nodes {nodes}")
    rows = _statetable_rows(table)
    text = [" ".join(a) + " : " + " ".join(b) + " : " + " ".join(c) for a, b, c in rows]
    o = [f'{ind}statetable ("{" ".join(table["inputs"])}", "{" ".join(table["nodes"])}") {{',
         f'{ind}  table : "' + (", \\\n" + ind + "           ").join(text) + '";', f"{ind}}}"]
    for n in nodes:
        o += [f"{ind}pin ({n}) {{", f"{ind}  direction : internal;",
              f'{ind}  internal_node : "{n}";', f"{ind}}}"]
    return o


@dataclass
class StateTable:
    """A parsed Liberty state table: `step` gives the next node values of one
    row, `settle` applies rows until the nodes stop changing."""
    inputs: list
    nodes: list
    rows: list          # (input values, current values, next values)

    def row_of(self, ins: dict, cur: dict) -> int:
        """The index of the row that holds for the input and node levels
        (0/1); none, or several rows with different next values, raise."""
        def fits(vals, levels, names):
            return all(v == "-" or (v == "H") == bool(levels[n]) for v, n in zip(vals, names))
        hits = [k for k, (a, b, _) in enumerate(self.rows)
                if fits(a, ins, self.inputs) and fits(b, cur, self.nodes)]
        if not hits:
            raise LibertyError(f"state table: no row for inputs {ins} and nodes {cur}")
        if len({tuple(self.rows[k][2]) for k in hits}) != 1:
            raise LibertyError(f"state table: rows {hits} disagree for inputs {ins} and nodes {cur}")
        return hits[0]

    def step(self, ins: dict, cur: dict) -> dict:
        nxt = {}
        for v, n in zip(self.rows[self.row_of(ins, cur)][2], self.nodes):
            if v == "-":
                raise LibertyError(f"state table: next value of {n} not stated for inputs {ins}, "
                                   f"nodes {cur}")
            nxt[n] = cur[n] if v == "N" else int(v == "H")
        return nxt

    def settle(self, ins: dict, cur: dict, limit: int = 8) -> dict:
        """Rows applied until the nodes stop changing, at most `limit`
        times; a table that does not settle raises LibertyError."""
        for _ in range(limit):
            nxt = self.step(ins, cur)
            if nxt == cur:
                return cur
            cur = nxt
        raise LibertyError(f"state table: no settled state for inputs {ins} within {limit} rows")


def statetable(cell_g: "Group") -> StateTable:
    """The `statetable` group of a cell group, parsed; a missing or garbled one raises."""
    g = cell_g.one("statetable")
    if len(g.args) != 2 or "table" not in g.attrs:
        raise LibertyError(f"cell {cell_g.args[0]}: statetable without its two name lists or table")
    ins, nodes = str(g.args[0]).split(), str(g.args[1]).split()
    text = re.sub(r"\\\s*\n", " ", g.attrs["table"])
    rows = _statetable_rows({"inputs": ins, "nodes": nodes,
                             "table": [r for r in text.split(",")]})
    return StateTable(ins, nodes, rows)


def internal_pins(cell_g: "Group") -> list[str]:
    """The cell's internal pins (`direction : internal`)."""
    return [p.args[0] for p in cell_g.find("pin") if p.attrs.get("direction") == "internal"]


def library_text(corner_name: str, comment_lines: list[str], fragments: list[str]) -> str:
    return header(corner_name, comment_lines) + "".join(fragments) + "}\n"


# --- The reader ----------------------------------------------------------------

@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple: name -> value (str)
    complex: dict = field(default_factory=dict)    # complex: name -> list of args
    groups: list = field(default_factory=list)

    def find(self, kind: str, *args) -> list:
        return [g for g in self.groups if g.kind == kind and (not args or list(g.args) == list(args))]

    def one(self, kind: str, *args) -> "Group":
        found = self.find(kind, *args)
        if len(found) != 1:
            raise LibertyError(f"{self.kind}({','.join(map(str, self.args))}): "
                               f"{len(found)} groups {kind}{args}, expected 1")
        return found[0]


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}():;,]|[^\s{}():;,"]+', re.S)


def _tokens(text: str):
    pos = 0
    for m in _TOKEN.finditer(text):
        if m.start() != pos:
            raise LibertyError(f"unreadable text at offset {pos}: {text[pos:pos + 40]!r}")
        pos = m.end()
        t = m.group(0)
        if t[0].isspace() or t.startswith(("/*", "//", "\\")):
            continue
        yield t
    if pos != len(text):
        raise LibertyError(f"unreadable text at offset {pos}")


def _unquote(t: str) -> str:
    return t[1:-1] if t.startswith('"') else t


def _finite_or_word(name: str, text: str) -> None:
    """A value that reads as a number must be finite: a NaN or an infinity
    compares false with every limit, so every reader refuses it here."""
    try:
        v = float(text)
    except ValueError:
        return
    if not math.isfinite(v):
        raise LibertyError(f"{name}: {text!r} is not a finite number")


def parse(text: str) -> Group:
    """The library group of a Liberty text (exactly one, nothing after it)."""
    toks = list(_tokens(text))
    pos = 0

    def need(t):
        nonlocal pos
        if pos >= len(toks) or toks[pos] != t:
            got = toks[pos] if pos < len(toks) else "end of file"
            raise LibertyError(f"expected {t!r}, found {got!r} (token {pos})")
        pos += 1

    def statement(parent: Group):
        nonlocal pos
        name = toks[pos]
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", name):
            raise LibertyError(f"expected an attribute or group name, found {name!r}")
        pos += 1
        if pos < len(toks) and toks[pos] == ":":
            pos += 1
            value = []
            while pos < len(toks) and toks[pos] != ";":
                if toks[pos] in "{}():,":
                    raise LibertyError(f"{name}: unexpected {toks[pos]!r}")
                value.append(_unquote(toks[pos]))
                pos += 1
            need(";")
            if len(value) != 1:
                raise LibertyError(f"{name}: {len(value)} values")
            _finite_or_word(name, value[0])
            if name in parent.attrs:
                raise LibertyError(f"{parent.kind}: attribute {name} twice")
            parent.attrs[name] = value[0]
            return
        need("(")
        args = []
        while pos < len(toks) and toks[pos] != ")":
            if toks[pos] == ",":
                pos += 1
                continue
            if toks[pos] in "{}(:;":
                raise LibertyError(f"{name}: unexpected {toks[pos]!r} in arguments")
            args.append(_unquote(toks[pos]))
            pos += 1
        need(")")
        if not (pos < len(toks) and toks[pos] == "{"):     # a complex attribute's numbers
            for a in args:
                for part in str(a).split(","):
                    _finite_or_word(name, part.strip())
        if pos < len(toks) and toks[pos] == "{":
            pos += 1
            g = Group(name, args)
            while pos < len(toks) and toks[pos] != "}":
                statement(g)
            need("}")
            parent.groups.append(g)
        else:
            need(";")
            parent.complex.setdefault(name, []).append(args)

    root = Group("root", [])
    if not toks:
        raise LibertyError("empty Liberty text")
    statement(root)
    if pos != len(toks):
        raise LibertyError(f"text after the library group (token {pos})")
    if len(root.groups) != 1 or root.groups[0].kind != "library":
        raise LibertyError("no library group")
    return root.groups[0]


def read(path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file not found: {path}")
    return parse(path.read_text())


def floats(items) -> list[float]:
    """Numbers of an index or values row: strings of comma-separated numbers."""
    out = []
    for it in items:
        for part in str(it).split(","):
            part = part.strip()
            if not part:
                raise LibertyError(f"empty number in {it!r}")
            out.append(number(part))
    return out


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list       # rows along index_1

    def lookup(self, x1: float, x2: float) -> float:
        return bilinear(self, x1, x2)


def table(g: Group) -> Table:
    """A 2-D table group (index_1 along rows, index_2 along columns)."""
    try:
        i1 = floats(g.complex["index_1"][0])
        i2 = floats(g.complex["index_2"][0])
        rows = [floats([r]) for r in g.complex["values"][0]]
    except KeyError as e:
        raise LibertyError(f"{g.kind}: missing {e}") from None
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibertyError(f"{g.kind}: values are not {len(i1)} x {len(i2)}")
    for ix in (i1, i2):
        if any(b <= a for a, b in zip(ix, ix[1:])):
            raise LibertyError(f"{g.kind}: index not increasing")
    return Table(i1, i2, rows)


def _segment(ix: list, x: float) -> tuple[int, float]:
    """The index segment holding x and the fraction along it (extrapolates
    linearly from the end segments, as a Liberty reader does)."""
    if len(ix) < 2:
        raise LibertyError("an index needs two points for interpolation")
    k = 0
    while k < len(ix) - 2 and x > ix[k + 1]:
        k += 1
    return k, (x - ix[k]) / (ix[k + 1] - ix[k])


def bilinear(t: Table, x1: float, x2: float) -> float:
    """Bilinear interpolation of a table at (index_1 = x1, index_2 = x2),
    never the nearest point."""
    i, u = _segment(t.index_1, x1)
    j, v = _segment(t.index_2, x2)
    a, b = t.values[i][j], t.values[i][j + 1]
    c, d = t.values[i + 1][j], t.values[i + 1][j + 1]
    return (1 - u) * (1 - v) * a + (1 - u) * v * b + u * (1 - v) * c + u * v * d


def cell(lib: Group, name: str) -> Group:
    return lib.one("cell", name)


def timing_groups(cell_g: Group, pin: str, related: str, when: str | None = None) -> list[Group]:
    """The timing groups of `pin` from `related`; with `when`, only those
    under that condition ("" : the groups without one)."""
    out = []
    for t in cell_g.one("pin", pin).find("timing"):
        if t.attrs.get("related_pin") == related and (when is None or t.attrs.get("when", "") == when):
            out.append(t)
    return out


def slowest(delays: list[float]) -> float:
    """The slowest (largest) of several delays of one arc under different
    conditions: the value a condition-free user must assume."""
    if not delays:
        raise LibertyError("no delays to take the slowest of")
    return max(delays)


# --- Writing a parsed library back, and comparing two ----------------------------

_BARE = re.compile(r"[A-Za-z0-9_.+\-]+")


def _fmt(v: str) -> str:
    return v if _BARE.fullmatch(v) else '"' + v + '"'


def dump(g: Group, ind: str = "") -> str:
    """Liberty text of a parsed group (the reader's inverse, up to layout)."""
    out = [f"{ind}{g.kind} ({', '.join(_fmt(a) for a in g.args)}) {{"]
    for k, v in g.attrs.items():
        out.append(f"{ind}  {k} : {_fmt(v)};")
    for k, calls in g.complex.items():
        for args in calls:
            out.append(f"{ind}  {k} ({', '.join(_fmt(a) for a in args)});")
    out += [dump(c, ind + "  ").rstrip("\n") for c in g.groups]
    out.append(f"{ind}}}")
    return "\n".join(out) + "\n"


def _number(v: str):
    """A simple attribute's number, None for a word; a NaN or an infinity
    raises (it would pass every comparison)."""
    try:
        f = float(v)
    except ValueError:
        return None
    if not math.isfinite(f):
        raise LibertyError(f"not a finite number: {v!r}")
    return f


def regen_limit(regenerated: float, timed: bool, rel: float, abs_ns: float) -> float:
    """How far a committed figure may lie from the regenerated one: `rel` of
    it or, for a time figure, `abs_ns`, whichever is larger (Iltri
    specification, section 4.4)."""
    return max(rel * abs(regenerated), abs_ns if timed else 0.0)


def compare_libraries(committed: Group, regenerated: Group, rel: float | None = None,
                      abs_ns: float | None = None) -> list[str]:
    """Differences between a committed library and the regenerated one: the
    same groups, attributes and strings, and every figure within `rel`
    (liberty.regen_rel) or, for time tables, `abs_ns` (liberty.regen_abs_ps)."""
    s = spec()["liberty"]
    rel = s["regen_rel"] if rel is None else rel
    abs_ns = s["regen_abs_ps"] * 1e-3 if abs_ns is None else abs_ns
    errors: list[str] = []

    def figure(where, a: float, b: float, timed: bool):
        lim = regen_limit(b, timed, rel, abs_ns)
        if abs(a - b) > lim * (1 + 1e-12):
            errors.append(f"{where}: {a:.6g} committed, {b:.6g} regenerated "
                          f"(limit {lim:.3g})")

    def walk(a: Group, b: Group, where: str):
        here = f"{where}/{a.kind}({','.join(a.args)})"
        if a.kind != b.kind or a.args != b.args:
            errors.append(f"{where}: {a.kind}({','.join(a.args)}) committed, "
                          f"{b.kind}({','.join(b.args)}) regenerated")
            return
        timed = a.kind in TIME_TABLES
        for k in sorted(set(a.attrs) | set(b.attrs)):
            if k not in a.attrs or k not in b.attrs:
                errors.append(f"{here}: attribute {k} only in the "
                              f"{'regenerated' if k in b.attrs else 'committed'} file")
                continue
            na, nb = _number(a.attrs[k]), _number(b.attrs[k])
            if na is not None and nb is not None:
                figure(f"{here}.{k}", na, nb, False)
            elif a.attrs[k] != b.attrs[k]:
                errors.append(f"{here}.{k}: {a.attrs[k]!r} committed, {b.attrs[k]!r} regenerated")
        for k in sorted(set(a.complex) | set(b.complex)):
            ca, cb = a.complex.get(k, []), b.complex.get(k, [])
            if len(ca) != len(cb) or any(len(x) != len(y) for x, y in zip(ca, cb)):
                errors.append(f"{here}.{k}: differs in shape")
                continue
            for x, y in zip(ca, cb):
                for u, v in zip(x, y):
                    try:
                        fu, fv = floats([u]), floats([v])
                    except LibertyError:
                        if u != v:
                            errors.append(f"{here}.{k}: {u!r} committed, {v!r} regenerated")
                        continue
                    if len(fu) != len(fv):
                        errors.append(f"{here}.{k}: {len(fu)} numbers committed, {len(fv)} regenerated")
                        continue
                    for p, q in zip(fu, fv):
                        figure(f"{here}.{k}", p, q, timed and k == "values")
        if len(a.groups) != len(b.groups):
            errors.append(f"{here}: {len(a.groups)} groups committed, {len(b.groups)} regenerated")
        for x, y in zip(a.groups, b.groups):
            walk(x, y, here)

    walk(committed, regenerated, "")
    return errors
