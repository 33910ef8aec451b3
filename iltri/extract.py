"""Parasitic extraction with Magic (Iltri specification, section 4.3).

Magic reads `build/gds/<cell>.gds` with the kit's magicrc, flattens the top
cell, runs `extract all` in the kit's extraction style and `ext2spice cthresh
0`. The result is rewritten into `build/pex/<cell>/<cell>.pex.spice` (RC corner
`nom`) or `<cell>.<rc>.pex.spice` (other RC corners): one `.subckt` named as
the cell, ports in the order of the cell's PORTS, every device an X call to the
kit's `sg13_lv_nmos` / `sg13_lv_pmos` subcircuits, every capacitance a C line.

RC corners. The specification's corners name an RC corner (`nom`, `max`,
`min`); Magic's kit extraction style has the matching variants `ngspice()`
(nominal), `ngspice(hrhc)` (high R, high C) and `ngspice(lrlc)`.

Resistance. `extresist` runs on these cells, but its output was not usable:
it drops the `.subckt` wrapper, renames the well and substrate nodes, sends
their capacitance to node 0 and writes each net's capacitance a second time on
the new sub-nodes (a test inverter's output went from 0.21 fF to 0.55 fF to
substrate), while the wire resistances it found there are 15 to 20 ohm against
device resistances of kilo-ohms. The extracted netlists therefore carry C
only (coupling and to ground); no R.

Wells and substrate. Logic cells are tapless (Iltri specification, section
2): in the cell alone its NWell is a node of its own and its substrate is
Magic's substrate node. A cell is only ever placed between `iltri_tap` cells,
whose ntap ties the NWell to VDD and whose ptap ties the substrate to VSS, so
every unlabelled NWell node is joined to VDD and the substrate node to VSS;
capacitances between two nodes that are then one are dropped. A device bulk on
any other node fails the extraction.

pre_layout: the extracted netlist sets `pre_layout=0` on every device.
In the kit's model card (sg13g2_moslv_mod.lib / sg13g2_moslv_parm.lib) the
flag does not touch the junctions; it adds to the gate's overlap length `lov`
(sg13_lv_nmos 29.4 nm instead of 20.4 nm, sg13_lv_pmos 25.3 nm instead of
16.4 nm) and shifts the capacitance length `dlq` by 20 nm (nmos) / 30 nm
(pmos): an estimate of the gate-to-source/drain layout capacitance a
schematic does not show. Magic writes as, ad, ps, pd for every device (so the
model's own area estimates are not used) and extracts the capacitance of poly,
contacts and Metal1 around each gate. With `pre_layout=1` that layout
capacitance would be counted twice, once estimated inside the model and once
extracted. The schematic (CDL) simulations keep the kit default
`pre_layout=1`; the extracted netlist uses `pre_layout=0`. On the test
inverter of the extraction tests (sg13_lv_nmos 0.74/0.13, sg13_lv_pmos
1.12/0.13, driven by a copy of itself, 5 fF load) the typical delays were:
schematic with pre_layout=1 31.6 / 32.1 ps (rise / fall), extracted with
pre_layout=0 32.5 / 32.7 ps, extracted with pre_layout=1 36.6 / 37.5 ps; slow
corner 50.7 / 52.0, 52.6 / 53.6 and 58.9 / 61.0 ps. The extracted netlist
with pre_layout=0 lands next to the kit's own schematic estimate; with
pre_layout=1 it is 12 to 15 % slower, the double count.

Ports. Magic 8.3 makes a Metal1.text label a port only when it finds it in a
pin rectangle of its own splitting of the Metal1.pin polygons (in the SLG
cell it made ports of AT, VDD and VSS and left the other nine labels as plain
net names), so the script makes each label named in the cell's PORTS a port
by name (`findlabel`, `port make`); a label that is not there fails the
extraction. That pins lie
on their shapes is the business of LVS and the LEF check, not of this step.

Magic exits 0 on errors, so its log is read: an error line, a missing output
file, a missing port, a port Magic gives that the cell does not have, or a
line of its netlist that is not understood each fail.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .cells import CELLS, cell_dir, cell_module
from .spec import BUILD, build_dir, kit_env, pdk_root

RC_STYLES = {"nom": "ngspice()", "max": "ngspice(hrhc)", "min": "ngspice(lrlc)"}
PRE_LAYOUT = 0
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
SUBSTRATE_NAMES = ("sub!", "sub")  # the kit magicrc's $SUB, as .ext / ext2spice write it


class ExtractError(RuntimeError):
    pass


@dataclass
class Netlist:
    """An extracted cell: ports in order, devices and capacitances."""
    name: str
    ports: list[str]
    devices: list[tuple[str, list[str], str, dict]] = field(default_factory=list)  # name, [d g s b], model, params
    caps: dict[tuple[str, str], float] = field(default_factory=dict)  # (a, b) sorted -> farad

    def net_caps(self) -> dict[str, float]:
        """Total capacitance on each net (coupling counted on both nets), farad."""
        tot: dict[str, float] = {}
        for (a, b), c in self.caps.items():
            tot[a] = tot.get(a, 0.0) + c
            tot[b] = tot.get(b, 0.0) + c
        return tot


def gds_path(cell: str) -> Path:
    return BUILD / "gds" / f"{cell}.gds"


def pex_path(cell: str, rc: str = "nom") -> Path:
    suffix = "pex.spice" if rc == "nom" else f"{rc}.pex.spice"
    return BUILD / "pex" / cell / f"{cell}.{suffix}"


def magic_script(gds: Path, top: str, rc: str, ports: list[str]) -> str:
    """Magic Tcl: read, flatten, make each label of `ports` a port, extract
    (C only), write SPICE."""
    if rc not in RC_STYLES:
        raise ExtractError(f"no Magic extraction style for RC corner {rc!r}")
    make_ports = [f"select clear; findlabel {p}; if {{![port exists]}} {{port make}}"
                  for p in ports]
    return "\n".join([
        f"gds read {gds}",
        f"load {top}",
        f"flatten {top}_flat",
        f"load {top}_flat",
        "select top cell",
        *make_ports,
        "select top cell",
        f"extract style {RC_STYLES[rc]}",
        "extract all",
        "ext2spice format ngspice",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        "ext2spice rthresh 0",
        f"ext2spice -o {top}.spice",
        "quit -noprompt",
        "",
    ])


# Lines of Magic's log that mean the run did not do what was asked.
_MAGIC_ERR = re.compile(r"(^|\s)(error|couldn't|can't|cannot|not found|no such|unknown|"
                        r"invalid|failed|failure|nothing here to extract)", re.I)
_MAGIC_BENIGN = re.compile(r"not handled by extraction|RLIMIT_NOFILE|is not undoable", re.I)


def run_magic(gds: Path, top: str, run_dir: Path, rc: str, ports: list[str]) -> tuple[str, str, str]:
    """Run Magic in `run_dir`; return (spice text, .ext text, log). Raises on any sign of failure."""
    if not ports:
        raise ExtractError(f"{top}: no ports given")
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractError(f"GDS not found: {gds} (run `python3 -m iltri.layout`)")
    if shutil.which("magic") is None:
        raise ExtractError("magic not found on PATH")
    rcfile = pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise ExtractError(f"kit magicrc not found: {rcfile}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in [*run_dir.glob("*.ext"), *run_dir.glob("*.spice")]:
        old.unlink()
    tcl = run_dir / "extract.tcl"
    tcl.write_text(magic_script(gds.resolve(), top, rc, ports))
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl.name],
                          cwd=run_dir, env=kit_env(), capture_output=True, text=True,
                          timeout=600, stdin=subprocess.DEVNULL)
    log = proc.stdout + "\n--- stderr ---\n" + proc.stderr
    (run_dir / "magic.out").write_text(log)
    bad = [ln for ln in log.splitlines()
           if _MAGIC_ERR.search(ln) and not _MAGIC_BENIGN.search(ln)]
    if proc.returncode != 0 or bad:
        raise ExtractError(f"Magic failed on {gds} (exit {proc.returncode}): {bad[:5]}")
    if "exttospice finished." not in log:
        raise ExtractError(f"Magic did not finish ext2spice on {gds}; see {run_dir / 'magic.out'}")
    spice = run_dir / f"{top}.spice"
    ext = run_dir / f"{top}_flat.ext"
    for p in (spice, ext):
        if not p.is_file():
            raise ExtractError(f"Magic wrote no {p.name}; see {run_dir / 'magic.out'}")
    return spice.read_text(), ext.read_text(), log


def _well_nodes(ext: str) -> tuple[set[str], set[str]]:
    """From Magic's .ext file: unlabelled NWell nodes and the substrate node's names."""
    wells, subs = set(), set(SUBSTRATE_NAMES)
    for line in ext.splitlines():
        f = line.split()
        if len(f) > 6 and f[0] == "node":
            name, layer = f[1].strip('"'), f[6]
            if name.endswith("#") and layer in ("nw", "nwell"):
                wells.add(name)
        elif len(f) > 1 and f[0] == "substrate":
            name = f[1].strip('"')
            subs |= {name, name.rstrip("!")}
    return wells, subs


_VALUE = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def spice_value(text: str) -> float:
    m = _VALUE.match(text)
    if not m or m.group(2).lower()[:1] not in _SCALE:
        raise ExtractError(f"value not understood: {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2).lower()[:1]]


def _safe(node: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.]", "_", node)


def parse_magic(cell: str, spice: str, ext: str) -> Netlist:
    """Magic's flat SPICE to a Netlist of the cell, wells and substrate joined
    to VDD / VSS, ports in the cell's PORTS order."""
    ports = [n for n, _ in cell_module(cell).PORTS]
    wells, subs = _well_nodes(ext)
    join = {w: "VDD" for w in wells} | {s: "VSS" for s in subs}
    magic_ports: list[str] | None = None
    devices, caps = [], {}
    lines = []
    for raw in spice.splitlines():   # join continuation lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for n, line in enumerate(lines, 1):
        s = re.sub(r"\s\$\s.*$", "", line).strip()   # ngspice in-line comment, e.g. "$ **FLOATING"
        if not s or s.startswith("*"):
            continue
        f = s.split()
        key = f[0].lower()
        line = s
        if key == ".subckt":
            if magic_ports is not None:
                raise ExtractError("Magic wrote more than one .subckt")
            magic_ports = f[2:]
        elif key == ".ends" or key == ".end":
            continue
        elif key.startswith("x"):
            model = next((t for t in f[1:] if t in DEVICES), None)
            if model is None or f.index(model) != 5:
                raise ExtractError(f"{cell}: device line not understood: {line!r}")
            params = {}
            for t in f[6:]:
                if "=" not in t:
                    raise ExtractError(f"{cell}: device parameter not understood: {t!r}")
                k, v = t.split("=", 1)
                params[k.lower()] = v
            if "w" not in params or "l" not in params:
                raise ExtractError(f"{cell}: device without w or l: {line!r}")
            nodes = [join.get(t, t) for t in f[1:5]]
            devices.append((f[0], nodes, model, params))
        elif key.startswith("c") and len(f) == 4:
            a, b = (join.get(t, t) for t in f[1:3])
            c = spice_value(f[3])
            if a == b or c == 0.0:
                continue
            k = tuple(sorted((a, b)))
            caps[k] = caps.get(k, 0.0) + c
        else:
            raise ExtractError(f"{cell}: line {n} of Magic's netlist not understood: {line!r}")
    if magic_ports is None:
        raise ExtractError(f"{cell}: Magic wrote no .subckt")
    got = {join.get(p, p) for p in magic_ports}
    missing = [p for p in ports if p not in got]
    extra = sorted(got - set(ports))
    if missing or extra:
        raise ExtractError(f"{cell}: extracted ports differ from PORTS: missing {missing}, "
                           f"not a port of the cell {extra}")
    for name, (d, g, s, b), model, _ in devices:
        want = "VDD" if model == "sg13_lv_pmos" else "VSS"
        if b != want:
            raise ExtractError(f"{cell}: {model} {name} has its bulk on {b}, not {want}")
    # internal node names: keep Magic's, made safe for ngspice
    ren = {}
    for _, nodes, _, _ in devices:
        for t in nodes:
            ren.setdefault(t, t if t in ports else _safe(t))
    for a, b in caps:
        ren.setdefault(a, a if a in ports else _safe(a))
        ren.setdefault(b, b if b in ports else _safe(b))
    if len(set(ren.values())) != len(ren):
        raise ExtractError(f"{cell}: node names collide after renaming")
    net = Netlist(cell, ports)
    net.devices = [(nm, [ren[t] for t in nodes], model, p) for nm, nodes, model, p in devices]
    for (a, b), c in caps.items():
        net.caps[tuple(sorted((ren[a], ren[b])))] = c
    return net


def netlist_text(net: Netlist, rc: str, source: str) -> str:
    out = [f"* {net.name}: extracted netlist (Iltri specification, section 4.3)",
           f"* Magic, kit extraction style {RC_STYLES[rc]} (RC corner {rc}), C only, from {source}",
           f"* pre_layout={PRE_LAYOUT}: layout parasitics are extracted, not estimated by the model",
           f"* {len(net.devices)} devices, {len(net.caps)} capacitances",
           f".subckt {net.name} {' '.join(net.ports)}"]
    order = ("w", "l", "as", "ad", "ps", "pd")
    for i, (name, nodes, model, p) in enumerate(net.devices):
        par = " ".join(f"{k}={p[k]}" for k in order if k in p)
        par += "".join(f" {k}={v}" for k, v in p.items() if k not in order and k != "pre_layout")
        out.append(f"X{i} {' '.join(nodes)} {model} {par} pre_layout={PRE_LAYOUT}")
    for i, ((a, b), c) in enumerate(sorted(net.caps.items())):
        out.append(f"C{i} {a} {b} {c * 1e15:.6g}f")
    out.append(".ends")
    return "\n".join(out) + "\n"


def extract(cell: str, rc: str = "nom", gds: Path | None = None,
            out: Path | None = None) -> Netlist:
    """Extract `cell` from its GDS (default build/gds/<cell>.gds) and write
    its netlist (default `pex_path(cell, rc)`)."""
    gds = Path(gds) if gds else gds_path(cell)
    out = Path(out) if out else pex_path(cell, rc)
    # a run folder of its own, so that two processes extracting the same cell
    # (the functional check, the characterisation) never share one
    out.parent.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix=f"magic_{rc}_", dir=out.parent))
    spice, ext, _ = run_magic(gds, cell, run_dir, rc, [n for n, _ in cell_module(cell).PORTS])
    net = parse_magic(cell, spice, ext)
    tmp = out.with_name(f".{out.name}.{os.getpid()}")
    tmp.write_text(netlist_text(net, rc, gds.name))
    os.replace(tmp, out)
    shutil.rmtree(run_dir)
    return net


def extracted_netlist(cell: str, rc: str = "nom") -> Path:
    """The extracted netlist of `cell` at RC corner `rc`, built if missing or
    older than the GDS or this module."""
    out = pex_path(cell, rc)
    gds = gds_path(cell)
    if not gds.is_file():
        raise ExtractError(f"GDS not found: {gds} (run `python3 -m iltri.layout`)")
    newest = max(gds.stat().st_mtime, Path(__file__).stat().st_mtime)
    if not out.is_file() or out.stat().st_mtime < newest:
        extract(cell, rc)
    return out


_DEV_LINE = re.compile(r"^\s*X\S*\s+(\S+\s+){4}(sg13_lv_[np]mos)\b", re.I)


def count_devices(netlist: str) -> int:
    """Devices (X calls of the kit's two MOS subcircuits) in a netlist text."""
    return sum(1 for ln in netlist.splitlines() if _DEV_LINE.match(ln))


def cdl_device_count(cell: str) -> int:
    """M lines in the cell's committed CDL (raises if the CDL is missing)."""
    cdl = cell_dir(cell) / f"{cell}.cdl"
    if not cdl.is_file():
        raise ExtractError(f"CDL not found: {cdl}")
    return sum(1 for ln in cdl.read_text().splitlines()
               if re.match(r"^\s*M\S*\s", ln) and not ln.lstrip().startswith("*"))


def main(argv: list[str]) -> int:
    cells = argv or CELLS
    rcs = ["nom", "max"]
    lines = ["Extraction report (Iltri specification, section 4.3)",
             f"Magic, C only (no R: see the module iltri.extract). pre_layout={PRE_LAYOUT} "
             "on every extracted device: Magic writes as/ad/ps/pd and extracts the capacitance "
             "around each gate, while the kit's pre_layout=1 adds an estimate of that gate-region "
             "layout capacitance (larger lov and dlq) inside the model, so pre_layout=1 would "
             "count it twice (test inverter, typ: extracted pre_layout=0 32.5 ps, pre_layout=1 "
             "36.6 ps, schematic 31.6 ps).",
             "Wells: unlabelled NWell nodes joined to VDD, substrate to VSS (cells sit "
             "between iltri_tap cells).", ""]
    ok = True
    for cell in cells:
        for rc in rcs:
            try:
                net = extract(cell, rc)
                n_cdl = cdl_device_count(cell)
            except Exception as exc:  # every failure is a FAIL line, never a skip
                ok = False
                lines.append(f"{cell} rc={rc}: FAIL {exc}")
                continue
            same = len(net.devices) == n_cdl
            ok &= same
            lines.append(f"{cell} rc={rc}: {'PASS' if same else 'FAIL'} devices extracted "
                         f"{len(net.devices)}, CDL {n_cdl}; netlist {pex_path(cell, rc).relative_to(BUILD)}")
            tot = net.net_caps()
            for n in sorted(tot):
                lines.append(f"    C total {n:24s} {tot[n] * 1e15:9.4f} fF")
    text = "\n".join(lines) + "\n"
    (build_dir("reports") / "extract.txt").write_text(text)
    print(text, end="")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
