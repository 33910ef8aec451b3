"""Which fault of the specification applies to which cell (Iltri
specification, section 4.9: each fault is applied "to a copy of every cell it
applies to"), decided from the cell's data, and the damage catalogue
(tests/cases/faults.yaml) read back.

The `applies_to` classes of the specification's `faults`, and what decides
each (one function, `applies`, used by the unmet list and the tests):

  every_cell                   every cell
  every_cell_with_devices      the cell's CDL (written from its Hdl21 module) has M devices
  cells_with_stacked_inputs    the CDL has a series stack of two devices gated by two
                               different inputs: a net that is no port, joins the channels
                               of exactly two devices and gates none; the inputs then sit
                               at different heights of the stack
  cells_with_internal_nodes    the CDL has a device net that is no port
  cells_with_signal_pins       PORTS has an input, output or inout
  cells_with_two_signal_ports  PORTS has at least two of them
  cells_with_timing_arcs       the cell's ARCS (its Liberty timing arcs) is not empty
  [list of names]              the cell is named in the list

A cell may state the answer itself where its circuit cannot tell, by a
module constant STACKED_INPUTS or HAS_INTERNAL_NODES (True/False); a stated value
that contradicts the circuit is an error. An unknown class is an error."""
from __future__ import annotations

from functools import lru_cache

import yaml

from .cells import CELLS, cell_module
from .spec import ROOT, spec

FAULTS_FILE = ROOT / "tests" / "cases" / "faults.yaml"
SIGNAL = ("input", "output", "inout")
CLASSES = ("every_cell", "every_cell_with_devices", "cells_with_stacked_inputs",
           "cells_with_internal_nodes", "cells_with_signal_pins",
           "cells_with_two_signal_ports", "cells_with_timing_arcs")


class FaultDataError(ValueError):
    """A class, a cell or a catalogue entry that cannot be decided or read."""


def devices_in(path, cell: str) -> tuple:
    """The devices (`iltri.schematic.Device`: name, d, g, s, b, model, W, L,
    ng, m) of `.SUBCKT cell` in the CDL file `path`. Raises FaultDataError on
    a missing file and on any line it cannot read as a device, a .SUBCKT or
    .ENDS line, a comment or a continuation (an `X` call included)."""
    from .schematic import SchematicError, cdl_devices

    if not path.is_file():
        raise FaultDataError(f"{cell}: CDL missing: {path}")
    try:
        return tuple(cdl_devices(path.read_text(), str(path), cell))
    except SchematicError as exc:
        raise FaultDataError(str(exc)) from None


@lru_cache(maxsize=None)
def devices(cell: str) -> tuple:
    """The devices of the cell's committed CDL (see `devices_in`)."""
    from .schematic import committed_cdl

    return devices_in(committed_cdl(cell), cell)


def ports(cell: str) -> dict[str, str]:
    return dict(cell_module(cell).PORTS)


def signal_ports(cell: str) -> list[str]:
    return [p for p, d in cell_module(cell).PORTS if d in SIGNAL]


def internal_nodes(cell: str) -> list[str]:
    """Nets of the cell's devices that are not ports."""
    p = ports(cell)
    nets = {n for dev in devices(cell) for n in (dev.d, dev.g, dev.s, dev.b)}
    return sorted(n for n in nets if n not in p)


def stacked_input_pairs(cell: str) -> list[tuple[str, str, str]]:
    """(input below, input above, joining net) of each pair of different
    inputs at different heights of one stack. Heights: the number of
    input-gated channels between a net and VSS (breadth first from VSS over
    the devices gated by inputs). A joining net is no port, gates no device
    and joins only channels of input-gated devices (two in a plain series
    pair; more where a tree branches, as in a DR-SLG carry gate); a device on
    it whose other channel end is nearer VSS is below it, the others above,
    and each (below, above) pair of different inputs is listed."""
    inputs = {n for n, d in ports(cell).items() if d == "input"}
    devs = [d for d in devices(cell) if d.g in inputs]
    height, todo = {"VSS": 0}, ["VSS"]
    while todo:
        n = todo.pop(0)
        for d in devs:
            for a, b in ((d.d, d.s), (d.s, d.d)):
                if a == n and b not in height:
                    height[b] = height[n] + 1
                    todo.append(b)
    out = []
    for net in internal_nodes(cell):
        chan = [d for d in devices(cell) if net in (d.d, d.s)]
        gated = [d for d in devices(cell) if d.g == net]
        if len(chan) < 2 or gated or not all(d.g in inputs for d in chan) or net not in height:
            continue
        other = lambda d: d.s if d.d == net else d.d  # noqa: E731
        below = sorted({d.g for d in chan if height.get(other(d), 10 ** 6) < height[net]})
        above = sorted({d.g for d in chan if height.get(other(d), 10 ** 6) > height[net]})
        out += [(a, b, net) for a in below for b in above if a != b]
    return out


def _stated(cell: str, attr: str, found: bool) -> bool:
    mod = cell_module(cell)
    if hasattr(mod, attr):
        v = getattr(mod, attr)
        if not isinstance(v, bool):
            raise FaultDataError(f"{cell}: {attr} must be True or False, not {v!r}")
        if found and not v:
            raise FaultDataError(f"{cell}: {attr} = False, but its CDL has them")
        return v
    return found


def applies(fault: dict, cell: str) -> tuple[bool, str]:
    """(True, why) if the fault applies to the built cell, else (False, why
    not). Raises FaultDataError on an unknown class or missing cell data."""
    cls = fault["applies_to"]
    if isinstance(cls, list):
        return (cell in cls, "named in applies_to" if cell in cls else "not named in applies_to")
    if cls not in CLASSES:
        raise FaultDataError(f"fault {fault['id']}: unknown applies_to class {cls!r}")
    if cls == "every_cell":
        return True, "every cell"
    if cls == "every_cell_with_devices":
        n = len(devices(cell))
        return (n > 0, f"{n} devices in its CDL" if n else "no devices in its CDL")
    if cls == "cells_with_stacked_inputs":
        pairs = stacked_input_pairs(cell)
        yes = _stated(cell, "STACKED_INPUTS", bool(pairs))
        if pairs:
            return True, "series stacks in its CDL: " + ", ".join(
                f"{a}-{b} via {n}" for a, b, n in pairs)
        return (yes, "stated by STACKED_INPUTS" if yes else
                "no two inputs at different heights of a series stack in its CDL")
    if cls == "cells_with_internal_nodes":
        nodes = internal_nodes(cell)
        yes = _stated(cell, "HAS_INTERNAL_NODES", bool(nodes))
        if nodes:
            return True, "internal nodes in its CDL: " + " ".join(nodes)
        return (yes, "stated by HAS_INTERNAL_NODES" if yes else
                "every net of its CDL is a port" if devices(cell) else "no devices, no nets")
    if cls == "cells_with_signal_pins":
        s = signal_ports(cell)
        return (bool(s), f"signal pins {' '.join(s)}" if s else "supply pins only")
    if cls == "cells_with_two_signal_ports":
        s = signal_ports(cell)
        return (len(s) >= 2, f"signal ports {' '.join(s)}" if len(s) >= 2 else
                f"{len(s)} signal ports")
    arcs = getattr(cell_module(cell), "ARCS", None) or []
    return (bool(arcs), f"{len(arcs)} timing arcs" if arcs else "no timing arcs (no ARCS)")


# --- the catalogue ------------------------------------------------------------------
def load_mapping(path) -> dict:
    """A YAML file that must hold a mapping (the catalogue, the unmet list)."""
    with open(path) as fh:
        data = yaml.safe_load(fh)
    if not isinstance(data, dict):
        raise FaultDataError(f"{path}: not a mapping")
    return data


def _load() -> dict:
    return load_mapping(FAULTS_FILE)


def catalogue() -> list[dict]:
    """The faults planted in CI: one entry per fault and cell, with its patch and test."""
    faults = _load().get("faults")
    if not isinstance(faults, list):
        raise FaultDataError(f"{FAULTS_FILE}: no 'faults' list")
    for f in faults:
        if not {"id", "caught_by", "cell", "patch", "test"} <= set(f):
            raise FaultDataError(f"{FAULTS_FILE}: entry without id/caught_by/cell/patch/test: {f}")
    return faults


def not_applicable() -> list[dict]:
    """The (fault, built cell) pairs the catalogue states do not apply, each with its reason."""
    rows = _load().get("not_applicable") or []
    for r in rows:
        if not {"id", "cell", "reason"} <= set(r):
            raise FaultDataError(f"{FAULTS_FILE}: not_applicable entry without id/cell/reason: {r}")
    return rows


def required(cells=None) -> list[tuple[str, str]]:
    """(fault id, cell) for every fault of the specification and every built
    cell it applies to."""
    return [(f["id"], c) for f in spec()["faults"] for c in (cells or CELLS)
            if applies(f, c)[0]]


def missing() -> list[dict]:
    """Every (fault, cell) pair the specification asks for and CI does not
    plant: built cells the fault applies to without a catalogue entry, and
    cells named by an explicit list that are not built."""
    planted = {(f["id"], f["cell"]) for f in catalogue()}
    out = []
    for f in spec()["faults"]:
        for c in CELLS:
            if (f["id"], c) not in planted and applies(f, c)[0]:
                out.append({"id": f["id"], "cell": c, "caught_by": f["caught_by"],
                            "reason": "not planted yet"})
        if isinstance(f["applies_to"], list):
            for c in f["applies_to"]:
                if c not in CELLS:
                    out.append({"id": f["id"], "cell": c, "caught_by": f["caught_by"],
                                "reason": f"{c} is not built"})
        elif not any(applies(f, c)[0] for c in CELLS):
            out.append({"id": f["id"], "cell": f["applies_to"], "caught_by": f["caught_by"],
                        "reason": "no built cell is of this class yet"})
    return out
