"""iltri.fresh: a build output is judged only when it exists and is at least
as new as every one of its sources; a missing output, a missing source, a
source modified after the output, or no sources at all fail."""
from __future__ import annotations

import os

import pytest

from iltri import fresh
from iltri.cells import CELLS
from iltri.spec import ROOT


def _files(tmp_path, t_out, t_srcs):
    out = tmp_path / "report.txt"
    out.write_text("report\n")
    os.utime(out, ns=(t_out, t_out))
    srcs = []
    for k, t in enumerate(t_srcs):
        s = tmp_path / f"src{k}.py"
        s.write_text("x = 1\n")
        os.utime(s, ns=(t, t))
        srcs.append(s)
    return out, srcs


T = 1_700_000_000 * 10**9


def test_output_as_new_as_its_sources_is_fresh(tmp_path):
    out, srcs = _files(tmp_path, T, [T - 10**9, T])
    fresh.require_fresh(out, srcs)


@pytest.mark.parametrize("later_ns", [1, 10**9])
def test_source_modified_after_the_output_fails(tmp_path, later_ns):
    out, srcs = _files(tmp_path, T, [T - 10**9, T + later_ns])
    with pytest.raises(fresh.StaleOutput, match=r"older than 1 of its 2 sources.*src1\.py"):
        fresh.require_fresh(out, srcs, remedy="make it")


def test_missing_output_fails(tmp_path):
    _, srcs = _files(tmp_path, T, [T])
    with pytest.raises(fresh.StaleOutput, match="missing.*python3 -m iltri.func"):
        fresh.require_fresh(tmp_path / "none.txt", srcs, remedy="python3 -m iltri.func")


def test_missing_source_fails(tmp_path):
    out, srcs = _files(tmp_path, T, [T])
    with pytest.raises(fresh.StaleOutput, match="sources are missing"):
        fresh.require_fresh(out, srcs + [tmp_path / "gone.stick"])


def test_no_sources_fails(tmp_path):
    out, _ = _files(tmp_path, T, [])
    with pytest.raises(fresh.StaleOutput, match="no sources"):
        fresh.require_fresh(out, [])


def test_module_sources_follow_imports():
    names = {p.name for p in fresh.module_sources("iltri.func")}
    # func imports extract, ngspice, verilog; verilog imports liberty
    assert {"func.py", "extract.py", "ngspice.py", "verilog.py", "liberty.py", "spec.py",
            "cells.py", "fresh.py"} <= names
    assert "block.py" not in names
    with pytest.raises(fresh.StaleOutput):
        fresh.module_sources("iltri.no_such_module")


def test_cell_sources_are_the_two_sources_of_each_cell():
    srcs = fresh.cell_sources(CELLS)
    assert ROOT / "iltri" / "cells.py" in srcs
    for c in CELLS:
        assert ROOT / "cells" / c / f"{c}.py" in srcs and ROOT / "cells" / c / f"{c}.stick" in srcs
    assert all(s.is_file() for s in srcs)


def test_older_than_names_each_missing_or_newer_source(tmp_path):
    """The age check shared by the DRC, LVS and block verdict files: a source
    newer than the output, or missing, is a problem; all older: none."""
    import os

    from iltri import fresh
    out, a, b = tmp_path / "v.json", tmp_path / "a", tmp_path / "b"
    for p in (a, b, out):
        p.write_text("x")
    t = out.stat().st_mtime
    os.utime(a, (t - 10, t - 10))
    os.utime(b, (t - 10, t - 10))
    assert fresh.older_than(out, [a, b]) == []
    os.utime(b, (t + 10, t + 10))
    assert fresh.older_than(out, [a, b]) == [f"verdict file is older than {b}"]
    assert fresh.older_than(out, [tmp_path / "gone"]) == [f"{tmp_path / 'gone'} is missing"]
    assert fresh.older_than(tmp_path / "no-output", [a]) != []
    assert fresh.layout_older_than_sources(out, [a]) == []
    assert fresh.layout_older_than_sources(out, [b]) != []
