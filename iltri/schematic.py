"""The schematic step: each cell's Hdl21 module, exported as the CDL netlist
that LVS compares the layout against (Iltri specification, section 3.1).

Hdl21 and ihp-hdl21 live in a virtual environment of their own
(scripts/setup_hdl21.sh). This module runs on both sides:

* in that environment, `--hdl21-json CELL...` builds each cell's module with
  `schematic()` from the cell's own file, compiles it to the kit's devices and
  prints its port list and its SPICE netlist as JSON;
* in the project's Python, `python3 -m iltri.schematic [--out DIR] [--commit]`
  calls the environment for that JSON and turns the SPICE netlist into the
  kit's CDL form (`M` lines, terminals D G S B, `w=740.00n l=130.00n ng=1 m=1`):
  Hdl21 has no CDL writer and writes the kit's devices as `x` subcircuit
  calls, which LVS does not take for devices.

The converter accepts only the lines it knows and raises on anything else.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path
from typing import NamedTuple

from .cells import CELLS, cell_dir, cell_module
from .spec import BUILD, ROOT, spec

VENV = Path(os.environ.get("ILTRI_HDL21_VENV", BUILD / "venv-hdl21"))
L_NM = 130  # default gate length (nm): the kit's minimum for sg13_lv_nmos / sg13_lv_pmos


class SchematicError(RuntimeError):
    """A netlist line or a port list the schematic step does not accept."""


# --- Hdl21 side (runs only inside the Hdl21 environment) ----------------------

def mos(kind: str, w_nm: float, l_nm: float = L_NM):
    """An Hdl21 core MOS of the kit's low-voltage family: kind "n" or "p",
    width and length in nm (a bare float would be read as metres)."""
    import hdl21 as h
    from hdl21.prefix import n
    from hdl21.primitives import MosFamily, MosType

    tp = {"n": MosType.NMOS, "p": MosType.PMOS}[kind]
    return h.Mos(tp=tp, family=MosFamily.CORE, w=w_nm * n, l=l_nm * n)


def supply_only(name: str, ports):
    """A module with its supply ports and no devices (tap, filler)."""
    import hdl21 as h

    mod = h.Module(name=name)
    for pname, _direction in ports:
        mod.add(h.Port(name=pname))
    return mod


def _hdl21_export(cells: list[str]) -> dict:
    import io

    import hdl21 as h
    import ihp_hdl21

    out = {}
    for name in cells:
        mod = cell_module(name).schematic()
        ihp_hdl21.compile(mod)
        buf = io.StringIO()
        h.netlist(mod, dest=buf, fmt="spice")
        out[name] = {"module": mod.name, "ports": list(mod.ports),
                     "spice": buf.getvalue()}
    return out


# --- Project side --------------------------------------------------------------

def hdl21_export(cells: list[str]) -> dict:
    """{cell: {"module", "ports", "spice"}} from the Hdl21 environment."""
    py = VENV / "bin" / "python"
    if not py.is_file():
        raise SchematicError(f"Hdl21 environment missing: {py} "
                             "(run scripts/setup_hdl21.sh)")
    env = dict(os.environ, PYTHONPATH=str(ROOT), ILTRI_BUILD=str(BUILD))
    res = subprocess.run([str(py), "-m", "iltri.schematic", "--hdl21-json", *cells],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    if res.returncode != 0:
        raise SchematicError(f"Hdl21 export failed (exit {res.returncode}):\n"
                             f"{res.stderr[-4000:]}")
    try:
        data = json.loads(res.stdout)
    except json.JSONDecodeError as exc:
        raise SchematicError(f"Hdl21 export: output is not JSON: {exc}") from None
    if sorted(data) != sorted(cells):
        raise SchematicError(f"Hdl21 export: cells {sorted(data)} != {sorted(cells)}")
    return data


_SI = {"": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
_NUM = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munpf]?)$")
_PARAM = re.compile(r"^(\w+)='?([^'=\s]+)'?$")


def _value(text: str, where: str) -> Decimal:
    """A SPICE number with an optional SI prefix, exactly, in base units."""
    m = _NUM.match(text.strip())
    if not m:
        raise SchematicError(f"{where}: not a number: {text!r}")
    try:
        return Decimal(m.group(1)).scaleb(_SI[m.group(2)])
    except InvalidOperation:
        raise SchematicError(f"{where}: not a number: {text!r}") from None


def _nm(text: str, where: str) -> str:
    """A length written the kit's way, `740.00n`; raises if that form would
    round it."""
    v = _value(text, where).scaleb(9)
    q = v.quantize(Decimal("0.01"))
    if q != v or q <= 0:
        raise SchematicError(f"{where}: length {text!r} is not a positive "
                             "multiple of 0.01 nm")
    return f"{q}n"


def _count(text: str, where: str) -> int:
    v = _value(text, where)
    if v != v.to_integral_value() or v < 1:
        raise SchematicError(f"{where}: {text!r} is not a positive integer")
    return int(v)


def logical_lines(text: str, source: str) -> list[tuple[int, str]]:
    """SPICE lines with `+` continuations joined; comments and blank lines
    dropped. Each item: (first line number, text)."""
    out: list[tuple[int, str]] = []
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise SchematicError(f"{source}:{i}: continuation without a line")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((i, line))
    return out


def spice_to_cdl(name: str, spice_text: str, ports: list[str]) -> list[str]:
    """The kit-style CDL device lines of cell `name` from Hdl21's SPICE
    netlist (its one .SUBCKT, whose port list must equal `ports`)."""
    src = f"Hdl21 netlist of {name}"
    devices_ok = set(spec()["template"]["devices"])
    body: list[str] = []
    subckt = None
    ended = False
    for ln, line in logical_lines(spice_text, src):
        tok = line.split()
        where = f"{src}:{ln}"
        head = tok[0].upper()
        if ended:
            raise SchematicError(f"{where}: line after .ENDS: {line!r}")
        if head == ".SUBCKT":
            if subckt is not None:
                raise SchematicError(f"{where}: second .SUBCKT (one cell, one subcircuit)")
            if len(tok) < 2 or tok[1] != name:
                raise SchematicError(f"{where}: .SUBCKT is not {name}: {line!r}")
            if tok[2:] != ports:
                raise SchematicError(f"{where}: ports {tok[2:]} != {ports}")
            subckt = tok[1]
        elif head == ".ENDS":
            if subckt is None or tok[1:] not in ([], [name]):
                raise SchematicError(f"{where}: unexpected {line!r}")
            ended = True
        elif head.startswith("X") and subckt is not None:
            # xNAME D G S B model w=.. l=.. ng=.. m=..
            inst = tok[0][1:]
            if not inst.upper().startswith("M") or len(tok) < 6:
                raise SchematicError(f"{where}: not a device call named M...: {line!r}")
            nets, model, params = tok[1:5], tok[5], tok[6:]
            if model not in devices_ok:
                raise SchematicError(f"{where}: device {model!r} not in {sorted(devices_ok)}")
            kv = {}
            for p in params:
                m = _PARAM.match(p)
                if not m or m.group(1) in kv:
                    raise SchematicError(f"{where}: parameter {p!r} not understood")
                kv[m.group(1)] = m.group(2)
            if set(kv) != {"w", "l", "ng", "m"}:
                raise SchematicError(f"{where}: parameters {sorted(kv)} != [l, m, ng, w]")
            body.append(f"{inst} {' '.join(nets)} {model} "
                        f"w={_nm(kv['w'], where)} l={_nm(kv['l'], where)} "
                        f"ng={_count(kv['ng'], where)} m={_count(kv['m'], where)}")
        else:
            raise SchematicError(f"{where}: line not understood: {line!r}")
    if subckt is None or not ended:
        raise SchematicError(f"{src}: no complete .SUBCKT {name}")
    return body


def cdl_text(name: str, body: list[str]) -> str:
    mod = cell_module(name)
    pins = " ".join(f"{p}:{ {'input': 'I', 'output': 'O'}.get(d, 'B') }"
                    for p, d in mod.PORTS)
    lines = [
        f"* {name}: CDL netlist for LVS, written by the schematic step from the",
        "* cell's Hdl21 module (Iltri specification, section 3.1).",
        "* Regenerate with: python3 -m iltri.schematic --commit",
        f".SUBCKT {name} {' '.join(p for p, _ in mod.PORTS)}",
        f"*.PININFO {pins}",
        *body,
        ".ENDS",
    ]
    return "\n".join(lines) + "\n"


def parse_cdl(text: str, source: str) -> dict:
    """{subckt: {"ports": [...], "lines": [(first line no, text)]}} of a CDL
    file in the form this step writes; raises on anything else."""
    subckts: dict = {}
    cur = None
    for ln, line in logical_lines(text, source):
        tok = line.split()
        head = tok[0].upper()
        if head == ".SUBCKT":
            if cur is not None or len(tok) < 2 or tok[1] in subckts:
                raise SchematicError(f"{source}:{ln}: unexpected {line!r}")
            cur = tok[1]
            subckts[cur] = {"ports": tok[2:], "lines": []}
        elif head == ".ENDS":
            if cur is None or tok[1:] not in ([], [cur]):
                raise SchematicError(f"{source}:{ln}: unexpected {line!r}")
            cur = None
        elif cur is not None and head[0] in "MX":
            subckts[cur]["lines"].append((ln, line))
        else:
            raise SchematicError(f"{source}:{ln}: line not understood: {line!r}")
    if cur is not None:
        raise SchematicError(f"{source}: .SUBCKT {cur} has no .ENDS")
    return subckts


class Device(NamedTuple):
    """One M line of a CDL in the form this step writes."""
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w_nm: float
    l_nm: float
    ng: int
    m: int


_DEVICE = re.compile(r"(M\S*) (\S+) (\S+) (\S+) (\S+) (\S+) "
                     r"w=(\d+\.\d\d)n l=(\d+\.\d\d)n ng=(\d+) m=(\d+)")


def cdl_devices(text: str, source: str, cell: str) -> list[Device]:
    """The devices of `.SUBCKT cell` of a CDL in the form this step writes
    (`M` name, drain, gate, source, bulk, model, `w=..n l=..n ng=.. m=..`).
    Raises SchematicError on any line that is not a comment, a continuation,
    a .SUBCKT or .ENDS line or such a device line (an `X` call included),
    and when the file has no `.SUBCKT cell`."""
    subs = parse_cdl(text, source)
    if cell not in subs:
        raise SchematicError(f"{source}: no .SUBCKT {cell}")
    out = []
    for ln, line in subs[cell]["lines"]:
        m = _DEVICE.fullmatch(line)
        if not m:
            raise SchematicError(f"{source}:{ln}: not a device line: {line!r}")
        name, d, g, s, b, model, w, l, ng, mult = m.groups()
        out.append(Device(name, d, g, s, b, model, float(w), float(l), int(ng), int(mult)))
    return out


def committed_cdl(name: str) -> Path:
    return cell_dir(name) / f"{name}.cdl"


def generate(cells: list[str]) -> dict[str, tuple[list[str], str]]:
    """{cell: (Hdl21 module's port list, CDL text)}; raises if a module's name
    or port order differs from the cell's PORTS."""
    data = hdl21_export(cells)
    out = {}
    for name in cells:
        ports = [p for p, _ in cell_module(name).PORTS]
        d = data[name]
        if d["module"] != name:
            raise SchematicError(f"{name}: Hdl21 module is named {d['module']!r}")
        if d["ports"] != ports:
            raise SchematicError(f"{name}: Hdl21 ports {d['ports']} != PORTS {ports}")
        out[name] = (d["ports"], cdl_text(name, spice_to_cdl(name, d["spice"], ports)))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m iltri.schematic",
                                 description="Write each cell's CDL from its Hdl21 module.")
    ap.add_argument("cells", nargs="*", help="cells (default: every cell)")
    ap.add_argument("--out", type=Path, default=BUILD / "views")
    ap.add_argument("--commit", action="store_true",
                    help="also copy each CDL to cells/<name>/<name>.cdl")
    ap.add_argument("--hdl21-json", action="store_true", help=argparse.SUPPRESS)
    args = ap.parse_args(argv)
    cells = args.cells or list(CELLS)
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        ap.error(f"unknown cells: {unknown}")
    if args.hdl21_json:
        json.dump(_hdl21_export(cells), sys.stdout)
        return 0
    try:
        views = generate(cells)
    except SchematicError as exc:
        print(f"schematic: FAIL: {exc}", file=sys.stderr)
        return 1
    for name, (_ports, text) in views.items():
        dest = args.out / name / f"{name}.cdl"
        dest.parent.mkdir(parents=True, exist_ok=True)
        dest.write_text(text)
        if args.commit:
            shutil.copyfile(dest, committed_cdl(name))
        print(f"schematic: {name}: {dest}" + (" (committed)" if args.commit else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
