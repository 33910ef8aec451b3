"""The loading check (Iltri specification, section 7; "Design of High
Throughput Digital Circuits Using Novel Asynchronous Pipeline Methods",
section 4.2 and Table 4.3): the delay of a DR-SLG gate's dynamic nodes XT and
XF from PC and from EV, after extraction, with and without the completion
detector attached, at each corner of the release.

The bench, one transient per gate, corner and variant, on the extracted
netlists: every input of the gate from an ideal source, PC and EV ramps of
the datasheet's transition (`datasheet.point`, 20-80 %), QT and QF each
carrying the datasheet's load. For each valid code: precharge with spacer
inputs, the code arrives in isolate, EV rises (the delay EV at 50 % to the
falling node at 50 %), isolate, PC falls with EV low (PC at 50 % to the
rising node at 50 %). The variants:
- `without`: XT and XF carry nothing else;
- `with`: the extracted iltri_cd_x1 reads XT and XF, its output S loaded as
  in a pipeline (the S and T inputs of two iltri_stagectl_x1, from their
  Liberty);
- `five`: XT and XF each carry five times the detector's input capacitance
  of that pin (from its Liberty) as a capacitor, the thesis's margin case.
Per gate, corner, variant, node and edge the figure is the slowest code's
delay (the largest); the report gives the change against `without`.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from . import slg
from .cells import cell_module
from .ngspice import SimError, cell_netlist, corner, header, run
from .spec import build_dir

DETECTOR = "iltri_cd_x1"
CONTROLLER = "iltri_stagectl_x1"
VARIANTS = ("without", "with", "five")
FIVE = 5.0                     # the thesis's margin: five detectors' capacitance
PHASE_NS = 1.0
TSTEP_NS, TMAX_NS = 0.001, 0.01


def _states(m) -> list[tuple[dict, str | None, int]]:
    """[(input levels, measured edge or None, code index)] per phase."""
    out = []
    for k, c in enumerate(slg.codes(m.INPUTS)):
        lv = slg.levels(c)
        sp = slg.spacer(m.INPUTS)
        out += [(dict(PC=0, EV=0, **sp), None, k),
                (dict(PC=1, EV=0, **lv), None, k),
                (dict(PC=1, EV=1, **lv), "ev", k),
                (dict(PC=1, EV=0, **lv), None, k),
                (dict(PC=0, EV=0, **lv), "pc", k)]
    out.append((dict(PC=0, EV=0, **slg.spacer(m.INPUTS)), None, -1))
    return out


def deck(cell: str, corner_name: str, variant: str, subs: dict, slew_ns: float, load_pf: float,
         caps: dict) -> tuple[str, list[str], dict]:
    """The deck, its measurement names and {name: (code, node, edge)}."""
    if variant not in VARIANTS:
        raise SimError(f"no variant {variant!r}")
    m = cell_module(cell)
    vdd = float(corner(corner_name)["vdd_v"])
    states = _states(m)
    ramp = slew_ns / 0.6
    edge = 0.02
    ins = [p for p, d in m.PORTS if d == "input"]
    lines = [f"* loading check: {cell} {corner_name} detector {variant}", header(corner_name),
             subs[cell]]
    if variant == "with":
        lines.append(subs[DETECTOR])
    lines += [f"Vvdd vdd 0 {vdd}",
              "Xdut " + " ".join("0" if d == "ground" else "vdd" if d == "power"
                                 else f"n_{p.lower()}" for p, d in m.PORTS) + f" {cell}"]
    for p in ins:
        pts, prev = [(0.0, states[0][0][p] * vdd)], states[0][0][p]
        for k, (st, _, _) in enumerate(states[1:], 1):
            if st[p] != prev:
                t = k * PHASE_NS
                r = ramp if p in ("PC", "EV") else edge
                pts += [(t, prev * vdd), (t + r, st[p] * vdd)]
                prev = st[p]
        lines.append(f"V_{p.lower()} n_{p.lower()} 0 PWL("
                     + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")")
    lines += [f"C_qt n_qt 0 {load_pf}p", f"C_qf n_qf 0 {load_pf}p"]
    if variant == "with":
        dports = [p for p, _ in cell_module(DETECTOR).PORTS]
        conn = {"XT": "n_xt", "XF": "n_xf", "S": "n_s", "VDD": "vdd", "VSS": "0"}
        lines += ["Xcd " + " ".join(conn[p] for p in dports) + f" {DETECTOR}",
                  f"C_s n_s 0 {caps['s_load']:.6g}p"]
    elif variant == "five":
        lines += [f"C_xt n_xt 0 {FIVE * caps['XT']:.6g}p", f"C_xf n_xf 0 {FIVE * caps['XF']:.6g}p"]
    names, what = [], {}
    fn = m.FUNCTION_OF
    codes = slg.codes(m.INPUTS)
    for k, (st, meas, code) in enumerate(states):
        if meas is None:
            continue
        node = "xt" if fn(codes[code]) else "xf"
        t = k * PHASE_NS - 0.01
        trig = "ev" if meas == "ev" else "pc"
        tedge, xedge = ("rise", "fall") if meas == "ev" else ("fall", "rise")
        nm = f"d_{meas}_{code}"
        lines.append(f".meas tran {nm} trig v(n_{trig}) val={vdd / 2:.6g} {tedge}=1 td={t:.6g}n "
                     f"targ v(n_{node}) val={vdd / 2:.6g} {xedge}=1 td={t:.6g}n")
        names.append(nm)
        what[nm] = (code, node.upper(), meas.upper())
    stop = len(states) * PHASE_NS + PHASE_NS
    lines += [f".tran {TSTEP_NS}n {stop:.6g}n 0 {TMAX_NS}n", ".end"]
    return "\n".join(lines) + "\n", names, what


def slowest(values: dict) -> tuple[object, float]:
    """The key with the largest value, and that value."""
    if not values:
        raise SimError("no delay to pick the slowest from")
    k = max(values, key=lambda c: values[c])
    return k, values[k]


def detector_caps(corner_name: str) -> dict:
    """The detector's XT and XF input capacitance, and the load on its output
    in a pipeline (its own controller's S and the previous one's T), from the
    build's Liberty of the corner (pF)."""
    from . import char, liberty
    from .pipeline import pin_cap
    lib = liberty.read(char.lib_path(corner_name))
    return {"XT": pin_cap(lib, DETECTOR, "XT"), "XF": pin_cap(lib, DETECTOR, "XF"),
            "s_load": pin_cap(lib, CONTROLLER, "S") + pin_cap(lib, CONTROLLER, "T")}


def measure(cell: str, corner_name: str, root: Path) -> dict:
    """{variant: {"EV->XT fall": (code, ns), ...}} for one gate and corner."""
    from .datasheet import point
    m = cell_module(cell)
    slew, load = point(cell)
    subs = {cell: cell_netlist(cell, corner_name)[0], DETECTOR: cell_netlist(DETECTOR, corner_name)[0]}
    caps = detector_caps(corner_name)
    out = {"slew_ns": slew, "load_pf": load, "detector_pf": {"XT": caps["XT"], "XF": caps["XF"]},
           "variants": {}}
    for v in VARIANTS:
        text, names, what = deck(cell, corner_name, v, subs, slew, load, caps)
        r = run(text, Path(root) / corner_name / v, names)
        per: dict[str, dict] = {}
        for nm in names:
            code, node, trig = what[nm]
            key = f"{trig} -> {node} {'fall' if trig == 'EV' else 'rise'}"
            label = "".join(str(c[i]) for c in [slg.codes(m.INPUTS)[code]] for i in m.INPUTS)
            per.setdefault(key, {})[label] = r[nm] * 1e9
        out["variants"][v] = {k: slowest(d) for k, d in sorted(per.items())}
    return out


# --- The report ----------------------------------------------------------------

def report_path() -> Path:
    from .spec import BUILD
    return BUILD / "reports" / "loading.json"


def corners() -> list[str]:
    from .datasheet import corners as c
    return c()


def report_sources() -> list[Path]:
    from . import char, extract as pex, fresh
    cells = slg.gates() + [DETECTOR]
    nets = [pex.pex_path(c, corner(k)["rc"]) for c in cells for k in corners()]
    return (fresh.module_sources("iltri.loading") + fresh.cell_sources(cells + [CONTROLLER])
            + fresh.spec_sources() + nets + [char.lib_path(k) for k in corners()])


def report() -> dict:
    from . import fresh
    fresh.require_fresh(report_path(), report_sources(), "python3 -m iltri.loading")
    try:
        data = json.loads(report_path().read_text())
    except (OSError, ValueError) as e:
        raise SimError(f"{report_path()}: unreadable ({e})") from None
    missing = [(c, k) for c in slg.gates() for k in corners()
               if k not in data.get("cells", {}).get(c, {})]
    if missing:
        raise SimError(f"{report_path()}: no figures of {missing}")
    return data


def text_report(data: dict) -> str:
    o = ["Loading check (Iltri specification, section 7; the thesis's Table 4.3)",
         f"run: {data['command']} at commit {data['commit']}, {data['date']}",
         "delay of the dynamic nodes, slowest valid code, ps: without the detector / with "
         "iltri_cd_x1 attached / with 5 x its input capacitance", ""]
    for c, per in data["cells"].items():
        for k, f in per.items():
            o.append(f"{c} {k} (PC/EV transition {f['slew_ns']} ns, QT/QF load {f['load_pf']} pF, "
                     f"detector XT {f['detector_pf']['XT'] * 1e3:.2f} fF, XF {f['detector_pf']['XF'] * 1e3:.2f} fF)")
            for arc in f["variants"]["without"]:
                w0 = f["variants"]["without"][arc][1]
                w1 = f["variants"]["with"][arc][1]
                w5 = f["variants"]["five"][arc][1]
                o.append(f"  {arc}: {w0 * 1e3:.1f} / {w1 * 1e3:.1f} ({(w1 / w0 - 1) * 100:+.1f} %) / "
                         f"{w5 * 1e3:.1f} ({(w5 / w0 - 1) * 100:+.1f} %)")
    return "\n".join(o) + "\n"


def main(argv=None) -> int:
    import argparse
    import datetime
    import subprocess
    from concurrent.futures import ThreadPoolExecutor

    from .ngspice import set_slots
    ap = argparse.ArgumentParser(prog="python3 -m iltri.loading", description=__doc__.split("\n\n")[0])
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    set_slots(a.jobs)
    cases = [(c, k) for c in slg.gates() for k in corners()]
    try:
        with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            res = list(ex.map(lambda ck: measure(ck[0], ck[1], build_dir("loading", ck[0])), cases))
    except SimError as e:
        print(f"loading: {e}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "?"
    data = {"command": "python3 -m iltri.loading", "commit": commit,
            "date": datetime.date.today().isoformat(), "cells": {}}
    for (c, k), r in zip(cases, res):
        data["cells"].setdefault(c, {})[k] = r
    report_path().parent.mkdir(parents=True, exist_ok=True)
    report_path().write_text(json.dumps(data, indent=1) + "\n")
    txt = text_report(data)
    report_path().with_suffix(".txt").write_text(txt)
    print(txt, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
