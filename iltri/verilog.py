"""The Verilog view of a cell: the module header from the cell's PORTS, the
behavioural body from its VERILOG, power pins behind USE_POWER_PINS, and a
specify block whose delays come from the Liberty file (Iltri specification,
section 3.4)."""
from __future__ import annotations

import re
from pathlib import Path

from . import liberty, slg
from .cells import CELLS, cell_dir, cell_module
from .spec import BUILD, LIB_DIR, spec


def module_text(cell: str, specify: str = "") -> str:
    """The whole Verilog module of `cell` inside `celldefine / `endcelldefine
    (Iltri specification, section 3.4); `specify` is the text of a specify
    block (without `specify`/`endspecify`), or empty for the bare model."""
    m = cell_module(cell)
    sig = [(n, d) for n, d in m.PORTS if d not in ("power", "ground")]
    pwr = [n for n, d in m.PORTS if d in ("power", "ground")]
    lines = ["`timescale 1ns/1ps", "`celldefine", f"// {m.DESCRIPTION}", f"module {cell} ("]
    names = [n for n, _ in sig]
    lines.append("`ifdef USE_POWER_PINS")
    lines.append("  " + ", ".join(pwr) + ("," if names else ""))
    lines.append("`endif")
    lines.append("  " + ", ".join(names))
    lines.append(");")
    for n, d in sig:
        lines.append(f"  {d} {n};")
    lines.append("`ifdef USE_POWER_PINS")
    for n in pwr:
        lines.append(f"  inout {n};")
    lines.append("`endif")
    body = m.VERILOG.strip("\n")
    if body:
        lines.append(body)
    if specify.strip():
        lines.append("  specify")
        lines.extend("    " + s for s in specify.strip().splitlines())
        lines.append("  endspecify")
    lines.append("endmodule")
    lines.append("`endcelldefine")
    return "\n".join(lines) + "\n"


# --- The specify block from the Liberty file ---------------------------------

SPECIFY_CORNER = "typ"
_PATH = re.compile(r"^\s*(?:if \((.+)\) )?\((\w+) => (\w+)\) = \(([-0-9.]+), ([-0-9.]+)\);\s*$")


def specify_point() -> tuple[float, float]:
    """Where the tables are read: the block's input transition (ns) and output
    load (pF) of the specification (`block.sdc`), by bilinear interpolation."""
    sdc = spec()["block"]["sdc"]
    return float(sdc["input_transition_ns"]), float(sdc["output_load_pf"])


def pin_load(cell: str, pin: liberty.Group, x2: float) -> float:
    """The load at which an output's tables are read: the block's (`x2`),
    except for a dynamic node (liberty.detector_pins), which is read at its
    max_capacitance, the completion detector's load that its tables assume
    (Iltri specification, section 3.5); a dynamic node without
    max_capacitance is an error."""
    if pin.args[0] not in liberty.detector_pins(cell):
        return x2
    if "max_capacitance" not in pin.attrs:
        raise liberty.LibertyError(f"{cell}/{pin.args[0]}: a dynamic node without max_capacitance")
    return liberty.number(pin.attrs["max_capacitance"])


def model_regs(cell: str) -> list[str]:
    """The regs that the cell's behavioural model (its VERILOG) declares."""
    out = []
    for decl in re.findall(r"^\s*reg\s+([^;]+);", cell_module(cell).VERILOG, re.M):
        out += [n.strip() for n in decl.split(",") if n.strip()]
    return out


def condition_names(cell: str, when: str) -> list[str]:
    """The names a group's `when` uses, each an input of the cell or an
    internal node of its state table that the model holds in a reg of that
    name (a state-holding cell's condition on its held state); any other
    name raises LibertyError (the specify condition would name nothing)."""
    m = cell_module(cell)
    ins = [p for p, d in m.PORTS if d == "input"]
    regs = set(model_regs(cell)) & set(getattr(m, "INTERNAL_NODES", []) or [])
    names = re.findall(r"[A-Za-z_][A-Za-z0-9_]*", when)
    bad = [n for n in names if n not in ins and n not in regs]
    if bad:
        raise liberty.LibertyError(f"{cell}: when {when!r} names {bad}, neither an input nor a "
                                   "reg of the model holding an internal node")
    return names


def specify_delays(cell: str, lib: liberty.Group) -> list[tuple[str, str, str, float, float]]:
    """(condition, input, output, rise, fall) in ns for every timing group of
    the cell, read at specify_point (a dynamic node at its stated load,
    `pin_load`). An arc that makes only one output edge gives that edge's
    delay for both. The condition is the group's `when` as a Verilog
    condition, or empty for a group without `when` (a one-input cell), which
    must then be the only group of its input and output."""
    x1, x2_block = specify_point()
    cg = liberty.cell(lib, cell)
    out = []
    for pin in cg.find("pin"):
        x2 = pin_load(cell, pin, x2_block)
        for t in pin.find("timing"):
            d = {}
            for edge in ("rise", "fall"):
                g = t.find(f"cell_{edge}")
                if len(g) > 1:
                    raise liberty.LibertyError(f"{cell}/{pin.args[0]}: cell_{edge} twice")
                if g:
                    d[edge] = liberty.table(g[0]).lookup(x1, x2)
            if not d:
                raise liberty.LibertyError(f"{cell}/{pin.args[0]}: a timing group without delays")
            r = d.get("rise", d.get("fall"))
            f = d.get("fall", d.get("rise"))
            when = t.attrs.get("when")
            if when is not None and not when.strip():
                raise liberty.LibertyError(f"{cell}/{pin.args[0]}: an empty when")
            if when:
                condition_names(cell, when)
            out.append((liberty.sdf_cond(when) if when else "", t.attrs["related_pin"],
                        pin.args[0], r, f))
    for c, i, o, _, _ in out:
        if not c and sum((i, o) == (i2, o2) for _, i2, o2, _, _ in out) != 1:
            raise liberty.LibertyError(f"{cell}: {i} -> {o} has a group without when "
                                       "beside others")
    return out


def specify_text(cell: str, lib: liberty.Group) -> str:
    paths = specify_delays(cell, lib)
    if not paths:
        return ""
    x1, x2 = specify_point()
    lines = [f"// delays (ns): {lib.args[0]} Liberty, cell_rise / cell_fall read by bilinear",
             f"// interpolation at {x1} ns input transition and {x2} pF load (the block's SDC,",
             "// Iltri specification, section 4.7); an arc with one output edge gives it for both."]
    det = [p for p in liberty.detector_pins(cell) if liberty.cell(lib, cell).find("pin", p)]
    if det:
        lines.append(f"// {', '.join(det)}: dynamic nodes, read at their max_capacitance (the "
                     f"stated load: {slg.DETECTOR_CELL}'s input on each, section 3.5).")
    held = [n for n in getattr(cell_module(cell), "INTERNAL_NODES", []) or []
            if n in model_regs(cell)]
    if held:
        lines.append(f"// conditions on {', '.join(held)}: the held state, the model's regs of the "
                     "Liberty's internal nodes (its statetable).")
    lines += [(f"if ({c}) " if c else "") + f"({i} => {o}) = ({r:.3f}, {f:.3f});"
              for c, i, o, r, f in paths]
    return "\n".join(lines)


def check(text: str, cell: str, lib: liberty.Group) -> list[str]:
    """Differences between a Verilog view's specify block and the Liberty
    file: each path must be there once with its delays within half a
    picosecond (the written rounding), and no other path."""
    want = {(c, i, o): (r, f) for c, i, o, r, f in specify_delays(cell, lib)}
    got: dict = {}
    errors = []
    body = re.search(r"\bspecify\b(.*?)\bendspecify\b", text, re.S)
    lines = body.group(1).splitlines() if body else []
    if want and not body:
        return [f"{cell}: no specify block"]
    for line in lines:
        s = line.strip()
        if not s or s.startswith("//"):
            continue
        m = _PATH.match(s)
        if not m:
            errors.append(f"{cell}: specify line not understood: {s!r}")
            continue
        key = (m.group(1) or "", m.group(2), m.group(3))
        if key in got:
            errors.append(f"{cell}: path {key} twice")
        got[key] = (float(m.group(4)), float(m.group(5)))
    for key, (r, f) in want.items():
        if key not in got:
            errors.append(f"{cell}: path {key} missing")
            continue
        gr, gf = got[key]
        if abs(gr - r) > 0.0005 + 1e-9 or abs(gf - f) > 0.0005 + 1e-9:
            errors.append(f"{cell}: path {key} = ({gr}, {gf}), Liberty ({r:.5f}, {f:.5f})")
    errors += [f"{cell}: path {key} not in the Liberty file" for key in got if key not in want]
    return errors


def celldefine_problems(text: str) -> list[str]:
    """Modules of a Verilog text not each inside its own `celldefine ...
    `endcelldefine pair (Iltri specification, section 3.4), and directives
    without a module between them."""
    toks = re.findall(r"^\s*(`celldefine|`endcelldefine|module\s+\w+|endmodule)\b", text, re.M)
    problems, state, name = [], "out", ""
    for tok in toks:
        if tok == "`celldefine":
            if state != "out":
                problems.append(f"`celldefine inside {state} {name}".rstrip())
            state, name = "open", ""
        elif tok.startswith("module"):
            name = tok.split()[1]
            if state != "open":
                problems.append(f"module {name} not after `celldefine")
            state = "module"
        elif tok == "endmodule":
            if state != "module":
                problems.append("endmodule without module")
            state = "closing"
        else:
            if state != "closing":
                problems.append(f"`endcelldefine {'without a module' if state == 'open' else 'misplaced'}"
                                + (f" ({name})" if name else ""))
            elif not name:
                problems.append("`endcelldefine without a module")
            state, name = "out", ""
    if state != "out":
        problems.append(f"no `endcelldefine after {name or 'the last `celldefine'}")
    if not any(t.startswith("module") for t in toks):
        problems.append("no module")
    return problems


def view_path(cell: str, committed: bool = False) -> Path:
    return (cell_dir(cell) if committed else BUILD / "views" / cell) / f"{cell}.v"


def library_view_path(committed: bool = False) -> Path:
    return (LIB_DIR if committed else BUILD / "lib") / f"{spec()['library']}.v"


def library_text(texts: list[str]) -> str:
    """The library view: a header line and every cell's view, in order."""
    return (f"// {spec()['library']}: Verilog views of every cell; regenerate with "
            "python3 -m iltri.verilog --commit\n" + "".join(texts))


def build_liberty_path() -> Path:
    """The Liberty file the build wrote at SPECIFY_CORNER (the default input)."""
    return BUILD / "lib" / f"{liberty.library_name(SPECIFY_CORNER)}.lib"


def liberty_sources() -> list[Path]:
    """What the build's Liberty file at SPECIFY_CORNER is made from (see
    iltri.fresh): the characteriser's modules, the cells' sources, the
    specification's values and the extracted netlists at the corner's RC
    corner."""
    from . import fresh
    from .extract import pex_path
    from .ngspice import corner
    rc = corner(SPECIFY_CORNER)["rc"]
    return (fresh.module_sources("iltri.char") + fresh.cell_sources(CELLS)
            + fresh.spec_sources() + [pex_path(c, rc) for c in CELLS])


def main(argv=None) -> int:
    import argparse
    import shutil
    ap = argparse.ArgumentParser(prog="python3 -m iltri.verilog",
                                 description="Verilog views with specify blocks from the Liberty file")
    ap.add_argument("--liberty", default=None,
                    help=f"the {SPECIFY_CORNER} Liberty file (default: the one the build wrote)")
    ap.add_argument("--commit", action="store_true", help="copy to cells/<name>/ and lib/")
    args = ap.parse_args(argv)
    path = Path(args.liberty) if args.liberty else build_liberty_path()
    lib = liberty.read(path)
    texts = []
    for c in CELLS:
        t = module_text(c, specify_text(c, lib))
        p = view_path(c)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(t)
        texts.append(t)
    lp = library_view_path()
    lp.parent.mkdir(parents=True, exist_ok=True)
    lp.write_text(library_text(texts))
    print(f"wrote {lp}")
    if args.commit:
        for c in CELLS:
            shutil.copyfile(view_path(c), view_path(c, committed=True))
        LIB_DIR.mkdir(exist_ok=True)
        shutil.copyfile(lp, library_view_path(committed=True))
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
