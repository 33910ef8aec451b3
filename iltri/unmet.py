"""The one list of what is not met (Iltri specification, section 9).

Merges three sources: the cells of the specification that are not in the
build list, every (fault, cell) pair of the specification that CI does not
plant (a built cell the fault applies to without a catalogue entry, as
`iltri.faults.applies` decides, or a named cell not built), and the rows of
unmet.yaml (everything else, each with its reason).
`python3 -m iltri.unmet` prints the list; it is empty only when all are built
and met."""
from __future__ import annotations

import math
import sys


from . import faults
from .cells import CELLS
from .spec import ROOT, spec

UNMET_FILE = ROOT / "unmet.yaml"


_load = faults.load_mapping


def spec_cells() -> list[str]:
    c = spec()["cells"]
    return list(c["central"]) + list(c["first_release"]) + list(c["later"])


def fault_catalogue() -> list[dict]:
    """The damage catalogue: the faults planted in CI, one entry per fault and
    cell, each with its patch and test."""
    return faults.catalogue()


def rows() -> list[dict]:
    out = []
    later = set(spec()["cells"]["later"])
    for name in spec_cells():
        if name not in CELLS:
            why = ("later release (Iltri specification, section 1.3)" if name in later
                   else "not built yet")
            out.append({"id": f"cell:{name}", "what": f"cell {name}", "reason": why})
    for blk in spec()["cells"].get("later_blocks", []):
        out.append({"id": f"block:{blk}", "what": f"block {blk}",
                    "reason": "later release (Iltri specification, section 1.3)"})
    for m in faults.missing():
        out.append({"id": f"fault:{m['id']}:{m['cell']}",
                    "what": f"fault {m['id']} on {m['cell']} (caught by {m['caught_by']})",
                    "reason": "not applied in CI yet: " + _fault_reason(m)})
    data = _load(UNMET_FILE)
    for r in data.get("rows") or []:
        if not {"id", "what", "reason"} <= set(r):
            raise ValueError(f"unmet.yaml row without id/what/reason: {r}")
        out.append(r)
    for test, m in known_misses().items():
        out.append({"id": f"miss:{test}",
                    "what": f"test {test} fails (measured {m['figure']:g} {m['unit']})",
                    "reason": m["reason"]})
    return out


def _fault_reason(m: dict) -> str:
    pending = {
        "stagectl_pc_ev_swapped": "iltri_stagectl_x1 is not built",
        "voter_branch_node_cut": "no TMR cell or MAJ3 is built",
        "cd_single_rail": "iltri_cd_x1 is not built",
    }
    if m.get("cell") in CELLS:          # built: the catalogue lacks its entry
        return m["reason"]
    return pending.get(m["id"], m["reason"])


def known_misses() -> dict[str, dict]:
    """The listed misses of unmet.yaml: test node id -> {reason, figure, unit}.
    `figure` is the measured figure of the miss (a number, larger is worse,
    in `unit`); tests/conftest.py fails a listed miss that reports a figure
    past it. Raises ValueError on an entry without test, reason, a finite
    number as figure, or a unit, and on a test listed twice."""
    out: dict[str, dict] = {}
    for m in _load(UNMET_FILE).get("known_misses") or []:
        if not isinstance(m, dict) or not {"test", "reason", "figure", "unit"} <= set(m):
            raise ValueError(f"unmet.yaml known miss without test/reason/figure/unit: {m}")
        fig = m["figure"]
        if isinstance(fig, bool) or not isinstance(fig, (int, float)) or not math.isfinite(fig):
            raise ValueError(f"unmet.yaml known miss {m['test']}: figure {fig!r} is not a number")
        if not isinstance(m["unit"], str) or not m["unit"].strip():
            raise ValueError(f"unmet.yaml known miss {m['test']}: no unit")
        if m["test"] in out:
            raise ValueError(f"unmet.yaml known miss listed twice: {m['test']}")
        out[m["test"]] = {"reason": m["reason"], "figure": float(fig), "unit": m["unit"]}
    return out


def main() -> int:
    r = rows()
    print(f"What is not met (Iltri specification, section 9): {len(r)} rows")
    for row in r:
        print(f"  - [{row['id']}] {row['what']}\n      reason: {row['reason']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
