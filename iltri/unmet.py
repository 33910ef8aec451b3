"""The one list of what is not met (Iltri specification, section 9).

Merges three sources: the cells of the specification that are not in the
build list, every (fault, cell) pair of the specification that CI does not
plant (a built cell the fault applies to without a catalogue entry, as
`iltri.faults.applies` decides, or a named cell not built), and the rows of
unmet.yaml (everything else, each with its reason).
`python3 -m iltri.unmet` prints the list; it is empty only when all are built
and met."""
from __future__ import annotations

import sys

import yaml

from . import faults
from .cells import CELLS
from .spec import ROOT, spec

UNMET_FILE = ROOT / "unmet.yaml"


def _load(path) -> dict:
    with open(path) as fh:
        data = yaml.safe_load(fh)
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a mapping")
    return data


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
    for m in data.get("known_misses") or []:
        out.append({"id": f"miss:{m['test']}", "what": f"test {m['test']} fails",
                    "reason": m["reason"]})
    return out


def _fault_reason(m: dict) -> str:
    pending = {
        "stagectl_pc_ev_swapped": "iltri_stagectl_x1 is not built",
        "voter_branch_node_cut": "no TMR cell or MAJ3 is built",
        "cd_single_rail": "iltri_cd_x1 is not built",
    }
    return pending.get(m["id"], m["reason"])


def known_misses() -> dict[str, str]:
    return {m["test"]: m["reason"] for m in (_load(UNMET_FILE).get("known_misses") or [])}


def main() -> int:
    r = rows()
    print(f"What is not met (Iltri specification, section 9): {len(r)} rows")
    for row in r:
        print(f"  - [{row['id']}] {row['what']}\n      reason: {row['reason']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
