"""The delay cost of a DR-SLG gate's full keeper, for its datasheet (Iltri
specification, sections 3.6 and 4.3).

A DR-SLG gate's full keeper is, on each dynamic node, a weak feedback PMOS
and an NMOS pair from its output inverter (the cell's docstring). Its cost is
measured on the cell's extracted netlist at each corner of the release, as
the netlist is and with the keeper's output-gated devices taken out (every
device whose gate is QT or QF: the feedback PMOS and the output-gated NMOS of
each node; the PC-gated NMOS under them stay, their drains then float). The
bench, the same for both: every input from an ideal source; for each valid
code in turn, precharge, the code arrives in isolate, then EV rises with the
transition of the datasheet's point (`datasheet.point`, 20-80 %; an ideal
ramp, not the characteriser's driven edge); the discharging rail's output
carries the point's load and the other output the same, XT and XF each the
stated load of the completion detector's input on it (`liberty.detector_load`
of that pin). The delay is EV at 50 % to
the rising output at 50 %. Per variant and corner the figure is the slowest
code's delay (the largest); the cost is (with / without) - 1.

`cost(cell)` runs the benches (one ngspice process per variant and corner)
and returns the figures; the datasheet step prints them on the sheet, and
tests/test_keeper.py compares the keeper's figure with the Liberty.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import slg
from .cells import cell_module
from .ngspice import SimError, cell_netlist, corner, header, run
from .spec import build_dir

KEEPER_GATES = ("QT", "QF")   # the output-gated devices of the full keeper
PHASE_NS = 1.0                # each state of the bench
TSTEP_NS, TMAX_NS = 0.001, 0.01

_DEV = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.I)


def is_slg(cell: str) -> bool:
    return bool(slg.gates([cell]))


def without_keeper(netlist: str) -> tuple[str, list[str]]:
    """The netlist with every device gated by QT or QF taken out, and the
    device lines removed. A netlist with no such device cannot show a cost:
    it is refused."""
    kept, gone = [], []
    for line in netlist.splitlines():
        m = _DEV.match(line.strip())
        if m and m.group(3) in KEEPER_GATES:
            gone.append(line.strip())
            continue
        kept.append(line)
    if not gone:
        raise SimError("no device gated by QT or QF in the netlist: no full keeper to take out")
    return "\n".join(kept) + "\n", gone


def deck(cell: str, corner_name: str, sub: str, slew_ns: float, load_pf: float,
         det_pf: dict) -> tuple[str, list[str]]:
    """One transient over every valid code of the cell; the measurement
    names d<k> (ns) for code k of `slg.codes`."""
    m = cell_module(cell)
    vdd = float(corner(corner_name)["vdd_v"])
    cs = slg.codes(m.INPUTS)
    ramp = slew_ns / 0.6                       # 20-80 % of an ideal ramp
    edge = 0.02
    # per code: precharge (spacer), isolate + code, evaluate (EV rises), back
    states = []
    for c in cs:
        lv = slg.levels(c)
        states += [dict(PC=0, EV=0, **slg.spacer(m.INPUTS)),
                   dict(PC=1, EV=0, **lv),
                   dict(PC=1, EV=1, **lv),
                   dict(PC=1, EV=0, **lv)]
    ins = [p for p, d in m.PORTS if d == "input"]
    lines = [f"* {cell} {corner_name}: delay of EV to the output, every code", header(corner_name),
             sub, f"Vvdd vdd 0 {vdd}",
             "Xdut " + " ".join("0" if d == "ground" else "vdd" if d == "power"
                                else f"n_{p.lower()}" for p, d in m.PORTS) + f" {cell}"]
    for p in ins:
        pts, prev = [(0.0, states[0][p] * vdd)], states[0][p]
        for k, st in enumerate(states[1:], 1):
            if st[p] != prev:
                t = k * PHASE_NS
                r = ramp if p == "EV" else edge
                pts += [(t, prev * vdd), (t + r, st[p] * vdd)]
                prev = st[p]
        lines.append(f"V_{p.lower()} n_{p.lower()} 0 PWL("
                     + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")")
    lines += [f"C_qt n_qt 0 {load_pf}p", f"C_qf n_qf 0 {load_pf}p",
              f"C_xt n_xt 0 {det_pf['XT']}p", f"C_xf n_xf 0 {det_pf['XF']}p"]
    names = []
    for k, c in enumerate(cs):
        q = "qt" if m.FUNCTION_OF(c) else "qf"
        t_e = (4 * k + 2) * PHASE_NS
        lines.append(f".meas tran d{k} trig v(n_ev) val={vdd / 2:.6g} rise=1 td={t_e - 0.01:.6g}n "
                     f"targ v(n_{q}) val={vdd / 2:.6g} rise=1 td={t_e - 0.01:.6g}n")
        names.append(f"d{k}")
    stop = len(states) * PHASE_NS
    lines += [f".tran {TSTEP_NS}n {stop:.6g}n 0 {TMAX_NS}n", ".end"]
    return "\n".join(lines) + "\n", names


def slowest(delays: dict) -> tuple[str, float]:
    """The code with the largest delay, and that delay."""
    if not delays:
        raise SimError("no delay to pick the slowest from")
    k = max(delays, key=lambda c: delays[c])
    return k, delays[k]


def cost(cell: str, corners: list[str], slew_ns: float, load_pf: float,
         root: Path | None = None) -> dict:
    """{corner: {"with": (code, ns), "without": (code, ns), "cost": ratio - 1,
    "removed": [device lines], "detector_load_pf": {"XT": pF, "XF": pF}}}."""
    from .liberty import detector_load
    m = cell_module(cell)
    root = Path(root) if root else build_dir("keeper", cell)
    out = {}
    for cn in corners:
        sub, _ = cell_netlist(cell, cn)
        bare, gone = without_keeper(sub)
        det = {p: detector_load(cn, p) for p in slg.DETECTOR_PINS}
        res = {}
        for tag, net in (("with", sub), ("without", bare)):
            d, names = deck(cell, cn, net, slew_ns, load_pf, det)
            r = run(d, root / cn / tag, names)
            per = {"".join(str(c[i]) for i in m.INPUTS): r[f"d{k}"] * 1e9
                   for k, c in enumerate(slg.codes(m.INPUTS))}
            res[tag] = slowest(per)
        out[cn] = {"with": res["with"], "without": res["without"],
                   "cost": res["with"][1] / res["without"][1] - 1.0,
                   "removed": gone, "detector_load_pf": det}
    return out


# --- The report --------------------------------------------------------------

def report_path() -> Path:
    from .spec import BUILD
    return BUILD / "reports" / "keeper.json"


def report_sources(cells: list[str]) -> list[Path]:
    """This step's modules, the cells' sources, the specification and the
    extracted netlist of each DR-SLG cell at each corner's RC corner."""
    from . import extract as pex
    from . import fresh
    from .datasheet import corners
    from .liberty import detector_fragment
    nets = [pex.pex_path(c, corner(k)["rc"]) for c in cells for k in corners()]
    return (fresh.module_sources("iltri.keeper") + fresh.cell_sources(cells)
            + fresh.spec_sources() + nets + [detector_fragment(k) for k in corners()])


def slg_cells() -> list[str]:
    return slg.gates()


def report() -> dict:
    """The report as written, refused when missing, unreadable, short of a
    DR-SLG cell or older than one of its sources."""
    import json

    from . import fresh
    cells = slg_cells()
    fresh.require_fresh(report_path(), report_sources(cells), "python3 -m iltri.keeper")
    try:
        data = json.loads(report_path().read_text())
    except (OSError, ValueError) as e:
        raise SimError(f"{report_path()}: unreadable ({e})") from None
    missing = [c for c in cells if c not in data.get("cells", {})]
    if missing:
        raise SimError(f"{report_path()}: no figures of {missing}")
    return data


def main(argv=None) -> int:
    import argparse
    import json
    import sys

    from .datasheet import corners, point
    from .ngspice import set_slots
    ap = argparse.ArgumentParser(prog="python3 -m iltri.keeper", description=__doc__.split("\n\n")[0])
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    set_slots(a.jobs)
    cells = slg_cells()
    out = {"bench": "EV rise after isolate, every valid code; ideal sources; the slowest code",
           "cells": {}}
    try:
        for c in cells:
            slew, load = point(c)
            figs = cost(c, corners(), slew, load)
            out["cells"][c] = {"slew_ns": slew, "load_pf": load, "corners": figs}
            for cn, f in figs.items():
                print(f"{c} {cn}: EV -> output {f['with'][1] * 1e3:.1f} ps with the full keeper "
                      f"(code {f['with'][0]}), {f['without'][1] * 1e3:.1f} ps without "
                      f"(code {f['without'][0]}): cost {f['cost'] * 100:+.1f} %", flush=True)
    except SimError as e:
        print(f"keeper: {e}", file=sys.stderr)
        return 1
    report_path().parent.mkdir(parents=True, exist_ok=True)
    report_path().write_text(json.dumps(out, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
