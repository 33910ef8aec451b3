"""The damage catalogue (Iltri specification, section 4.9) as data: every
fault applied in CI names its patch and the test that applies it; the patch
says in its first lines that it is a deliberate test bug; the test exists."""
from __future__ import annotations

import subprocess
import sys

import pytest

from iltri import unmet
from iltri.spec import ROOT, spec

CATALOGUE = unmet.fault_catalogue()
SPEC_FAULTS = {f["id"]: f for f in spec()["faults"]}


def _caught(f):
    c = f["caught_by"]
    return sorted(c) if isinstance(c, list) else [c]


@pytest.mark.parametrize("fault", CATALOGUE, ids=[f["id"] for f in CATALOGUE])
def test_catalogue_entry(fault, request):
    assert fault["id"] in SPEC_FAULTS, f"{fault['id']} is not a fault of the specification"
    assert _caught(fault) == _caught(SPEC_FAULTS[fault["id"]])
    patch = ROOT / fault["patch"]
    assert patch.is_file(), patch
    head = "\n".join(patch.read_text().splitlines()[:3]).lower()
    assert "deliberate test bug" in head, f"{patch}: first lines must say it is a deliberate test bug"
    nodeid = fault["test"]
    collected = {i.nodeid for i in request.session.items}
    if nodeid not in collected:           # its file is not part of this session
        collected = _collect(nodeid.split("::")[0])
    assert nodeid in collected, f"{nodeid} not collected"


def _collect(test_file: str) -> set[str]:
    """The test ids pytest collects from one file (run on its own)."""
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q",
                        "-p", "no:cacheprovider", test_file], cwd=ROOT,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise AssertionError(f"collecting {test_file} failed:\n{p.stdout[-2000:]}")
    return {ln.strip() for ln in p.stdout.splitlines() if "::" in ln}
