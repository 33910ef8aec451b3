"""Whether a build output was made from the sources as they are now.

A check that reads a build output (a report, a regenerated view) instead of
making it judges only what the build made last time; run on its own (pytest
without the build first) it could pass on an output made from older sources,
or by tools no longer there. `require_fresh(output, sources)` raises
StaleOutput when the output is missing, when a source is missing, or when any
source was modified after the output (file modification times, to the
nanosecond). The sources of a step's output are, as a rule: the step's module
and every project module it imports (`module_sources`), the sources of the
cells (`cell_sources`: cells/<name>/<name>.py and .stick, and the cell list),
the specification's values (spec/iltri-spec.yaml), and the build outputs the
step reads (for example the extracted netlists).

The sources of a cell's GDS are `cell_sources([cell]) +
module_sources("iltri.layout")` and the specification: the DRC and LVS
verdict files (iltri.drc.check_report, iltri.lvs.check_report) and the
block's (iltri.block.check_signoff) are refused when one of those is newer
than the GDS or the verdict."""
from __future__ import annotations

import ast
from pathlib import Path

from .spec import CELLS_DIR, ROOT, SPEC_FILE

PACKAGE = ROOT / "iltri"


class StaleOutput(Exception):
    """A build output that is missing or older than one of its sources."""


def _shown(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def require_fresh(output: Path, sources, remedy: str = "") -> None:
    """Raise StaleOutput unless `output` exists and is at least as new as
    every one of `sources` (each of which must exist). `remedy` is the
    command that remakes the output, named in the message."""
    output = Path(output)
    sources = [Path(s) for s in sources]
    hint = f" (run `{remedy}`)" if remedy else ""
    if not sources:
        raise StaleOutput(f"{_shown(output)}: no sources given to judge its age")
    if not output.is_file():
        raise StaleOutput(f"{_shown(output)}: missing{hint}")
    missing = [s for s in sources if not s.exists()]
    if missing:
        raise StaleOutput(f"{_shown(output)}: its sources are missing: "
                          + ", ".join(_shown(s) for s in missing[:5]))
    t_out = output.stat().st_mtime_ns
    newer = sorted((s for s in sources if s.stat().st_mtime_ns > t_out),
                   key=lambda s: s.stat().st_mtime_ns, reverse=True)
    if newer:
        raise StaleOutput(
            f"{_shown(output)} is older than {len(newer)} of its {len(sources)} sources, "
            f"modified after it was made: " + ", ".join(_shown(s) for s in newer[:5])
            + (", ..." if len(newer) > 5 else "") + f"{hint}")


def _imports(path: Path, name: str) -> set[str]:
    """The project modules (iltri.<x>) that the module `name` at `path` imports."""
    tree = ast.parse(path.read_text(), str(path))
    pkg = name.rsplit(".", 1)[0]
    out: set[str] = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = pkg + ("." + base if base else "")
            if base == "iltri":
                out |= {f"iltri.{a.name}" for a in node.names}
            elif base.startswith("iltri."):
                out.add(base)
        elif isinstance(node, ast.Import):
            out |= {a.name for a in node.names if a.name.startswith("iltri.")}
    return {m for m in out if (PACKAGE / f"{m.split('.', 1)[1]}.py").is_file()}


def module_sources(module: str) -> list[Path]:
    """The file of project module `module` (e.g. "iltri.func") and of every
    project module it imports, directly or not (read from the source, at any
    place in the file)."""
    seen: dict[str, Path] = {}
    todo = [module]
    while todo:
        m = todo.pop()
        if m in seen:
            continue
        path = PACKAGE / f"{m.split('.', 1)[1]}.py"
        if not path.is_file():
            raise StaleOutput(f"no project module {m} ({_shown(path)})")
        seen[m] = path
        todo += sorted(_imports(path, m) - set(seen))
    return sorted(seen.values())


def cell_sources(cells) -> list[Path]:
    """The two sources of each cell (cells/<name>/<name>.py and
    <name>.stick; require_fresh fails on one that is missing) and the cell
    list (iltri/cells.py)."""
    out = [PACKAGE / "cells.py"]
    for c in cells:
        out += [CELLS_DIR / c / f"{c}.py", CELLS_DIR / c / f"{c}.stick"]
    return out


def spec_sources() -> list[Path]:
    return [SPEC_FILE]


def mtime(p) -> int | None:
    """A file's modification time (ns), None when it cannot be read."""
    try:
        return Path(p).stat().st_mtime_ns
    except OSError:
        return None


def sha256(path) -> str:
    import hashlib
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def older_than(output, sources, what: str = "verdict file") -> list[str]:
    """The problems of an output (a verdict file) made from `sources`: each
    source that is missing, and each modified after the output."""
    t_out = mtime(output)
    out = []
    for p in dict.fromkeys(Path(s) for s in sources):
        t = mtime(p)
        if t is None:
            out.append(f"{p} is missing")
        elif t_out is None or t > t_out:
            out.append(f"{what} is older than {p}")
    return out


def layout_older_than_sources(gds, sources) -> list[str]:
    """A layout older than one of its sources: the layout step failed (or
    did not run) and left an old file."""
    t_gds = mtime(gds)
    if t_gds is None:
        return []
    return [f"{Path(gds).name} is older than its source {s} (the layout step did not rewrite it)"
            for s in sources if (mtime(s) or 0) > t_gds]


def liberty_fragment(cell: str, corner_name: str) -> Path:
    """A cell's Liberty fragment of a corner as the build's Liberty step
    writes it (build/views/<cell>/<cell>__<corner>.lib)."""
    return ROOT / "build" / "views" / cell / f"{cell}__{corner_name}.lib"


def fragment_sources(cell: str, corner_name: str, netlist, reads=()) -> list[Path]:
    """What a cell's Liberty fragment of a corner is made from: the
    characteriser's modules, the cell's sources, the specification's values,
    its extracted `netlist`, and the fragments of the same corner of the
    cells in `reads` (a DR-SLG gate reads its completion detector's: the
    stated load of its dynamic nodes, Iltri specification, section 3.5), so
    that a dynamic cell's fragment is stale when the detector's is newer."""
    return (module_sources("iltri.char") + cell_sources([cell]) + spec_sources() + [Path(netlist)]
            + [liberty_fragment(r, corner_name) for r in reads])
